* ------------------------------------------------------------------------------------------------
* ring_lo.spice: band edges and fine steps of the low bands
* ------------------------------------------------------------------------------------------------
.param vrail = {1.45*vbg/1.2}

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
* points: band, fine legs, vctrl; pairs 0-1 .. 14-15 give each band's edges at 3 legs, then
* fine 2 and 3 at vmid in bands 0 and 7, band 7 at 7 legs and 0.95 V, fine 2 and 3 in bands 1 and 2
compose pb values 0 0 1 1 1 1 2 2 7
compose pf values 3 3 3 3 2 3 2 3 3
compose pv values 0.5 0.95 0.5 0.95 0.725 0.725 0.725 0.725 0.725
let np = length(pb)
let fr = vector(np)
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
  let k = 1
  while k < 8
    let vm = 0
    if pf[i] >= k
      let vm = io
    end
    alter vf$&k dc = $&vm
    let k = k + 1
  end
  let vv = pv[i]
  alter vc dc = $&vv
  * read 8 periods once started; 4 in bands 0 and 1
  let nr = 9
  let tst = 30n
  if bb < 2
    let nr = 5
    let tst = 50n
  end
  tran 10p $&tst 0 10p
  let vd = v(op3) - v(on3)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=2
  let nr = nr + 1
  meas tran t2 when vd=0 rise=$&nr
  let nr = nr - 1
  if t1 > 0 & t2 > t1
    let fr[i] = (nr - 1)/(t2 - t1)/1e6
  else
    let fr[i] = 0
  end
  let fi = fr[i]
  echo "pt $&i band $&bb fine $&pf[i] vctrl $&vv f_mhz $&fi"
  let i = i + 1
end
let o0 = 100*(fr[1] - fr[2])/(fr[1] - fr[0])
let s1 = 100*(fr[5] - fr[4])/fr[4]
let s2 = 100*(fr[7] - fr[6])/fr[6]
let b7m = fr[8]
echo "overlap01_pct = $&o0"
echo "step_b1_pct = $&s1"
echo "step_b2_pct = $&s2"
echo "b7_mid_mhz = $&b7m"
.endc
.end
