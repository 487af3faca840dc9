* ------------------------------------------------------------------------------------------------
* ring_xd.spice: ring stage sizes on a hand-written copy, second set
* ------------------------------------------------------------------------------------------------
.param rx_wp=1 rx_lp=0.3 rx_wb=2 rx_wc=6 rx_wcc=6 rx_wband=1.5 rx_wsw=2 rx_wf=0.5 rx_lf=0.3 rx_ln=0.3 rx_cw=2f rx_cl=4f
.subckt rside ip on op vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 vreg vss
* one side: output on, pulled down by ip; pulled up by PMOS whose gate is op
xp on op vreg vreg sky130_fd_pr__pfet_01v8 L={rx_lp} W={rx_wp} nf=1
xb on ip vss vss sky130_fd_pr__nfet_01v8 L={rx_ln} W={rx_wb} nf=1
xci on ip sc vss sky130_fd_pr__nfet_01v8 L={rx_ln} W={rx_wc} nf=1
xcc sc vctrl vss vss sky130_fd_pr__nfet_01v8 L={rx_ln} W={rx_wcc} nf=1
xi0 on ip s0 vss sky130_fd_pr__nfet_01v8 L={rx_ln} W={rx_wband} nf=1
xs0 s0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wsw} nf=1
xi1 on ip s1 vss sky130_fd_pr__nfet_01v8 L={rx_ln} W={rx_wband} nf=1 m=2
xs1 s1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wsw} nf=1 m=2
xi2 on ip s2 vss sky130_fd_pr__nfet_01v8 L={rx_ln} W={rx_wband} nf=1 m=4
xs2 s2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wsw} nf=1 m=4
xf1 on f1 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1
xf2 on f2 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1
xf3 on f3 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1
xf4 on f4 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1
xf5 on f5 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1
xf6 on f6 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1
xf7 on f7 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1
cw on vss {rx_cw}
cl on vss {rx_cl}
.ends
.subckt rstage ip in op on vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 vreg vss
xa ip on op vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 vreg vss rside
xb in op on vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 vreg vss rside
.ends
.subckt rx vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 op1 op2 op3 on1 on2 on3 vreg vss
x1 on3 op3 op1 on1 vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 vreg vss rstage
x2 op1 on1 op2 on2 vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 vreg vss rstage
x3 op2 on2 op3 on3 vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 vreg vss rstage
.ends
vreg vreg 0 1.45
vc vctrl 0 0.75
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vf1 f1 0 1.8
vf2 f2 0 1.8
vf3 f3 0 1.8
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
xr vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 op1 op2 op3 on1 on2 on3 vreg 0 rx
.ic v(op1)=1.45 v(on1)=0
.options method=trap
.control
set num_threads=1
tran 20p 30n 0 20p
meas tran t1 when v(op3)=0.725 rise=3
print v(op1) v(on1) v(op3) v(on3) v(xr.x1.xa.sc) i(vreg) > diag.txt
.endc
.end
