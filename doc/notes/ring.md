# ring_core, d2s and the spine: design notes

All figures in sections 1-6 are from schematics, simulated through `signoff sim bench/dev/ring.toml`
with 2 fF on every net inside the leaf; section 7 sets the extracted core beside them. Each names
its bench and corner.

## ring_core (cells/ring_core.sch)

Three differential stages with no tail current, the stage family of "An 80 MHz PLL with 72.7 ps
peak-to-peak jitter" (Wang et al.), section 2.3: NMOS input devices, a cross-coupled PMOS pull-up and
NMOS control devices. Stage 1 takes stage 3 crossed, the ring's one inversion. Each band leg has a
part whose current follows the control, so the band's gain over its frequency no longer falls in the
upper bands. In the fourth cut vctrl drives no ring device: it sets a current, and the control devices'
gates (vcg) come from a diode that carries a mirror of it (section 6).

### 1. Devices

Each side of each stage carries the devices below (six sides, the same sizes), except the fine legs (stage 2 only).

| device | size | role |
|---|---|---|
| MPL | pfet_01v8_lvt 24/0.35, nf 3 | latch, low-threshold part (its current falls with temperature); sets band 7's speed at ss, -40 C |
| MPS | pfet_01v8 28/0.15, nf 2 | latch, standard part (its current rises with temperature); sets band 7's speed |
| MB | nfet_01v8_lvt 14/0.15, nf 4 | base leg, always on: band 0 still starts against the latch at ss, 125 C, 0.50 V |
| MCI + MCC | nfet_01v8_lvt 18/0.15 + nfet_01v8_lvt 27/0.15, nf 9 | control leg: input device in series with the control device (gate vcg) |
| MI0-2 + MS0-2 | nfet_01v8_lvt 4/0.15 + nfet_01v8 8.5/0.15, x1 x2 x4 | band legs, fixed current part (switch gate = bandK) |
| MIC0-2 + MSC0-2 | nfet_01v8_lvt 2.7/0.15 + nfet_01v8_lvt 6.75/0.15, x1 x2 x4 | band legs, controlled part (gate vbK) |
| CB0-2 + MBC0-2 | MIM 6.2 x 6.2 (about 85 fF) x1 x2 x4, nfet 0.8/0.15 a unit | band legs, capacitive part: grounded while the band bit is low |
| MFI1-7 + MFW1-7 | nfet_01v8_lvt 0.42/0.5 + nfet_01v8 0.42/0.15 (stage 2 only) | fine legs, current part (switch gate = fineK) |
| CF1-7 + MFS1-7 | MIM 2.0 x 3.0, nfet 1.5/0.15 (stage 2 only) | fine legs, capacitive part: grounded while fineK is low; 3.0 long for the step at ff (section 9) |

Shared: MGN0-2 (nfet 1/0.15) and MGP0-2 (pfet 2/0.15) pass vcg to vb0-2 while the band bit is high;
MGD0-2 (nfet 0.42/0.15) hold vb0-2 at 0 V while it is low. Inverters on vreg make bn0-2 and fn1-7.

The control chain, once for the core:

| device | size | role |
|---|---|---|
| MVI | nfet_03v3_nvt 1.26/0.9 | native V-to-I: gate vctrl, source on RV; still conducts at 0.50 V at ss, -40 C |
| RV | res_high_po 0.35 x 0.5 | degeneration of MVI |
| MPD, MPM | pfet_01v8_lvt 32/1, 44/1, nf 4 | mirror, gain 1.4, long so that both sit above weak inversion |
| MND | nfet_01v8_lvt 36/0.15, nf 2 | diode whose gate is vcg |
| RND | res_high_po 0.35 x 1.4 | in MND's source: widens vcg's swing over the window |
| CVG | MIM 10 x 10 (about 0.2 pF) | holds vcg against the control legs' drain kicks |

- Control gain. In the second cut every band leg was a fixed current, so the vctrl leg's share of the
  pull-down current, and with it Kvco/f, fell from band 0 to band 7 (0.3-0.9 /V in band 0, 0.1-0.2 /V
  in band 7). Now each band leg adds a fixed part and a part gated by vctrl, so the upper bands keep
  0.3-0.6 /V (section 3).
- Band 7's speed. Once the pull-down is strong, the latch's pull-up sets the rising edge, so band 7
  saturates near 1.15 GHz at tt whatever the pull-down; a wider MPS and narrower band-capacitor
  switches (less drain junction on the outputs) buy the speed back.
- Base leg. The wider latch needs a wider MB: with MB 9/0.15 and MPS 20/0.15, band 0 at 0.40 V and no
  leg gave no frequency at ss, 125 C (ring_osc, section 2). Band 0 is then too fast at ff unless its
  capacitance grows: CB 6.2 x 6.2 in place of 5.4 x 5.4.
- Latch and base leg, third cut: MPL 24/0.35 in place of 16/0.35 lifts band 7 at ss, -40 C, where
  the standard part is weakest (ring alone, band 7, 3 legs, vmid: 840.8 to 883.0 MHz; 886.0 MHz at
  125 C); MB 14/0.15 in place of 12/0.15 gives back band 0's speed at ff, which the wider latch slows
  (ff, -40 C: 284.2, then 260.6, then 317.7 MHz).
- Fine legs, third cut: the current part on stage 2 only (a third of the second cut's), so that
  bands 1-3 at ss step under 2% and stages 1 and 3 carry no fine gate load; a smaller MIM (2.0 x 2.0)
  behind a wider switch (1.5/0.15), which the MIM's step in band 7 needs. On the ring alone (ss,
  125 C, band 2, mean step over seven legs) the step went from 2.80% to 2.41% (current part on one
  stage) and 1.78% (MIM 2.0 x 2.0, switch 1.5); band 7 at ff, -40 C keeps 0.60%. Band 7 at ss, -40 C,
  no leg, gained 20 MHz.
- Wire loads: the schematic carries none since the core was drawn (layout/ring_core.tcl); the benches simulate the extraction, and sections 2-6 were run with 2 fF on every net inside the leaf.

### 2. Oscillator bench, schematic

bench/osc.spice sets the control to the window 0.50 / 0.725 / 0.95 V (low threshold, vmid, high
threshold) and reads each band for its own length: 24 and 20 ns in bands 0 and 1, 12 ns from band 2
and in the bypass block (24 ns at its band 0 points); each fine leg settles 5 ns; the ring is
started by .ic and the first read is at 150 ns. The point numbering is unchanged. Runs: `signoff
sim bench/dev/ring.toml osc --corner X --at temp=T -j 1`, 2026-12-22, schematic at the third round's sizes
(section 1), three runs side by side with other work on the machine.

| corner | temp (C) | fmin | fmax | search band 0 | search band 7 | fine step min / max | band overlap | ring (mA) | duty at spine end | wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 146.7 | 1063.3 | 165.3 | 912.5 | 0.70 / 1.54 | 23.7 | 4.58 | 50.1 | 7.4 (a) |
| ss | 125 | 133.2 | 1056.2 | 166.6 | 909.3 | 0.77 / 1.92 | 28.1 | 5.08 | 49.2 | 7.8 |
| tt | 125 | 196.5 | 1300.0 | 243.1 | 1148.9 | 0.62 / 1.27 | 24.4 | 6.21 | 50.6 | 8.0 |
| ff | -40 | 271.6 | 1773.2 | 316.9 | 1545.6 | 0.507 / 0.87 | 23.7 | 7.57 | 51.8 | 9.1 |

(a) this run settled each fine leg 3 ns (the bench before its last change); so did a run at ss,
125 C (the same figures within 0.005%, 7.0 min) and one at ff, -40 C, whose fine_step_min read
0.4955% (band 6, leg 6 to 7) against 0.507% (band 7, leg 5 to 6) with 5 ns. The step in band 6 and 7
at ff, -40 C varies from leg to leg (0.51-0.73%) in both runs.

- tt at -40 C and ff at 125 C were not run on this sizing.
- Drift of band 7's search point at ss, -40 to 125 C: -0.3%.
- Bypass: fmin 170.8-361.7 MHz, fmax 1369.2-2482.5 MHz over the runs above.
- The bypass block's first band 0 points (96-98 at ss, 125 C) read no frequency in their 12 ns:
  the ring is still restarting after byp rises. No row reads them.

### 3. Control gain

Kvco over each half of the window (0.50-0.725 V and 0.725-0.95 V) at 3 legs, from the runs of
section 2, in MHz/V. The first figure of each pair is the lower half; the bands of the lock points
(vmid point nearest 400, 600 and 800 MHz) are marked *.

| corner, temp | band 0 | band 1 | band 2 | band 3 | band 4 | band 5 | band 6 | band 7 |
|---|---|---|---|---|---|---|---|---|
| ss -40 C | 67 / 327 | 108 / 563 | 164 / 770 * | 213 / 881 | 217 / 721 * | 193 / 658 * | 177 / 614 | 171 / 568 |
| ss 125 C | 134 / 314 | 263 / 689 | 523 / 898 * | 582 / 717 * | 501 / 613 | 455 / 564 * | 432 / 533 | 418 / 513 |
| tt 125 C | 187 / 367 | 351 / 669 * | 615 / 885 * | 743 / 780 * | 697 / 667 | 644 / 604 | 608 / 562 | 585 / 532 |
| ff -40 C | 174 / 525 | 306 / 783 * | 485 / 1037 * | 644 / 1142 * | 734 / 1073 | 730 / 955 | 693 / 875 | 676 / 814 |

The ring alone (ring_pts's deck, ideal rail, band and 3 legs, 0.625 / 0.725 / 0.825 V, 10 ps step;
development runs of 2026-12-22 on the second cut's sizes, MPL 16/0.35, MB 12/0.15) gives Kvco over
0.625-0.825 V of 1022 / 894 MHz/V at tt (bands 4 / 5, 806 / 946 MHz at vmid), 560 / 600 at ss,
-40 C (bands 6 / 5), 733 / 685 at ss, 125 C (bands 5 / 6) and 1100 / 1225 at ff, -40 C (bands 3 / 4).
The lvt control devices sit near their threshold at vmid when slow and cold, so Kvco at the lock
points spreads about 1.8 to 1 from ff to ss, -40 C, and the curve is convex there (a fifth to a third
of the upper half's slope below vmid).

### 4. Ring core alone (bench/ring.spice)

bench/ring.spice now holds the control at the window's high threshold, 0.95 V. `signoff sim
signoff/ring_core.toml ring --corner ss,ff,tt --at temp=-40,125`, 2026-12-22, schematic at the third round's
sizes: band 7, seven legs, 0.95 V: 1108.2 / 1066.8 MHz at ss (-40 / 125 C), 1407.7 / 1310.5 at tt,
1776.0 / 1606.5 at ff. The row ring_range_high is met at every corner run.

### 5. Development decks

bench/dev/ring_pts.spice runs the ring core alone on the rail that the regulator sets at the corner
(1.45 V x vbg / 1.2), with d2s and the 20 fF route on op3/on3, at a list of codes; it prints
frequency and rail current a point. bench/dev/ring_osc.spice is the osc bench with a 24 ns read at
every point.

### 6. Fourth round: a control current

The third cut's control devices took vctrl on their gates, so their current was a square law of
vctrl against the lvt threshold: when slow and cold the lower half of the window (0.50-0.725 V)
sat near that threshold and gave 164-217 MHz/V at the lock bands against 658-881 MHz/V above vmid
(section 3). In the fourth cut vctrl drives only the native MVI; its current, mirrored by MPD/MPM
into the diode MND over RND, sets vcg, and vcg drives every MCC and, through the band gates, MSC.
The diode is an lvt device like the control devices, so vcg follows their threshold over process
and temperature, and RND widens vcg's swing. The topology was frozen with this chain; the round
then set only sizes.

Trials on the ring alone (the circuit of bench/dev/ring_pts.spice: the regulator's rail at the
corner, d2s and the 20 fF route; fine 3; one transient a point from .ic; development runs of
2026-12-23 on copies of the schematic's netlist with the sizes as parameters), Kvco over the lower /
upper half of the window in MHz/V.

| trial | sizes (changes from the line above) | result |
|---|---|---|
| a | mirror 60/0.35, MVI 2/0.5, RV 2 um, MND 6/0.3, no RND | ss -40 C, band 7: 102 / 80; vcg swings 46 mV over the window |
| b | MVI 1/0.5, RV 4 um, MND 8/0.3, RND 5 um | ss -40 C bands 2 / 5: 421 / 217, 371 / 150; ff -40 C bands 1 / 3: 343 / 168, 382 / 161; upper half compressed |
| c | MVI 0.42/0.9, RV 0.5 um, RND 8 um | ss -40 C band 5: 425 / 268; ff -40 C band 3: 471 / 184 |
| d | c with an lvt second V-to-I beside MVI (not drawn) | vcg to 1.08-1.20 V, upper half 182-322: the ring saturates; dropped |
| e | c, MB 12, MCI 18, MCC and MND at L 0.15 | ss -40 C bands 2 / 5: 491 / 446, 526 / 315; ff -40 C band 3: 714 / 286; ff 125 C band 3: 217 / 130; band 0 at ff, vmid: 460 / 500 MHz (-40 / 125 C) |
| f | plain diode at L 0.3 (RND 0.5 um, MND 1.5/0.3) | 167-459 at every corner, spans too small for the band overlap; band 7 at ss -40 C 935 MHz |
| g | e, mirror 8/1 and 11/1, RND 6 um, MND 8/0.15, MI 4, MPS 28, CB 7 x 7, MB 14 | ss -40 C bands 2 / 5: 678 / 594, 483 / 333; ss 125 C band 5: 300 / 340; ff -40 C bands 1 / 3: 683 / 649, 1038 / 578; ff 125 C band 3: 623 / 543; band 7 at ss, vmid: 1003 / 906 MHz; band 0 at ff, vmid: 383 / 339 MHz |
| h | g, MCC 36, MB 12 | band 0 at ss 125 C, 0.50 V: no frequency in 60 ns; dropped |

Trial e failed at ff, 125 C because the 60/0.35 mirror ran at 0.08 V Vsg there and mirrored with a
gain of 2.6 (vcg 0.92-1.08 V); the long 8/1 pair of trial g mirrors within 5% at every corner, and
vcg then falls with temperature as the lvt threshold does (0.70-0.92 V at ss, -40 C, 0.65-0.84 V at
ff, 125 C). Trial g on the oscillator bench (ss, -40 / 125 C) read fine_step_max 9.35% and band
overlap 6.5 / -56.5%: vcg had not settled within the bench's 12 ns after a band change (band 2's
first leg read 11% above its 0-leg point). The chain was then run at four times its current (MVI
1.26/0.9, MPD 32/1, MPM 44/1, MND 36/0.15, RND 1.4 um, same vcg), which is the schematic's chain.

Oscillator bench on the schematic's sizes (section 1): `signoff sim bench/dev/ring.toml osc --corner X
--at temp=-40,125 -j 2`, 2026-12-23, schematic; each pair of corners took 9.0-9.3 min with other work
on the machine. The band MIMs were 7 x 7 in the runs marked (b) and 6.2 x 6.2, as drawn, in the others.

| corner | temp (C) | fmin | fmax | search band 0 | search band 7 | fine step min / max | band overlap | ring (mA) | duty at spine end |
|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 141.0 | 1059.6 | 183.9 | 986.9 | 0.653 / 3.95 | 13.6 | 5.31 | 49.9 |
| ss | 125 | 120.9 | 986.9 | 146.7 | 901.1 | 0.719 / 1.69 | -37.2 | 5.73 | 49.3 |
| ff | -40 | 266.4 | 1713.2 | 332.8 | 1584.7 | 0.357 / 0.80 | -4.2 | 8.11 | 51.5 |
| ff | 125 | 292.7 | 1486.8 | 335.8 | 1381.8 | 0.436 / 0.78 | -56.0 | 8.32 | 52.2 |
| ss (b) | -40 | 123.3 | 1060.5 | 162.5 | 986.9 | 0.662 / 4.02 | 11.8 | 5.22 | 50.1 |
| ss (b) | 125 | 107.5 | 986.6 | 131.1 | 901.0 | 0.694 / 2.38 | -45.1 | 5.58 | 49.4 |
| ff (b) | -40 | 236.7 | 1712.6 | 297.8 | 1584.1 | 0.371 / 0.94 | -7.4 | 8.33 | 51.6 |
| ff (b) | 125 | 265.8 | 1486.5 | 308.1 | 1381.5 | 0.444 / 1.00 | -64.6 | 8.05 | 52.1 |

Kvco over each half of the window at 3 legs from the same runs (MIM 6.2 x 6.2), MHz/V, lower / upper
half; * marks the band whose vmid point is nearest 400, 600 and 800 MHz.

| corner, temp | band 0 | band 1 | band 2 | band 3 | band 4 | band 5 | band 6 | band 7 |
|---|---|---|---|---|---|---|---|---|
| ss -40 C | 176 / 239 | 305 / 360 | 442 / 428 * | 551 / 400 * | 426 / 300 * | 387 / 257 | 345 / 227 | 311 / 188 |
| ss 125 C | 101 / 158 | 189 / 324 | 366 / 541 * | 397 / 446 * | 329 / 369 | 290 / 331 * | 272 / 306 | 255 / 289 |
| ff -40 C | 268 / 337 * | 407 / 485 * | 571 / 615 * | 690 / 652 | 721 / 595 | 678 / 521 | 625 / 482 | 596 / 426 |
| ff 125 C | 166 / 218 * | 257 / 342 * | 370 / 472 * | 432 / 499 | 423 / 462 | 394 / 420 | 366 / 389 | 346 / 363 |

At the lock bands Kvco now lies within 166-615 MHz/V over both halves at these four corners, against
164-1142 in the third round; the lower half at ss, -40 C gives 426-551 where it gave 164-217. tt was
not run on these sizes.

- Band overlap fails between bands 0 and 1 at every corner (band 0's span is the smallest, 33-89 MHz,
  and the step to band 1 the largest, 1.5-1.7 x). ss, 125 C is worst: band 0 ends at 182 MHz and band
  1 starts at 204 MHz.
- fine_step_max 3.95% at ss, -40 C is the first leg of bands 2-4 (the other legs step 1.5-2.1%): the
  first point after a band change is read 12 ns after the change, and vcg is then still rising by a
  few mV with the ring's own settling (a step of vctrl from 0.50 to 0.725 V on the ring alone at
  ss, -40 C: vcg 0.829 V 5 ns after it, 0.840 V after 10 ns, 0.845 V after 55 ns).
- fine_step_min 0.357% (ff, -40 C, band 7): the fine legs did not change while the ring's fixed
  current grew (MCI 18, MI 4, MPS 28).
- Drift of band 7's search point at ss, -40 to 125 C: -8.7% (third round -0.3%).

### 7. Extracted core against the schematic

The core drawn by layout/ring_core.tcl (doc/notes/ring_layout.md) is what every bench now
simulates. The table below sets the osc bench on the extracted core (whole sign-off run of
2026-12-23, `signoff run signoff/chargetileclock.toml`, clean clone, d2s, regulator and the other
blocks on their schematics) beside the same bench on the schematic with its 2 fF wire loads (tt:
`signoff sim signoff/chargetileclock.toml osc --corner tt --schematic --at temp=-40,125`, 2026-12-23;
ss and ff: section 6, on the bench before its runs were shortened). fmin is band 0 with no leg at
0.50 V, fmax band 7 with seven legs at 0.95 V, the search points fine 3 at vmid, current the ring's
at the point nearest 800 MHz; each cell gives schematic / extracted.

| corner | temp (C) | fmin (MHz) | fmax (MHz) | search band 0 (MHz) | search band 7 (MHz) | band overlap (%) | ring (mA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 189.7 / 169.8 | 1408.3 / 1083.7 | 246.7 / 219.0 | 1292.0 / 1009.3 | 9.5 / 9.9 | 6.85 / 7.40 |
| tt | 125 | 186.9 / 160.3 | 1258.2 / 978.1 | 222.3 / 189.5 | 1149.8 / 905.8 | -43.3 / -39.2 | 6.84 / 7.51 |
| ss | -40 | 141.0 / 126.0 | 1059.6 / 829.4 | 183.9 / 162.1 | 986.9 / 777.5 | 13.6 / -2.9 | 5.31 / 5.59 |
| ss | 125 | 120.9 / 103.2 | 986.9 / 784.8 | 146.7 / 124.6 | 901.1 / 722.7 | -37.2 / -38.7 | 5.73 / 6.15 |
| ff | -40 | 266.4 / 238.5 | 1713.2 / 1378.2 | 332.8 / 297.1 | 1584.7 / 1282.3 | -4.2 / -3.3 | 8.11 / 9.09 |
| ff | 125 | 292.7 / 251.0 | 1486.8 / 1196.7 | 335.8 / 286.7 | 1381.8 / 1116.6 | -56.0 / -51.2 | 8.32 / 8.95 |

The drawn core runs at 0.77-0.81 of the schematic at band 7 and 0.85-0.90 at band 0, where the
band MIMs' own capacitance already loads the outputs. The ring core alone (bench ring, band 7,
seven legs, 0.95 V) gives 799.3 MHz at ss 125 C extracted (ring_range_high, 0.7 MHz short of
800) and 847.0 at ss -40 C. Band 7's search point at ss falls to 777.5 / 722.7 MHz, under the
880 MHz that the band search needs, as the review's finding C11 foresaw: the schematic's 986.9 MHz
at ss -40 C left 10 % for a layout that takes 21 %. The fine steps on the extracted core read
0.38-0.65 % (least) and 0.84-4.67 % (greatest) over the corners, 0.550-0.560 % and 1.63-2.47 % in
the ten mismatch samples at tt.

On the compacted layout (doc/notes/ring_layout.md, sections 1 and 3) and the merged extraction
(section 3.1 there), the clean-clone CI run of 2026-12-23 (21:56 UTC) reads, extracted, -40 C /
125 C:

| corner | fmin (MHz) | fmax (MHz) | search band 0 (MHz) | search band 7 (MHz) | band overlap (%) | ring at the 800 MHz lock point (mA) |
|---|---|---|---|---|---|---|
| tt | 174.6 / 165.1 | 1135.3 / 1023.5 | | | 9.8 / -39.9 | 7.52 (27 C) |
| ss | 129.5 / 106.2 | 869.7 / 821.7 | | 814.7 / 756.0 | -3.1 / -39.3 | 6.28 (125 C) |
| ff | 245.5 / 259.0 | 1444.1 / 1251.6 | 306.1 / 296.2 | | -3.4 / -52.0 | 9.15 (-40 C) |

### 8. Fifth round: a fast control gate, band 7 and the band overlap

The round changed sizes only. Trials on the ring alone at the corner's regulated rail with d2s and
the 20 fF route (bench/dev/ring_vcg.spice: band 7, fine 3, vctrl 0.50 to 0.725 V at 30 ns and back
at 60 ns, vcg's time constant as the time to 63 % of each step, its ripple peak to peak at vmid, and
band 7 at vmid; bench/dev/ring_band.spice and ring_lo.spice: band edges at fine 3 and 0.50 / 0.95 V,
fine 2 to 3 in bands 0-2 and 7), development runs of 2026-12-23 on copies of the schematic's netlist
with the sizes changed, schematic with no wire load. Each line changes the one above unless it names
its base; tau is up / down in ns, band 7 at vmid in MHz.

| trial | sizes | result |
|---|---|---|
| t0 | fourth round (section 1) | tau 2.99 / 2.95 (ss -40 C), 4.62 / 4.98 (ss 125 C), 3.03 / 3.19 (ff -40 C), 3.84 / 4.00 (ff 125 C); ripple 2.9-5.6 mV; band 7 1025.1 / 926.8 MHz at ss -40 / 125 C; overlap of bands 0-1 -35.6 % at ss 125 C |
| t1 | CVG 2 x 2, mirror L 0.5 (16/0.5, 22/0.5) | ss 125 C: tau 2.45 / 2.66, ripple 7.8 mV |
| t2 | t1, chain current x2: MVI 2.52, mirror 32/0.5 and 44/0.5, MND 72 (nf 4), RND 0.7 | ss 125 C: tau 1.81 / 1.85; ss -40 C 0.98 / 1.02; vcg 0.04 V higher; band 7 1037.7 / 967.8 |
| s1-s6 | t2 and one change: MPS 40; MPL 16; MI 6 with MS 12; MIC 4 with MSC 10; MCI 27 and MCC 40.5; MB 20 | band 7 at ss -40 / 125 C: 1048 / 957; 991 / 983; 1038 / 999; 1005 / 954; 1008 / 944; 1056 / 1006 |
| c1-c3 | t2, MB 20, MI 6, MS 12 and MPL 16; and MPS 22; MPL 12 instead | 969 / 1006; 922 / 958; 921 / 994: the smaller latch loses -40 C |
| g1 | t2, every stage device x1.3 | 1066 / 993 for 1.3x the current (7.2 / 8.0 mA) |
| g2-g4 | t2 and RND 1.0; MB 20, MI 6 and MS 12; MS 12 | 1056 / 999; 1042 / 1018; 1052 / 988 |
| h1, h4 | g3 and RND 1.0; and MB 24, MI 8, MS 16 | 1052 / 1036; 1018 / 1028: band 7 saturates near 1.05 GHz on the ring alone at ss |
| h2, h3 | MPL at L 0.15 / 0.25 | no model below L 0.35 for pfet_01v8_lvt; dropped |
| k3, m1-m4 | smaller band units (MI 2.5-3, MIC 1.6-2, MSC 4-5), RND 0.7-1.0, MB 12 | overlap of bands 0-1 at ss 125 C up to 26 %, band 7 951-1010; MB 12: band 0 does not start at 0.50 V at ss 125 C |
| q1 | MI 2.5, MIC 1.6, MSC 4, MS 12, CB 7 x 7, CF 2.4 x 2.4, chain t2 with RND 1.0 | osc bench, schematic, ss: overlap 45.1 / 42.0 %, band 7 1041.5 / 955.9 MHz, but fine_step_max 4.95 / 9.03 %: band 1 steps 5-9 % a leg (ring alone: 357 to 578 MHz over seven legs, 1.1 % a leg in t0); dropped |
| v1-v3 | t2 with RND 0.5; MPM 36; MND 96 and RND 0.6 | vcg back to the fourth round's levels with RND 0.5: tau at most 1.75 at the four corners (v1) |
| w0-w3, x1-x4, y1-y4 | v1 with MS 12; band units, CB 3.6-5.4, MCI 22 / MCC 33, RND 0.8-1.2 | overlap of bands 0-1 at ss 125 C from -36 % (w0) to 25 % (y2: CB 4.6, RND 1.0, MCI 22, MCC 33); fine steps in bands 1-2 0.9-1.5 % |
| y2, z1 | y2; CB 5.4 | band 0 at vmid at ff on the ring alone 584 / 531 MHz (fourth round 387): over what search_band0 allows |
| r1, r2 | y2 with CB 8.2 x 8.2; and MCI 27, MCC 40.5 | band 0 does not start at 0.50 V at ss 125 C and reads 594 MHz at 0.95 V: not the ring's first mode; dropped |
| F1, F2 | v1, MS 12, MCI 22, MCC 33, CB 6.2; RND 0.5 / 0.8 | ring_band, ss 125 C: overlap -6.6 / 17.7 %, band 7 961 / 996; ff 125 C: -22.1 / -1.7 % |
| F4 | F2, MCI 27 (nf 6), MCC 40.5 | ff 125 C: overlap of bands 0-1 18.8 %; tau 2.16 / 2.21 at ss 125 C |
| G3 | F4, chain x1.5: MVI 3.78, mirror 48/0.5 and 66/0.5, MND 108 (nf 6), RND 0.5 | tau 1.16 / 1.14 (ss -40 C), 1.91 / 1.99 (ss 125 C), 1.38 / 1.45 (ff -40 C), 1.68 / 1.75 (ff 125 C); ripple 5.5-8.3 mV; band 7 1034.8 / 989.3 |
| G4 | G3, RND 0.51 (0.50 fails poly.1a in the kit's generator) | the round's final sizes, not adopted (below) |

E1 (G4 with MCI 22, MCC 33 and the mirror's gain 1.25, MPM 60) was drawn with the compacted layout (drc, lvs
and pex pass, 30971 um2) and run on the osc bench on the extracted core at ss (both ends) and ff
125 C (development runs of 2026-12-23): search_band7 786.7 / 761.8 MHz (fourth round 777.5 /
722.7), range_high 836.3 / 824.7 MHz (met), band overlap 12.2 / 13.1 % at ss and -1.72 % at ff 125 C,
fine_step_min 0.399 % at ff 125 C, fine_step_max 3.89 % at ss -40 C, search_band0 331.5 MHz at ff
125 C (met), ring 9.37 mA at ff 125 C; tt and ff -40 C were not run. Of the rows that the fourth
round missed on the first layout it met only range_high at ss, and it lost fine_step_min at ff
125 C; it was not adopted either.

G4 on the osc bench (schematic, ss and ff at both temperature ends, development runs of
2026-12-23): band overlap 38.0 / 41.2 % at ss and 35.9 / 22.5 % at ff (-40 / 125 C), but
search_band0 442.3 / 439.7 MHz at ff against at most 364 (fourth round 332.8 / 335.8), and
fine_step_max 3.11 % at ss -40 C. A trial with the mirror's gain at 1.25 (MPM 60) and MCI 22 / MCC
33 brought band 0 at ff 125 C on the ring alone from 466.7 to 406.5 MHz, still over the search
point's bound; it was not run on the osc bench. Band 7 on the ring alone saturates near 1.05 GHz at
ss whatever the sizes (trials s, g, h), so sizes alone do not give the 1.1 GHz that the drawn
core's 0.79-0.82 needs. The schematic and the layout keep the fourth round's sizes (section 1):
G4 would trade a met row (search_band0) for a missed one (band_overlap). This round is the fourth
recorded attempt at ring_layout_margin; what remains is a change of topology (a latch whose
pull-up follows the band, or fewer devices on the outputs), not sizes.

### 9. Fine legs at the fast corner

Runs: the osc bench on the extracted core with the other blocks on their schematics, `signoff sim
signoff/chargetileclock.toml osc --corner X --samples 0 -j 2`, 2026-12-24, one corner run (two
temperatures side by side) at a time; and the ring core alone (extracted, the regulator's rail at
the corner, d2s and the 20 fF route; bench/dev/ring_pts.spice's circuit with longer reads, copies of
the extracted netlist with the fine devices edited), development runs of 2026-12-24.

Where the least step sits. Mean step over the seven legs of each band at vmid, ff, fourth round's
fine legs (MIM 2.0 x 2.0), -40 / 125 C, %:

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| -40 C | 0.63 | 0.60 | 0.62 | 0.63 | 0.63 | 0.59 | 0.54 | 0.52 (0.47-0.57) |
| 125 C | 0.59 | 0.59 | 0.63 | 0.64 | 0.61 | 0.55 | 0.50 | 0.46 (0.43-0.48) |

fine_step_min read 0.473 / 0.429 %, both in band 7 (the clean-clone run of 2026-12-23 read 0.445 /
0.429 % on the same sources: the reads' noise, below).

The two parts of a leg. Ring alone, ff 125 C, one leg (fine 2 to 3) at vmid:

| fine legs | band 2 | band 6 | band 7 |
|---|---|---|---|
| as drawn | 0.633 % | 0.506 % | 0.463 % |
| current part removed (MFI out) | 0.469 % | 0.470 % | 0.435 % |
| capacitive part removed (CF out) | 0.179 % | | 0.044 % |

At ff the MIM carries 0.9 of the step in bands 6-7 and 0.75 in band 2. The current part (MFI lvt
0.42/0.5 behind a minimum switch, W/L 0.84) is about 0.2 % of stage 2's pull-down in band 7 (MB
14, MCI 18 and seven band units of 4 and 2.7 um, all at L 0.15, W/L near 530), on one stage of
three: 0.03-0.04 points. The fourth round widened that pull-down and left the legs alone.

Why ff is the least. The kit's MIM is C = Ca (W + dw)(L + dw), with Ca 1.78 / 2.00 / 2.23 fF/um2
and dw 0.055 / 0.15 / 0.245 um at cap low (ff) / nominal / cap high (ss). For a 2.0 x 2.0 um plate
the edge term weighs heavily: 7.5 / 9.2 / 11.2 fF, a spread of 1.50 (1.33 for the 6.2 um band
MIMs), while most of an output's capacitance is devices and wiring, which spread less. Ring
alone, band 7, one leg: 0.765 % at ss -40 C against 0.463 % at ff 125 C (the current part's share
at ss was not separated). Within ff the step falls in bands 5-7 (0.46-0.55 % at 125 C against
0.59-0.64 % in bands 0-4), though the band MIMs float there; the cause was not separated (the
latch's pull-up, which sets more of the period in the fast bands, is the likely one).

Room. fine_step_max (2 %) was read at 1.32 / 1.20 % at ss, 0.82 /
0.86 % at tt, 0.67 % at ff, and fine_step_max_mismatch 0.830-0.876 % (clean-clone run of
2026-12-23): the largest step may grow 1.5 times, the least must grow 1.17 times at ff 125 C, and
more against the reads' noise (below). A larger MIM grows the high bands' step most, where ff's
least sits, and ss's largest (band 4 on attempts 4 and 5) less than in proportion. search_band0 (at most 364 MHz at
ff; 306 / 296 MHz) only falls with more grounded capacitance at fine 3. range_high reads band 7
with seven legs on, where every fine MIM floats behind its open switch: only the plates' own
parasitic and the switches' junctions stay, and ss 125 C has 2.7 % to spare (821.7 MHz). The
tracking reserve gains what the four upper legs gain (3 down, 4 up). range_low (band 0, no leg)
only falls. The current part would grow the low bands' steps at ss most, where the room is
least, so it stays as drawn.

The reads' noise. Each point is one least-squares period over a 6 ns read at 20 ps steps in
bands 4-7. In band 7 at ff -40 C one point (one leg) read high in every run here, so the first
step read 0.13-0.26 points over the band's mean and the second as far under it (0.803 / 0.490 %
in attempt 4, 0.833 / 0.577 % in attempt 5): the least step must stand well clear of 0.5 % in
band 7's mean at ff -40 C.

Attempts (schematic and layout script alike; drc, lvs and pex pass on each, 30204 um2: the fine
cell keeps its width and the MIM grows toward the outer edge):

| attempt | fine MIM (um) | fine_step_min ff -40 / 125 C | fine_step_max ss -40 / 125 C | result |
|---|---|---|---|---|
| base | 2.0 x 2.0 | 0.473 / 0.429 | 1.32 / 1.20 (CI run) | missed at ff |
| 4 | 2.0 x 2.7 | 0.490 / 0.593 | 1.591 / 1.523 | missed at ff -40 C, band 7's second step (mean 0.70) |
| 5 | 2.0 x 3.0 | 0.577 / 0.629 | 1.721 / 1.643 | met at ff, ss and tt; adopted |

Attempt 5 beside the fourth round's drawn core, osc bench, extracted, -40 / 125 C (base: ff, the
run of 2026-12-24 above; ss and tt, the clean-clone run of 2026-12-23):

| corner | temp (C) | fine_step_min (%) | fine_step_max (%) | fmin (MHz) | fmax (MHz) | search band 0 (MHz) | search band 7 (MHz) | band overlap (%) | ring (mA) |
|---|---|---|---|---|---|---|---|---|---|
| ff | -40 | 0.473 / 0.577 | 0.668 / 0.964 | 245.5 / 243.2 | 1444.3 / 1442.6 | 306.1 / 304.2 | 1340.4 / 1325.2 | -3.43 / -3.34 | 9.058 / 9.056 |
| ff | 125 | 0.429 / 0.629 | 0.669 / 0.971 | 259.0 / 256.0 | 1251.6 / 1250.4 | 296.2 / 294.0 | 1166.8 / 1154.7 | -51.98 / -51.69 | 8.632 / 8.983 (a) |
| ss | -40 | 0.638 / 0.803 | 1.32 / 1.721 | 129.5 / 128.2 | 869.7 / 868.7 | | 814.7 / 802.4 | -3.1 / -2.10 | 5.522 |
| ss | 125 | 0.662 / 0.838 | 1.20 / 1.643 | 106.2 / 105.0 | 821.7 / 821.3 | | 756.0 / 746.1 | -39.3 / -38.66 | 6.153 (b) / 6.135 |
| tt | -40 | 0.538 / 0.764 | 0.82 / 1.210 | 174.6 / 173.0 | 1135.3 / 1133.5 | | | 9.8 / 9.80 | 7.339 |
| tt | 125 | 0.531 / 0.790 | 0.86 / 1.243 | 165.1 / 163.2 | 1023.5 / 1022.8 | | | -39.9 / -39.57 | 7.480 |

(a) the bench reads the current at the vmid point nearest 800 MHz: band 3 with seven legs (745.2
MHz) before, band 4 with none (843.7 MHz) now; at ff -40 C, where the point stays band 3 with seven
legs, the current moved by -0.002 mA. (b) doc/notes/osc.md, section 6 (ss 125 C, extracted core,
2026-12-23).

Each run took 6.1-7.9 minutes wall and 11.8-15.0 CPU-minutes (user + sys) for its two
temperatures. fine_step_min is met at every corner and both temperature ends, at 0.577 % at its
least (ff -40 C, band 7's second step; band 7's mean there 0.77 %); fine_step_max reads 1.721 %
at ss -40 C (band 4's second step); every other row of the bench keeps its verdict, and fmax moves
by at most 0.2 %: the fine MIMs float at seven legs. Band 7's search point at ss falls by 1.3 %
(802.4 / 746.1 MHz, a row already missed): at fine 3 four of the larger MIMs are grounded.
Ten mismatch samples at tt (`signoff sim signoff/chargetileclock.toml osc --corner tt --samples 10
-j 2`, 2026-12-24, 20.2 minutes wall and 40.4 CPU-minutes with the two corner runs, which read the
same as above): fine_step_min 0.766-0.804 % (0.508-0.584 % before), fine_step_max 1.197-1.261 %
(0.830-0.876 % before), both rows met.
The ring core's own configuration, `signoff run signoff/ring_core.toml -j 2` (2026-12-24, 80 s
wall, 2.5 CPU-minutes): drc, lvs, pex and the layout fault pass, ring_range_high reads 836.0 MHz
at its least (ss 125 C; 837.0 before), SIGNOFF OPEN with only ring_range_high on the pending list
(its load, d2s, is not drawn). The loop and model benches read the fine step, the tracking reserve and the ring's
curves from the ring; they were not rerun on attempt 5.

## d2s (cells/d2s.sch)

Input inverters on vreg (0.7/0.15 N, 1.3/0.15 P; about the dummy's gate area) with a weak
cross-coupled pair, level stages on vdd (1.6 N : 1 P, threshold near 0.73 V), then inv_2 and the
kit's clkbuf_16 into a custom spine driver (P 60/0.15, N 24/0.15); ck from the other level stage
through an inv_2.

bench/dev/ring_d2s.spice with the first-cut ring core (tt, band 7, 3 legs, 0.75 V, ideal 1.45 V rail): 809.6 MHz at the
spine end, duty cycle 52.2% at a, 47.0% at c, 47.5% at clk_out, 48.7% at the spine end; 4.47 mW
from vdd (d2s, spine, clkbuf_16, div2).

## spine (spice/spine.spice)

100 Ohm and 1 pF in all, as three sections of 33.3 Ohm (sky130_fd_pr__res_generic_m4, W = 1 um,
L = 709 um) and 0.333 pF (marked wire loads), then sky130_fd_sc_hd__clkbuf_16 with 100 fF on its
output. The duty cycle at the spine end is 47.9-50.7% in the oscillator runs of section 2.

## Open

- The drawn core runs at 0.77-0.81 of the schematic in band 7 (section 7), so band 7's search point
  at ss reads 777.5 / 722.7 MHz, range_high 784.8 MHz at ss 125 C and the ring core alone 799.3 MHz
  there (whole run of 2026-12-23, extracted): the schematic needs band 7 at ss near 1.15 GHz for
  this layout, or a layout with less capacitance on the outputs.
- Band overlap fails between bands 0 and 1 at every corner (section 6): band 0's span is too small
  beside the step to band 1 once Kvco is held to 166-615 MHz/V.
- The control gate vcg settles with a time constant near 8 ns (a pole near 20 MHz), which the osc
  bench's first leg after a band change (fine_step_max 3.9-4.7 % at ss, extracted) and the model
  bench's 2 ns windows both see.
- fine_step_min is met on attempt 5's fine MIM (2.0 x 3.0, section 9: 0.577 % at its least, ff
  -40 C; 0.766 % in the ten samples at tt); the loop and model benches were not rerun on it.
- Ring current 7.5 mA at tt and 9.2 mA at ff at the 800 MHz lock point (loop bench, extracted;
  limit 6).
- The osc bench takes 11.8-14.2 min a corner run on the extracted core (limit about 5).
