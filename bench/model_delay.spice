* ------------------------------------------------------------------------------------------------
* model_delay.spice: delay of d2s, spine, div2 and retime against vdd and the rail
* ------------------------------------------------------------------------------------------------
* The ring core at one code drives d2s, the spine, the divide by 8 and retime (d from the second
* div2, clocked by the first) into the pfd's fb input, as in the level. Three windows of tw after
* tstart: nominal, vdd raised by dv, the rail raised by dv. Parameters: b0 b1 b2 nfine vc vrail dv
* tstart tw.
vsup vdd 0 pwl(0 {vdd} {tstart+tw} {vdd} {tstart+tw+200p} {vdd+dv} {tstart+2*tw} {vdd+dv}
+ {tstart+2*tw+200p} {vdd})
vr vrail 0 pwl(0 {vrail} {tstart+2*tw} {vrail} {tstart+2*tw+200p} {vrail+dv})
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
vvc vctrl 0 {vc}
xring vctrl band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ op1 op2 op3 on1 on2 on3 vrail 0 ring_core
xd2s op3 on3 ck clk_drv vrail vdd 0 d2s
xspine clk_drv clk_out vdd 0 spine
xdiv1 ck d1 d1b vdd 0 div2
xdiv2 d1 d2 d2b vdd 0 div2
xdiv3 d2 div8 div8b vdd 0 div2
xret d2 d1 fb vdd 0 retime
* fb's next stage: the pfd, reference held low
xpfd 0 fb 0 up upb dn dnb lw vdd 0 pfd
* wire loads, as in the level
cw_vctrl vctrl 0 20f
cw_op3 op3 0 20f
cw_on3 on3 0 20f
cw_ck ck 0 20f
cw_clk_drv clk_drv 0 20f
cw_d1 d1 0 20f
cw_d2 d2 0 20f
cw_div8 div8 0 20f
cw_fb fb 0 20f
cw_up up 0 20f
cw_upb upb 0 20f
cw_dn dn 0 20f
cw_dnb dnb 0 20f
cw_lw lw 0 20f
ikick op1 0 pulse(0 100u 0.2n 50p 50p 200p 1)
.options method=trap klu
* about 150 steps a cycle at 800 MHz: delays are read to a fraction of a picosecond
.tran 5p {tstart+3*tw} 0 8p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata delay.txt v(op3) v(on3) v(ck) v(clk_drv) v(clk_out) v(d1) v(fb)
.endc
.end
