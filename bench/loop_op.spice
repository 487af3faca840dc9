* chargetileclock: the closed loop's starting point (bench loop)
* The operating point of loop_stimulus.spice with the filter held at vpre, the control voltage
* found for 800 MHz, by two sources on vctrl and C1 (this deck only: the filter's nodes have no DC
* path of their own, and the operating point of the whole level does not converge with them
* floating, doc/failures.md). Every node's voltage is written to loop_op.ic, which loop_run.spice
* takes as its initial condition. Parameters: b0 b1 b2 nfine tref0 vpre.
.include loop_stimulus.spice
vhold vctrl 0 {vpre}
vhold1 xpll.c1 0 {vpre}
.control
set num_threads=1
op
wrnodev loop_op.ic
.endc
.end
