* ------------------------------------------------------------------------------------------------
* ring_x.spice: ring stage sizes on a hand-written copy
* ------------------------------------------------------------------------------------------------
.param rx_cr=1 rx_wp=12 rx_wb=6 rx_wci=24 rx_wcc=24 rx_wbi=1.8 rx_wbs=4.5 rx_wf=1.26 rx_lf=0.4 rx_nci=8 rx_ncc=8
.subckt rside ip on op vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 vreg vss
xp on op vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W={rx_wp} nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xb on ip vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wb} nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xci on ip sc vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wci} nf={rx_nci} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcc sc vctrl vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W={rx_wcc} nf={rx_ncc} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xi0 on ip s0 vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wbi} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xs0 s0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wbs} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xi1 on ip s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wbi} nf=1 m=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xs1 s1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wbs} nf=1 m=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xi2 on ip s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wbi} nf=1 m=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xs2 s2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={rx_wbs} nf=1 m=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xf1 on f1 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xf2 on f2 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xf3 on f3 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xf4 on f4 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xf5 on f5 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xf6 on f6 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xf7 on f7 on vreg sky130_fd_pr__pfet_01v8 L={rx_lf} W={rx_wf} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
cw on vss 2f
cr on vss {20f*rx_cr+1e-18}
xd vss on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
cc sc vss 2f
c0 s0 vss 2f
c1 s1 vss 2f
c2 s2 vss 2f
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
alterparam rx_wp = 18
alterparam rx_wb = 9
alterparam rx_wci = 24
alterparam rx_wcc = 54
alterparam rx_wbi = 2.7
alterparam rx_wbs = 6.75
alterparam rx_wf = 2.5
alterparam rx_lf = 0.4
alterparam rx_nci = 8
alterparam rx_ncc = 18
alterparam rx_cr = 1
reset
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vc dc=0.6
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 0 band 7 vctrl 0.6 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vc dc=0.75
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 0 band 7 vctrl 0.75 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vc dc=0.9
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 0 band 7 vctrl 0.9 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=1.8
alter vc dc=0.6
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 0 band 4 vctrl 0.6 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=1.8
alter vc dc=0.75
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 0 band 4 vctrl 0.75 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=1.8
alter vc dc=0.9
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 0 band 4 vctrl 0.9 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vc dc=0.4
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 0 band 0 vctrl 0.4 fine 0 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vc dc=0.75
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 0 band 0 vctrl 0.75 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vc dc=1.1
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 0 band 0 vctrl 1.1 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alterparam rx_wp = 18
alterparam rx_wb = 6
alterparam rx_wci = 24
alterparam rx_wcc = 54
alterparam rx_wbi = 2.7
alterparam rx_wbs = 6.75
alterparam rx_wf = 2.5
alterparam rx_lf = 0.4
alterparam rx_nci = 8
alterparam rx_ncc = 18
alterparam rx_cr = 1
reset
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vc dc=0.6
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 1 band 7 vctrl 0.6 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vc dc=0.75
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 1 band 7 vctrl 0.75 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vc dc=0.9
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 1 band 7 vctrl 0.9 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=1.8
alter vc dc=0.6
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 1 band 4 vctrl 0.6 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=1.8
alter vc dc=0.75
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 1 band 4 vctrl 0.75 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=1.8
alter vc dc=0.9
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 1 band 4 vctrl 0.9 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vc dc=0.4
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 1 band 0 vctrl 0.4 fine 0 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vc dc=0.75
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 1 band 0 vctrl 0.75 fine 3 f_mhz $&f i_ma $&ia"
destroy all
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vc dc=1.1
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=0
alter vf5 dc=0
alter vf6 dc=0
alter vf7 dc=0
tran 5p 20n 0 5p
meas tran t1 when v(op3)=0.7 rise=3
meas tran t2 when v(op3)=0.7 rise=8
meas tran iav avg i(vreg) from=t1 to=t2
let f = 5/(t2-t1)/1e6
let ia = -iav*1e3
echo "set 1 band 0 vctrl 1.1 fine 3 f_mhz $&f i_ma $&ia"
destroy all
.endc
.end
