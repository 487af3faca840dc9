* ------------------------------------------------------------------------------------------------
* ldo_dev_nat.spice: native follower's own supply rejection
* ------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd} ac 1
vg g 0 1.6
x1 vdd g s 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1000 nf=100 m=1
il s 0 8m
cl s 0 5p
x2 vdd g s2 0 sky130_fd_pr__nfet_03v3_nvt L=0.6 W=1000 nf=1000 m=1
il2 s2 0 8m
cl2 s2 0 5p
.control
set num_threads=1
op
echo "vs = $&v(s)"
echo "vs06 = $&v(s2)"
ac dec 5 1e4 1e8
let r = -db(v(s))
let r2 = -db(v(s2))
meas ac p1m find r at=1e6
meas ac p10m find r at=1e7
meas ac q10m find r2 at=1e7
echo "psrr1m = $&p1m"
echo "psrr10m = $&p10m"
echo "psrr10m_l06 = $&q10m"
.endc
.end
