* ------------------------------------------------------------------------------------------------
* ring_osc.spice: the osc bench with a 24 ns read at every point
* ------------------------------------------------------------------------------------------------
* Point sequence (one transient; codes from sources through kit inverters), a block a band 0..7:
*   corner run: i = 0..7 legs at vmid (0.725 V), 7 legs at 0.95 V (fmax in band 7), f_hi (3 legs,
*     0.95 V), f_lo (3 legs, 0.50 V), no leg at 0.50 V (fmin in band 0); then a ninth block with
*     byp = 1, band 7 at its 0.95 V, 7-leg point (bypass fmax) and band 0 at its last point
*     (bypass fmin). The regulator does not restart after bypass (doc/failures.md): bypass is last.
*   mismatch sample (MC_MM_SWITCH = 1): 0..7 legs at vmid
* Each point: a settling time for the step before it, then a 24 ns read (four rising edges at
* 150 MHz, thirty at 1.2 GHz). Frequency at d2s's output; duty at the spine end.
.param mm = {MC_MM_SWITCH}
.param ms = {mm > 0 ? 1 : 0}
.param tr = 100p
* control levels: the window's low threshold, vmid, high threshold
.param vlw = 0.50
.param vmd = 0.725
.param vhw = 0.95
* read windows: band 0..7, bypass block, its band 0 points
.param w0 = 24n
.param w1 = 24n
.param w2 = 24n
.param w3 = 24n
.param w4 = 24n
.param w5 = 24n
.param w6 = 24n
.param w7 = 24n
.param wb = 24n
.param wl = 24n
* settling: band change, one leg, vctrl up, legs off, vctrl down, band change (sample)
.param s0 = 12n
.param sf = 5n
.param sv = 6n
.param s3 = 4n
.param slo = 10n
.param sb = 8n
.param sa = {mm > 0 ? sb : s0}
* in a block of read x: end of point 0 (qs), start of point 8's settling (q8), block length (lb),
* legs 4..7 off (e4), legs 1..3 off (e1), control up (v8) and down (v10); a sample holds vmid and
* ends after point 7 (steps inside the block's end, at no change)
.func qs(x) {sa + x}
.func q8(x) {sa + 8*x + 7*sf}
.func lb(x) {q8(x) + (1 - ms)*(4*x + sv + 2*s3 + slo)}
.func e4(x) {q8(x) + (1 - ms)*(x + sv)}
.func e1(x) {q8(x) + (1 - ms)*(3*x + sv + s3 + slo)}
.func v8(x) {q8(x) - ms*4*tr}
.func v10(x) {q8(x) + (1 - ms)*(2*x + sv + s3) - ms*2*tr}
* bypass block: reads wb to i = 9, wl at i = 10 and 11
.param q10b = {q8(wb) + sv + wb + s3 + wb}
.param q11b = {q10b + slo + wl}
.param lbb = {q11b + s3 + wl}
* first read at 150 ns (a sample at tt: 60 ns); the ring is started by .ic
.param tst = {mm > 0 ? 60n - sb : 150n - s0}
* block starts, then the bypass block
.param t0 = {tst}
.param t1 = {t0 + lb(w0)}
.param t2 = {t1 + lb(w1)}
.param t3 = {t2 + lb(w2)}
.param t4 = {t3 + lb(w3)}
.param t5 = {t4 + lb(w4)}
.param t6 = {t5 + lb(w5)}
.param t7 = {t6 + lb(w6)}
.param t8 = {t7 + lb(w7)}
.param tstop = {mm > 0 ? t8 : t8 + lbb}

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
.param t8a = {t8+q8(wb)-sf-wb}
.param t8b = {t8+q10b}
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
vf1 f1_n 0 pwl(0 {vdd} {t0+qs(w0)+0*(sf+w0)} {vdd} {t0+qs(w0)+0*(sf+w0)+tr} 0 {t0+e1(w0)} 0 {t0+e1(w0)+tr} {vdd}
+ {t1+qs(w1)+0*(sf+w1)} {vdd} {t1+qs(w1)+0*(sf+w1)+tr} 0 {t1+e1(w1)} 0 {t1+e1(w1)+tr} {vdd}
+ {t2+qs(w2)+0*(sf+w2)} {vdd} {t2+qs(w2)+0*(sf+w2)+tr} 0 {t2+e1(w2)} 0 {t2+e1(w2)+tr} {vdd}
+ {t3+qs(w3)+0*(sf+w3)} {vdd} {t3+qs(w3)+0*(sf+w3)+tr} 0 {t3+e1(w3)} 0 {t3+e1(w3)+tr} {vdd}
+ {t4+qs(w4)+0*(sf+w4)} {vdd} {t4+qs(w4)+0*(sf+w4)+tr} 0 {t4+e1(w4)} 0 {t4+e1(w4)+tr} {vdd}
+ {t5+qs(w5)+0*(sf+w5)} {vdd} {t5+qs(w5)+0*(sf+w5)+tr} 0 {t5+e1(w5)} 0 {t5+e1(w5)+tr} {vdd}
+ {t6+qs(w6)+0*(sf+w6)} {vdd} {t6+qs(w6)+0*(sf+w6)+tr} 0 {t6+e1(w6)} 0 {t6+e1(w6)+tr} {vdd}
+ {t7+qs(w7)+0*(sf+w7)} {vdd} {t7+qs(w7)+0*(sf+w7)+tr} 0 {t7+e1(w7)} 0 {t7+e1(w7)+tr} {vdd}
+ {t8+qs(wb)+0*(sf+wb)} {vdd} {t8+qs(wb)+0*(sf+wb)+tr} 0 {t8+q11b} 0 {t8+q11b+tr} {vdd})
vf2 f2_n 0 pwl(0 {vdd} {t0+qs(w0)+1*(sf+w0)} {vdd} {t0+qs(w0)+1*(sf+w0)+tr} 0 {t0+e1(w0)} 0 {t0+e1(w0)+tr} {vdd}
+ {t1+qs(w1)+1*(sf+w1)} {vdd} {t1+qs(w1)+1*(sf+w1)+tr} 0 {t1+e1(w1)} 0 {t1+e1(w1)+tr} {vdd}
+ {t2+qs(w2)+1*(sf+w2)} {vdd} {t2+qs(w2)+1*(sf+w2)+tr} 0 {t2+e1(w2)} 0 {t2+e1(w2)+tr} {vdd}
+ {t3+qs(w3)+1*(sf+w3)} {vdd} {t3+qs(w3)+1*(sf+w3)+tr} 0 {t3+e1(w3)} 0 {t3+e1(w3)+tr} {vdd}
+ {t4+qs(w4)+1*(sf+w4)} {vdd} {t4+qs(w4)+1*(sf+w4)+tr} 0 {t4+e1(w4)} 0 {t4+e1(w4)+tr} {vdd}
+ {t5+qs(w5)+1*(sf+w5)} {vdd} {t5+qs(w5)+1*(sf+w5)+tr} 0 {t5+e1(w5)} 0 {t5+e1(w5)+tr} {vdd}
+ {t6+qs(w6)+1*(sf+w6)} {vdd} {t6+qs(w6)+1*(sf+w6)+tr} 0 {t6+e1(w6)} 0 {t6+e1(w6)+tr} {vdd}
+ {t7+qs(w7)+1*(sf+w7)} {vdd} {t7+qs(w7)+1*(sf+w7)+tr} 0 {t7+e1(w7)} 0 {t7+e1(w7)+tr} {vdd}
+ {t8+qs(wb)+1*(sf+wb)} {vdd} {t8+qs(wb)+1*(sf+wb)+tr} 0 {t8+q11b} 0 {t8+q11b+tr} {vdd})
vf3 f3_n 0 pwl(0 {vdd} {t0+qs(w0)+2*(sf+w0)} {vdd} {t0+qs(w0)+2*(sf+w0)+tr} 0 {t0+e1(w0)} 0 {t0+e1(w0)+tr} {vdd}
+ {t1+qs(w1)+2*(sf+w1)} {vdd} {t1+qs(w1)+2*(sf+w1)+tr} 0 {t1+e1(w1)} 0 {t1+e1(w1)+tr} {vdd}
+ {t2+qs(w2)+2*(sf+w2)} {vdd} {t2+qs(w2)+2*(sf+w2)+tr} 0 {t2+e1(w2)} 0 {t2+e1(w2)+tr} {vdd}
+ {t3+qs(w3)+2*(sf+w3)} {vdd} {t3+qs(w3)+2*(sf+w3)+tr} 0 {t3+e1(w3)} 0 {t3+e1(w3)+tr} {vdd}
+ {t4+qs(w4)+2*(sf+w4)} {vdd} {t4+qs(w4)+2*(sf+w4)+tr} 0 {t4+e1(w4)} 0 {t4+e1(w4)+tr} {vdd}
+ {t5+qs(w5)+2*(sf+w5)} {vdd} {t5+qs(w5)+2*(sf+w5)+tr} 0 {t5+e1(w5)} 0 {t5+e1(w5)+tr} {vdd}
+ {t6+qs(w6)+2*(sf+w6)} {vdd} {t6+qs(w6)+2*(sf+w6)+tr} 0 {t6+e1(w6)} 0 {t6+e1(w6)+tr} {vdd}
+ {t7+qs(w7)+2*(sf+w7)} {vdd} {t7+qs(w7)+2*(sf+w7)+tr} 0 {t7+e1(w7)} 0 {t7+e1(w7)+tr} {vdd}
+ {t8+qs(wb)+2*(sf+wb)} {vdd} {t8+qs(wb)+2*(sf+wb)+tr} 0 {t8+q11b} 0 {t8+q11b+tr} {vdd})
vf4 f4_n 0 pwl(0 {vdd} {t0+qs(w0)+3*(sf+w0)} {vdd} {t0+qs(w0)+3*(sf+w0)+tr} 0 {t0+e4(w0)} 0 {t0+e4(w0)+tr} {vdd}
+ {t1+qs(w1)+3*(sf+w1)} {vdd} {t1+qs(w1)+3*(sf+w1)+tr} 0 {t1+e4(w1)} 0 {t1+e4(w1)+tr} {vdd}
+ {t2+qs(w2)+3*(sf+w2)} {vdd} {t2+qs(w2)+3*(sf+w2)+tr} 0 {t2+e4(w2)} 0 {t2+e4(w2)+tr} {vdd}
+ {t3+qs(w3)+3*(sf+w3)} {vdd} {t3+qs(w3)+3*(sf+w3)+tr} 0 {t3+e4(w3)} 0 {t3+e4(w3)+tr} {vdd}
+ {t4+qs(w4)+3*(sf+w4)} {vdd} {t4+qs(w4)+3*(sf+w4)+tr} 0 {t4+e4(w4)} 0 {t4+e4(w4)+tr} {vdd}
+ {t5+qs(w5)+3*(sf+w5)} {vdd} {t5+qs(w5)+3*(sf+w5)+tr} 0 {t5+e4(w5)} 0 {t5+e4(w5)+tr} {vdd}
+ {t6+qs(w6)+3*(sf+w6)} {vdd} {t6+qs(w6)+3*(sf+w6)+tr} 0 {t6+e4(w6)} 0 {t6+e4(w6)+tr} {vdd}
+ {t7+qs(w7)+3*(sf+w7)} {vdd} {t7+qs(w7)+3*(sf+w7)+tr} 0 {t7+e4(w7)} 0 {t7+e4(w7)+tr} {vdd}
+ {t8+qs(wb)+3*(sf+wb)} {vdd} {t8+qs(wb)+3*(sf+wb)+tr} 0 {t8+e4(wb)} 0 {t8+e4(wb)+tr} {vdd})
vf5 f5_n 0 pwl(0 {vdd} {t0+qs(w0)+4*(sf+w0)} {vdd} {t0+qs(w0)+4*(sf+w0)+tr} 0 {t0+e4(w0)} 0 {t0+e4(w0)+tr} {vdd}
+ {t1+qs(w1)+4*(sf+w1)} {vdd} {t1+qs(w1)+4*(sf+w1)+tr} 0 {t1+e4(w1)} 0 {t1+e4(w1)+tr} {vdd}
+ {t2+qs(w2)+4*(sf+w2)} {vdd} {t2+qs(w2)+4*(sf+w2)+tr} 0 {t2+e4(w2)} 0 {t2+e4(w2)+tr} {vdd}
+ {t3+qs(w3)+4*(sf+w3)} {vdd} {t3+qs(w3)+4*(sf+w3)+tr} 0 {t3+e4(w3)} 0 {t3+e4(w3)+tr} {vdd}
+ {t4+qs(w4)+4*(sf+w4)} {vdd} {t4+qs(w4)+4*(sf+w4)+tr} 0 {t4+e4(w4)} 0 {t4+e4(w4)+tr} {vdd}
+ {t5+qs(w5)+4*(sf+w5)} {vdd} {t5+qs(w5)+4*(sf+w5)+tr} 0 {t5+e4(w5)} 0 {t5+e4(w5)+tr} {vdd}
+ {t6+qs(w6)+4*(sf+w6)} {vdd} {t6+qs(w6)+4*(sf+w6)+tr} 0 {t6+e4(w6)} 0 {t6+e4(w6)+tr} {vdd}
+ {t7+qs(w7)+4*(sf+w7)} {vdd} {t7+qs(w7)+4*(sf+w7)+tr} 0 {t7+e4(w7)} 0 {t7+e4(w7)+tr} {vdd}
+ {t8+qs(wb)+4*(sf+wb)} {vdd} {t8+qs(wb)+4*(sf+wb)+tr} 0 {t8+e4(wb)} 0 {t8+e4(wb)+tr} {vdd})
vf6 f6_n 0 pwl(0 {vdd} {t0+qs(w0)+5*(sf+w0)} {vdd} {t0+qs(w0)+5*(sf+w0)+tr} 0 {t0+e4(w0)} 0 {t0+e4(w0)+tr} {vdd}
+ {t1+qs(w1)+5*(sf+w1)} {vdd} {t1+qs(w1)+5*(sf+w1)+tr} 0 {t1+e4(w1)} 0 {t1+e4(w1)+tr} {vdd}
+ {t2+qs(w2)+5*(sf+w2)} {vdd} {t2+qs(w2)+5*(sf+w2)+tr} 0 {t2+e4(w2)} 0 {t2+e4(w2)+tr} {vdd}
+ {t3+qs(w3)+5*(sf+w3)} {vdd} {t3+qs(w3)+5*(sf+w3)+tr} 0 {t3+e4(w3)} 0 {t3+e4(w3)+tr} {vdd}
+ {t4+qs(w4)+5*(sf+w4)} {vdd} {t4+qs(w4)+5*(sf+w4)+tr} 0 {t4+e4(w4)} 0 {t4+e4(w4)+tr} {vdd}
+ {t5+qs(w5)+5*(sf+w5)} {vdd} {t5+qs(w5)+5*(sf+w5)+tr} 0 {t5+e4(w5)} 0 {t5+e4(w5)+tr} {vdd}
+ {t6+qs(w6)+5*(sf+w6)} {vdd} {t6+qs(w6)+5*(sf+w6)+tr} 0 {t6+e4(w6)} 0 {t6+e4(w6)+tr} {vdd}
+ {t7+qs(w7)+5*(sf+w7)} {vdd} {t7+qs(w7)+5*(sf+w7)+tr} 0 {t7+e4(w7)} 0 {t7+e4(w7)+tr} {vdd}
+ {t8+qs(wb)+5*(sf+wb)} {vdd} {t8+qs(wb)+5*(sf+wb)+tr} 0 {t8+e4(wb)} 0 {t8+e4(wb)+tr} {vdd})
vf7 f7_n 0 pwl(0 {vdd} {t0+qs(w0)+6*(sf+w0)} {vdd} {t0+qs(w0)+6*(sf+w0)+tr} 0 {t0+e4(w0)} 0 {t0+e4(w0)+tr} {vdd}
+ {t1+qs(w1)+6*(sf+w1)} {vdd} {t1+qs(w1)+6*(sf+w1)+tr} 0 {t1+e4(w1)} 0 {t1+e4(w1)+tr} {vdd}
+ {t2+qs(w2)+6*(sf+w2)} {vdd} {t2+qs(w2)+6*(sf+w2)+tr} 0 {t2+e4(w2)} 0 {t2+e4(w2)+tr} {vdd}
+ {t3+qs(w3)+6*(sf+w3)} {vdd} {t3+qs(w3)+6*(sf+w3)+tr} 0 {t3+e4(w3)} 0 {t3+e4(w3)+tr} {vdd}
+ {t4+qs(w4)+6*(sf+w4)} {vdd} {t4+qs(w4)+6*(sf+w4)+tr} 0 {t4+e4(w4)} 0 {t4+e4(w4)+tr} {vdd}
+ {t5+qs(w5)+6*(sf+w5)} {vdd} {t5+qs(w5)+6*(sf+w5)+tr} 0 {t5+e4(w5)} 0 {t5+e4(w5)+tr} {vdd}
+ {t6+qs(w6)+6*(sf+w6)} {vdd} {t6+qs(w6)+6*(sf+w6)+tr} 0 {t6+e4(w6)} 0 {t6+e4(w6)+tr} {vdd}
+ {t7+qs(w7)+6*(sf+w7)} {vdd} {t7+qs(w7)+6*(sf+w7)+tr} 0 {t7+e4(w7)} 0 {t7+e4(w7)+tr} {vdd}
+ {t8+qs(wb)+6*(sf+wb)} {vdd} {t8+qs(wb)+6*(sf+wb)+tr} 0 {t8+e4(wb)} 0 {t8+e4(wb)+tr} {vdd})
xif1 f1_n 0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_2
xif2 f2_n 0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_2
xif3 f3_n 0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_2
xif4 f4_n 0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_2
xif5 f5_n 0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_2
xif6 f6_n 0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_2
xif7 f7_n 0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_2
* control voltage in a block: vmid, the high threshold from point 8, the low one from point 10
.param vlo = {mm > 0 ? vmd : vlw}
.param vhi = {mm > 0 ? vmd : vhw}
vvc vctrl 0 pwl(0 {vmd}
+ {t0+v8(w0)-tr} {vmd} {t0+v8(w0)} {vhi} {t0+v10(w0)-tr} {vhi} {t0+v10(w0)} {vlo} {t0+lb(w0)-tr} {vlo} {t0+lb(w0)} {vmd}
+ {t1+v8(w1)-tr} {vmd} {t1+v8(w1)} {vhi} {t1+v10(w1)-tr} {vhi} {t1+v10(w1)} {vlo} {t1+lb(w1)-tr} {vlo} {t1+lb(w1)} {vmd}
+ {t2+v8(w2)-tr} {vmd} {t2+v8(w2)} {vhi} {t2+v10(w2)-tr} {vhi} {t2+v10(w2)} {vlo} {t2+lb(w2)-tr} {vlo} {t2+lb(w2)} {vmd}
+ {t3+v8(w3)-tr} {vmd} {t3+v8(w3)} {vhi} {t3+v10(w3)-tr} {vhi} {t3+v10(w3)} {vlo} {t3+lb(w3)-tr} {vlo} {t3+lb(w3)} {vmd}
+ {t4+v8(w4)-tr} {vmd} {t4+v8(w4)} {vhi} {t4+v10(w4)-tr} {vhi} {t4+v10(w4)} {vlo} {t4+lb(w4)-tr} {vlo} {t4+lb(w4)} {vmd}
+ {t5+v8(w5)-tr} {vmd} {t5+v8(w5)} {vhi} {t5+v10(w5)-tr} {vhi} {t5+v10(w5)} {vlo} {t5+lb(w5)-tr} {vlo} {t5+lb(w5)} {vmd}
+ {t6+v8(w6)-tr} {vmd} {t6+v8(w6)} {vhi} {t6+v10(w6)-tr} {vhi} {t6+v10(w6)} {vlo} {t6+lb(w6)-tr} {vlo} {t6+lb(w6)} {vmd}
+ {t7+v8(w7)-tr} {vmd} {t7+v8(w7)} {vhi} {t7+v10(w7)-tr} {vhi} {t7+v10(w7)} {vlo} {t7+lb(w7)-tr} {vlo} {t7+lb(w7)} {vmd}
+ {t8+q8(wb)-tr} {vmd} {t8+q8(wb)} {vhi} {t8+q10b-tr} {vhi} {t8+q10b} {vlo} {t8+lbb-tr} {vlo} {t8+lbb} {vmd})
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
.csparam rw0 = {w0}
.csparam rw1 = {w1}
.csparam rw2 = {w2}
.csparam rw3 = {w3}
.csparam rw4 = {w4}
.csparam rw5 = {w5}
.csparam rw6 = {w6}
.csparam rw7 = {w7}
.csparam rwb = {wb}
.csparam rwl = {wl}
.csparam rt0 = {t0}
.csparam rt1 = {t1}
.csparam rt2 = {t2}
.csparam rt3 = {t3}
.csparam rt4 = {t4}
.csparam rt5 = {t5}
.csparam rt6 = {t6}
.csparam rt7 = {t7}
.csparam rt8 = {t8}
.csparam rs0 = {s0}
.csparam rs3 = {s3}
.csparam rslo = {slo}
.csparam rsv = {sv}
.csparam rsf = {sf}
.csparam rsb = {sb}
* start the ring from one side of its first stage
.ic v(op1)=1.4 v(on1)=0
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
* read length of each point (band k's, the bypass block's), and block starts
let wk = vector(9)*0
let wk[0] = rw0
let wk[1] = rw1
let wk[2] = rw2
let wk[3] = rw3
let wk[4] = rw4
let wk[5] = rw5
let wk[6] = rw6
let wk[7] = rw7
let wk[8] = rwb
let bst = vector(9)*0
let bst[0] = rt0
let bst[1] = rt1
let bst[2] = rt2
let bst[3] = rt3
let bst[4] = rt4
let bst[5] = rt5
let bst[6] = rt6
let bst[7] = rt7
let bst[8] = rt8
let wp = vector(np)*0
let i = 0
while i < np
  let k = floor(i/nb)
  let n = i - nb*k
  let wp[i] = wk[k]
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
