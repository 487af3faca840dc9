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

| corner | div2_fmax_ghz | target (1.2 x fastest bypass, provisional) | retime_clk_q_ps |
|---|---|---|---|
| tt | 2.2 (2.6 fails) | 1.6 | 255 |
| ss | 1.8 (2.2 fails) | 1.2 | 336 |
| ff | 2.6 (3.0 fails) | 2.0 | 201 |

The ff target of 2.0 GHz is provisional until the ring's fastest bypass frequency is measured.

## retime (d clk q vdd vss)

TSPC positive-edge flop, the same three stages as div2 with d into stage 1 (1 um / 0.5 um), and
q = not o through a 2.0/1.0 um inverter driving the PFD's fb input and 20 fF. Clocked by the first
div2's q. Clock-to-q (q1 rising 50% to q 50%, the larger of q rising and falling) in the table
above: 201-336 ps over the corners. It is part of the loop's vdd-sensitive delay (architecture,
"Budgets", supply tones); its delay against vdd is not measured here yet.

## pfd (ref fb up upb dn dnb lw vdd vss)

- Flops (data tied high): node a is armed while the clock and rst are low (PMOS 0.6 um in series
  with a PMOS gated by rst); the rising clock with a high pulls xb low through a 0.7/0.7 um NMOS
  stack; q = NOR(xb, rst) (PMOS 1.5 and 3 um in series, NMOS 1.5 um). rst clears q through the NOR
  in one gate and pulls a low (0.6 um), which lets MPx3 (2 um) pull xb high; a stays low while the
  clock stays high, so each rising edge fires once. A weak inverter (0.42/0.5 um) holds xb.
- Reset: NAND(uq, dq) (NMOS 2 um in series) -> RD res_high_po 0.35 x 9.8 um (about 10.5 kOhm)
  with CD cap_mim_m3_1 2 x 2 um -> INVR 4/2 um -> rst.
- up = uq through two inverters (1.0/0.5, then 1.0/2.0 um); upb = not uq through an always-on
  transmission gate (NMOS 0.5, PMOS 1.0 um) and one inverter (1.0/2.0 um). The last inverters
  fall fast and rise slowly, so that the pump's PMOS steering pair (gates up and upb) has both
  switches on for a moment at each edge instead of both off. dn and dnb take the same path with
  last inverters of 3.0/0.6 um, which rise fast and fall slowly for the NMOS pair. With both
  switches of a pair off, the cascode's drain (about 150 fF) took and gave back charge at each edge,
  and that left +86 to +126 ps of static phase error in the loop (doc/notes/cp.md, cp_locked).
- lw: lck = OR(ref, fb) through an inverter, RL res_high_po 0.35 x 13 um with CL cap_mim_m3_1
  8 x 8 um and two inverters, so lck rises about 2 ns after the first of the two edges. A TSPC flop
  samples NOR(uq, dq) there, its output held by a weak keeper: lw = 1 when up or dn is still high
  at that time. This samples 2 ns after the first edge, not after ref's edge, so lw also sees a
  late reference (dn long): with a clock on ref alone, dn is reset just after ref's edge and a
  3 ns late reference would read lw = 0.

Bench (bench/pfd.spice): ten reference cycles with errors 0, 0, +100 ps, -100 ps, +1 ns, -1 ns,
+3 ns, -3 ns, -1 ns, +1 ns (positive: ref early); each output loaded with a charge-pump switch gate
(kit transistor, about 10 fF) and 20 fF of wire. Widths and the reset are read on the flops'
outputs uq and dq, since the output drivers are skewed on purpose; comp_overlap_ps is the least
time by which a steering pair's gates make before they break. Figures from
`signoff sim bench/dev/digital.toml pfd --corner C` on the schematic, 2026-12-22.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| reset_ps (uq and dq both high at zero error) | 385 | **503** | 288 | 250-400 |
| pfd_dead_zone | 0 | 0 | 0 | 0 |
| comp_overlap_ps (make before break) | 91 | 124 | 63 | > 0 |
| up / dn at +100 ps, ps | 484 / 369 | 594 / 479 | 392 / 277 | up wider |
| up / dn at -100 ps, ps | 372 / 473 | 486 / 587 | 276 / 379 | dn wider |
| net (up - dn) at +-100 ps, ps | +115 / -102 | +114 / -101 | +116 / -103 | +-100 |
| net (up - dn) at +-1 ns, ps | +1010 / -1006 | +1010 / -1007 | +1011 / -1006 | +-1000 |
| pfd_sign_ok | 1 | 1 | 1 | 1 |
| lw_1ns / lw_3ns | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 |
| lw_delay_ns (ref edge to lck) | 2.18 | 3.10 | 1.55 | about 2 |

Open: the reset overlap is 503 ps at ss on the flops' outputs, over 400 (432 ps on up and dn before
the drivers were skewed). Every delay tried in the reset loop spread by
about 1.65-1.75x from ff to ss: the NAND-RC-inverter loop with res_high_po or res_xhigh_po (the
kit's R moves by about +-15% and a 2 x 2 um MIM capacitor by about +22/-19% with the corner, in
the same direction as the gates), and plain inverter chains in place of the RC (ss/ff 403/241 ps
with four inverters, 441/254 ps with a slower last stage). The window 250-400 ps allows 1.6x. The
loop is sized so that ff keeps 250 ps (no dead zone) and ss is the one that misses. A delay with
less spread (for example a stage starved by a current near the temperature-independent bias point,
or one referred to vbg) is the next step; not done.

The transfer near zero is about 1.19 (119 ps of net pulse for 100 ps of error) against 1.02 at
1 ns: with both flops switching at once the NAND is about 20 ps slower than with one input already
high, so the overlap at zero error is longer than with a small error.

lw delay spread: 1.55 ns (ff) to 3.10 ns (ss). lw reads 0 at 1 ns and 1 at 3 ns at every corner;
the margins are about 0.3 ns at ff for the 1 ns case (pulse ends at 1.25 ns) and at ss for the
3 ns case (pulse ends at 3.43 ns).

## vwin (vctrl vhi vlo vmid en vreg vdd vss)

- Ladder on vreg (res_high_po, 1.41 um wide for the long segments, 5.73 um for the 20 mV steps),
  switched to vss by a 10 um NMOS: taps 1.10, 1.08, 0.75 (vmid), 0.42, 0.40 V at 1.45 V; about
  16 kOhm in all, so vmid sees about 4 kOhm.
- High comparator: NMOS pair 2/0.5 um, low-threshold PMOS mirror 2/0.5 um (a regular-threshold
  mirror dropped 1 V at ff, -40 C and took the pair out of saturation), second stage lvt PMOS 4/0.5
  um against a 1/2 um NMOS source, inverter on vreg, level shifter to vdd. Reference rh = 1.10 V
  while vhi is low and 1.08 V while it is high (PMOS pass devices, no DC current): the hysteresis
  is the ladder's 20 mV.
- Low comparator: PMOS pair 4/0.5 um (bulk to source), NMOS mirror 1/1 um, NMOS second stage
  2/1 um against a 2/2 um PMOS source; rl = 0.40 V while vlo is low and 0.42 V while high (NMOS
  pass devices).
- Bias: a 0.42/8 um PMOS (gate at enb) into a 1/2 um NMOS diode, about 1.5 uA, mirrored to the
  tails and second stages. vhi = hy and en, vlo = ly and en.
- en = 0: ladder switch, bias and PMOS bias off, second-stage outputs held low (and the high
  comparator's first-stage output held at vreg), vhi = vlo = 0, under 0.2 uA from vreg.
- vctrl drives two gates only.

Bench (bench/vwin.spice): vctrl 0.2 -> 1.3 -> 0.2 V over 100 us each way, vreg 1.45 V, en through a
kit inverter, vhi and vlo into kit cells with 20 fF; 20 uA drawn from vmid at 216-219 us; en low at
220 us.

| figure | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| vhi_rise_v | 1.1029 | 1.1036 | 1.1023 | 1.1027 |
| vhi_fall_v | 1.0812 | 1.0822 | 1.0804 | 1.0802 |
| vlo_fall_v | 0.4253 | 0.4264 | 0.4248 | 0.4270 |
| vlo_rise_v | 0.3991 | 0.4004 | 0.3970 | 0.3961 |
| hyst_mv (the smaller) | 21.7 | 21.4 | 21.8 | 22.5 |
| vmid_v | 0.7527 | 0.7535 | 0.7516 | 0.7521 |
| vmid_rout_ohm | 3985 | 4762 | 3332 | 4375 |
| ivreg_ua (en = 1) | 92.9 | 78.2 | 110.6 | 84.3 |
| en_off_ok | 1 | 1 | 1 | 1 |

The supply current is set by the ladder: vmid from 5 kOhm or less at ss (res high) needs about
16 kOhm in all; the comparators take about 8 uA. vreg is a bench source at 1.45 V here; the
thresholds scale with vreg (the ladder is ratiometric).

## Crossings (run once, outside CI)

`signoff sim bench/dev/digital.toml BENCH --corner ss --at temp=-40` (slow and cold) and
`--corner ff --at temp=125 --at vdd=1.71` (fast, hot, low supply), schematic. The pfd rows are
from runs with the skewed output drivers (2026-12-22), read on the flops' outputs; the other rows
are from the first cut's runs, whose blocks have not changed since.

| figure | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|
| div2_fmax_ghz | 1.6 | 2.2 |
| retime_clk_q_ps | 329 | 246 |
| pfd reset_ps | **536** | 337 |
| pfd comp_overlap_ps | 122 | 88 |
| pfd lw_1ns / lw_3ns, lw_delay_ns | 0 / 1, 3.08 | 0 / 1, 1.84 |
| pfd net at +-100 ps, ps | +113 / -97 | +117 / -104 |
| vwin vhi_rise / vhi_fall, V | 1.1027 / 1.0802 | 1.1117 / 1.0905 |
| vwin vlo_fall / vlo_rise, V | 0.4270 / 0.3961 | 0.4273 / 0.4026 |
| vwin hyst_mv, vmid_rout_ohm | 22.5, 4375 | 21.2, 3633 |

Slow and cold is the slowest case of the PFD's reset loop (536 ps, more than ss at 125 C): the
loop's spread comes from process and supply, not temperature, so a temperature-compensated delay
would not close it. At fast, hot and 1.71 V the high comparator trips 12 mV high (offset of the
NMOS pair and the lvt mirror); its hysteresis holds.

## Not done

- The reset overlap within 400 ps at ss (503 ps at 125 C, 536 ps at -40 C, on the flops' outputs).
- Delay against vdd of div2 and retime (architecture, "Figures": the model's characterisation).
- Mismatch samples (the vwin trip points and the lw delay are the figures where matching matters).
- The ff div2 target (2.0 GHz) is provisional until the ring's fastest bypass frequency is known.
