* ------------------------------------------------------------------------------------------------
* ldo_off.spice: rail with en = 0 under the ring, d2s and div2
* ------------------------------------------------------------------------------------------------
vsup vdd 0 dc {vdd}
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k

* codes through kit inverters: en falls at 50 ns; byp = 0, ss1:ss0 = 3
ven  en_n  0 pwl 0 0 50n 0 50.1n {vdd}
vbyp byp_n 0 dc {vdd}
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
xi1 en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xi2 byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
xi3 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xi4 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2

xdut vdd 0 vbg vreg en byp ss0 ss1 ldo

* ring load: band 0, no fine leg, vctrl at 0 V
vb_n b_n 0 dc {vdd}
xib b_n 0 0 vdd vdd bl sky130_fd_sc_hd__inv_2
vvc vctrl 0 dc 0
cwvc vctrl 0 20f
vim vreg vreg_ring dc 0
xring vctrl bl bl bl bl bl bl bl bl bl bl op1 op2 op3 on1 on2 on3 vreg_ring 0 ring_core
cwop op3 0 20f
cwon on3 0 20f
xd2s op3 on3 ck clk vreg vdd 0 d2s
cwck ck 0 20f
cwclk clk 0 20f
xdiv ck q qb vdd 0 div2
cwq q 0 20f

.ic v(op1)=1.4 v(on1)=0
.option method=trap
.tran 20p 150n 0 50p

.control
set num_threads=1
save vreg vim#branch vsup#branch op3
run
let t_fall = -1
meas tran v_on find v(vreg) at=45n
meas tran t_fall when v(vreg)=0.1 fall=1 from=50n
meas tran v_hi max v(vreg) from=100n to=150n
meas tran v_lo min v(vreg) from=100n to=150n
meas tran i_ring avg i(vim) from=100n to=150n
meas tran i_sup avg i(vsup) from=100n to=150n
meas tran sw_max max v(op3) from=100n to=150n
meas tran sw_min min v(op3) from=100n to=150n
* the rail's largest excursion from vss over the last 50 ns, either sign
let vreg_on_v = v_on
let vreg_off_mv = 1000*max(abs(v_hi), abs(v_lo))
let ring_off_ua = i_ring*1e6
let supply_off_ua = -i_sup*1e6
let op3_swing_mv = (sw_max - sw_min)*1000
echo "vreg_on_v = $&vreg_on_v"
echo "vreg_off_mv = $&vreg_off_mv"
echo "ring_off_ua = $&ring_off_ua"
echo "supply_off_ua = $&supply_off_ua"
echo "op3_swing_mv = $&op3_swing_mv"
if t_fall > 0
  let fall_ns = (t_fall - 50n)*1e9
  echo "fall_ns = $&fall_ns"
else
  echo "ldo_off: vreg never fell through 0.1 V"
end
.endc
.end
