* ------------------------------------------------------------------------------------------------
* loop_run.spice: the closed loop on transistors at N = 32
* ------------------------------------------------------------------------------------------------
.include loop_stimulus.spice
.include loop_op.ic

* No device bypass: with it, the regulator's input pair on its filtered reference was not
* re-evaluated and the rail crept up by 8 mV/us.
.save v(ref) v(fb) v(clk_out) i(vsup) v(vctrl) v(xpll.c1) v(vreg)
.tran {tstep} {tstop} 0 {tstep}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata loop.txt v(ref) v(fb) v(clk_out) i(vsup) v(vctrl) v(xpll.c1) v(vreg)
.endc
.end
