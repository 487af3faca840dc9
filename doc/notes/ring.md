# ring_core, d2s and the spine: design notes

All figures here are from schematics (no layout), simulated through `signoff sim bench/dev/ring.toml`.
Each names its bench and corner.

## ring_core (cells/ring_core.sch)

Three differential stages with no tail current, the stage family of "An 80 MHz PLL with 72.7 ps
peak-to-peak jitter" (Wang et al.), section 2.3: NMOS input devices, a cross-coupled PMOS pull-up and
NMOS control devices driven by vctrl. Stage 1 takes stage 3 crossed, the ring's one inversion. This
third cut raises the control gain: each band leg has a part whose current follows vctrl, so the
band's gain over its frequency no longer falls in the upper bands.

### 1. Devices

Each side of each stage carries the devices below (six sides, the same sizes), except the fine legs (stage 2 only).

| device | size | role |
|---|---|---|
| MPL | pfet_01v8_lvt 24/0.35, nf 3 | latch, low-threshold part (its current falls with temperature); sets band 7's speed at ss, -40 C |
| MPS | pfet_01v8 22/0.15, nf 2 | latch, standard part (its current rises with temperature); sets band 7's speed |
| MB | nfet_01v8_lvt 14/0.15, nf 4 | base leg, always on: band 0 still starts against the latch at ss, 125 C, 0.50 V |
| MCI + MCC | nfet_01v8_lvt 12/0.15 + nfet_01v8_lvt 27/0.3 | control leg: input device in series with the vctrl device |
| MI0-2 + MS0-2 | nfet_01v8_lvt 3.4/0.15 + nfet_01v8 8.5/0.15, x1 x2 x4 | band legs, fixed current part (switch gate = bandK) |
| MIC0-2 + MSC0-2 | nfet_01v8_lvt 2.7/0.15 + nfet_01v8_lvt 6.75/0.15, x1 x2 x4 | band legs, controlled part (gate vbK) |
| CB0-2 + MBC0-2 | MIM 6.2 x 6.2 (about 85 fF) x1 x2 x4, nfet 0.8/0.15 a unit | band legs, capacitive part: grounded while the band bit is low |
| MFI1-7 + MFW1-7 | nfet_01v8_lvt 0.42/0.5 + nfet_01v8 0.42/0.15 (stage 2 only) | fine legs, current part (switch gate = fineK) |
| CF1-7 + MFS1-7 | MIM 2.0 x 2.0, nfet 1.5/0.15 (stage 2 only) | fine legs, capacitive part: grounded while fineK is low |

Shared: MGN0-2 (nfet 1/0.15) and MGP0-2 (pfet 2/0.15) pass vctrl to vb0-2 while the band bit is high;
MGD0-2 (nfet 0.42/0.15) hold vb0-2 at 0 V while it is low. Inverters on vreg make bn0-2 and fn1-7.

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
- Wire loads: 2 fF on every net inside the leaf.

### 2. Oscillator bench, schematic

bench/osc.spice sets the control to the window 0.50 / 0.725 / 0.95 V (low threshold, vmid, high
threshold) and reads each band for its own length: 24 and 20 ns in bands 0 and 1, 12 ns from band 2
and in the bypass block (24 ns at its band 0 points); each fine leg settles 5 ns; the ring is
started by .ic and the first read is at 150 ns. The point numbering is unchanged. Runs: `signoff
sim bench/dev/ring.toml osc --corner X --at temp=T -j 1`, 2026-12-22, schematic as now drawn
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
signoff/ring_core.toml ring --corner ss,ff,tt --at temp=-40,125`, 2026-12-22, schematic as now
drawn: band 7, seven legs, 0.95 V: 1108.2 / 1066.8 MHz at ss (-40 / 125 C), 1407.7 / 1310.5 at tt,
1776.0 / 1606.5 at ff. The row ring_range_high is met at every corner run.

### 5. Development decks

bench/dev/ring_pts.spice runs the ring core alone on the rail that the regulator sets at the corner
(1.45 V x vbg / 1.2), with d2s and the 20 fF route on op3/on3, at a list of codes; it prints
frequency and rail current a point. bench/dev/ring_osc.spice is the osc bench with a 24 ns read at
every point.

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

- Band 7's search point at ss is 912.5 / 909.3 MHz (-40 / 125 C) on the osc bench: over 880 MHz, but
  under the 1.0 GHz at ss, -40 C that the layout needs.
- Kvco at the lock points spreads about 1.8 to 1 from ff to ss, -40 C, and is convex at ss, -40 C
  (section 3): the lvt control devices near threshold when slow and cold. A uniform cut of the
  control gain fails the band overlap at ss, -40 C over the 0.45 V window (doc/failures.md).
- Fine step min 0.507% at ff, -40 C (band 7), within the 0.5% by little, and 0.4955% with the 3 ns
  settle; fine step max 1.92% at ss, 125 C (band 2).
- Ring current 7.57 mA at ff, -40 C and 6.21 mA at tt, 125 C at the point nearest 800 MHz (limit 6),
  up from 6.48 mA with the wider latch and base leg.
- The osc bench takes 7.4-9.1 min a corner with three runs side by side (limit about 5).
