* ------------------------------------------------------------------------------------------------
* loop_held.spice: the held level to its first feedback edge
* ------------------------------------------------------------------------------------------------
.include loop_stimulus.spice
.include loop_op.ic
.csparam trst = {trst}
.csparam lvl = {vdd/2}

.save v(fb) v(clk_out) v(vctrl) v(xpll.c1) v(vreg)
.tran {tstep} {tstop} 0 {tstep}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
stop when time > $&trst when v(fb) > $&lvl
run
wrdata held.txt v(fb) v(clk_out) v(vctrl) v(xpll.c1) v(vreg)
.endc
.end
