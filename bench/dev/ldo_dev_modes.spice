* ------------------------------------------------------------------------------------------------
* ldo_dev_modes.spice: regulator supply current and rail in each mode
* ------------------------------------------------------------------------------------------------
vsup vdd 0 dc {vdd}
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k
ven  en_n  0 dc 0
vbyp byp_n 0 dc {vdd}
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
xi1 en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xi2 byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
xi3 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xi4 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xdut vdd 0 vbg vreg en byp ss0 ss1 ldo
iload_ring vreg 0 dc 5m
.control
set num_threads=1
op
let own = (-i(vsup) - 5m)*1e6
let pw = -i(vsup)*v(vdd)*1e3 - 5*v(vreg)
echo "code3: vreg_v = $&v(vreg)  own_ua = $&own  own_power_mw = $&pw"
alter vss0 dc = {vdd}
op
echo "code2: vreg_v = $&v(vreg)"
alter vss0 dc = 0
alter vss1 dc = {vdd}
op
echo "code1: vreg_v = $&v(vreg)"
alter vss0 dc = {vdd}
op
echo "code0: vreg_v = $&v(vreg)"
alter vss0 dc = 0
alter vss1 dc = 0
alter ven dc = {vdd}
alter iload_ring dc = 0
op
let ioff = -i(vsup)*1e6
echo "en0: vreg_v = $&v(vreg)  ivdd_ua = $&ioff"
.endc
.end
