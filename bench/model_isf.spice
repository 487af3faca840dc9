* ------------------------------------------------------------------------------------------------
* model_isf.spice: charge kicks on op1, for the ring's impulse sensitivity
* ------------------------------------------------------------------------------------------------
* The ring core at one code with its loads as in model_ring.spice. model_isf_kicks.spice, written
* by the bench into its run folder, holds bkick (a train of small Gaussian charge kicks into op1,
* each a few periods after the last and later in the cycle by a fraction of a period) and tstop.
* Parameters: b0 b1 b2 nfine vc vrail.
.include model_isf_kicks.spice
vsup vdd 0 {vdd}
vr vrail 0 {vrail}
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
* wire loads, as in the level
cw_vctrl vctrl 0 20f
cw_op3 op3 0 20f
cw_on3 on3 0 20f
cw_ck ck 0 20f
cw_clk_drv clk_drv 0 20f
cw_d1 d1 0 20f
cw_d2 d2 0 20f
istart op1 0 pulse(0 100u 0.2n 50p 50p 200p 1)
* gear: with trap, the current of the vctrl source rang after a kick and the step collapsed (ss)
.options method=gear klu
* 208 steps a cycle at 800 MHz: a kick moves an edge by a picosecond or two
.tran 5p {tstop} 0 6p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata isf.txt v(op1) v(op2) v(op3) v(on1) v(on2) v(on3)
.endc
.end
