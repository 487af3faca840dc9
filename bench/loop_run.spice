* chargetileclock: the closed loop on transistors at N = 32 (bench loop)
* loop_stimulus.spice started from loop_op.ic (every node at the operating point with vctrl and C1
* at vpre, the control voltage found for 800 MHz), with nothing holding the filter: the loop runs
* free from there, the reference's first edge 1 ns after the first feedback edge (tref0, from a
* short run of this same deck with no reference edge). Parameters: b0 b1 b2 nfine tref0 tstop.
.include loop_stimulus.spice
.include loop_op.ic
* No device bypass: with it, slowly moving gates (the regulator's input pair on its filtered
* reference) were not re-evaluated and their charge leaked, so the rail crept up by 8 mV/us
* (doc/failures.md). Steps at most 40 ps apart, about 31 a cycle of 800 MHz (doc/run-times.md);
* edges are interpolated between steps.
.tran 40p {tstop} 0 40p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata loop.txt v(ref) v(fb) v(clk_out) i(vsup) v(vctrl)
.endc
.end
