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

Each side of each stage carries the devices below (six sides, the same sizes).

| device | size | role |
|---|---|---|
| MPL | pfet_01v8_lvt 16/0.35, nf 3 | latch, low-threshold part (its current falls with temperature) |
| MPS | pfet_01v8 22/0.15, nf 2 | latch, standard part (its current rises with temperature); sets band 7's speed |
| MB | nfet_01v8_lvt 12/0.15, nf 4 | base leg, always on: band 0 still starts against the latch at ss, 125 C, 0.40 V |
| MCI + MCC | nfet_01v8_lvt 12/0.15 + nfet_01v8_lvt 27/0.3 | control leg: input device in series with the vctrl device |
| MI0-2 + MS0-2 | nfet_01v8_lvt 3.4/0.15 + nfet_01v8 8.5/0.15, x1 x2 x4 | band legs, fixed current part (switch gate = bandK) |
| MIC0-2 + MSC0-2 | nfet_01v8_lvt 2.7/0.15 + nfet_01v8_lvt 6.75/0.15, x1 x2 x4 | band legs, controlled part (gate vbK) |
| CB0-2 + MBC0-2 | MIM 6.2 x 6.2 (about 85 fF) x1 x2 x4, nfet 0.8/0.15 a unit | band legs, capacitive part: grounded while the band bit is low |
| MFI1-7 + MFW1-7 | nfet_01v8_lvt 0.42/0.5 + nfet_01v8 0.42/0.15 | fine legs, current part (switch gate = fineK) |
| CF1-7 + MFS1-7 | MIM 2.4 x 2.4, nfet 0.7/0.15 (stage 2 only) | fine legs, capacitive part: grounded while fineK is low |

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
- Fine legs: the current part (0.42/0.5) is a third of the second cut's, because band 0 runs at 130-
  160 MHz at ss and its step was 3.3-3.8%; the capacitive part is larger (MIM 2.4 x 2.4) so that band 7
  keeps about 1%.
- Wire loads: 2 fF on every net inside the leaf.

### 2. Oscillator bench, schematic

bench/osc.spice now reads 24 ns in bands 0 and 1 and at the bypass block's band 0 points (three rising
edges at 120 MHz) and 12 ns elsewhere; the point numbering is unchanged. Runs: `signoff sim
bench/dev/ring.toml osc`, 2026-12-22, schematic as now drawn, three to four runs side by side.

| corner | temp (C) | fmin | fmax | search band 0 | search band 7 | fine step min / max | band overlap | ring (mA) | duty at spine end | wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 124.5 | 1019.0 | 150.3 | 844.0 | 1.14 / 2.41 | 36.3 | 3.83 | 49.5 | 8.2 |
| ss | 125 | none | 1042.5 | 151.9 | 898.3 | 0.91 / 3.21 | 43.1 | 4.49 | 48.6 | 8.0 |
| ff | -40 | 233.9 | 1689.6 | 295.7 | 1482.3 | 0.85 / 1.77 | 37.5 | 6.48 | 51.2 | 9.7 |

- tt and ff, 125 C were not run on this sizing. Drift of band 7's search point at ss, -40 to 125 C: +6.4%.
- Bypass: fmin 140.0-315.4 MHz, fmax 1381.8-2471.5 MHz over the three runs.
- ss, 125 C: band 0 with no leg at 0.40 V gives no frequency on the bench (fewer than three edges in
  24 ns), although the ring alone on an ideal rail gives 109.5 MHz there (bench/dev/ring_pts.spice).
- Fine steps grow with the leg count in the first points after a band change (band 2 at ss, 125 C:
  2.6% to 3.1%; band 4 at ss, -40 C: 2.2% to 2.4%), which the ring alone on an ideal rail does not show
  (1.0-1.8%): the regulated rail is still settling after the band step.

### 3. Control gain

Kvco over each half of the window (0.40-0.75 V and 0.75-1.10 V) at 3 legs, from the runs of section 2,
in MHz/V. The first figure of each pair is the lower half.

| corner, temp | band 0 | band 1 | band 2 | band 3 | band 4 | band 5 | band 6 | band 7 |
|---|---|---|---|---|---|---|---|---|
| ss -40 C | 53 / 196 | 77 / 300 | 119 / 412 | 154 / 483 | 176 / 477 | 167 / 433 | 153 / 398 | 146 / 368 |
| ss 125 C | 104 / 213 | 190 / 407 | 366 / 560 | 470 / 467 | 419 / 391 | 374 / 354 | 348 / 330 | 333 / 315 |
| ff -40 C | 135 / 352 | 222 / 461 | 344 / 572 | 458 / 618 | 531 / 589 | 538 / 530 | 512 / 476 | 484 / 443 |

At the lock points (the band whose vmid point is nearest 400, 600 and 800 MHz) both halves are within
350-700 MHz/V at ss, 125 C (bands 2, 3, 5); at ff, -40 C band 3 is, but below vmid band 1 gives 222
and band 2 344 MHz/V. At ss, -40 C (bands 3, 4, 6) the upper half is 398-483 MHz/V but the lower
half 153-176 MHz/V: the lvt control devices
carry little current below about 0.6 V when cold and slow. On an ideal rail (ring_pts, ss, -40 C,
band 7, an earlier sizing with MB 9/0.15) the curve is flat from 0.40 to 0.60 V and rises by about
450 MHz/V from 0.60 to 0.75 V and 800 MHz/V from 0.75 to 0.90 V.

### 4. Ring core alone (bench/ring.spice)

`signoff sim signoff/ring_core.toml ring`, 2026-12-22, schematic as now drawn: band 7, seven legs,
1.10 V. fmax 1028.0 / 1053.0 MHz at ss (-40 / 125 C), 1697.1 / 1597.8 MHz at ff. The row
ring_range_high is met at both corners run; tt was not run.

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

- Band 7's search point at ss, -40 C is 844.0 MHz on the osc bench (under 880 MHz, and under the
  1.0 GHz that the layout needs). The latch's pull-up limits band 7 once the pull-down is strong.
- Kvco below vmid: 153-176 MHz/V at ss, -40 C in the bands of the lock points, and 222 MHz/V in
  band 1 (the 400 MHz lock point) at ff, -40 C.
- fmin at ss, 125 C: no frequency on the osc bench (band 0, no leg, 0.40 V).
- Fine step max 2.41% (ss, -40 C) and 3.21% (ss, 125 C), in the first points after a band change.
- Ring current 6.48 mA at ff, -40 C at the point nearest 800 MHz (limit 6 mA).
- The osc bench takes 8.0-9.7 min a corner (limit about 5): the ring core has more devices, and
  bands 0 and 1 read for 24 ns.
