# pfd, retime, div2 and vwin: design notes

Four transistor leaves (cells/pfd.sch, cells/retime.sch, cells/div2.sch, cells/vwin.sch), 1.8 V
devices of the kit, no kit flip-flops. Benches: bench/pfd.spice, bench/div2.spice (div2 and
retime), bench/vwin.spice; development configuration bench/dev/digital.toml (development rows with
the architecture's targets; chargetileclock: architecture, "Blocks and budgets"). Every figure
below is from the schematic (xschem netlist with junction areas and 2 fF wire loads), run with
`signoff sim bench/dev/digital.toml BENCH --corner C`; corners as in bench/dev/corners.toml
(tt 1.8 V 27 C; ss 1.71 V 125 C res/cap high; ff 1.89 V -40 C res/cap low).

## div2: TSPC divide-by-2 (clk q qb vdd vss)

Nine-transistor true-single-phase divider: stage 1 (PMOS pair 1.2 um in series, NMOS 0.6 um)
transparent while clk is low, stage 2 precharged while clk is low and evaluating on the rising edge
(1 um devices), stage 3 (PMOS 1.2 um, NMOS stack 1 um) holding o while clk is low; o feeds stage 1,
so o toggles on each rising edge. qb = not o (1.0/0.5 um), q = not qb (2.0/1.0 um, sized for the
next div2's clock: four gates and 20 fF of wire). All L = 0.15 um. No reset: the state at power-up
is whatever the operating point gives (a divider needs none). Stage 3 holds o dynamically for half
an input period only.

Bench (bench/div2.spice): three div2 in series from a kit inverter fed by a phase-ramp source that
steps 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.6, 3.0, 3.4 GHz in 40 ns segments (phase continuous);
a segment passes when the third output's period, over two periods from 8 ns into the segment, is
8 input periods within 1%. Loads: 20 fF on every net between blocks, a kit cell on q3 (fbdiv), the
PFD's fb input on retime's q.

`signoff sim bench/dev/digital.toml div2 --corner tt,ss,ff`, 2026-12-24, schematic (the same
figures as the runs of 2026-12-22):

| corner | div2_fmax_ghz | target (1.2 x fastest bypass, provisional) | retime_clk_q_ps |
|---|---|---|---|
| tt | 2.2 (2.6 fails) | 1.6 | 255 |
| ss | 1.8 (2.2 fails) | 1.2 | 336 |
| ff | 2.6 (3.0 fails) | 2.0 | 201 |

The targets in the table were provisional. The ring's fastest bypass frequency is now measured on
the extracted core (osc.bypass_fmax_mhz, clean-clone CI run of 2026-12-23, commit 3f678bb): 1615 /
1343 MHz at tt -40 / 125 C, 1211 / 1062 at ss, 2046 / 1649 at ff, so 1.2 x the fastest is 1.94,
1.45 and 2.46 GHz. Each div2_fmax_ghz above clears it at the corner's own temperature, and the
crossings run at ss -40 C, where the ss ring is fastest, gives 1.6 GHz (section "Crossings").

## retime (d clk q vdd vss)

TSPC positive-edge flop, the same three stages as div2 with d into stage 1 (1 um / 0.5 um), and
q = not o through a 2.0/1.0 um inverter driving the PFD's fb input and 20 fF. Clocked by the first
div2's q. Clock-to-q (q1 rising 50% to q 50%, the larger of q rising and falling) in the table
above: 201-336 ps over the corners. It is part of the loop's vdd-sensitive delay (architecture,
"Budgets", supply tones); its delay against vdd is not measured here yet.

## pfd (ref fb hold up upb dn dnb lw vdd vss)

- Flops (data tied high): node a is armed while the clock and rst are low (PMOS 0.6 um in series
  with a PMOS gated by rst); the rising clock with a high pulls xb low through a 0.7/0.7 um NMOS
  stack; q = NOR(xb, rst) (PMOS 1.5 and 3 um in series, NMOS 1.5 um and lvt 3 um). rst clears q through the NOR
  in one gate and pulls a low (0.6 um), which lets MPx3 (2 um) pull xb high; a stays low while the
  clock stays high, so each rising edge fires once. A weak inverter (0.42/0.5 um) holds xb.
- Reset: NAND(uq, dq) (lvt NMOS 4 um in series) -> RD res_xhigh_po 0.35 x 1.49 um (about 10.7 kOhm)
  with MCD, an nfet_01v8 gate of 1.2 x 1 um -> INVR (lvt, 4/0.35 and 2/0.15 um) -> rst. The RC carries
  most of the overlap: RD moves 1.35x from ff to ss and has no temperature coefficient (res_high_po
  adds 8% at 125 C), and the gate capacitor, inverted while rc falls from vdd to the trip, moves by
  under 2% (a 2 x 2 um MIM moves by 1.5x). The lvt NAND, INVR and NOR pull-downs keep the gates'
  part, which spreads about 2x and more at ss and -40 C, small.
- Hold (pll_ctrl's pfd_hold): the reset gate is an AOI21, rn = not ((uq and dq) or hold). MNRH
  (0.42 um, standard Vt) pulls rn low beside the NAND's stack, and MPRH (4 um) in series on the vdd
  side of the NAND's pull-ups turns them off, so there is no static path while held. rst stays high:
  both flops stay clear, up and dn low, upb and dnb high, whatever ref and fb do. When hold falls, rn
  rises and rst falls after the RC (hold_release_ps); each flop arms once its clock is low, so the
  first rising edge of each input after the release fires, and an input that is high at the release
  does not. lw is sampled as before, so while held it reads 0 from the first lck edge after hold
  rises (the model's PFD, model/pfd_rn.sv, clears it on hold's edge). MNRH's drain and MPRH added
  1.5-2.1 ps to the loop at tt, and cp_pfd's static error follows the overlap (about 0.5 ps a ps),
  so RD went from 1.5 to 1.49 um to keep the overlap where it was (doc/failures.md).
- up = uq through two inverters (1.0/0.5, then 1.25/2.0 um); upb = not uq through an always-on
  transmission gate (NMOS 0.5, PMOS 1.0 um) and one inverter (1.25/2.0 um). The last inverters
  fall fast and rise slowly, so that the pump's PMOS steering pair (gates up and upb) has both
  switches on for a moment at each edge instead of both off. dn and dnb take the same path with
  last inverters of 3.0/0.75 um, which rise fast and fall slowly for the NMOS pair. With both
  switches of a pair off, the cascode's drain (about 150 fF) took and gave back charge at each edge,
  and that left +86 to +126 ps of static phase error in the loop (doc/notes/cp.md, cp_locked).
  With the shorter reset, the first cut's slow edges (1.0 um PMOS, 0.6 um NMOS) no longer reached
  mid-rail within the pulse at ss and -40 C (up and dnb); 1.5/0.9 um reached it but left 33-39 ps of
  static phase error at tt (bench/cp_pfd.spice); 1.25/0.75 um is the size between.
- lw: lck = OR(ref, fb) through an inverter, RL res_high_po 0.35 x 13 um with CL cap_mim_m3_1
  8 x 8 um and two inverters, so lck rises about 2 ns after the first of the two edges. A TSPC flop
  samples NOR(uq, dq) there, its output held by a weak keeper: lw = 1 when up or dn is still high
  at that time. This samples 2 ns after the first edge, not after ref's edge, so lw also sees a
  late reference (dn long): with a clock on ref alone, dn is reset just after ref's edge and a
  3 ns late reference would read lw = 0.

Bench (bench/pfd.spice): ten reference cycles with errors 0, 0, +100 ps, -100 ps, +1 ns, -1 ns,
+3 ns, -3 ns, -1 ns, +1 ns (positive: ref early), hold low; then hold high from a kit inverter
through cycles 10 and 11 (+1 ns, -1 ns), falling 0.5 ns after cycle 11's reference edge with fb
still high, and cycle 12 (+1 ns) as the first edges after the release; each output loaded with a charge-pump switch gate
(kit transistor, about 10 fF) and 20 fF of wire. Widths and the reset are read on the flops'
outputs uq and dq, since the output drivers are skewed on purpose; comp_overlap_ps is the least
time by which a steering pair's gates make before they break. Figures from
`signoff sim bench/dev/digital.toml pfd --corner C` on the schematic with the hold input, 2026-12-24
(the crossings with `--corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71`).
Wall time 53-60 s a run.

| figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V | target |
|---|---|---|---|---|---|---|
| reset_ps (uq and dq both high at zero error) | 319 | **404** | 252 | 382 | 299 | 250-400 |
| pfd_dead_zone | 0 | 0 | 0 | 0 | 0 | 0 |
| comp_overlap_ps (make before break) | 63 | 84 | 46 | 102 | 64 | > 0 |
| up / dn at +100 ps, ps | 420 / 302 | 498 / 380 | 356 / 237 | 479 / 364 | 397 / 277 | up wider |
| up / dn at -100 ps, ps | 299 / 406 | 383 / 487 | 229 / 339 | 369 / 472 | 272 / 380 | dn wider |
| net (up - dn) at +-100 ps, ps | +118 / -107 | +117 / -104 | +119 / -110 | +115 / -103 | +120 / -108 | +-100 |
| net (up - dn) at +-1 ns, ps | +1017 / -1013 | +1018 / -1013 | +1018 / -1013 | +1018 / -1014 | +1019 / -1013 | +-1000 |
| pfd_sign_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| lw_1ns / lw_3ns | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 |
| lw_delay_ns (ref edge to lck) | 2.18 | 3.10 | 1.55 | 3.08 | 1.84 | about 2 |
| hold_up_max_v / hold_dn_max_v (held, cycles 10-11) | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.001 | < 0.1 vdd |
| hold_upb_min_v / hold_dnb_min_v | 1.800 / 1.800 | 1.710 / 1.710 | 1.890 / 1.890 | 1.710 / 1.710 | 1.710 / 1.710 | > 0.9 vdd |
| hold_lw_max_v | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | < 0.1 vdd |
| hold_release_ps (hold falling to rst falling) | 392 | 490 | 311 | 489 | 340 | |
| release_idle_max_v (up, dn from the release to cycle 12) | 0.000 | 0.000 | 0.000 | 0.000 | 0.001 | < 0.1 vdd |
| release_up_ps / release_dn_ps (cycle 12, +1 ns) | 1324 / 307 | 1402 / 385 | 1258 / 240 | 1394 / 376 | 1295 / 276 | |
| release_net_ps | 1017 | 1017 | 1018 | 1018 | 1018 | +1000 |
| pfd_hold_ok | 1 | 1 | 1 | 1 | 1 | 1 |

With hold tied low, cp_pfd at tt (`signoff sim signoff/chargetileclock.toml cp_pfd --corner tt`,
schematic, 2026-12-24) gives static_lo / mid / hi 10.31 / 9.32 / 15.73 ps, against 10.06 / 9.10 /
15.61 ps before the hold input; the first cut of the hold (MPRH 2 um, RD 1.5 um) gave 11.22 / 9.60 /
16.48 ps.

Open: the reset overlap is 404 ps at ss on the flops' outputs, 4 ps over 400 (first cut: 503 ps at
ss and 536 ps at ss, -40 C, with a 2 x 2 um MIM and standard devices). The loop's spread from ff to
ss is 1.60x against the 1.6x that the window allows, so no single delay meets both ends: the RC's
resistor alone spreads 1.35x, and the gates' part (NAND, INVR, NOR: about 110 ps at ff) spreads
1.3-9x. Lvt pull-ups in the NOR (faster uq rise) and larger INVR or NOR devices were tried and
kept the ratio at 1.52-1.64 (reset_ps 233-324 at ff); a lower or higher INVR trip made it
1.63-1.79. A delay referred to a current that does not follow the process (the pfd has no bias
input) is the next step; not done.

The transfer near zero is about 1.19 (119 ps of net pulse for 100 ps of error) against 1.02 at
1 ns: with both flops switching at once the NAND is about 20 ps slower than with one input already
high, so the overlap at zero error is longer than with a small error.

lw delay spread: 1.55 ns (ff) to 3.10 ns (ss). lw reads 0 at 1 ns and 1 at 3 ns at every corner;
the margins are about 0.3 ns at ff for the 1 ns case (pulse ends at 1.25 ns) and at ss for the
3 ns case (pulse ends at 3.43 ns).

## vwin (vctrl vhi vlo vmid en vreg vdd vss)

- Ladder on vreg (res_high_po, 1.41 um wide for the long segments, 5.73 um for the 20 mV steps),
  switched to vss by a 10 um NMOS: taps 0.95, 0.93, 0.725 (vmid), 0.52, 0.50 V at 1.45 V (R1 22.65,
  R3 and R4 8.57, R6 22.39 um; res_high_po 1.41 um is about 0.28 kOhm + 0.23 kOhm/um at tt); about
  16 kOhm in all, so vmid sees about 4 kOhm. The window is where the pump holds its up/down match
  and static error (design review R7; doc/notes/cp.md), with vmid at its centre.
- High comparator: NMOS pair 2/0.5 um, low-threshold PMOS mirror 2/0.5 um (a regular-threshold
  mirror dropped 1 V at ff, -40 C and took the pair out of saturation), second stage lvt PMOS 4/0.5
  um against a 1/2 um NMOS source, inverter on vreg, level shifter to vdd. Reference rh = 0.95 V
  while vhi is low and 0.93 V while it is high (PMOS pass devices, no DC current): the hysteresis
  is the ladder's 20 mV.
- Low comparator: lvt PMOS pair 4/0.5 um (bulk to source), NMOS mirror 1/1 um, NMOS second stage
  2/1 um against a 2/2 um PMOS source; rl = 0.50 V while vlo is low and 0.52 V while high (NMOS
  pass devices). With a regular-threshold pair at 0.50 V the tail ran out of headroom when cold.
- Bias: a 0.42/8 um PMOS (gate at enb) into a 1/2 um NMOS diode, about 1.5 uA, mirrored to the
  tails and second stages. vhi = hy and en, vlo = ly and en.
- en = 0: ladder switch, bias and PMOS bias off, second-stage outputs held low (and the high
  comparator's first-stage output held at vreg), vhi = vlo = 0, under 0.3 uA from vreg.
- vctrl drives two gates only.

Bench (bench/vwin.spice): vctrl 0.2 -> 1.3 -> 0.2 V over 100 us each way, vreg 1.45 V, en through a
kit inverter, vhi and vlo into kit cells with 20 fF; 20 uA drawn from vmid at 216-219 us; en low at
220 us. Figures from `signoff sim bench/dev/digital.toml vwin --corner C` (crossings with
`--at temp=T --at vdd=V`), schematic, 2026-12-22; wall time about 4 s a run.

| figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V | tt, -40 C | tt, 125 C |
|---|---|---|---|---|---|---|---|
| vhi_rise_v | 0.9514 | 0.9516 | 0.9509 | 0.9511 | 0.9599 | 0.9511 | 0.9522 |
| vhi_fall_v | 0.9295 | 0.9300 | 0.9290 | 0.9284 | 0.9387 | 0.9286 | 0.9311 |
| vlo_fall_v | 0.5232 | 0.5247 | 0.5212 | 0.5221 | 0.5278 | 0.5219 | 0.5249 |
| vlo_rise_v | 0.4992 | 0.5014 | 0.4974 | 0.4938 | 0.5061 | 0.4961 | 0.5022 |
| hyst_mv (the smaller) | 21.8 | 21.6 | 22.0 | 22.7 | 21.2 | 22.5 | 21.2 |
| vmid_v | 0.7264 | 0.7270 | 0.7253 | 0.7258 | 0.7280 | 0.7257 | 0.7270 |
| vmid_rout_ohm | 3991 | 4770 | 3337 | 4381 | 3639 | 3880 | 4224 |
| ivreg_ua (en = 1) | 92.9 | 78.2 | 110.7 | 84.3 | 102.9 | 95.2 | 88.4 |
| en_off_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The first cut's window (0.40 / 1.10 V taps, vmid 0.75 V; the low pair regular-threshold) read
1.1029 / 1.0812 / 0.4253 / 0.3991 V at tt with the same bench. With these taps and a
regular-threshold low pair the low trips spread to 0.4860 / 0.5368 V at ss, -40 C (51 mV of
hysteresis) and 0.4906 / 0.5302 V at ff: the pair's common source sat near vreg when cold.

The supply current is set by the ladder: vmid from 5 kOhm or less at ss (res high) needs about
16 kOhm in all; the comparators take about 8 uA. vreg is a bench source at 1.45 V here; the
thresholds scale with vreg (the ladder is ratiometric).

## Crossings (run once, outside CI)

`signoff sim bench/dev/digital.toml BENCH --corner ss --at temp=-40` (slow and cold) and `--corner
ff --at temp=125 --at vdd=1.71` (fast, hot, low supply), schematic. The pfd rows are from runs with
the skewed output drivers and the first cut's reset loop (2026-12-22), read on the flops' outputs:
the present pfd at both crossings is in the pfd table above; the vwin rows are from the present
ladder and low pair (2026-12-22); the other rows are from the first cut's runs, whose blocks have
not changed since.

| figure | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|
| div2_fmax_ghz | 1.6 | 2.2 |
| retime_clk_q_ps | 329 | 246 |
| pfd reset_ps (first cut; now 382 at ss, -40 C, above) | **536** | 337 |
| pfd comp_overlap_ps | 122 | 88 |
| pfd lw_1ns / lw_3ns, lw_delay_ns | 0 / 1, 3.08 | 0 / 1, 1.84 |
| pfd net at +-100 ps, ps | +113 / -97 | +117 / -104 |
| vwin vhi_rise / vhi_fall, V (window 0.50-0.95 V) | 0.9511 / 0.9284 | 0.9599 / 0.9387 |
| vwin vlo_fall / vlo_rise, V | 0.5221 / 0.4938 | 0.5278 / 0.5061 |
| vwin hyst_mv, vmid_rout_ohm | 22.7, 4381 | 21.2, 3639 |

With the first cut's reset loop, slow and cold was its slowest case (536 ps, more than ss at
125 C): the 2 x 2 um MIM and the standard INVR (its PMOS threshold near 1 V when cold) moved with
process and supply. The present loop gives 382 ps there and 404 ps at ss, 125 C.

## Not done

- The reset overlap within 400 ps at ss (404 ps at 125 C; 382 ps at -40 C, on the flops' outputs).
- Delay against vdd of div2 and retime on these benches; the model bench measures it on its own deck
  (bench/model_delay.spice) at each corner.
- Mismatch samples (the vwin trip points and the lw delay are the figures where matching matters).
