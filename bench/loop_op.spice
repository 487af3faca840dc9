* ------------------------------------------------------------------------------------------------
* loop_op.spice: the transistor run's starting point
* ------------------------------------------------------------------------------------------------
* filter at vhold, pfd flops clear
.include loop_stimulus.spice
vopc vctrl 0 {vholdc}
vopc1 xpll.c1 0 {vhold}
vclru xpll.xpfd.uq 0 0
vclrd xpll.xpfd.dq 0 0
.control
set num_threads=1
op
wrnodev loop_op.ic
.endc
.end
