* ------------------------------------------------------------------------------------------------
* loop_kvdd.spice: the ring's supply gain at the lock point
* ------------------------------------------------------------------------------------------------
* rail at vrail - dvr after tstart, vrail + dvr from tstart + tseg (1 ns ramp); codes and vctrl
* of the lock point
vsup vdd 0 {vdd}
vrail vreg 0 pwl(0 {vrail-dvr} {tstart+tseg} {vrail-dvr} {tstart+tseg+1n} {vrail+dvr})
vvc vctrl 0 {vlock}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vf1 fine1 0 {nfine >= 1 ? vdd : 0}
vf2 fine2 0 {nfine >= 2 ? vdd : 0}
vf3 fine3 0 {nfine >= 3 ? vdd : 0}
vf4 fine4 0 {nfine >= 4 ? vdd : 0}
vf5 fine5 0 {nfine >= 5 ? vdd : 0}
vf6 fine6 0 {nfine >= 6 ? vdd : 0}
vf7 fine7 0 {nfine >= 7 ? vdd : 0}

* ring, d2s, spine and the first two dividers, as in loop_ring.spice
xring vctrl band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ op1 op2 op3 on1 on2 on3 vreg 0 ring_core
xd2s op3 on3 ck clk_drv vreg vdd 0 d2s
xspine clk_drv clk_out vdd 0 spine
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
.save v(ck)
.tran 20p {tstart+2*tseg} 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata kvdd.txt v(ck)
.endc
.end
