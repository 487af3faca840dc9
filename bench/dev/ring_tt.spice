* ------------------------------------------------------------------------------------------------
* ring_tt.spice: ring tuning against vctrl for each band
* ------------------------------------------------------------------------------------------------
* schematic ring on an ideal 1.45 V rail, fine 3; op3 and on3 carry the 20 fF route and a d2s
* input stand-in (the dummy that stages 1 and 2 carry inside ring_core)
vreg vreg 0 1.45
vc vctrl 0 0.75
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vf1 f1 0 {vdd}
vf2 f2 0 {vdd}
vf3 f3 0 {vdd}
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
xr vctrl b0 b1 b2 f1 f2 f3 f4 f5 f6 f7 op1 op2 op3 on1 on2 on3 vreg 0 ring_core
* wire load: 20 fF route to d2s on each tapped output
cwp op3 0 20f
cwn on3 0 20f
xdp 0 op3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xdn 0 on3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
.ic v(op1)=1.45 v(on1)=0
.options method=trap
.control
set num_threads=1
foreach b 0 1 2 3 4 5 6 7
  let bb = $b
  let c0 = bb - 2*floor(bb/2)
  let c1 = floor(bb/2) - 2*floor(bb/4)
  let c2 = floor(bb/4)
  let vv0 = c0*1.8
  let vv1 = c1*1.8
  let vv2 = c2*1.8
  alter vb0 dc = $&vv0
  alter vb1 dc = $&vv1
  alter vb2 dc = $&vv2
  foreach v 0.4 0.5 0.6 0.7 0.75 0.8 0.9 1.0 1.1
    alter vc dc = $v
    tran 5p 20n 0 5p
    meas tran t1 when v(op3)=0.7 rise=3
    meas tran t2 when v(op3)=0.7 rise=8
    meas tran iav avg i(vreg) from=t1 to=t2
    let f = 5/(t2-t1)/1e6
    let ia = -iav*1e3
    echo "tab band $b vctrl $v f_mhz $&f i_ma $&ia"
    destroy all
  end
end
.endc
.end
