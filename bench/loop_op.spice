* ------------------------------------------------------------------------------------------------
* loop_op.spice: the transistor run's starting point
* ------------------------------------------------------------------------------------------------
* filter held at the settled voltages (vpre on vctrl, vc1 on C1), pfd flops clear
.include loop_stimulus.spice
vhold vctrl 0 {vpre}
vhold1 xpll.c1 0 {vc1}
vclru xpll.xpfd.uq 0 0
vclrd xpll.xpfd.dq 0 0
.control
set num_threads=1
op
wrnodev loop_op.ic
.endc
.end
