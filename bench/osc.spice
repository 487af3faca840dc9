* osc: oscillator bench (architecture, "Figures", osc; design review D2 and D11). ldo, ring_core,
* d2s and the spine on transistors; one transient a corner, codes stepped by sources through kit
* inverters; frequency at d2s's output (clk, the spine's input) in a window after each step settles;
* the duty cycle at the spine end (clkbuf_16 output) at the point nearest 800 MHz.
* signoff supplies models, corner, temperature, {vdd} and {vbg}.
*
* Sequence: after t0 (regulator start), 108 points of tp each. Points 0..95 are eight blocks of 12,
* one per band (0..7 in order), each block the same:
*   n = 0..7   fine = n legs, vctrl = 0.75 V (vmid)       -> fine steps, search points (n = 3)
*   n = 8      fine = 7 legs, vctrl = 1.10 V              -> fmax (band 7)
*   n = 9      fine = 3 legs, vctrl = 1.10 V              -> f_hi of the band
*   n = 10     fine = 3 legs, vctrl = 0.40 V              -> f_lo of the band
*   n = 11     fine = 0 legs, vctrl = 0.40 V              -> fmin (band 0)
* Points 96..107 repeat the block with byp = 1: band 7 up to point 104 (fine 7, 1.10 V: bypass fmax),
* band 0 from point 105 (point 107, fine 0, 0.40 V: bypass fmin).
* A mismatch sample (MC_MM_SWITCH = 1) runs only the fine points: eight blocks of n = 0..7 at
* vmid, 64 points, for the fine-step figures.
* The same times stand in the .control block (t0, tp, tset); change both together.
.param t0 = 300n
.param tp = 30n
* a mismatch sample reads only the fine points: blocks of 8, no bypass block
.param mm = {MC_MM_SWITCH}
.param tb = {(mm > 0 ? 8 : 12)*tp}
.param tr = 100p

vsup vdd 0 dc {vdd}
* the chip's bandgap pin: {vbg} behind 5 kOhm
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k

* Codes: each source is the complement of its code and drives a kit inv_2 on vdd (real edges).
* ldo: en = 1, ss1 = ss0 = 1 (full tap), byp = 0 until point 96 and 1 after
ven  en_n  0 dc 0
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
vbyp byp_n 0 pwl(0 {vdd} {t0+8*tb} {vdd} {t0+8*tb+tr} 0)
xien  en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xiss0 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xiss1 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xibyp byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
* band code: block j (points 12j..12j+11) holds band j; block 8 holds band 7 to point 104, then band 0
vb0 b0_n 0 pwl(0 {vdd} {t0+1*tb} {vdd} {t0+1*tb+tr} 0 {t0+2*tb} 0 {t0+2*tb+tr} {vdd}
+ {t0+3*tb} {vdd} {t0+3*tb+tr} 0 {t0+4*tb} 0 {t0+4*tb+tr} {vdd} {t0+5*tb} {vdd} {t0+5*tb+tr} 0
+ {t0+6*tb} 0 {t0+6*tb+tr} {vdd} {t0+7*tb} {vdd} {t0+7*tb+tr} 0 {t0+105*tp} 0 {t0+105*tp+tr} {vdd})
vb1 b1_n 0 pwl(0 {vdd} {t0+2*tb} {vdd} {t0+2*tb+tr} 0 {t0+4*tb} 0 {t0+4*tb+tr} {vdd}
+ {t0+6*tb} {vdd} {t0+6*tb+tr} 0 {t0+105*tp} 0 {t0+105*tp+tr} {vdd})
vb2 b2_n 0 pwl(0 {vdd} {t0+4*tb} {vdd} {t0+4*tb+tr} 0 {t0+105*tp} 0 {t0+105*tp+tr} {vdd})
xib0 b0_n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_2
xib1 b1_n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_2
xib2 b2_n 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_2
* fine legs, the same in every block: leg k is on for n = k..10 (k <= 3) or n = k..8 (k >= 4)
vf1 f1_n 0 pulse({vdd} 0 {t0+1*tp} {tr} {tr} {(mm > 0 ? 7 : 10)*tp-tr} {tb})
vf2 f2_n 0 pulse({vdd} 0 {t0+2*tp} {tr} {tr} {(mm > 0 ? 6 : 9)*tp-tr} {tb})
vf3 f3_n 0 pulse({vdd} 0 {t0+3*tp} {tr} {tr} {(mm > 0 ? 5 : 8)*tp-tr} {tb})
vf4 f4_n 0 pulse({vdd} 0 {t0+4*tp} {tr} {tr} {(mm > 0 ? 4 : 5)*tp-tr} {tb})
vf5 f5_n 0 pulse({vdd} 0 {t0+5*tp} {tr} {tr} {(mm > 0 ? 3 : 4)*tp-tr} {tb})
vf6 f6_n 0 pulse({vdd} 0 {t0+6*tp} {tr} {tr} {(mm > 0 ? 2 : 3)*tp-tr} {tb})
vf7 f7_n 0 pulse({vdd} 0 {t0+7*tp} {tr} {tr} {(mm > 0 ? 1 : 2)*tp-tr} {tb})
xif1 f1_n 0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_2
xif2 f2_n 0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_2
xif3 f3_n 0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_2
xif4 f4_n 0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_2
xif5 f5_n 0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_2
xif6 f6_n 0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_2
xif7 f7_n 0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_2
* control voltage, the same in every block: 0.75 V for n = 0..7, 1.10 V for n = 8, 9, 0.40 V for n = 10, 11
vvc vctrl 0 pwl(0 0.75 {8*tp-tr} 0.75 {8*tp} {mm > 0 ? 0.75 : 1.1} {10*tp-tr} {mm > 0 ? 0.75 : 1.1}
+ {10*tp} {mm > 0 ? 0.75 : 0.4} {12*tp-tr} {mm > 0 ? 0.75 : 0.4} {12*tp} 0.75)
+ r=0 td={t0}
* wire load: 20 fF on vctrl (a net between blocks)
cwvc vctrl 0 20f

* the regulator
xldo vdd 0 vbg vreg en byp ss0 ss1 ldo
* the ring's supply current is read through a 0 V source (an ammeter, no element of the IP)
vim vreg vreg_ring dc 0
xring vctrl band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7 op1 op2 op3 on1 on2 on3
+ vreg_ring 0 ring_core
* wire load: 20 fF on each net between ring_core and d2s
cwop op3 0 20f
cwon on3 0 20f
xd2s op3 on3 ck clk vreg vdd 0 d2s
* wire load: 20 fF on ck and on clk (nets between blocks)
cwck ck 0 20f
cwclk clk 0 20f
* ck's next stage: the first div2, with the 20 fF route to the second on q
xdiv ck q qb vdd 0 div2
cwq q 0 20f
* clk's next stage: the spine, ending in the tile's clkbuf_16 (spine.spice)
xsp clk clk_end vdd 0 spine
.include ../spice/spine.spice

.option method=trap
.csparam mmrun = {mm}
.control
set num_threads=1
save clk clk_end vreg vim#branch vdd
* 50 steps a cycle at 1 GHz
if mmrun > 0
  tran 20p 2220n 0 20p
else
  tran 20p 3540n 0 20p
end
* the sequence's times, as in the .param lines above
let t0 = 300e-9
let tp = 30e-9
let tset = 12e-9
let np = 108
let nb = 12
if mmrun > 0
  let np = 64
  let nb = 8
end
let vth = v(vdd)[0]/2
let f = vector(np)*0
let ok = vector(np)*0
let i = 0
* frequency of each point: five periods after the settling time, at d2s's output
while i < np
  let ws = t0 + i*tp + tset
  let we = t0 + (i+1)*tp
  let ta = -1
  let tb = -1
  meas tran ta when v(clk)=$&vth rise=1 from=$&ws to=$&we
  meas tran tb when v(clk)=$&vth rise=6 from=$&ws to=$&we
  if ta >= ws
    if tb > ta
      if tb <= we
        let f[i] = 5/(tb-ta)/1e6
        let ok[i] = 1
      end
    end
  end
  let i = i + 1
end
* echo the table (development aid; figures are the name = number lines below)
let i = 0
while i < np
  let fi = f[i]
  let oi = ok[i]
  echo "point $&i ok $&oi f $&fi"
  let i = i + 1
end
* fine steps at vmid over every band and step, in % of the lower count's frequency
let allok = 1
let smin = 1e9
let smax = -1e9
let k = 0
while k < 8
  let n = 1
  while n < 8
    let a = nb*k + n
    if ok[a] = 0 | ok[a-1] = 0
      let allok = 0
    else
      let s = 100*(f[a] - f[a-1])/f[a-1]
      if s < smin
        let smin = s
      end
      if s > smax
        let smax = s
      end
    end
    let n = n + 1
  end
  let k = k + 1
end
if allok = 1
  echo "fine_step_min_pct = $&smin"
  echo "fine_step_max_pct = $&smax"
else
  echo "osc: a fine point has no frequency; fine steps not computed"
end
* corner runs only: the points below are not in a mismatch sample's sequence
if mmrun = 0
  * fmin: band 0, no leg, 0.40 V (point 11); fmax: band 7, 7 legs, 1.10 V (point 92)
  if ok[11] = 1
    let x = f[11]
    echo "fmin_mhz = $&x"
  else
    echo "osc: no frequency at fmin's point"
  end
  if ok[92] = 1
    let x = f[92]
    echo "fmax_mhz = $&x"
  else
    echo "osc: no frequency at fmax's point"
  end
  * search points: fine 3, vmid; band 0 (point 3) and band 7 (point 87)
  if ok[3] = 1
    let x = f[3]
    echo "search_b0_mhz = $&x"
  else
    echo "osc: no frequency at band 0's search point"
  end
  if ok[87] = 1
    let x = f[87]
    echo "search_b7_mhz = $&x"
  else
    echo "osc: no frequency at band 7's search point"
  end
  * bypass: band 7, 7 legs, 1.10 V (point 104); band 0, no leg, 0.40 V (point 107)
  if ok[104] = 1
    let x = f[104]
    echo "bypass_fmax_mhz = $&x"
  else
    echo "osc: no frequency at bypass fmax's point"
  end
  if ok[107] = 1
    let x = f[107]
    echo "bypass_fmin_mhz = $&x"
  else
    echo "osc: no frequency at bypass fmin's point"
  end
  * band overlap at 3 legs: least (f_hi(k) - f_lo(k+1)) / min(span k, span k+1), f_hi at n = 9, f_lo at n = 10
  let allok = 1
  let ovl = 1e9
  let k = 0
  while k < 7
    let a = 12*k
    let b = 12*(k+1)
    if ok[a+9] = 0 | ok[a+10] = 0 | ok[b+9] = 0 | ok[b+10] = 0
      let allok = 0
    else
      let spa = f[a+9] - f[a+10]
      let spb = f[b+9] - f[b+10]
      let spm = spa
      if spb < spa
        let spm = spb
      end
      if spm > 0
        let o = 100*(f[a+9] - f[b+10])/spm
        if o < ovl
          let ovl = o
        end
      else
        let allok = 0
      end
    end
    let k = k + 1
  end
  if allok = 1
    echo "band_overlap_pct = $&ovl"
  else
    echo "osc: a band edge has no frequency or no span; band_overlap_pct not computed"
  end
  * ring current: mean current into ring_core over the vmid point nearest 800 MHz
  let best = -1
  let dbest = 1e9
  let k = 0
  while k < 8
    let n = 0
    while n < 8
      let a = 12*k + n
      if ok[a] = 1
        let d = abs(f[a] - 800)
        if d < dbest
          let dbest = d
          let best = a
        end
      end
      let n = n + 1
    end
    let k = k + 1
  end
  if best >= 0
    let ws = t0 + best*tp + tset
    let we = t0 + (best+1)*tp
    let ir = -1
    meas tran ir avg i(vim) from=$&ws to=$&we
    let fb = f[best]
    echo "osc: ring current taken at point $&best, $&fb MHz"
    if ir > 0
      let x = ir*1000
      echo "ring_ma = $&x"
    else
      echo "osc: ring current not measured"
    end
    * duty cycle at the spine end over the same five periods
    let ta = -1
    let tf = -1
    let tb = -1
    meas tran ta when v(clk_end)=$&vth rise=1 from=$&ws to=$&we
    meas tran tb when v(clk_end)=$&vth rise=6 from=$&ws to=$&we
    meas tran tf when v(clk_end)=$&vth fall=1 from=$&ta to=$&we
    if ta >= ws & tf > ta & tb > tf
      let x = 100*(tf-ta)/((tb-ta)/5)
      echo "duty_pct = $&x"
    else
      echo "osc: duty cycle not measured"
    end
  else
    echo "osc: no vmid point oscillates; ring_ma not measured"
  end
end
.endc
.end
