# ring_core, d2s and the spine: design notes

All figures here are from schematics (no layout), simulated through `signoff sim bench/dev/ring.toml`.
Each names its bench and corner.

## ring_core (cells/ring_core.sch)

Three differential stages with no tail current, the stage family of "An 80 MHz PLL with 72.7 ps
peak-to-peak jitter" (Wang et al.), section 2.3: NMOS input devices, a cross-coupled PMOS pull-up and
NMOS control devices driven by vctrl. Stage 1 takes stage 3 crossed, the ring's one inversion.

Each side of each stage (six sides, the same sizes):

| device | size | role |
|---|---|---|
| MP | pfet 18/0.15, nf 6 | cross-coupled pull-up (gate = the other output) |
| MB | nfet 9/0.15, nf 3 | base leg, always on |
| MCI + MCC | nfet 24/0.15 + nfet_01v8_lvt 54/0.3 | control leg: input device in series with the vctrl device |
| MI0-2 + MS0-2 | nfet 2.7/0.15 + 6.75/0.15, x1 x2 x4 | binary band legs (band0 = LSB), switch gated by the 1.8 V code |
| MF1-7 | pfet 2.5/0.4 | fine legs: PMOS varactors, gate = fineK; a high code turns the channel off |

- The control leg is one per side and does not change with the band code, so the band legs add
  current without adding vctrl gain: Kvco is about the same in every band near vmid.
- The fine legs are capacitive, so one leg moves frequency by about the same share in every band
  (a current leg's share would halve from band 0 to band 7).
- Input devices are at minimum length: at twice minimum (0.3 um) the first cut did not reach
  800 MHz with its loads (ring_x, tt). The vctrl device is at twice minimum (flicker); it is lvt so
  that it conducts near 0.40 V.
- Stages 1 and 2 carry a 3x3 um MIM capacitor (about 18 fF) and a 2/0.15 dummy gate on each output,
  the same load as the 20 fF route and the d2s input on stage 3.
- Wire loads: 2 fF on every net inside the leaf.

### Frequency against vctrl, fine = 3 legs (bench/dev/ring_tt.spice, tt, 27 C, schematic)

ring_core alone on an ideal 1.45 V development rail (not the ldo), op3/on3 loaded with 20 fF and a
d2s input stand-in. MHz; "-" = below about 400 MHz, which the deck's 20 ns window cannot resolve
(5 periods from the 3rd rising edge); the osc bench's band 0 points at 0.40 V read 336-349 MHz.

| vctrl (V) | band 0 | band 1 | band 2 | band 3 | band 4 | band 5 | band 6 | band 7 |
|---|---|---|---|---|---|---|---|---|
| 0.40 | - | 443 | 515 | 572 | 621 | 662 | 697 | 729 |
| 0.50 | - | 448 | 519 | 576 | 623 | 664 | 699 | 730 |
| 0.60 | - | 477 | 543 | 597 | 643 | 682 | 716 | 745 |
| 0.70 | 485 | 555 | 611 | 657 | 696 | 730 | 759 | 785 |
| 0.75 | 546 | 606 | 654 | 695 | 730 | 760 | 786 | 810 |
| 0.80 | 602 | 651 | 693 | 727 | 758 | 784 | 808 | 829 |
| 0.90 | 669 | 706 | 738 | 766 | 792 | 814 | 834 | 853 |
| 1.00 | 700 | 733 | 761 | 787 | 810 | 830 | 849 | 866 |
| 1.10 | 719 | 749 | 776 | 799 | 821 | 841 | 858 | 875 |

- 800 MHz near vmid: band 7 gives 810 MHz at 0.75 V, Kvco 438 MHz/V (0.70-0.80 V); band 6 gives
  800 MHz at about 0.78 V, Kvco 486 MHz/V.
- Kvco falls off away from vmid: 0.40-0.60 V it is 80-300 MHz/V (the lvt device is near
  threshold), 1.00-1.10 V 90-200 MHz/V. It is 350-700 MHz/V only over about 0.65-0.90 V.
- Mean current from vreg: 2.39 mA at 810 MHz (band 7), 2.0-2.5 mA over the table.

## d2s (cells/d2s.sch)

Input inverters on vreg (0.7/0.15 N, 1.3/0.15 P; about the dummy's gate area) with a weak
cross-coupled pair, level stages on vdd (1.6 N : 1 P, threshold near 0.73 V), then inv_2 and the
kit's clkbuf_16 into a custom spine driver (P 60/0.15, N 24/0.15); ck from the other level stage
through an inv_2.

bench/dev/ring_d2s.spice (tt, ring at band 7, 3 legs, 0.75 V, ideal 1.45 V rail): 809.6 MHz at the
spine end, duty cycle 52.2% at a, 47.0% at c, 47.5% at clk_out, 48.7% at the spine end; 4.47 mW
from vdd (d2s, spine, clkbuf_16, div2).

## spine (spice/spine.spice)

Three sections of 100 Ohm (sky130_fd_pr__res_generic_m4, W = 1 um, L = 2128 um: 2128 squares at
0.047 Ohm/sq) and 1 pF (marked wire loads), then sky130_fd_sc_hd__clkbuf_16 with 100 fF on its output.

## osc bench (bench/osc.spice), schematic, real ldo (cells/ldo.sch)

tt, 27 C (run build/signoff/ring.osc.tt, frequency then taken at the spine end; 12.2 min wall):
fmin 335.9 MHz, fmax 904.3 MHz, band overlap 88.9%, fine steps 0.84-1.31%, search points band 0
546.9 MHz and band 7 810.0 MHz, bypass fmin 509.8 MHz, bypass fmax not measured (the spine end did not
cross vdd/2 at band 7 in bypass), ring 2.36 mA from vreg at 810 MHz, duty cycle at the spine end 49.1%.

ss, 125 C (run build/signoff/ring.osc.ss, spine end): every point above about 620 MHz gave no
crossing at the spine end (duty 12% at the point used): the spine's three 100 Ohm / 1 pF sections
(res and cap high, 125 C) leave too little swing there. The bench now takes frequency at d2s's
output (clk) and keeps the duty cycle at the spine end as its own figure.

ss, 125 C, 1.71 V (run build/signoff/ring.osc.ss2, frequency at clk; 12.1 min wall): fmax 786.9 MHz,
search points band 0 455.2 and band 7 690.6 MHz, bypass fmin 361.3 and fmax 1107.4 MHz, fine steps
1.27-1.72%, ring 2.20 mA; band 0 at 0.40 V gave no frequency within the 18 ns window (fmin and band
overlap not printed); duty cycle at the spine end not measured (no crossing there at 729 MHz).

ff, -40 C, 1.89 V (run build/signoff/ring.osc.ff, frequency at clk; 14.0 min wall): fmin 452.6 MHz,
fmax 1077.1 MHz, band overlap 85.9%, fine steps 0.44-1.07%, search points band 0 679.0 and band 7
979.6 MHz, bypass fmin 704.1 and fmax 1794.7 MHz, ring 2.51 mA, duty cycle at the spine end 50.7%.

## Open
- Range at the corners: at ss the ring's search point for band 7 is far below 880 MHz (band 7 at
  vmid runs at about 620-650 MHz where band 6 ends, ss run above), so range_high and the band 7
  search point fail at ss; the extracted ring (0.45-0.8 of schematic) will be slower still.
- The spine end's duty cycle at ss: the driver and spine give too little swing above about 620 MHz.
- The Kvco window (0.40-1.10 V) is not met at its edges; the control device saturates in current
  near 1.1 V and is near threshold at 0.4 V.
- No measurement tests (known-answer decks for the osc bench's frequency, overlap and step code).
