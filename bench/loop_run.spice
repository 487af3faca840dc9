* ------------------------------------------------------------------------------------------------
* loop_run.spice: the closed loop on transistors at N = 32
* ------------------------------------------------------------------------------------------------
.include loop_stimulus.spice
.include loop_op.ic
.csparam trst = {trst}
.csparam lvl = {vdd/2}
.csparam vhigh = {vdd}
.csparam toff = {toff}
.csparam ttail = {ttail}

* No device bypass: with it, the regulator's input pair on its filtered reference was not
* re-evaluated and the rail crept up by 8 mV/us.
.save v(ref) v(fb) v(clk_out) i(vsup) v(vctrl) v(xpll.c1) v(vreg)
.tran {tstep} {tstop} 0 {tstep}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
* held to the first feedback edge after the release
stop when time > $&trst when v(fb) > $&lvl
run
meas tran tfb0 when v(fb)=$&lvl rise=1 from=$&trst
* reference toff after it (toff: the offset less the driver's delay), then ttail on
let td = tfb0 + toff
let tend = tfb0 + ttail
alter @vrefin[pulse] = [ $&vhigh 0 $&td 100p 100p 19.9n 40n ]
delete all
stop when time > $&tend
resume
wrdata loop.txt v(ref) v(fb) v(clk_out) i(vsup) v(vctrl) v(xpll.c1) v(vreg)
.endc
.end
