* ------------------------------------------------------------------------------------------------
* ring_oscd.spice: the osc bench with development reads
* ------------------------------------------------------------------------------------------------
* Sequence: after t0 (regulator start), 108 points of tp each. Points 0..95 are eight blocks of 12,
* one per band (0..7 in order), each block the same:
*   n = 0..7   fine = n legs, vctrl = 0.75 V (vmid)       -> fine steps, search points (n = 3)
*   n = 8      fine = 7 legs, vctrl = 1.10 V              -> fmax (band 7)
*   n = 9      fine = 3 legs, vctrl = 1.10 V              -> f_hi of the band
*   n = 10     fine = 3 legs, vctrl = 0.40 V              -> f_lo of the band
*   n = 11     fine = 0 legs, vctrl = 0.40 V              -> fmin (band 0)
* Points 96..107 repeat the block with byp = 1: band 7 up to point 104 (fine 7, 1.10 V: bypass fmax),
* band 0 from point 105 (point 107, fine 0, 0.40 V: bypass fmin).
* The same times stand in the .control block (t0, tp, tset); change both together.
.param t0 = 300n
.param tp = 30n
.param tb = {12*tp}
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
vf1 f1_n 0 pulse({vdd} 0 {t0+1*tp} {tr} {tr} {10*tp-tr} {tb})
vf2 f2_n 0 pulse({vdd} 0 {t0+2*tp} {tr} {tr} {9*tp-tr} {tb})
vf3 f3_n 0 pulse({vdd} 0 {t0+3*tp} {tr} {tr} {8*tp-tr} {tb})
vf4 f4_n 0 pulse({vdd} 0 {t0+4*tp} {tr} {tr} {5*tp-tr} {tb})
vf5 f5_n 0 pulse({vdd} 0 {t0+5*tp} {tr} {tr} {4*tp-tr} {tb})
vf6 f6_n 0 pulse({vdd} 0 {t0+6*tp} {tr} {tr} {3*tp-tr} {tb})
vf7 f7_n 0 pulse({vdd} 0 {t0+7*tp} {tr} {tr} {2*tp-tr} {tb})
xif1 f1_n 0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_2
xif2 f2_n 0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_2
xif3 f3_n 0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_2
xif4 f4_n 0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_2
xif5 f5_n 0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_2
xif6 f6_n 0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_2
xif7 f7_n 0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_2
* control voltage, the same in every block: 0.75 V for n = 0..7, 1.10 V for n = 8, 9, 0.40 V for n = 10, 11
vvc vctrl 0 pwl(0 0.75 {8*tp-tr} 0.75 {8*tp} 1.1 {10*tp-tr} 1.1 {10*tp} 0.4 {12*tp-tr} 0.4 {12*tp} 0.75)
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
.include ../../spice/spine.spice

.option method=trap
.control
set num_threads=1
tran 20p 420n 0 20p
print v(vreg) v(op3) v(on3) v(clk) v(xsp.s3) v(clk_end) > diag.txt
meas tran vr1 avg v(vreg) from=250n to=290n
meas tran vr2 avg v(vreg) from=395n to=420n
.endc
.end
