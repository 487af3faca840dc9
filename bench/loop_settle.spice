* ------------------------------------------------------------------------------------------------
* loop_settle.spice: settling run, behavioural ring and dividers
* ------------------------------------------------------------------------------------------------
* Regulator, pfd, pump, filter and window comparator on transistors; the ring and the divide by
* 32 are a phase integrator on the characterised tuning curve (fa0..fa6 at va0..va6) with the
* ring's rail current iring. The reference's first edge is tlate after the feedback's (tfb0).
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbgs vbgp 0 {vbg}
rbg vbgp vbg 5k
* reference: 25 MHz through a kit inverter, 100 ps edges centred where a ramp from tfb0 + tlate
* puts them; smooth, as the feedback is: no breakpoints to restart the integration inside its edges
.param tedge0 = {tfb0 + tlate + 0.05n}
brefin refin 0 v = {vdd/2}*(1 - tanh(130*sin(6.283185307*{ftgt/32}*(time - {tedge0}))))
xdrv refin 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
* codes at N = 32: trim x1, regulator on at full tap, preset off, pump on
vn24 n24 0 0
vn32 n32 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vpr preset 0 0
vpe pump_en 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0
vss0 ss0 0 {vdd}
vss1 ss1 0 {vdd}
xldo vdd 0 vbg vreg en byp ss0 ss1 ldo
xpfd ref fb 0 up upb dn dnb lw vdd 0 pfd
xcp up upb dn dnb n24 n32 trim0 trim1 pump_en preset vmid vbg vctrl c1 vreg 0 cp
xlpf vctrl c1 0 lpf
xvwin vctrl vhi vlo vmid en vreg vdd 0 vwin
* ring and d2s on the rail
iring vreg 0 {iring}
* ring phase: cycles ahead of ftgt since tfb0
bdf 0 dphi i = 1n*(pwl(v(vctrl), {va0},{fa0}, {va1},{fa1}, {va2},{fa2}, {va3},{fa3}, {va4},{fa4},
+ {va5},{fa5}, {va6},{fa6}) - {ftgt})
cdphi dphi 0 1n
bphi phi 0 v = {ftgt}*(time - {tfb0}) + v(dphi)
* feedback: rising as phi passes a multiple of 32, about 100 ps edges, through a kit inverter
bfb fbn 0 v = {vdd/2}*(1 - tanh(130*sin(6.283185307*v(phi)/32)))
xfbi fbn 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
* wire loads, as in the level
cw_up up 0 20f
cw_upb upb 0 20f
cw_dn dn 0 20f
cw_dnb dnb 0 20f
cw_vctrl vctrl 0 20f
cw_c1 c1 0 20f
cw_vmid vmid 0 20f
cw_vreg vreg 0 20f
cw_fb fb 0 20f
cw_ref ref 0 20f
cw_lw lw 0 20f
cw_vhi vhi 0 20f
cw_vlo vlo 0 20f
* filter at vpre, pfd clear, ring phase zero
.ic v(vctrl)={vpre} v(c1)={vpre} v(dphi)=0 v(xpfd.uq)=0 v(xpfd.dq)=0
.options method=trap klu
.save v(ref) v(fb) v(phi) v(vctrl) v(c1)
.tran {tstep} {tstop} 0 {tstep}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata settle.txt v(ref) v(fb) v(phi) v(vctrl) v(c1)
.endc
.end
