# Charge pump (cp) and loop filter (lpf)

Leaves `cells/cp.sch` and `cells/lpf.sch`; benches `bench/cp.spice`, `bench/cp_pfd.spice` and `bench/cp_preset.spice`;
development configuration `bench/dev/cp.toml` with the development benches `bench/dev/cp_*.spice`.
Ports, currents and budgets are those of chargetileclock: architecture, "Blocks and budgets" and
"Budgets". Every figure below is from the schematic (xschem netlist with junction areas and 2 fF
wire loads), simulated through `signoff sim bench/dev/cp.toml BENCH --corner C`; the corners are
those of `bench/dev/corners.toml` (tt 27 C 1.8 V; ss 125 C 1.71 V, res/cap high; ff -40 C 1.89 V,
res/cap low). vreg is a 1.45 V source in these benches (the ldo is benched on its own).

## lpf

R1 43.7 kOhm (vctrl-c1) in res_high_po 0.35 um wide, L = 43.0 um; C1 39 pF (c1-vss) as 22 plates of
29.66 x 29.66 um; C2 2 pF (vctrl-vss) as 2 plates of 22.2 x 22.2 um, all cap_mim_m3_1 with the
bottom plate (c1 pin) on vss. The kit's cap_mim_m3_1 model is C = 2.0 fF/um2 x (W + dw)(L + dw) per
plate (dw about 0.15 um), with no perimeter term and no bottom-plate parasitic; res_high_po 0.35 um
is about 0.995 kOhm/um plus 0.96 kOhm of heads. The values were chosen on the sampled loop with the
ring's measured Kvco and control lag (the reasons stand beside the devices in cells/lpf.sch); the
first cut was 28 kOhm, 48 pF and 2 pF. Measured by `bench/dev/cross_lpf.spice` (AC at 100 kHz;
`signoff sim bench/dev/crossings_lpf.toml lpf --corner tt,ss,ff`, 2026-12-24, schematic):

| corner | R (kOhm) | C1 (pF) | C2 (pF) | zero (kHz) |
|---|---|---|---|---|
| tt | 43.75 | 39.10 | 2.00 | 93.0 |
| ss | 51.09 | 43.88 | 2.25 | 71.0 |
| ff | 37.51 | 34.58 | 1.76 | 122.7 |

R spreads +16.8 / -14.2 % and C1 +12.2 / -11.6 % about tt, beyond the first budget's R +-14 % and
C +-11 % (signoff/pending, lpf_spread). The dev_pct figures of that bench are still taken against the
first cut's 28 kOhm, 48 pF and 2 pF.

## cp: the circuit

- **Unit current.** A 5-transistor op-amp (NMOS pair M1/M2, input common mode 1.2 V) drives the PMOS
  M0 so that vr = vbg across R0 = 421 kOhm (res_high_po 0.35 um, the filter's material). vbg meets only
  the gate of M2: it draws no DC. CC (0.2 pF, Miller across M0) makes the op-amp output the dominant
  pole. The op-amp tail comes from a long PMOS (MTR, 0.42/20) switched by pump_en, so there is no
  zero-current state to start from.
- **Trim (x0.75/x1/x1.25).** M0 is 4 units; MA3 (3 units, always on), MA4 (on unless trim0) and MA5
  (on with trim1) sum into the NMOS diode MAD: 00 -> 4, 01 -> 3, 10 -> 5, 11 -> 4 units. No logic
  gates: a PMOS switch (gate trim0) and an NMOS switch (gate trim1).
- **N (16/24/32).** MAD is mirrored by NMOS legs into the up reference: MB2 (2 units, always), MB3
  (switches on n24 and n32 in parallel: their OR), MB4 (on n32): 2, 3 or 4 units.
- **References.** The up reference MPSR/MPCR (source and cascode, vbp taken below the cascode) is a
  quarter of the output source; MPSD/MPCD copy it into the down reference MNCR/MNSR (vbn taken above
  its cascode), so up and down share one current. Cascode gates: MPCB (PMOS diode W/L 1) and MNCB
  (NMOS diode W/L 1/4), each fed by one unit. The up sources sit at Vsd about 0.15 V, the down sinks
  at Vds about 0.12-0.15 V.
- **Output.** MPS/MPC (4 x reference, pfet_01v8_lvt 80/2 and 80/1 per unit, weak inversion) and
  MNS/MNC (4 x, nfet_01v8 16/2 and 16/1). Icp = vbg/R0 x 4.54 at N = 32 (the copies' drain voltages
  raise the nominal x4 ratio by 13%; R0 was sized for 12.8 uA at tt).
- **Steering.** SUO/SUD (pfet_01v8_lvt 6/0.35) steer the up current to out or to dmp; SDO/SDD
  (nfet_01v8_lvt 4/0.15) the down current. dmp is held at out by a two-stage buffer (lvt NMOS pair
  MBP/MBN 20/2, PMOS mirror, PMOS second stage MBO, sink MBS, Miller CCB 0.46 pF, load CD 1 pF), within
  1 mV over out 0.45-1.1 V; dmp takes the idle currents of both sources, which cancel.
- **pump_en low.** vg0, vbp and vbpc go to vreg, na, vbn, vbnc and vtail to vss (MOFF*), and MTR
  opens: every source, cascode and both op-amps are off.
- **preset high.** PO/PC (nfet 4/0.3) and PPO/PPC (pfet_01v8_lvt 4/0.35, gate presetb made on vreg by
  MIP1/MIP2) tie out and c1 to vmid. The PMOS halves matter when a filter held high pulls vmid's
  5 kOhm source up, where the NMOS halves starve.
- The standard pfet_01v8 needs about 1.0 V of |Vgs| at 0.1 uA/square at tt (`bench/dev/cp_kit2.spice`),
  which a 1.45 V rail cannot give a cascode stack: every PMOS is pfet_01v8_lvt.

## Figures (schematic)

`bench/cp.spice` (N = 32, trim 00 unless named; out held by a source for the DC part;
`signoff sim bench/dev/cp.toml cp --corner tt,ss,ff`, 2026-12-24, schematic, with the filter of
section "lpf"):

| figure | tt | ss | ff |
|---|---|---|---|
| icp_up_ua (0.75 V) | 12.874 | 10.829 | 15.334 |
| icp_dn_ua (0.75 V) | 12.912 | 10.863 | 15.378 |
| icp16_ua / icp24_ua / icp32_ua | 6.475 / 9.675 / 12.874 | 5.456 / 8.140 / 10.829 | 7.709 / 11.525 / 15.334 |
| cp_mismatch_pct (0.35-1.15 V) | 1.10 | 1.11 | 1.19 |
| leak_na (idle, 0.75 V) | 0.00016 | 0.114 | 0.00015 |
| leak_max_na (idle, 0.35-1.15 V) | 0.0028 | 0.163 | 0.0026 |
| pump_power_mw (from vreg) | 0.0455 | 0.0377 | 0.0557 |
| cp_offset_1ns_ps (third cycle) | -9.8 | -1.8 | -15.0 |
| cp_offset_300ps_ps (third cycle) | -28.7 | -14.0 | -22.5 |

Icp follows vbg/R0 by design: Icp x R(lpf) is 0.563 V at tt, 0.553 V at ss and 0.575 V at ff (the
ff vbg is 2% high), against 0.559 V nominal. The currents repeat the earlier table of this note to
the digit; the offsets moved by up to 2 ps with the new filter. The offsets are the net charge per cycle of UP and DN
pulses together, into the real lpf at 0.75 V, divided by icp_up (negative: down wins).

`bench/dev/cp_trim.spice` (N = 32, out 0.75 V, UP on; the last column with pump_en low;
`signoff sim bench/dev/cp.toml cp_trim --corner tt,ss,ff`, 2026-12-24, schematic):

| corner | trim 00 | 01 | 10 | 11 | I(out), pump_en low |
|---|---|---|---|---|---|
| tt | 12.874 uA | 9.751 uA (x0.757) | 15.991 uA (x1.242) | 12.887 uA | 0.17 nA |
| ss | 10.829 uA | 8.205 uA (x0.758) | 13.447 uA (x1.242) | 10.841 uA | 11.7 nA |
| ff | 15.334 uA | 11.611 uA (x0.757) | 19.049 uA (x1.242) | 15.347 uA | 0.007 nA |

`bench/dev/cp_dyn.spice`, 0.3 ns pulses, net charge per cycle / 12.8 uA after 11 cycles, at three
control voltages (`signoff sim bench/dev/cp.toml cp_dyn --corner tt,ss,ff`, 2026-12-24, schematic):

| corner | 0.45 V | 0.75 V | 1.1 V |
|---|---|---|---|
| tt | -60.6 ps | -28.2 ps | +124.9 ps |
| ss | -80.8 ps | -15.1 ps | +214.3 ps |
| ff | -50.9 ps | -22.2 ps | +43.1 ps |

`bench/cp_preset.spice` (pump off, preset rising at 10 ns, vmid 0.725 V, the window's centre,
through 5 kOhm; `signoff sim bench/dev/cp.toml cp_preset --corner C`, schematic, 2026-12-22, about
7 s a run):

| figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| preset_settle_lo_ns (from 0.2 V) | 1339 | 1625 | 1126 | 1595 | 1217 |
| preset_settle_hi_ns (from 1.3 V) | 1484 | 1839 | 1216 | 2009 | 1350 |
| preset_settle_ns | 1484 | 1839 | 1216 | **2009** | 1350 |

With vmid at 0.75 V the same bench read 1362 / 1487, 1661 / 1851 and 1141 / 1213 ns at tt, ss and ff.

With the present filter (39 pF, 43.7 kOhm; `signoff sim bench/dev/cp.toml cp_preset --corner C`,
2026-12-24, schematic) the preset settles sooner but still not within the search's 1 us wait:

| figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| preset_settle_lo_ns (from 0.2 V) | 1101 | 1337 | 926 | 1313 | 1001 |
| preset_settle_hi_ns (from 1.3 V) | 1222 | 1516 | 1000 | 1661 | 1112 |
| preset_settle_ns | 1222 | 1516 | 1000 | **1661** | 1112 |

## Locked offset with the real pfd

`bench/dev/cp_locked.spice` drives the pump with the real pfd as the loop does: ref through a kit
inverter, fb from the retime flop clocked at 400 MHz, the pfd's outputs with their 20 fF wire loads,
the real lpf at vc (0.742 V, the tt lock point, unless named). Two copies run with fb 200 ps apart,
and the zero of each cycle's net charge against the measured fb - ref is the static phase error that
the pump and pfd would leave in the loop (cp_locked_static_ps, positive: feedback late). Both flops
start clear and dmp starts at out (.ic): a flop left set at the operating point pulls dmp to a rail,
and the dump buffer takes about 0.5 us to slew back. Figures from
`signoff sim bench/dev/cp.toml cp_locked --corner C`, schematic, eighth cycle.

| pfd output drivers | tt | ss | ff | tt, vc 0.50 V | tt, vc 0.95 V |
|---|---|---|---|---|---|
| all four 2.0/1.0 um (first cut) | +100 ps | +126 ps | +86 ps | | |
| up, upb 1.0/2.0 um; dn, dnb 3.0/0.6 um | +8 ps | +1 ps | +18 ps | +23 ps | +8 ps |

With the first cut's drivers the complementary gates crossed near mid-rail, where both switches of
a pair are off, and the cascode's drain node moved by 20-40 mV at each edge. The charge it took
and gave back reached out and dmp in unequal parts, about 1.7 fC a cycle more to the down side at
tt. With fast-falling up and upb and fast-rising dn and dnb, each pair makes before it breaks and the
drain nodes move by 10-15 mV. The window-end columns are runs of the same deck with vc set to
0.50 and 0.95 V.

## Static phase error of pfd, pump and filter

`bench/cp_pfd.spice` (bench cp_pfd): ref and fb from equal kit inverters on equal sources, aligned
(locked); three copies of pfd, cp and lpf with the filter preset to the window's low end, vmid and
high end and let go at 5 ns; from the fourth reference cycle on, the net charge Q into each filter
over 20 cycles. Icp at each point is the mean of UP alone and DN alone from a static pump with out
held there. static_X_ps = mean(t_fb - t_ref) - Q / (20 Icp), positive: feedback late (the sign of
the loop's static_phase_error_ps); static_max_ps is the worst |value|. It uses Icp, not the pfd's
transfer near zero (about 1.19, doc/notes/digital.md), so it reads about 19% above the zero of
the net charge. Points 0.50, 0.725 and 0.95 V, the vwin block's thresholds and vmid, unless named.
Development row cp_static (max 40 ps). Figures from `signoff sim bench/dev/cp.toml cp_pfd --corner C`
(the same deck from a scratch configuration that includes bench/dev/cp.toml), schematic,
2026-12-22, with the pfd of this revision (reset loop and drivers in doc/notes/digital.md):

| figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| icp_lo / mid / hi, uA | 12.90 / 12.89 / 12.88 | 10.85 / 10.85 / 10.84 | 15.36 / 15.36 / 15.34 | 11.44 / 11.44 / 11.43 | 14.62 / 14.62 / 14.61 |
| static_lo_ps (0.50 V) | +9.8 | -16.3 | +8.3 | +40.5 | -25.8 |
| static_mid_ps (0.725 V) | +8.9 | -7.5 | +0.9 | +59.9 | -29.4 |
| static_hi_ps (0.95 V) | +15.5 | -28.3 | -3.8 | -35.8 | -6.9 |
| static_max_ps | 15.5 | 28.3 | 8.3 | **59.9** | 29.4 |
| dmp_lo / mid / hi_mv (dmp - out) | -0.10 / -0.07 / -0.05 | +0.74 / +0.57 / +0.29 | +0.08 / +0.05 / +0.04 | -1.18 / -0.59 / -0.72 | +0.41 / +0.33 / +0.33 |
| wall time | 2 min 36 s | 2 min 43 s | 2 min 33 s | 2 min 36 s | 2 min 50 s |

With the present filter (39 pF, 43.7 kOhm) the same deck at ss, -40 C gives +40.8 / +60.1 / -35.5 ps
at 0.50 / 0.725 / 0.95 V, static_max_ps 60.1 (`signoff sim signoff/chargetileclock.toml cp_pfd
--corner ss --at temp=-40`, 2026-12-24, schematic, 174 s of CPU).

The table below is the same deck with the middle point at 0.75 V (the first cut's vmid), from
earlier runs:

| figure | tt | ss | ff | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| icp_lo / mid / hi, uA | 12.90 / 12.89 / 12.88 | 10.85 / 10.85 / 10.84 | 15.36 / 15.36 / 15.34 | 11.44 / 11.44 / 11.43 | 14.62 / 14.62 / 14.61 |
| static_lo_ps (0.50 V) | +9.8 | -16.3 | +8.3 | +40.5 | -25.8 |
| static_mid_ps (0.75 V) | +8.3 | -6.9 | -0.8 | +59.8 | -27.8 |
| static_hi_ps (0.95 V) | +15.5 | -28.3 | -3.7 | -35.8 | -6.9 |
| static_max_ps | 15.5 | 28.3 | 8.3 | **59.8** | 27.8 |
| dmp_lo / mid / hi_mv (dmp - out) | -0.10 / -0.07 / -0.05 | | | -1.18 / -0.60 / -0.72 | |
| wall time | 2 min 47 s | 3 min 34 s | 3 min 57 s | 3 min 22 s | 3 min 16 s |

The dmp rows are from a later run of the same deck (it now prints them; the static figures
repeated to the digit); wall times vary by up to a minute with the machine's load (3 min 45 s and
4 min 11 s for that tt and ss, -40 C run).

The same bench with the first cut's reset loop and drivers (reset overlap 385 / 503 / 288 ps):
+8.7 / -8.0 / +2.8 ps at tt, -12.4 / -15.2 / -1.9 at ss, +10.9 / -7.5 / -6.2 at ff, and
+52.7 / +53.8 / +46.4 at ss, -40 C (run with that netlist from a scratch configuration). At the
first cut's vwin thresholds, 0.40 and 1.10 V (`--at vlo_pt=0.40 --at vhi_pt=1.10`), with this
revision's pfd: -14.8 / -6.9 / **-53.6** ps at ss and **+73.1** / -0.8 / +19.7 ps at ff (with the
first cut's pfd: -2.0 / -15.2 / -12.0 at ss, +94.4 / -7.4 / +21.2 at ff). At ff and -40 C the
pump gives about 1.1 fC a cycle more down charge at 0.40 V, and at ss about 0.6 fC more up charge
at 1.10 V, where the up side has the least headroom (design review R7): the pump holds 40 ps over
0.50-0.95 V, not over 0.40-1.10 V.

The figure follows the drivers' slow edges closely. With this revision's reset (319 ps at tt), the
up drivers at 1.5 um and dn drivers at 0.9 um gave +35.8 / +33.3 / +39.0 ps at tt, 1.0 um and 0.6 um
gave -8.8 / -25.8 / -12.2 ps (and up and dnb short of mid-rail at ss, -40 C), 1.0 and 0.9 um gave
+16.9 / +16.2 / +27.0 ps; 1.25 and 0.75 um are in the table. Resistor-limited slow edges (xhigh_po
0.8 um in series with 2 um drivers) gave +11.8 / +31.4 / +24.0 ps at tt and up to -89 ps at ss,
-40 C. Up and dn charge are still set by where the skewed gates cross, against thresholds that
move with the corner: the matched drivers on vreg with reduced swing and the dummy switches of the
design review (R4) are not built.

## Steering drivers inside the pump (design review R4): trials, not built

Netlist variants of `build/xschem/cp.spice` (the pump's four steering gates driven from inside the
pump on vreg, the pfd's last inverters made plain at 2.0/1.0 um), run with ngspice on the cp_pfd
deck and corner headers that `signoff sim bench/dev/cp.toml cp_pfd` writes, 2026-12-22, schematic
netlists; none is in `cells/cp.sch`. Static figures as static_lo / mid / hi_ps; "q" is the net charge
a cycle into the filter from a one-pump copy of the deck at one point (positive: up wins); "4 cycles"
marks a copy of the deck that measures cycles 4-7 instead of 4-23 (it read -81.3 / +3.3 / +69.7 ps
at tt for the row that the whole deck gives as -91.6 / +1.4 / +68.8 ps).

| drivers | tt | ss, -40 C |
|---|---|---|
| cross-coupled NOR (non-overlap) on up alone and dn alone, inverters after it for the dn pair, half-size dummies | q -1.68 fC at 0.95 V | q -1.45 fC at 0.75 V |
| NAND(pump_en) and skewed inverter from up alone, complement by one more stage | q -0.22 fC at 0.95 V | q +1.05 fC at 0.75 V |
| skewed NAND on up, upb (PMOS pair) and NAND plus skewed inverter on dn, dnb | q -1.36 fC at 0.95 V | q -1.45 fC at 0.75 V |
| NAND(pump_en) on all four inputs; up pair through a plain and a fast-fall inverter (1/0.35 lvt, 2/0.15), dn pair through a fast-rise inverter (2/0.35 lvt, 0.6/0.15); half-size dummies | -91.6 / +1.4 / +68.8 ps | -110.1 / -4.7 / +79.1 ps |
| the same with 1.5/0.35 and 3/0.15 (up), 3/0.35 and 1/0.15 (dn) in the last inverters | -79.3 / +3.4 / +97.8 ps (4 cycles) | q -0.44 fC at 0.75 V |
| NAND(pump_en), then a skewed stage (slow edge 0.42/0.3 NMOS up, 0.42/0.5 lvt PMOS dn) and a strong inverter (2/0.35 lvt, 1/0.15) onto the switches | +61.9 / +143.5 / +246.0 ps (4 cycles) | |
| the same, slow devices 0.42/0.6 and 0.42/1.0 | +140.8 / +265.6 / +353.4 ps (4 cycles) | |
| the present cp and pfd with half-size dummies only (3/0.35 lvt PMOS on out and dmp gated by up and upb, 2/0.15 lvt NMOS gated by dnb and dn) | +5.5 / +4.8 / -2.7 ps (4 cycles) | +41.7 / +61.9 / -61.8 ps |

- The cross-coupled latch needs the input to outlast two of its gate delays: with 230-250 ps pulses
  at the pfd's outputs the second output never switched, both switches of each pair stayed on, and
  each pair passed half its current for a time set by its own edge rates.
- Where the two switches of a pair take make and break from different inputs (true and complement),
  the complement's delay enters the up and the dn pair with opposite signs, as in the first cut.
- With make and break from the same inputs in both pairs (fourth row) the error at vmid is under
  5 ps at tt and at ss, -40 C, but the slow (break) edges reach the switches' thresholds, which
  follow cu and cd and so out, at times that move by about 90 ps from 0.50 to 0.95 V: up wins at
  0.50 V, dn at 0.95 V. Faster last edges (fifth row) did not reduce the slope.
- A delay made in a skewed stage before a strong last inverter (sharp edges on the switches, the
  overlap set by a logic threshold rather than by the switches' thresholds) left the dn pair
  winning by 60-350 ps, more the longer the overlap: with 230-250 ps pulses the overlap is a large
  part of the pulse, and the two pairs do not split their current alike while both switches are on.
- Half-size dummies alone, on the present drivers, take the error at ss, -40 C from -35.8 to
  -61.8 ps at 0.95 V (+59.8 to +61.9 ps at vmid); their tt figure is from the 4-cycle copy, on
  which the design without dummies was run only at ss, -40 C (+67.8 / +63.6 / -32.5 ps).
- Not tried: reduced-swing gates referred to out (so that the switches' thresholds no longer move
  with out), and the pfd's flops given equal output loads before its drivers are made plain.
- With plain last inverters the pfd's up pulse is 9 ps (tt) and 16 ps (ss, -40 C) shorter than dn at
  the pfd's pins while uq and dq match within 1 ps: the flops' outputs carry unequal loads (top and
  bottom of the reset NAND and the lw NOR).

## Static error at ss, -40 C: what sets it, and trials of 2026-12-22 (not built)

Netlist variants of the cp and pfd netlists run with ngspice on a copy of the cp_pfd deck that
measures reference cycles 4-11 (8 cycles; it read +45.9 / +58.3 / -36.7 ps at ss, -40 C where the
whole deck gives +40.5 / +59.9 / -35.8 ps), on the corner headers that `signoff sim` writes;
points 0.50 / 0.725 / 0.95 V; schematic netlists; none is in `cells/cp.sch` or `cells/pfd.sch`.

- **Where the charge goes.** With 0 V probes in series with SUO and SDO (one pump at 0.725 V,
  cycle 5), the up switch passed 1.42 fC and the down switch 2.48 fC over one reference edge at
  ss, -40 C (2.37 and 2.49 fC at tt). At ss, -40 C the slow edges do not finish within the pulse:
  up peaks near 1.0 V and dnb bottoms near 0.76 V, and most of SUO's current flows only in the
  last 100 ps of the up pulse; the rest of the difference is the switches' own channel charge,
  taken on a fast edge and given back on a slow one.
- **dmp against out.** The static figure moves by about 25-30 ps per mV of dmp below out (ss, 125 C
  has dmp 0.3-0.7 mV above out and reads -7 to -28 ps; ss, -40 C has it 0.6-1.2 mV below and reads
  +40 to +60 ps). With the dump buffer replaced by an ideal follower (Edmp = out) ss, -40 C read
  +27.2 / +53.9 / -35.8 ps: the buffer accounts for about 19 ps at 0.50 V and little elsewhere.
  Held static, dmp sits 0.3 mV below out with both sources idle and 1.9-2.0 mV below with UP on
  alone (the buffer's load regulation) at ss, -40 C.
- **Smaller steering switches** (SUO/SUD 2/0.35, SDO/SDD 1/0.15) with the present pfd: +100.3 /
  +78.2 / +15.3 ps at ss, -40 C and +73.5 / +69.7 / +30.9 ps at tt.
- **Matched drivers inside the pump on vreg**, the pfd's last inverters made plain (2.0/1.0 um):
  each pair made before it breaks by logic (out switch from up or dn through a two-inverter
  delay; dump switch from NAND(up, delayed up), and the same for dn), one gate delay of overlap
  at each edge, equal in both pairs. With 1/0.35 and 0.5/0.15 um gates the pulse did not pass the
  chain (the up pair never switched). With 3/0.35 and 1.5/0.15 um chains and 6/3 um last stages:
  -19.7 / +13.9 / +81.2 ps at tt and -14.0 / -14.6 / -32.5 ps at ss, -40 C; with 8/4 um last stages
  and 8/0.15 um NMOS switches: -70.2 / -61.0 / -24.4 ps at tt and about -9 ps flat at ss, -40 C
  (where a net charge of +0.1 fC at all three points, as with the first sizes, says that the
  chain again swallowed the pulses). On 1.45 V the NMOS switches see 0.5 V of gate drive at
  out = 0.95 V, and 300-380 ps pulses leave no room for a chain that is slow when cold: inside the
  pump, without vdd, this does not work.
- Not tried: the steering switches as saturated cascodes with reduced-swing gates from bias rails
  that follow the switches' own Vgs (a replica), so that cu and cd no longer move with out; the
  rails would need to hold within about 0.5 mV at each edge (150 fF on cu per mV is 12 ps).

## Preset buffer: a trial (2026-12-22, not built)

A unity-gain buffer inside the pump that drives c1 from a copy of vmid while preset is high: lvt
NMOS pair 100/1 um (vmid and the output), lvt PMOS mirror 40/2 um, tail 20/1 um at 10 x a
(vreg - Vgs)/60 kOhm bias switched by presetb (about 120 uA, only during preset), output through
PC/PPC (16 um) to c1; out stays on vmid through PO/PPO. On `bench/cp_preset.spice` (schematic,
2026-12-22): 437 / 548 / 350 ns at tt / ss / ff, 583 ns at ss, -40 C and 370 ns at ff, 125 C,
1.71 V with the second input on c1; with it on the buffer's output, 471 / 658 / 434 ns at tt /
ss, -40 C / ff, 125 C. It was taken out again: its offset (up to 7.4 mV at a 0.95 V input at
ss, -40 C; 2-3 mV at 0.725 V) puts out and c1 a few mV apart while preset is on, and the cp_pfd
deck, which starts dmp at the point by .ic, then read +15.5 / +8.0 / +25.1 ps at tt and +37.0 /
+64.7 / +25.4 ps at ss, -40 C with dmp 13.7 mV below out at 0.95 V (the dump buffer slewing after a
start 2-6 mV off). The pump as found is in `cells/cp.sch`; the buffer needs an offset well under
1 mV over 0.50-0.95 V (or out tied to the same copy) before it can go in.

## Open

- **The static figure and the time step.** The cp_pfd deck of `signoff sim
  signoff/chargetileclock.toml cp_pfd --corner tt` (2026-12-23, schematic), run with ngspice with
  only the transient's largest step changed, gives static_lo / mid / hi_ps of +5.5 / +4.5 / +2.0
  at 10 ps, +10.1 / +9.1 / +15.6 at 20 ps (the bench), -6.6 / -8.7 / -13.3 at 50 ps and
  +16.4 / +9.7 / +19.2 at 100 ps (CPU 362, 213, 98 and 55 s). The charge integral over 20 cycles
  is not converged at 20 ps: the row's figure carries about 10 ps of the step's error. Icp does
  not move (12.90 / 12.89 / 12.88 uA at every step). A run at 5 ps, or the charge read from the
  filter's voltage in place of the pump's current, is not made yet.
- **Static error when cold.** bench/cp_pfd.spice holds 40 ps at the vwin block's window (0.50,
  0.725 and 0.95 V) at tt, ss and ff (15.5, 28.3 and 8.3 ps) and at ff, 125 C, 1.71 V; not at ss
  and -40 C (59.9 ps; 53.8 ps with the first cut's pfd; the trials above did not hold it either).
  The first cut's thresholds (0.40 / 1.10 V: +73 ps at 0.40 V at ff, -54 ps at 1.10 V at ss) are no
  longer the window. The
  cp_dyn and cp benches (0.3 ns pulses from ideal aligned drivers) still show the first cut's dead
  time: -80 to +215 ps at ss; they do not model the pfd's skewed drivers.
- **Dump buffer slew.** After the pump has been held at a rail (a flop set at start-up, or pump off)
  dmp slews back at about 2.5 mV/ns, and locked pulses carry hundreds of ps of extra charge until it
  has (cp_locked without its .ic). The close of the loop must let it settle first.
- **Preset settling.** 1.1-2.0 us to 5 mV (2.0 us at ss, -40 C) against the search's 1 us wait:
  with vmid's 5 kOhm and C1 48 pF the time constant alone is 240 ns (4.7 time constants to 5 mV
  from 0.525 V: 1.12 us); the switches add the rest. The preset buffer above settles in 350-660 ns
  but is not built. The first count starts after 1 us plus 8 reference cycles (1.32 us), where
  the error left is about 2-10 mV.
- **Pump off at 125 C.** With pump_en low and UP held on, 11.7 nA reaches out at ss (subthreshold
  leakage of the 320 um lvt up source and cascode with Vsg = 0). Harmless while preset holds the
  filter; it sets the droop (about 0.23 V/ms on 50 pF) when the watchdog drops pump_en without preset.
  Gating the steering switches with pump_en would remove it.
- Not run: vreg at 1.45 V +-3% (the up side has 0.1 V across its cascode at out = 1.15 V and
  vreg = 1.45 V), the specification's corner crossings on `bench/cp.spice` (cp_pfd and
  cp_preset were run at both, above), mismatch samples, trim codes other than 00 on `bench/cp.spice` (they are on
  `bench/dev/cp_trim.spice` at three corners), the op-amp loops' AC margins (only operating points and
  the pulse transients were run: the V-to-I loop's step response was not looked at; dmp stayed within
  about 1 mV of out around the pulses at tt), and the pump's noise.

## Design failures

- Standard pfet_01v8 in the V-to-I and mirrors: vr settled at 1.0 V, not vbg / |Vgs| of about 1.0 V
  at 0.1 uA/square leaves no headroom on 1.45 V / pfet_01v8_lvt for every PMOS.
- Up current drooped 4% towards out = 1.15 V / the cascode bias put the up source at 0.29 V Vsd and
  squeezed the cascode / cascode bias diode W/L from 0.5 to 1 (source Vsd 0.15 V).
- Dumps into vmid: net charge of locked pulses rose to 2.7 ns equivalent away from vmid / the
  cascodes' drains (about 150 fF) jump between vmid and out at each edge / dump node held at out
  by a buffer.
- One-stage dump buffer: dmp 8-19 mV off out at the window's ends, 4-15 ps per mV / too little gain
  with the pair near saturation / two-stage buffer, dmp within 1 mV.
- Narrower cascodes (to cut drain capacitance) raised up/down mismatch to 4.2% / moderate inversion
  at 16 uA / back to 80 um units.
- Steering at the sources' drains with a cascode per branch: +200 ps constant offset / the out
  cascode's source node droops while off, and the source's drain (320 um of PMOS) shares charge
  with it at each turn-on / back to steering at the cascodes' drains.
- Preset from 1.3 V took 1.85 us at tt / vmid's node rises with the discharge current and starves
  the NMOS switch / PMOS halves added (1.49 us).
- Preset buffer with a resistor tail: 1.63 us at ss, -40 C from 0.2 V / with c1 low the pair's
  common source fell and the resistor passed only 21-28 uA / tail from a switched current mirror
  (583 ns).
- Preset buffer sensing c1 with its second input: the cp_pfd figure at 0.95 V rose by 10 ps at tt /
  the 850 fF gate on c1 gave its channel charge back to the filter as the buffer's nodes drifted
  after preset / sensing moved to the buffer's output, PC/PPC widened to 16 um (not built: see
  the trial above).
- Steering drivers inside the pump on vreg: with 1/0.35 um gates the up pulse never reached the
  switches, and larger ones left +81 ps at 0.95 V at tt / slow gates on 1.45 V when cold and 0.5 V of
  NMOS gate drive at out = 0.95 V / not built; the pfd's drivers stay.
