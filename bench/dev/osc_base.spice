* ------------------------------------------------------------------------------------------------
* osc_base.spice: the osc bench before its second run-time cut
* ------------------------------------------------------------------------------------------------
.param mm = {MC_MM_SWITCH}
.param ms = {mm > 0 ? 1 : 0}
.param tr = 100p
* control levels: the window's low threshold, vmid, high threshold
.param vlw = 0.50
.param vmd = 0.725
.param vhw = 0.95
* read windows by band, vmid and high (w) and low (l): 2.5 periods of the band's slowest such point
* (ss 125 C on the extracted core: band 0 at 122 MHz), and no less than 6 ns. A mismatch sample runs
* at tt 27 C, where the same rule gives 14, 10 and 8 ns in bands 0-2 (band 0 near 200 MHz).
.param w0 = {ms > 0 ? 14n : 21n}
.param w1 = {ms > 0 ? 10n : 15n}
.param w2 = {ms > 0 ? 8n : 10n}
.param w3 = {ms > 0 ? 6n : 8n}
.param w4 = 6n
.param w5 = 6n
.param w6 = 6n
.param w7 = 6n
* high reads: 10 ns at least, for the band overlap (at ss, -40 C read while still rising)
.param h0 = 21n
.param h1 = 15n
.param h2 = 10n
.param h3 = 10n
.param h4 = 10n
.param h5 = 10n
.param h6 = 10n
.param h7 = 10n
.param l0 = 25n
.param l1 = 16n
.param l2 = 11n
.param l3 = 8n
.param l4 = 6n
.param l5 = 6n
.param l6 = 6n
.param l7 = 6n
* fmax and bypass fmax: read where the control step leaves them at ss, -40 C (still rising); bypass fmin
.param wm = 12n
.param wy = 20n
* At ss and -40 C the band legs' gates follow vctrl above about 0.8 V through their pfet alone, over
* 60-90 ns (bench/dev/osc_settle.spice), so the high points of bands 1-7 are read while still rising.
* settling: band change, one leg, vctrl up, vctrl down, legs 1-3 off, fmax, bypass on, bypass band 0.
* A band change kicks the control gate vcg, which recovers in 4-6 ns; with the control step of a
* corner run, band 4's first vmid read is 0.23 % low after 30 ns at ss 125 C and 0.02 % after 44 ns;
* a sample's band change alone at tt 27 C, 0.03 % after 30 ns (bench/dev/osc_first.spice).
.param sb = {ms > 0 ? 30n : 44n}
.param sf = 2n
.param sh = 16n
.param sl = 10n
.param s3 = 4n
.param sv = 6n
.param sy = 6n
.param sz = 20n
* block from t with read x: leg m on, vmid reads done
.func fon(t, x, m) {t + sb + m*(x + sf) - sf}
.func q(x) {sb + 8*x + 7*sf}
* block lengths; a mismatch sample reads the vmid points alone
.func lb(x, h, y) {q(x) + (1 - ms)*(sh + h + sl + y)}
.param lb0 = {q(w0) + (1 - ms)*(sh + h0 + sl + l0 + s3 + l0)}
.param qh7 = {q(w7) + sv + wm + s3}
.param ql7 = {qh7 + h7 + sl}
.param lb7 = {q(w7) + (1 - ms)*(ql7 + l7 - q(w7))}
* bypass block: the rail, then band 7 at 7 legs, then band 0 at no leg
.param qz = {sy + sv + wm + sz}
.param lby = {qz + wy}
* block starts; first read at 60 ns, the ring started by .ic
.param t0 = {60n - sb}
.param t1 = {t0 + lb0}
.param t2 = {t1 + lb(w1, h1, l1)}
.param t3 = {t2 + lb(w2, h2, l2)}
.param t4 = {t3 + lb(w3, h3, l3)}
.param t5 = {t4 + lb(w4, h4, l4)}
.param t6 = {t5 + lb(w5, h5, l5)}
.param t7 = {t6 + lb(w6, h6, l6)}
.param t8 = {t7 + lb7}
.param ty = {t8 + sy}
.param tz = {ty + sv + wm}
.param tstop = {t8 + (1 - ms)*lby}
* legs off: 1-3 in blocks 0 and 7, 4-7 in a block and in block 7
.param m10 = {t0 + q(w0) + (1 - ms)*(sh + h0 + sl + l0)}
.param m17 = {ms > 0 ? t8 : tz}
.func m4(t, x) {t + q(x)}
.param m47 = {t7 + q(w7) + (1 - ms)*(sv + wm)}
* vctrl up and down in a block; a sample holds vmid (steps at no change)
.func vu(t, x) {t + q(x) - ms*4*tr}
.func vd(t, x, h) {t + q(x) + (1 - ms)*(sh + h) - ms*2*tr}
.param vd7 = {t7 + q(w7) + (1 - ms)*(ql7 - sl - q(w7)) - ms*2*tr}

vsup vdd 0 dc {vdd}
* the chip's bandgap pin: {vbg} behind 5 kOhm
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k

* codes: each source is its code's complement, into a kit inv_2 on vdd
ven  en_n  0 dc 0
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
* byp: bypass block (corner runs), last: the regulator does not restart after bypass
vbyp byp_n 0 pwl(0 {vdd} {t8} {vdd} {t8+tr} {mm > 0 ? vdd : 0})
xien  en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xiss0 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xiss1 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xibyp byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
* band k in block k; band 7 in the bypass block until tz, then band 0
vb0 b0_n 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd}
+ {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd} {t5} {vdd} {t5+tr} 0
+ {t6} 0 {t6+tr} {vdd} {t7} {vdd} {t7+tr} 0 {tz} 0 {tz+tr} {vdd})
vb1 b1_n 0 pwl(0 {vdd} {t2} {vdd} {t2+tr} 0 {t4} 0 {t4+tr} {vdd}
+ {t6} {vdd} {t6+tr} 0 {tz} 0 {tz+tr} {vdd})
vb2 b2_n 0 pwl(0 {vdd} {t4} {vdd} {t4+tr} 0 {tz} 0 {tz+tr} {vdd})
xib0 b0_n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_2
xib1 b1_n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_2
xib2 b2_n 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_2
* fine legs: leg m on from vmid read m of each block; 4-7 on again for bypass fmax
vf1 f1_n 0 pwl(0 {vdd}
+ {fon(t0,w0,1)} {vdd} {fon(t0,w0,1)+tr} 0 {m10} 0 {m10+tr} {vdd}
+ {fon(t1,w1,1)} {vdd} {fon(t1,w1,1)+tr} 0 {t2} 0 {t2+tr} {vdd}
+ {fon(t2,w2,1)} {vdd} {fon(t2,w2,1)+tr} 0 {t3} 0 {t3+tr} {vdd}
+ {fon(t3,w3,1)} {vdd} {fon(t3,w3,1)+tr} 0 {t4} 0 {t4+tr} {vdd}
+ {fon(t4,w4,1)} {vdd} {fon(t4,w4,1)+tr} 0 {t5} 0 {t5+tr} {vdd}
+ {fon(t5,w5,1)} {vdd} {fon(t5,w5,1)+tr} 0 {t6} 0 {t6+tr} {vdd}
+ {fon(t6,w6,1)} {vdd} {fon(t6,w6,1)+tr} 0 {t7} 0 {t7+tr} {vdd}
+ {fon(t7,w7,1)} {vdd} {fon(t7,w7,1)+tr} 0 {m17} 0 {m17+tr} {vdd})
vf2 f2_n 0 pwl(0 {vdd}
+ {fon(t0,w0,2)} {vdd} {fon(t0,w0,2)+tr} 0 {m10} 0 {m10+tr} {vdd}
+ {fon(t1,w1,2)} {vdd} {fon(t1,w1,2)+tr} 0 {t2} 0 {t2+tr} {vdd}
+ {fon(t2,w2,2)} {vdd} {fon(t2,w2,2)+tr} 0 {t3} 0 {t3+tr} {vdd}
+ {fon(t3,w3,2)} {vdd} {fon(t3,w3,2)+tr} 0 {t4} 0 {t4+tr} {vdd}
+ {fon(t4,w4,2)} {vdd} {fon(t4,w4,2)+tr} 0 {t5} 0 {t5+tr} {vdd}
+ {fon(t5,w5,2)} {vdd} {fon(t5,w5,2)+tr} 0 {t6} 0 {t6+tr} {vdd}
+ {fon(t6,w6,2)} {vdd} {fon(t6,w6,2)+tr} 0 {t7} 0 {t7+tr} {vdd}
+ {fon(t7,w7,2)} {vdd} {fon(t7,w7,2)+tr} 0 {m17} 0 {m17+tr} {vdd})
vf3 f3_n 0 pwl(0 {vdd}
+ {fon(t0,w0,3)} {vdd} {fon(t0,w0,3)+tr} 0 {m10} 0 {m10+tr} {vdd}
+ {fon(t1,w1,3)} {vdd} {fon(t1,w1,3)+tr} 0 {t2} 0 {t2+tr} {vdd}
+ {fon(t2,w2,3)} {vdd} {fon(t2,w2,3)+tr} 0 {t3} 0 {t3+tr} {vdd}
+ {fon(t3,w3,3)} {vdd} {fon(t3,w3,3)+tr} 0 {t4} 0 {t4+tr} {vdd}
+ {fon(t4,w4,3)} {vdd} {fon(t4,w4,3)+tr} 0 {t5} 0 {t5+tr} {vdd}
+ {fon(t5,w5,3)} {vdd} {fon(t5,w5,3)+tr} 0 {t6} 0 {t6+tr} {vdd}
+ {fon(t6,w6,3)} {vdd} {fon(t6,w6,3)+tr} 0 {t7} 0 {t7+tr} {vdd}
+ {fon(t7,w7,3)} {vdd} {fon(t7,w7,3)+tr} 0 {m17} 0 {m17+tr} {vdd})
vf4 f4_n 0 pwl(0 {vdd}
+ {fon(t0,w0,4)} {vdd} {fon(t0,w0,4)+tr} 0 {m4(t0,w0)} 0 {m4(t0,w0)+tr} {vdd}
+ {fon(t1,w1,4)} {vdd} {fon(t1,w1,4)+tr} 0 {m4(t1,w1)} 0 {m4(t1,w1)+tr} {vdd}
+ {fon(t2,w2,4)} {vdd} {fon(t2,w2,4)+tr} 0 {m4(t2,w2)} 0 {m4(t2,w2)+tr} {vdd}
+ {fon(t3,w3,4)} {vdd} {fon(t3,w3,4)+tr} 0 {m4(t3,w3)} 0 {m4(t3,w3)+tr} {vdd}
+ {fon(t4,w4,4)} {vdd} {fon(t4,w4,4)+tr} 0 {m4(t4,w4)} 0 {m4(t4,w4)+tr} {vdd}
+ {fon(t5,w5,4)} {vdd} {fon(t5,w5,4)+tr} 0 {m4(t5,w5)} 0 {m4(t5,w5)+tr} {vdd}
+ {fon(t6,w6,4)} {vdd} {fon(t6,w6,4)+tr} 0 {m4(t6,w6)} 0 {m4(t6,w6)+tr} {vdd}
+ {fon(t7,w7,4)} {vdd} {fon(t7,w7,4)+tr} 0 {m47} 0 {m47+tr} {vdd}
+ {ty} {vdd} {ty+tr} 0 {tz} 0 {tz+tr} {vdd})
vf5 f5_n 0 pwl(0 {vdd}
+ {fon(t0,w0,5)} {vdd} {fon(t0,w0,5)+tr} 0 {m4(t0,w0)} 0 {m4(t0,w0)+tr} {vdd}
+ {fon(t1,w1,5)} {vdd} {fon(t1,w1,5)+tr} 0 {m4(t1,w1)} 0 {m4(t1,w1)+tr} {vdd}
+ {fon(t2,w2,5)} {vdd} {fon(t2,w2,5)+tr} 0 {m4(t2,w2)} 0 {m4(t2,w2)+tr} {vdd}
+ {fon(t3,w3,5)} {vdd} {fon(t3,w3,5)+tr} 0 {m4(t3,w3)} 0 {m4(t3,w3)+tr} {vdd}
+ {fon(t4,w4,5)} {vdd} {fon(t4,w4,5)+tr} 0 {m4(t4,w4)} 0 {m4(t4,w4)+tr} {vdd}
+ {fon(t5,w5,5)} {vdd} {fon(t5,w5,5)+tr} 0 {m4(t5,w5)} 0 {m4(t5,w5)+tr} {vdd}
+ {fon(t6,w6,5)} {vdd} {fon(t6,w6,5)+tr} 0 {m4(t6,w6)} 0 {m4(t6,w6)+tr} {vdd}
+ {fon(t7,w7,5)} {vdd} {fon(t7,w7,5)+tr} 0 {m47} 0 {m47+tr} {vdd}
+ {ty} {vdd} {ty+tr} 0 {tz} 0 {tz+tr} {vdd})
vf6 f6_n 0 pwl(0 {vdd}
+ {fon(t0,w0,6)} {vdd} {fon(t0,w0,6)+tr} 0 {m4(t0,w0)} 0 {m4(t0,w0)+tr} {vdd}
+ {fon(t1,w1,6)} {vdd} {fon(t1,w1,6)+tr} 0 {m4(t1,w1)} 0 {m4(t1,w1)+tr} {vdd}
+ {fon(t2,w2,6)} {vdd} {fon(t2,w2,6)+tr} 0 {m4(t2,w2)} 0 {m4(t2,w2)+tr} {vdd}
+ {fon(t3,w3,6)} {vdd} {fon(t3,w3,6)+tr} 0 {m4(t3,w3)} 0 {m4(t3,w3)+tr} {vdd}
+ {fon(t4,w4,6)} {vdd} {fon(t4,w4,6)+tr} 0 {m4(t4,w4)} 0 {m4(t4,w4)+tr} {vdd}
+ {fon(t5,w5,6)} {vdd} {fon(t5,w5,6)+tr} 0 {m4(t5,w5)} 0 {m4(t5,w5)+tr} {vdd}
+ {fon(t6,w6,6)} {vdd} {fon(t6,w6,6)+tr} 0 {m4(t6,w6)} 0 {m4(t6,w6)+tr} {vdd}
+ {fon(t7,w7,6)} {vdd} {fon(t7,w7,6)+tr} 0 {m47} 0 {m47+tr} {vdd}
+ {ty} {vdd} {ty+tr} 0 {tz} 0 {tz+tr} {vdd})
vf7 f7_n 0 pwl(0 {vdd}
+ {fon(t0,w0,7)} {vdd} {fon(t0,w0,7)+tr} 0 {m4(t0,w0)} 0 {m4(t0,w0)+tr} {vdd}
+ {fon(t1,w1,7)} {vdd} {fon(t1,w1,7)+tr} 0 {m4(t1,w1)} 0 {m4(t1,w1)+tr} {vdd}
+ {fon(t2,w2,7)} {vdd} {fon(t2,w2,7)+tr} 0 {m4(t2,w2)} 0 {m4(t2,w2)+tr} {vdd}
+ {fon(t3,w3,7)} {vdd} {fon(t3,w3,7)+tr} 0 {m4(t3,w3)} 0 {m4(t3,w3)+tr} {vdd}
+ {fon(t4,w4,7)} {vdd} {fon(t4,w4,7)+tr} 0 {m4(t4,w4)} 0 {m4(t4,w4)+tr} {vdd}
+ {fon(t5,w5,7)} {vdd} {fon(t5,w5,7)+tr} 0 {m4(t5,w5)} 0 {m4(t5,w5)+tr} {vdd}
+ {fon(t6,w6,7)} {vdd} {fon(t6,w6,7)+tr} 0 {m4(t6,w6)} 0 {m4(t6,w6)+tr} {vdd}
+ {fon(t7,w7,7)} {vdd} {fon(t7,w7,7)+tr} 0 {m47} 0 {m47+tr} {vdd}
+ {ty} {vdd} {ty+tr} 0 {tz} 0 {tz+tr} {vdd})

xif1 f1_n 0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_2
xif2 f2_n 0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_2
xif3 f3_n 0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_2
xif4 f4_n 0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_2
xif5 f5_n 0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_2
xif6 f6_n 0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_2
xif7 f7_n 0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_2
* control voltage: vmid, the high threshold after the vmid reads, the low one after the high reads
.param vlo = {mm > 0 ? vmd : vlw}
.param vhi = {mm > 0 ? vmd : vhw}
vvc vctrl 0 pwl(0 {vmd}
+ {vu(t0,w0)-tr} {vmd} {vu(t0,w0)} {vhi} {vd(t0,w0,h0)-tr} {vhi} {vd(t0,w0,h0)} {vlo} {t1-tr} {vlo} {t1} {vmd}
+ {vu(t1,w1)-tr} {vmd} {vu(t1,w1)} {vhi} {vd(t1,w1,h1)-tr} {vhi} {vd(t1,w1,h1)} {vlo} {t2-tr} {vlo} {t2} {vmd}
+ {vu(t2,w2)-tr} {vmd} {vu(t2,w2)} {vhi} {vd(t2,w2,h2)-tr} {vhi} {vd(t2,w2,h2)} {vlo} {t3-tr} {vlo} {t3} {vmd}
+ {vu(t3,w3)-tr} {vmd} {vu(t3,w3)} {vhi} {vd(t3,w3,h3)-tr} {vhi} {vd(t3,w3,h3)} {vlo} {t4-tr} {vlo} {t4} {vmd}
+ {vu(t4,w4)-tr} {vmd} {vu(t4,w4)} {vhi} {vd(t4,w4,h4)-tr} {vhi} {vd(t4,w4,h4)} {vlo} {t5-tr} {vlo} {t5} {vmd}
+ {vu(t5,w5)-tr} {vmd} {vu(t5,w5)} {vhi} {vd(t5,w5,h5)-tr} {vhi} {vd(t5,w5,h5)} {vlo} {t6-tr} {vlo} {t6} {vmd}
+ {vu(t6,w6)-tr} {vmd} {vu(t6,w6)} {vhi} {vd(t6,w6,h6)-tr} {vhi} {vd(t6,w6,h6)} {vlo} {t7-tr} {vlo} {t7} {vmd}
+ {vu(t7,w7)-tr} {vmd} {vu(t7,w7)} {vhi} {vd7-tr} {vhi} {vd7} {vlo} {ty-tr} {vlo} {ty} {vhi}
+ {tz-tr} {vhi} {tz} {vlo})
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
.csparam rh0 = {h0}
.csparam rh1 = {h1}
.csparam rh2 = {h2}
.csparam rh3 = {h3}
.csparam rh4 = {h4}
.csparam rh5 = {h5}
.csparam rh6 = {h6}
.csparam rh7 = {h7}
.csparam rl0 = {l0}
.csparam rl1 = {l1}
.csparam rl2 = {l2}
.csparam rl3 = {l3}
.csparam rl4 = {l4}
.csparam rl5 = {l5}
.csparam rl6 = {l6}
.csparam rl7 = {l7}
.csparam rwm = {wm}
.csparam rt0 = {t0}
.csparam rt1 = {t1}
.csparam rt2 = {t2}
.csparam rt3 = {t3}
.csparam rt4 = {t4}
.csparam rt5 = {t5}
.csparam rt6 = {t6}
.csparam rt7 = {t7}
.csparam rt8 = {t8}
.csparam rsb = {sb}
.csparam rsf = {sf}
.csparam rsh = {sh}
.csparam rsl = {sl}
.csparam rs3 = {s3}
.csparam rsv = {sv}
.csparam rsy = {sy}
.csparam rwy = {wy}
.csparam rqz = {qz}
* start the ring from one side of its first stage
.ic v(op1)=1.4 v(on1)=0
* 50 steps a cycle at 1 GHz
.tran 20p {tstop} 0 20p
.control
set num_threads=1
save clk clk_end vreg vim#branch vdd
run
let vth = v(vdd)[0]/2
* points: 8 k + m vmid reads (band k, m legs); 64 + k and 72 + k band k at 3 legs, high and low;
* 80 fmin, 81 fmax, 82 bypass fmax, 83 bypass fmin
let np = 84
if mmrun > 0
  let np = 64
end
let wk = vector(8)*0
let wk[0] = rw0
let wk[1] = rw1
let wk[2] = rw2
let wk[3] = rw3
let wk[4] = rw4
let wk[5] = rw5
let wk[6] = rw6
let wk[7] = rw7
let hk = vector(8)*0
let hk[0] = rh0
let hk[1] = rh1
let hk[2] = rh2
let hk[3] = rh3
let hk[4] = rh4
let hk[5] = rh5
let hk[6] = rh6
let hk[7] = rh7
let lk = vector(8)*0
let lk[0] = rl0
let lk[1] = rl1
let lk[2] = rl2
let lk[3] = rl3
let lk[4] = rl4
let lk[5] = rl5
let lk[6] = rl6
let lk[7] = rl7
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
let ws = vector(84)*0
let wp = vector(84)*0
let k = 0
while k < 8
  let x = wk[k]
  let m = 0
  while m < 8
    let ws[8*k + m] = bst[k] + rsb + m*(x + rsf)
    let wp[8*k + m] = x
    let m = m + 1
  end
  let tq = bst[k] + rsb + 8*x + 7*rsf
  let th = tq + rsh
  if k = 7
    let th = tq + rsv + rwm + rs3
  end
  let ws[64 + k] = th
  let wp[64 + k] = hk[k]
  let ws[72 + k] = th + hk[k] + rsl
  let wp[72 + k] = lk[k]
  let k = k + 1
end
let ws[80] = ws[72] + rl0 + rs3
let wp[80] = rl0
let ws[81] = bst[7] + rsb + 8*rw7 + 7*rsf + rsv
let wp[81] = rwm
let ws[82] = bst[8] + rsy + rsv
let wp[82] = rwm
let ws[83] = bst[8] + rqz
let wp[83] = rwy
* frequency of each point: the edges of clk inside [ws, ws + wp], rising and falling apart, and one
* least-squares period through both; at least three edges of one kind (2.5 periods of window)
let f = vector(np)*0
let ok = vector(np)*0
let i = 0
while i < np
  let a = ws[i]
  let e = ws[i] + wp[i]
  let sxy = 0
  let sxx = 0
  let nmax = 0
  foreach edge rise fall
    let ta = -1
    meas tran ta when v(clk)=$&vth $edge=1 from=$&a to=$&e
    let n = 0
    let sx = 0
    let sy = 0
    let sxt = 0
    let sx2 = 0
    if ta > 0
      let n = 1
      let tl = ta
      let more = 1
      while more = 1
        let m = n + 1
        let tb = -1
        meas tran tb when v(clk)=$&vth $edge=$&m from=$&a to=$&e
        if tb > tl & tb <= e
          let y = tb - ta
          let sx = sx + n
          let sy = sy + y
          let sxt = sxt + n*y
          let sx2 = sx2 + n*n
          let n = m
          let tl = tb
        else
          let more = 0
        end
      end
    end
    if n >= 2
      let sxy = sxy + sxt - sx*sy/n
      let sxx = sxx + sx2 - sx*sx/n
    end
    if n > nmax
      let nmax = n
    end
  end
  if nmax >= 3 & sxy > 0
    let f[i] = sxx/sxy/1e6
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
* fine steps at vmid, every band and leg, in % of the lower count's frequency
let allok = 1
let smin = 1e9
let smax = -1e9
let k = 0
while k < 8
  let m = 1
  while m < 8
    let a = 8*k + m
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
  if ok[80] = 1
    let x = f[80]
    echo "fmin_mhz = $&x"
  else
    echo "osc: no frequency at fmin's point"
  end
  if ok[81] = 1
    let x = f[81]
    echo "fmax_mhz = $&x"
  else
    echo "osc: no frequency at fmax's point"
  end
  if ok[83] = 1
    let x = f[83]
    echo "bypass_fmin_mhz = $&x"
  else
    echo "osc: no frequency at bypass fmin's point"
  end
  if ok[82] = 1
    let x = f[82]
    echo "bypass_fmax_mhz = $&x"
  else
    echo "osc: no frequency at bypass fmax's point"
  end
  * search points: 3 legs at vmid in bands 0 and 7
  if ok[3] = 1
    let x = f[3]
    echo "search_b0_mhz = $&x"
  else
    echo "osc: no frequency at band 0's search point"
  end
  if ok[59] = 1
    let x = f[59]
    echo "search_b7_mhz = $&x"
  else
    echo "osc: no frequency at band 7's search point"
  end
  * band overlap at 3 legs: least (f_hi(k) - f_lo(k+1)) / min(span k, span k+1)
  let allok = 1
  let ovl = 1e9
  let k = 0
  while k < 7
    let a = 64 + k
    let b = 64 + k + 1
    if ok[a] = 0 | ok[a+8] = 0 | ok[b] = 0 | ok[b+8] = 0
      let allok = 0
    else
      let spa = f[a] - f[a+8]
      let spb = f[b] - f[b+8]
      let spm = spa
      if spb < spa
        let spm = spb
      end
      if spm > 0
        let o = 100*(f[a] - f[b+8])/spm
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
  let i = 0
  while i < 64
    if ok[i] = 1
      let d = abs(f[i] - 800)
      if d < dbest
        let dbest = d
        let best = i
      end
    end
    let i = i + 1
  end
  if best >= 0
    let a = ws[best]
    let e = ws[best] + wp[best]
    let fb = f[best]
    echo "osc: ring current and duty taken at point $&best, $&fb MHz"
    * whole cycles at the spine end: first to last rising edge, high time of each
    let ta = -1
    meas tran ta when v(clk_end)=$&vth rise=1 from=$&a to=$&e
    let n = 1
    let tl = ta
    let hi = 0
    let more = 1
    while more = 1 & ta > 0
      let m = n + 1
      let tb = -1
      meas tran tb when v(clk_end)=$&vth rise=$&m from=$&a to=$&e
      if tb > tl & tb <= e
        let tf = -1
        meas tran tf when v(clk_end)=$&vth fall=1 from=$&tl to=$&tb
        if tf > tl & tf < tb
          let hi = hi + tf - tl
          let n = m
          let tl = tb
        else
          let more = 0
        end
      else
        let more = 0
      end
    end
    if n >= 2
      let ir = -1
      meas tran ir avg i(vim) from=$&ta to=$&tl
      if ir > 0
        let x = ir*1000
        echo "ring_ma = $&x"
      else
        echo "osc: ring current not measured"
      end
      let x = 100*hi/(tl - ta)
      echo "duty_pct = $&x"
    else
      echo "osc: ring current and duty not measured: under one cycle at the spine end"
    end
  else
    echo "osc: no vmid point oscillates; ring_ma not measured"
  end
end
.endc
.end
