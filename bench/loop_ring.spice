* ------------------------------------------------------------------------------------------------
* loop_ring.spice: the ring with its regulator and loads
* ------------------------------------------------------------------------------------------------
* Included by loop_char, loop_fine and loop_vctrl, which add band, fine and vctrl.
* regulator on at full tap, not bypassed
vsup vdd 0 {vdd}
vbgs vbgp 0 {vbg}
rbg vbgp vbg 5k
ven en 0 {vdd}
vbyp byp 0 0
vss0 ss0 0 {vdd}
vss1 ss1 0 {vdd}
xldo vdd 0 vbg vreg en byp ss0 ss1 ldo
* ammeter: the ring's and d2s's share of the rail (the settling run's load)
vim vreg vreg_r dc 0
xring vctrl band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ op1 op2 op3 on1 on2 on3 vreg_r 0 ring_core
xd2s op3 on3 ck clk_drv vreg_r vdd 0 d2s
xspine clk_drv clk_out vdd 0 spine
* ck's load: the first div2, and the second on d1
xdiv1 ck d1 d1b vdd 0 div2
xdiv2 d1 d2 d2b vdd 0 div2
* wire loads, as in the level
cw_vctrl vctrl 0 20f
cw_vreg vreg 0 20f
cw_op3 op3 0 20f
cw_on3 on3 0 20f
cw_ck ck 0 20f
cw_clk_drv clk_drv 0 20f
cw_d1 d1 0 20f
cw_d2 d2 0 20f
.options method=trap klu
