* ------------------------------------------------------------------------------------------------
* ring_osc.spice: the osc bench with a 24 ns read, for band 0 near 150 MHz
* ------------------------------------------------------------------------------------------------
* Point sequence (one transient; codes from sources through kit inverters), a block a band 0..7:
*   corner run: i = 0..7 legs at vmid (0.75 V), 7 legs at 1.10 V (fmax in band 7), f_hi (3 legs,
*     1.10 V), f_lo (3 legs, 0.40 V), no leg at 0.40 V (fmin in band 0); then a ninth block with
*     byp = 1, band 7 at its 1.10 V, 7-leg point (bypass fmax) and band 0 at its last point
*     (bypass fmin). The regulator does not restart after bypass (doc/failures.md): bypass is last.
*   mismatch sample (MC_MM_SWITCH = 1): 0..7 legs at vmid
* Each point: a settling time for the step before it, then a 24 ns read (four rising edges at
* 150 MHz, thirty at 1.2 GHz). Frequency at d2s's output; duty at the spine end.
.param mm = {MC_MM_SWITCH}
.param tr = 100p
* read window
.param w = 24n
* settling: band change, one leg, vctrl up, legs off, vctrl down, band change (sample)
.param s0 = 12n
.param sf = 3n
.param sv = 6n
.param s3 = 4n
.param slo = 10n
.param sb = 8n
* point starts in a block: i = 1 and 8..11; block length
.param q1 = {(mm > 0 ? sb : s0) + w}
.param q8 = {q1 + 7*(sf + w)}
.param q9 = {q8 + sv + w}
.param q10 = {q9 + s3 + w}
.param q11 = {q10 + slo + w}
.param lb = {mm > 0 ? q8 : q11 + s3 + w}
* first read at 300 ns (a sample at tt: 60 ns): the ring starts slowly at ss and -40 C
.param tst = {mm > 0 ? 60n - sb : 300n - s0}
.param tstop = {mm > 0 ? tst + 8*lb : tst + 9*lb}
* legs on until the end of these points: i = 8 (legs 4..7), i = 10 (legs 1..3)
.param e4 = {mm > 0 ? lb : q9}
.param e1 = {mm > 0 ? lb : q11}

vsup vdd 0 dc {vdd}
* the chip's bandgap pin: {vbg} behind 5 kOhm
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k

* codes: each source is its code's complement, into a kit inv_2 on vdd
ven  en_n  0 dc 0
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
* byp: from block 8 on (corner runs)
vbyp byp_n 0 pwl(0 {vdd} {tst+8*lb} {vdd} {tst+8*lb+tr} {mm > 0 ? vdd : 0})
xien  en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xiss0 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xiss1 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xibyp byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
* band k in block k; in block 8 band 0, then band 7 from point 7 and band 0 from point 10
.param t8 = {tst+8*lb}
.param t8a = {t8+q8-sf-w}
.param t8b = {t8+q10}
vb0 b0_n 0 pwl(0 {vdd} {tst+1*lb} {vdd} {tst+1*lb+tr} 0 {tst+2*lb} 0 {tst+2*lb+tr} {vdd}
+ {tst+3*lb} {vdd} {tst+3*lb+tr} 0 {tst+4*lb} 0 {tst+4*lb+tr} {vdd} {tst+5*lb} {vdd} {tst+5*lb+tr} 0
+ {tst+6*lb} 0 {tst+6*lb+tr} {vdd} {tst+7*lb} {vdd} {tst+7*lb+tr} 0 {t8} 0 {t8+tr} {vdd}
+ {t8a} {vdd} {t8a+tr} 0 {t8b} 0 {t8b+tr} {vdd})
vb1 b1_n 0 pwl(0 {vdd} {tst+2*lb} {vdd} {tst+2*lb+tr} 0 {tst+4*lb} 0 {tst+4*lb+tr} {vdd}
+ {tst+6*lb} {vdd} {tst+6*lb+tr} 0 {t8} 0 {t8+tr} {vdd} {t8a} {vdd} {t8a+tr} 0
+ {t8b} 0 {t8b+tr} {vdd})
vb2 b2_n 0 pwl(0 {vdd} {tst+4*lb} {vdd} {tst+4*lb+tr} 0 {t8} 0 {t8+tr} {vdd} {t8a} {vdd}
+ {t8a+tr} 0 {t8b} 0 {t8b+tr} {vdd})
xib0 b0_n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_2
xib1 b1_n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_2
xib2 b2_n 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_2
* fine legs: leg m on from point m to the end of point 8 (m >= 4) or 10 (m <= 3) of each block
vf1 f1_n 0 pulse({vdd} 0 {tst+q1+0*(sf+w)} {tr} {tr} {e1-q1-0*(sf+w)-tr} {lb})
vf2 f2_n 0 pulse({vdd} 0 {tst+q1+1*(sf+w)} {tr} {tr} {e1-q1-1*(sf+w)-tr} {lb})
vf3 f3_n 0 pulse({vdd} 0 {tst+q1+2*(sf+w)} {tr} {tr} {e1-q1-2*(sf+w)-tr} {lb})
vf4 f4_n 0 pulse({vdd} 0 {tst+q1+3*(sf+w)} {tr} {tr} {e4-q1-3*(sf+w)-tr} {lb})
vf5 f5_n 0 pulse({vdd} 0 {tst+q1+4*(sf+w)} {tr} {tr} {e4-q1-4*(sf+w)-tr} {lb})
vf6 f6_n 0 pulse({vdd} 0 {tst+q1+5*(sf+w)} {tr} {tr} {e4-q1-5*(sf+w)-tr} {lb})
vf7 f7_n 0 pulse({vdd} 0 {tst+q1+6*(sf+w)} {tr} {tr} {e4-q1-6*(sf+w)-tr} {lb})
xif1 f1_n 0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_2
xif2 f2_n 0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_2
xif3 f3_n 0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_2
xif4 f4_n 0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_2
xif5 f5_n 0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_2
xif6 f6_n 0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_2
xif7 f7_n 0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_2
* control voltage in a block: 0.75 V, 1.10 V from point 8, 0.40 V from point 10
.param vlo = {mm > 0 ? 0.75 : 0.4}
.param vhi = {mm > 0 ? 0.75 : 1.1}
vvc vctrl 0 pwl(0 0.75 {q8-tr} 0.75 {q8} {vhi} {q10-tr} {vhi} {q10} {vlo} {lb-tr} {vlo} {lb} 0.75)
+ r=0 td={tst}
* wire load: 20 fF on vctrl (a net between blocks)
cwvc vctrl 0 20f

* the regulator
xldo vdd 0 vbg vreg en byp ss0 ss1 ldo
* ammeter on the ring's rail (no element of the IP)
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
* clk's next stage: the spine, ending in the tile's clkbuf_16
xsp clk clk_end vdd 0 spine
.include ../../spice/spine.spice

.option method=trap
.csparam mmrun = {mm}
.csparam rw = {w}
.csparam rtst = {tst}
.csparam rlb = {lb}
.csparam rs0 = {s0}
.csparam rs3 = {s3}
.csparam rslo = {slo}
.csparam rsv = {sv}
.csparam rsf = {sf}
.csparam rsb = {sb}
* 50 steps a cycle at 1 GHz
.tran 20p {tstop} 0 20p
.control
set num_threads=1
save clk clk_end vreg vim#branch vdd
run
let vth = v(vdd)[0]/2
* read windows [ws, ws + w]: point i of block k at 12 k + i (corner run) or 8 k + i (sample)
let nb = 12
let np = 108
let stl = vector(12)*0 + rsf
let stl[0] = rs0
let stl[8] = rsv
let stl[9] = rs3
let stl[10] = rslo
let stl[11] = rs3
if mmrun > 0
  let nb = 8
  let np = 64
  let stl[0] = rsb
end
let off = vector(12)*0
let i = 1
while i < 12
  let off[i] = off[i-1] + stl[i-1] + rw
  let i = i + 1
end
let ws = vector(np)*0
let i = 0
while i < np
  let k = floor(i/nb)
  let n = i - nb*k
  let ws[i] = rtst + k*rlb + off[n] + stl[n]
  let i = i + 1
end
* frequency of each point: rising edges of clk inside [ws, ws + w], (n - 1) / (t_n - t_1), n >= 3
let f = vector(np)*0
let ok = vector(np)*0
let i = 0
while i < np
  let a = ws[i]
  let e = ws[i] + rw
  let ta = -1
  meas tran ta when v(clk)=$&vth rise=1 from=$&a to=$&e
  let n = 1
  let tl = ta
  let more = 1
  while more = 1
    let m = n + 1
    let tb = -1
    meas tran tb when v(clk)=$&vth rise=$&m from=$&a to=$&e
    if tb > tl & tb <= e
      let n = m
      let tl = tb
    else
      let more = 0
    end
  end
  if ta > 0 & n >= 3
    let f[i] = (n - 1)/(tl - ta)/1e6
    let ok[i] = 1
  end
  let i = i + 1
end
let i = 0
while i < np
  let fi = f[i]
  let oi = ok[i]
  echo "point $&i ok $&oi f $&fi"
  let i = i + 1
end
* fine steps at vmid, every band and leg, in % of the lower count's frequency (fine m at i = m)
let allok = 1
let smin = 1e9
let smax = -1e9
let k = 0
while k < 8
  let m = 1
  while m < 8
    let a = nb*k + m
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
    let m = m + 1
  end
  let k = k + 1
end
if allok = 1
  echo "fine_step_min_pct = $&smin"
  echo "fine_step_max_pct = $&smax"
else
  echo "osc: a fine point has no frequency; fine steps not computed"
end
if mmrun = 0
  * fmin (point 11), fmax (band 7, i = 8: point 92), bypass fmin (107) and fmax (104)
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
  if ok[107] = 1
    let x = f[107]
    echo "bypass_fmin_mhz = $&x"
  else
    echo "osc: no frequency at bypass fmin's point"
  end
  if ok[104] = 1
    let x = f[104]
    echo "bypass_fmax_mhz = $&x"
  else
    echo "osc: no frequency at bypass fmax's point"
  end
  * search points: fine 3 at vmid (i = 3) in band 0 (point 3) and band 7 (point 87)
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
  * band overlap at 3 legs: least (f_hi(k) - f_lo(k+1)) / min(span k, span k+1); f_hi at i = 9, f_lo at i = 10
  let allok = 1
  let ovl = 1e9
  let k = 0
  while k < 7
    let a = 12*k + 9
    let b = 12*(k+1) + 9
    if ok[a] = 0 | ok[a+1] = 0 | ok[b] = 0 | ok[b+1] = 0
      let allok = 0
    else
      let spa = f[a] - f[a+1]
      let spb = f[b] - f[b+1]
      let spm = spa
      if spb < spa
        let spm = spb
      end
      if spm > 0
        let o = 100*(f[a] - f[b+1])/spm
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
  * ring current and duty at the spine end: the vmid point nearest 800 MHz
  let best = -1
  let dbest = 1e9
  let k = 0
  while k < 8
    let i = 0
    while i < 8
      let a = 12*k + i
      if ok[a] = 1
        let d = abs(f[a] - 800)
        if d < dbest
          let dbest = d
          let best = a
        end
      end
      let i = i + 1
    end
    let k = k + 1
  end
  if best >= 0
    let a = ws[best]
    let e = ws[best] + rw
    let ir = -1
    meas tran ir avg i(vim) from=$&a to=$&e
    let fb = f[best]
    echo "osc: ring current and duty taken at point $&best, $&fb MHz"
    if ir > 0
      let x = ir*1000
      echo "ring_ma = $&x"
    else
      echo "osc: ring current not measured"
    end
    let ta = -1
    let tf = -1
    meas tran ta when v(clk_end)=$&vth rise=1 from=$&a to=$&e
    meas tran tf when v(clk_end)=$&vth fall=1 from=$&ta to=$&e
    if ta > 0 & tf > ta
      let x = 100*(tf - ta)*fb*1e6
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
