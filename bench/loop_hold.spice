* ------------------------------------------------------------------------------------------------
* loop_hold.spice: bench switch holding vctrl and C1 until topen
* ------------------------------------------------------------------------------------------------
* Transmission gates of kit devices from the held sources to the filter's two nodes, opened by a
* 2 ns ramp. vctrl's source sits at vholdc, off vhold by the charge that the gate leaves on the
* node as it opens, so that vctrl and C1 start equal.
vhs hsrc 0 {vhold}
vhsc hsrcc 0 {vholdc}
vhg hold 0 pwl(0 {vdd} {topen} {vdd} {topen+2n} 0)
vhgb holdb 0 pwl(0 0 {topen} 0 {topen+2n} {vdd})

* vctrl: about 2 kOhm on, 5 ns with C2 and the ring's gates
xhn1 hsrcc hold vctrl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xhp1 hsrcc holdb vctrl vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* C1: nothing pulls it while held
xhn2 hsrc hold xpll.c1 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xhp2 hsrc holdb xpll.c1 vdrv sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
