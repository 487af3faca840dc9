* ------------------------------------------------------------------------------------------------
* ldo_dev_bypexit.spice: leaving bypass, code 3 held or taps stepped
* ------------------------------------------------------------------------------------------------
vsup vdd 0 dc {vdd}
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k
ven  en_n  0 dc 0
* bypass until 1 us
vbyp byp_n 0 pwl 0 0 1u 0 1.05u {vdd}
* codes (inverted inputs): held = 1 keeps code 3; held = 0 steps 0, 1, 2, 3 every 0.5 us from the exit
.param held=1 vs={held > 0.5 ? 0 : vdd}
vss0 ss0_n 0 pwl 0 0 1u 0 1.02u {vs} 1.5u {vs} 1.52u 0 2u 0 2.02u {vs} 2.5u {vs} 2.52u 0
vss1 ss1_n 0 pwl 0 0 1u 0 1.02u {vs} 2u {vs} 2.02u 0
xi1 en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xi2 byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
xi3 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xi4 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xdut vdd 0 vbg vreg en byp ss0 ss1 ldo
* ring stand-in: 2.4 mA at 1.45 V
rring vreg 0 604
cring vreg 0 5p
.options method=gear
.tran 2n 4u
.control
set num_threads=1
run
meas tran v_byp find v(vreg) at=0.95u
meas tran v_c0 find v(vreg) at=1.45u
meas tran v_c1 find v(vreg) at=1.95u
meas tran v_c2 find v(vreg) at=2.45u
meas tran v_c3 find v(vreg) at=3.9u
meas tran v_min min v(vreg) from=1u to=4u
meas tran t_back when v(vreg)=1.35 rise=1 from=1.1u
let back_us = (t_back - 1.05u)*1e6
echo "back_us = $&back_us"
wrdata bypexit.txt v(vreg) v(xdut.gp) v(xdut.pb) v(xdut.o1) v(xdut.fb) v(byp) v(ss0) v(ss1)
.endc
.end
