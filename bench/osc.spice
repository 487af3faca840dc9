* ------------------------------------------------------------------------------------------------
* osc.spice: regulator, ring, d2s and spine; range, bands, fine steps
* ------------------------------------------------------------------------------------------------
* Point sequence (one transient; codes from sources through kit inverters), a block a band 0..7:
*   corner run: i = 0..7 legs at vmid (0.75 V), 7 legs at 1.10 V (fmax in band 7), f_hi (3 legs,
*     1.10 V), f_lo (3 legs, 0.40 V), no leg at 0.40 V (fmin in band 0); then a ninth block with
*     byp = 1, band 7 at its 1.10 V, 7-leg point (bypass fmax) and band 0 at its last point
*     (bypass fmin). The regulator does not restart after bypass (doc/failures.md): bypass is last.
*   mismatch sample (MC_MM_SWITCH = 1): 0..7 legs at vmid
* Each point: a settling time for the step before it, then a read: 24 ns in bands 0 and 1 and at
* the bypass block's band 0 points (three rising edges at 120 MHz), 12 ns elsewhere (three at
* 250 MHz, fifteen at 1.2 GHz). Frequency at d2s's output; duty at the spine end.
.param mm = {MC_MM_SWITCH}
.param tr = 100p
* read windows: w in bands 2..7, wl in bands 0 and 1 and at the bypass block's band 0 points
.param w = 12n
.param wl = 24n
* settling: band change, one leg, vctrl up, legs off, vctrl down, band change (sample)
.param s0 = 12n
.param sf = 3n
.param sv = 6n
.param s3 = 4n
.param slo = 10n
.param sb = 8n
* point starts in a block (i = 1 and 8..11) and block length, short (s) and long (l) reads
.param q1s = {(mm > 0 ? sb : s0) + w}
.param q8s = {q1s + 7*(sf + w)}
.param q9s = {q8s + sv + w}
.param q10s = {q9s + s3 + w}
.param q11s = {q10s + slo + w}
.param lbs = {mm > 0 ? q8s : q11s + s3 + w}
.param q1l = {(mm > 0 ? sb : s0) + wl}
.param q8l = {q1l + 7*(sf + wl)}
.param q9l = {q8l + sv + wl}
.param q10l = {q9l + s3 + wl}
.param q11l = {q10l + slo + wl}
.param lbl = {mm > 0 ? q8l : q11l + s3 + wl}
* bypass block: short reads to i = 9, long at i = 10 and 11
.param q11b = {q10s + slo + wl}
.param lbb = {q11b + s3 + wl}
* first read at 300 ns (a sample at tt: 60 ns): the ring starts slowly at ss and -40 C
.param tst = {mm > 0 ? 60n - sb : 300n - s0}
* block starts: bands 0 and 1 long, 2..7 short, then the bypass block
.param t0 = {tst}
.param t1 = {tst + lbl}
.param t2 = {tst + 2*lbl}
.param t3 = {t2 + lbs}
.param t4 = {t2 + 2*lbs}
.param t5 = {t2 + 3*lbs}
.param t6 = {t2 + 4*lbs}
.param t7 = {t2 + 5*lbs}
.param t8 = {t2 + 6*lbs}
.param tstop = {mm > 0 ? t8 : t8 + lbb}
* legs on until the end of these points: i = 8 (legs 4..7), i = 10 (legs 1..3)
.param e4s = {mm > 0 ? lbs : q9s}
.param e1s = {mm > 0 ? lbs : q11s}
.param e4l = {mm > 0 ? lbl : q9l}
.param e1l = {mm > 0 ? lbl : q11l}
.param e1b = {q11b}
* control steps in a block (a sample holds 0.75 V: steps inside the block's end, at no change)
.param v8s = {mm > 0 ? lbs - 4*tr : q8s}
.param v10s = {mm > 0 ? lbs - 2*tr : q10s}
.param v8l = {mm > 0 ? lbl - 4*tr : q8l}
.param v10l = {mm > 0 ? lbl - 2*tr : q10l}

vsup vdd 0 dc {vdd}
* the chip's bandgap pin: {vbg} behind 5 kOhm
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k

* codes: each source is its code's complement, into a kit inv_2 on vdd
ven  en_n  0 dc 0
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
* byp: from block 8 on (corner runs)
vbyp byp_n 0 pwl(0 {vdd} {t8} {vdd} {t8+tr} {mm > 0 ? vdd : 0})
xien  en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xiss0 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xiss1 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xibyp byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
* band k in block k; in block 8 band 0, then band 7 from point 7 and band 0 from point 10
.param t8a = {t8+q8s-sf-w}
.param t8b = {t8+q10s}
vb0 b0_n 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd}
+ {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd} {t5} {vdd} {t5+tr} 0
+ {t6} 0 {t6+tr} {vdd} {t7} {vdd} {t7+tr} 0 {t8} 0 {t8+tr} {vdd}
+ {t8a} {vdd} {t8a+tr} 0 {t8b} 0 {t8b+tr} {vdd})
vb1 b1_n 0 pwl(0 {vdd} {t2} {vdd} {t2+tr} 0 {t4} 0 {t4+tr} {vdd}
+ {t6} {vdd} {t6+tr} 0 {t8} 0 {t8+tr} {vdd} {t8a} {vdd} {t8a+tr} 0
+ {t8b} 0 {t8b+tr} {vdd})
vb2 b2_n 0 pwl(0 {vdd} {t4} {vdd} {t4+tr} 0 {t8} 0 {t8+tr} {vdd} {t8a} {vdd}
+ {t8a+tr} 0 {t8b} 0 {t8b+tr} {vdd})
xib0 b0_n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_2
xib1 b1_n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_2
xib2 b2_n 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_2
* fine legs: leg m on from point m to the end of point 8 (m >= 4) or 10 (m <= 3) of each block
vf1 f1_n 0 pwl(0 {vdd} {t0+q1l+0*(sf+wl)} {vdd} {t0+q1l+0*(sf+wl)+tr} 0 {t0+e1l} 0 {t0+e1l+tr} {vdd}
+ {t1+q1l+0*(sf+wl)} {vdd} {t1+q1l+0*(sf+wl)+tr} 0 {t1+e1l} 0 {t1+e1l+tr} {vdd}
+ {t2+q1s+0*(sf+w)} {vdd} {t2+q1s+0*(sf+w)+tr} 0 {t2+e1s} 0 {t2+e1s+tr} {vdd}
+ {t3+q1s+0*(sf+w)} {vdd} {t3+q1s+0*(sf+w)+tr} 0 {t3+e1s} 0 {t3+e1s+tr} {vdd}
+ {t4+q1s+0*(sf+w)} {vdd} {t4+q1s+0*(sf+w)+tr} 0 {t4+e1s} 0 {t4+e1s+tr} {vdd}
+ {t5+q1s+0*(sf+w)} {vdd} {t5+q1s+0*(sf+w)+tr} 0 {t5+e1s} 0 {t5+e1s+tr} {vdd}
+ {t6+q1s+0*(sf+w)} {vdd} {t6+q1s+0*(sf+w)+tr} 0 {t6+e1s} 0 {t6+e1s+tr} {vdd}
+ {t7+q1s+0*(sf+w)} {vdd} {t7+q1s+0*(sf+w)+tr} 0 {t7+e1s} 0 {t7+e1s+tr} {vdd}
+ {t8+q1s+0*(sf+w)} {vdd} {t8+q1s+0*(sf+w)+tr} 0 {t8+e1b} 0 {t8+e1b+tr} {vdd})
vf2 f2_n 0 pwl(0 {vdd} {t0+q1l+1*(sf+wl)} {vdd} {t0+q1l+1*(sf+wl)+tr} 0 {t0+e1l} 0 {t0+e1l+tr} {vdd}
+ {t1+q1l+1*(sf+wl)} {vdd} {t1+q1l+1*(sf+wl)+tr} 0 {t1+e1l} 0 {t1+e1l+tr} {vdd}
+ {t2+q1s+1*(sf+w)} {vdd} {t2+q1s+1*(sf+w)+tr} 0 {t2+e1s} 0 {t2+e1s+tr} {vdd}
+ {t3+q1s+1*(sf+w)} {vdd} {t3+q1s+1*(sf+w)+tr} 0 {t3+e1s} 0 {t3+e1s+tr} {vdd}
+ {t4+q1s+1*(sf+w)} {vdd} {t4+q1s+1*(sf+w)+tr} 0 {t4+e1s} 0 {t4+e1s+tr} {vdd}
+ {t5+q1s+1*(sf+w)} {vdd} {t5+q1s+1*(sf+w)+tr} 0 {t5+e1s} 0 {t5+e1s+tr} {vdd}
+ {t6+q1s+1*(sf+w)} {vdd} {t6+q1s+1*(sf+w)+tr} 0 {t6+e1s} 0 {t6+e1s+tr} {vdd}
+ {t7+q1s+1*(sf+w)} {vdd} {t7+q1s+1*(sf+w)+tr} 0 {t7+e1s} 0 {t7+e1s+tr} {vdd}
+ {t8+q1s+1*(sf+w)} {vdd} {t8+q1s+1*(sf+w)+tr} 0 {t8+e1b} 0 {t8+e1b+tr} {vdd})
vf3 f3_n 0 pwl(0 {vdd} {t0+q1l+2*(sf+wl)} {vdd} {t0+q1l+2*(sf+wl)+tr} 0 {t0+e1l} 0 {t0+e1l+tr} {vdd}
+ {t1+q1l+2*(sf+wl)} {vdd} {t1+q1l+2*(sf+wl)+tr} 0 {t1+e1l} 0 {t1+e1l+tr} {vdd}
+ {t2+q1s+2*(sf+w)} {vdd} {t2+q1s+2*(sf+w)+tr} 0 {t2+e1s} 0 {t2+e1s+tr} {vdd}
+ {t3+q1s+2*(sf+w)} {vdd} {t3+q1s+2*(sf+w)+tr} 0 {t3+e1s} 0 {t3+e1s+tr} {vdd}
+ {t4+q1s+2*(sf+w)} {vdd} {t4+q1s+2*(sf+w)+tr} 0 {t4+e1s} 0 {t4+e1s+tr} {vdd}
+ {t5+q1s+2*(sf+w)} {vdd} {t5+q1s+2*(sf+w)+tr} 0 {t5+e1s} 0 {t5+e1s+tr} {vdd}
+ {t6+q1s+2*(sf+w)} {vdd} {t6+q1s+2*(sf+w)+tr} 0 {t6+e1s} 0 {t6+e1s+tr} {vdd}
+ {t7+q1s+2*(sf+w)} {vdd} {t7+q1s+2*(sf+w)+tr} 0 {t7+e1s} 0 {t7+e1s+tr} {vdd}
+ {t8+q1s+2*(sf+w)} {vdd} {t8+q1s+2*(sf+w)+tr} 0 {t8+e1b} 0 {t8+e1b+tr} {vdd})
vf4 f4_n 0 pwl(0 {vdd} {t0+q1l+3*(sf+wl)} {vdd} {t0+q1l+3*(sf+wl)+tr} 0 {t0+e4l} 0 {t0+e4l+tr} {vdd}
+ {t1+q1l+3*(sf+wl)} {vdd} {t1+q1l+3*(sf+wl)+tr} 0 {t1+e4l} 0 {t1+e4l+tr} {vdd}
+ {t2+q1s+3*(sf+w)} {vdd} {t2+q1s+3*(sf+w)+tr} 0 {t2+e4s} 0 {t2+e4s+tr} {vdd}
+ {t3+q1s+3*(sf+w)} {vdd} {t3+q1s+3*(sf+w)+tr} 0 {t3+e4s} 0 {t3+e4s+tr} {vdd}
+ {t4+q1s+3*(sf+w)} {vdd} {t4+q1s+3*(sf+w)+tr} 0 {t4+e4s} 0 {t4+e4s+tr} {vdd}
+ {t5+q1s+3*(sf+w)} {vdd} {t5+q1s+3*(sf+w)+tr} 0 {t5+e4s} 0 {t5+e4s+tr} {vdd}
+ {t6+q1s+3*(sf+w)} {vdd} {t6+q1s+3*(sf+w)+tr} 0 {t6+e4s} 0 {t6+e4s+tr} {vdd}
+ {t7+q1s+3*(sf+w)} {vdd} {t7+q1s+3*(sf+w)+tr} 0 {t7+e4s} 0 {t7+e4s+tr} {vdd}
+ {t8+q1s+3*(sf+w)} {vdd} {t8+q1s+3*(sf+w)+tr} 0 {t8+e4s} 0 {t8+e4s+tr} {vdd})
vf5 f5_n 0 pwl(0 {vdd} {t0+q1l+4*(sf+wl)} {vdd} {t0+q1l+4*(sf+wl)+tr} 0 {t0+e4l} 0 {t0+e4l+tr} {vdd}
+ {t1+q1l+4*(sf+wl)} {vdd} {t1+q1l+4*(sf+wl)+tr} 0 {t1+e4l} 0 {t1+e4l+tr} {vdd}
+ {t2+q1s+4*(sf+w)} {vdd} {t2+q1s+4*(sf+w)+tr} 0 {t2+e4s} 0 {t2+e4s+tr} {vdd}
+ {t3+q1s+4*(sf+w)} {vdd} {t3+q1s+4*(sf+w)+tr} 0 {t3+e4s} 0 {t3+e4s+tr} {vdd}
+ {t4+q1s+4*(sf+w)} {vdd} {t4+q1s+4*(sf+w)+tr} 0 {t4+e4s} 0 {t4+e4s+tr} {vdd}
+ {t5+q1s+4*(sf+w)} {vdd} {t5+q1s+4*(sf+w)+tr} 0 {t5+e4s} 0 {t5+e4s+tr} {vdd}
+ {t6+q1s+4*(sf+w)} {vdd} {t6+q1s+4*(sf+w)+tr} 0 {t6+e4s} 0 {t6+e4s+tr} {vdd}
+ {t7+q1s+4*(sf+w)} {vdd} {t7+q1s+4*(sf+w)+tr} 0 {t7+e4s} 0 {t7+e4s+tr} {vdd}
+ {t8+q1s+4*(sf+w)} {vdd} {t8+q1s+4*(sf+w)+tr} 0 {t8+e4s} 0 {t8+e4s+tr} {vdd})
vf6 f6_n 0 pwl(0 {vdd} {t0+q1l+5*(sf+wl)} {vdd} {t0+q1l+5*(sf+wl)+tr} 0 {t0+e4l} 0 {t0+e4l+tr} {vdd}
+ {t1+q1l+5*(sf+wl)} {vdd} {t1+q1l+5*(sf+wl)+tr} 0 {t1+e4l} 0 {t1+e4l+tr} {vdd}
+ {t2+q1s+5*(sf+w)} {vdd} {t2+q1s+5*(sf+w)+tr} 0 {t2+e4s} 0 {t2+e4s+tr} {vdd}
+ {t3+q1s+5*(sf+w)} {vdd} {t3+q1s+5*(sf+w)+tr} 0 {t3+e4s} 0 {t3+e4s+tr} {vdd}
+ {t4+q1s+5*(sf+w)} {vdd} {t4+q1s+5*(sf+w)+tr} 0 {t4+e4s} 0 {t4+e4s+tr} {vdd}
+ {t5+q1s+5*(sf+w)} {vdd} {t5+q1s+5*(sf+w)+tr} 0 {t5+e4s} 0 {t5+e4s+tr} {vdd}
+ {t6+q1s+5*(sf+w)} {vdd} {t6+q1s+5*(sf+w)+tr} 0 {t6+e4s} 0 {t6+e4s+tr} {vdd}
+ {t7+q1s+5*(sf+w)} {vdd} {t7+q1s+5*(sf+w)+tr} 0 {t7+e4s} 0 {t7+e4s+tr} {vdd}
+ {t8+q1s+5*(sf+w)} {vdd} {t8+q1s+5*(sf+w)+tr} 0 {t8+e4s} 0 {t8+e4s+tr} {vdd})
vf7 f7_n 0 pwl(0 {vdd} {t0+q1l+6*(sf+wl)} {vdd} {t0+q1l+6*(sf+wl)+tr} 0 {t0+e4l} 0 {t0+e4l+tr} {vdd}
+ {t1+q1l+6*(sf+wl)} {vdd} {t1+q1l+6*(sf+wl)+tr} 0 {t1+e4l} 0 {t1+e4l+tr} {vdd}
+ {t2+q1s+6*(sf+w)} {vdd} {t2+q1s+6*(sf+w)+tr} 0 {t2+e4s} 0 {t2+e4s+tr} {vdd}
+ {t3+q1s+6*(sf+w)} {vdd} {t3+q1s+6*(sf+w)+tr} 0 {t3+e4s} 0 {t3+e4s+tr} {vdd}
+ {t4+q1s+6*(sf+w)} {vdd} {t4+q1s+6*(sf+w)+tr} 0 {t4+e4s} 0 {t4+e4s+tr} {vdd}
+ {t5+q1s+6*(sf+w)} {vdd} {t5+q1s+6*(sf+w)+tr} 0 {t5+e4s} 0 {t5+e4s+tr} {vdd}
+ {t6+q1s+6*(sf+w)} {vdd} {t6+q1s+6*(sf+w)+tr} 0 {t6+e4s} 0 {t6+e4s+tr} {vdd}
+ {t7+q1s+6*(sf+w)} {vdd} {t7+q1s+6*(sf+w)+tr} 0 {t7+e4s} 0 {t7+e4s+tr} {vdd}
+ {t8+q1s+6*(sf+w)} {vdd} {t8+q1s+6*(sf+w)+tr} 0 {t8+e4s} 0 {t8+e4s+tr} {vdd})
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
vvc vctrl 0 pwl(0 0.75
+ {t0+v8l-tr} 0.75 {t0+v8l} {vhi} {t0+v10l-tr} {vhi} {t0+v10l} {vlo} {t0+lbl-tr} {vlo} {t0+lbl} 0.75
+ {t1+v8l-tr} 0.75 {t1+v8l} {vhi} {t1+v10l-tr} {vhi} {t1+v10l} {vlo} {t1+lbl-tr} {vlo} {t1+lbl} 0.75
+ {t2+v8s-tr} 0.75 {t2+v8s} {vhi} {t2+v10s-tr} {vhi} {t2+v10s} {vlo} {t2+lbs-tr} {vlo} {t2+lbs} 0.75
+ {t3+v8s-tr} 0.75 {t3+v8s} {vhi} {t3+v10s-tr} {vhi} {t3+v10s} {vlo} {t3+lbs-tr} {vlo} {t3+lbs} 0.75
+ {t4+v8s-tr} 0.75 {t4+v8s} {vhi} {t4+v10s-tr} {vhi} {t4+v10s} {vlo} {t4+lbs-tr} {vlo} {t4+lbs} 0.75
+ {t5+v8s-tr} 0.75 {t5+v8s} {vhi} {t5+v10s-tr} {vhi} {t5+v10s} {vlo} {t5+lbs-tr} {vlo} {t5+lbs} 0.75
+ {t6+v8s-tr} 0.75 {t6+v8s} {vhi} {t6+v10s-tr} {vhi} {t6+v10s} {vlo} {t6+lbs-tr} {vlo} {t6+lbs} 0.75
+ {t7+v8s-tr} 0.75 {t7+v8s} {vhi} {t7+v10s-tr} {vhi} {t7+v10s} {vlo} {t7+lbs-tr} {vlo} {t7+lbs} 0.75
+ {t8+q8s-tr} 0.75 {t8+q8s} {vhi} {t8+q10s-tr} {vhi} {t8+q10s} {vlo} {t8+lbb-tr} {vlo} {t8+lbb} 0.75)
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
.include ../spice/spine.spice

.option method=trap
.csparam mmrun = {mm}
.csparam rw = {w}
.csparam rwl = {wl}
.csparam rtst = {tst}
.csparam rlbs = {lbs}
.csparam rlbl = {lbl}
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
* read windows [ws, ws + wp]: point i of block k at 12 k + i (corner run) or 8 k + i (sample)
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
* read length of each point, and block starts
let wp = vector(np)*0 + rw
let bst = vector(9)*0
let k = 0
while k < 9
  if k > 1
    let bst[k] = rtst + 2*rlbl + (k - 2)*rlbs
  else
    let bst[k] = rtst + k*rlbl
  end
  let k = k + 1
end
let i = 0
while i < np
  let k = floor(i/nb)
  let n = i - nb*k
  if k < 2
    let wp[i] = rwl
  end
  if k = 8 & n >= 10
    let wp[i] = rwl
  end
  let i = i + 1
end
let ws = vector(np)*0
let i = 0
while i < np
  let k = floor(i/nb)
  let n = i - nb*k
  let tq = bst[k]
  let j = 0
  while j < n
    let tq = tq + stl[j] + wp[nb*k + j]
    let j = j + 1
  end
  let ws[i] = tq + stl[n]
  let i = i + 1
end
* frequency of each point: rising edges of clk inside [ws, ws + wp], (n - 1) / (t_n - t_1), n >= 3
let f = vector(np)*0
let ok = vector(np)*0
let i = 0
while i < np
  let a = ws[i]
  let e = ws[i] + wp[i]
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
    let e = ws[best] + wp[best]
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
