* ------------------------------------------------------------------------------------------------
* ring_pts.spice: ring core alone, frequency and current at chosen codes
* ------------------------------------------------------------------------------------------------
.param vrail = {1.45*vbg/1.2}

* rail as the regulator sets it, codes from the tile supply
vrail vreg 0 {vrail}
vc vctrl 0 0.725
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vf1 fine1 0 0
vf2 fine2 0 0
vf3 fine3 0 0
vf4 fine4 0 0
vf5 fine5 0 0
vf6 fine6 0 0
vf7 fine7 0 0

xring vctrl band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ op1 op2 op3 on1 on2 on3 vreg 0 ring_core

* next stage: d2s and the 20 fF route
cw3p op3 0 20f
cw3n on3 0 20f
xd2s op3 on3 ck clk vreg vsup 0 d2s
vsup vsup 0 {vdd}
cwck ck 0 20f
cwclk clk 0 20f

.ic v(op1)={vrail} v(on1)=0
.options method=trap
.csparam vio = {vdd}
.control
set num_threads=1
* points: band, fine legs, vctrl
compose pb values 0 0 0 0 0 0 7 7 7 7 7 7 0 7 3 3 3
compose pf values 3 4 3 3 3 0 3 4 3 3 3 7 0 7 3 3 3
compose pv values 0.725 0.725 0.5 0.625 0.825 0.5 0.725 0.725 0.5 0.625 0.825 0.95 0.95 0.5 0.625 0.725 0.825
let np = length(pb)
let io = vio
let i = 0
while i < np
  let bb = pb[i]
  let c0 = bb - 2*floor(bb/2)
  let c1 = floor(bb/2) - 2*floor(bb/4)
  let c2 = floor(bb/4)
  let v0 = c0*io
  let v1 = c1*io
  let v2 = c2*io
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  let vm = 0
  if pf[i] >= 1
    let vm = io
  end
  alter vf1 dc = $&vm
  let vm = 0
  if pf[i] >= 2
    let vm = io
  end
  alter vf2 dc = $&vm
  let vm = 0
  if pf[i] >= 3
    let vm = io
  end
  alter vf3 dc = $&vm
  let vm = 0
  if pf[i] >= 4
    let vm = io
  end
  alter vf4 dc = $&vm
  let vm = 0
  if pf[i] >= 5
    let vm = io
  end
  alter vf5 dc = $&vm
  let vm = 0
  if pf[i] >= 6
    let vm = io
  end
  alter vf6 dc = $&vm
  let vm = 0
  if pf[i] >= 7
    let vm = io
  end
  alter vf7 dc = $&vm
  let vv = pv[i]
  let fi = pf[i]
  alter vc dc = $&vv
  tran 5p 60n 0 5p
  let vd = v(op3) - v(on3)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=3
  meas tran t2 when vd=0 rise=7
  if t1 > 0 & t2 > t1
    let f = 4/(t2 - t1)/1e6
    meas tran iav avg i(vrail) from=t1 to=t2
    let ia = -iav*1e3
    echo "pt $&i band $&bb fine $&fi vctrl $&vv f_mhz $&f i_ma $&ia"
  else
    echo "pt $&i band $&bb fine $&fi vctrl $&vv no oscillation"
  end
  let i = i + 1
end
.endc
.end
