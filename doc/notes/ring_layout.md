# ring_core layout: design notes

The ring core is drawn in Magic by layout/ring_core.tcl, one batch script on the kit's own device
generators (`magic::gencell_makecell` of sky130_fd_pr__nfet_01v8, nfet_01v8_lvt, nfet_03v3_nvt,
pfet_01v8, pfet_01v8_lvt, res_high_po_0p35 and cap_mim_m3_1, placed with `getcell`). `make layout`
writes build/layout/ring_core.gds and the .mag views beside it. The device sizes stand as named
variables at the top of the script, and the floor plan is computed from them, so a resize is a
one-line change. Figures below name their run; "schematic" is cells/ring_core.sch, which carries
no wire loads since the core was drawn, "extracted" is the drawn core through `signoff extract
signoff/ring_core.toml ring_core` (parasitics "c").

## 1. Floor plan

One stage side (cell ring_side) is drawn once and placed six times. Side A of each stage is the
mirror of side B about their shared vreg track, so the two halves of a stage face each other across
channel 2 and are matched by construction. The stages stand left to right in the order 2, 1, 3, so
that two of the three ring connections cross one 3 um gap. Stage 2's fine legs (cell ring_fine,
once for each side) stand to the left of stage 2. Two shared columns close the block: the fine-code
inverters at the left end (ring_finebank) and, at the right end, the band inverters, the vcg pass
gates and the control gate's V-to-I, mirror, diode and hold MIM (ring_bandbank). Each column joins
the A and B copies of its nets by metal4 spines.

The rows of one side are listed below, from its outer edge to the shared vreg track.

| row | contents |
|-----|----------|
| MIMs | CB0-2 at the outer edge over bare field in two rows (band 2's four by the rail, bands 1 and 0 outside), bottom plates joined by band group, top plates joined by one metal4 strap a column from a bar along the edge, one strap up to channel 1 |
| rail | substrate tap with metal1 along the whole side (vss) |
| row 2 | MCC, MS0-2 and MSC0-2 (a leg of n units is one device of n fingers), one MBC beside each band MIM's bottom-plate contact |
| channel 1 | metal3 tracks bn2-0, vb2-0, band2-0, vcg, sc, vss, then out one track further on |
| row 1 | MI0-2 and MIC0-2 above their switches on shared strips, a substrate tap, MB, MCI, the latch (MPL, MPS, tops aligned) in an n-tap guard ring |
| in | metal3 track just above the input devices |
| channel 2 | out and xo (the latch gate) 1.0 um apart, then vreg 1.7 um above xo, shared with the mirrored side |

Nothing is drawn under the MIMs. At band 7 a band's bottom plate floats behind its open switch, in
series with the MIM, so what the plate sees to ground loads the ring directly; over row 2 the
plates of the four-unit group saw 18 fF, over bare field 9.5 fF. Devices are wired in metal1,
stubs run vertically in metal2, tracks horizontally in metal3, and metal4 carries the MIM top
plates, the latch cross between sides A and B, and the ring's crossings between stages. The
switch and input device of a band leg share their strips, so each internal source (s0-2, sc0-2)
is one straight metal2 stub. The side's own ring tracks (out, xo, in) are cut to the span of the
devices that use them and lengthened only where a ring connection needs them.

The wiring on the fast nodes is kept down as follows.

- A device with an odd finger count in the size block is drawn with one finger more (MPL: 4 x 6 um
  for 3 x 8 um), so that every out strip of MPL, MPS, MB and MCI is an inner, shared drain. Lvs
  merges the fingers. The band-0 legs keep their one finger (section 3).
- The taller latch device stands on row 1, and its out strips take out down to channel 1 at their
  foot and up to channel 2 at their head; no separate link joins the two channels. The shorter
  one is raised so that both tops align and the stubs up to channel 2 stay short.
- Channel 1's out track keeps one free track between itself and vss; channel 2 keeps 1.0 um
  between out and xo and 1.7 um between xo and vreg, where the ring's xo runs continue to the gaps.
- The band MIMs stand in two rows, which narrows the side from 60.9 to 45.7 um and shortens every
  ring connection; the outer row's switch stubs jog between the rows and pass under the inner row.
- The band MIMs' top plates reach out through one strap; the fine MIMs' bar likewise has one
  strap, from its middle.
- Stage 2 reaches stage 3 from its own latch gate tracks: B2's xo carries on2 and A2's xo carries
  op2, each along its own half over stage 1 (metal4 between channel 1 and in) to stage 3's input,
  so no riser crosses the middle of the block.

The block measures 30204 um2 (figure ring_core.area_um2 of `signoff run signoff/ring_core.toml
--only drc,lvs,pex`, 2026-12-23, after the changes above; 28947 um2 before them). The fine MIMs, 2.0 x 3.0 um
since 2026-12-24 (doc/notes/ring.md, section 9; 2.0 x 2.0 before), stand in one row at the fine
cell's outer edge and grow toward it, so the fine cell keeps its width and the block its area
(30204 um2, `signoff run signoff/ring_core.toml -j 2`, 2026-12-24).
doc/ring_core_layout.png shows it, drawn by doc/layout_png.py with KLayout.

## 2. Checks

The checks below are from `signoff run signoff/ring_core.toml --only drc,lvs,pex`, 2026-12-23, on
the schematic without its wire-load capacitors, which the layout replaces.

| check | result |
|-------|--------|
| drc, KLayout deck | no violation |
| drc, Magic full rules | no violation (with RV at L = 0.51 um, below) |
| lvs | 254 devices and 19 ports match |
| pex | 2435 fF of wiring capacitance in all (figure ring_core.wiring_fF; 2583 fF before section 1's changes) |

The sign-off tool's own extraction (build/extracted/ring_core.spice, `signoff extract
signoff/ring_core.toml ring_core`) holds 489 devices, one a gate finger, and 1554 capacitors. The
benches simulate the project's extraction of the same GDS instead (section 3.1).

RV is res_high_po_0p35 at L = 0.50 um, the kit's minimum. The kit's generator draws that length as
a 0.34 um body between its contacts, which Magic's full rules flag as narrower than 0.35 um
(P+ poly.1a); the kit's KLayout deck passes it. Drawn at L = 0.51 um the body passes, but lvs then
refuses L = 0.51 against the schematic's 0.50, so the schematic and the script both give RV 0.51 um;
Magic's rules then pass too.

## 3. Extracted ring

The table below compares `signoff sim signoff/ring_core.toml ring --corner X -j 1` (band 7, seven legs,
control at 0.95 V, d2s as the load) on the extracted core with `--schematic`, all run on
2026-12-23 with the fourth round's sizes. "Before" is the layout before section 1's changes
(its tt runs repeated here: 1092.7 and 990.2 MHz; ss and ff from the earlier table of this
section). The row ring_range_high asks for 800 MHz.

| corner | temp (C) | schematic (MHz) | extracted before (MHz) | extracted (MHz) | extracted / schematic |
|--------|----------|-----------------|------------------------|-----------------|-----------------------|
| tt | -40 | 1425.6 | 1092.9 | 1146.7 | 0.804 |
| tt | 125 | 1271.1 | 990.5 | 1036.3 | 0.815 |
| ss | -40 | 1123.4 | 847.2 | 889.6 | 0.792 |
| ss | 125 | 1033.7 | 799.6 | 837.0 | 0.810 |
| ff | -40 | 1780.9 | 1385.0 | 1451.8 | 0.815 |
| ff | 125 | 1542.4 | 1206.2 | 1261.7 | 0.818 |

The extracted core now meets ring_range_high at every corner, 837.0 MHz at its worst (ss, 125 C),
and runs 4.6-5.0 % faster than before. It runs at 0.79-0.82 of the schematic, not the 0.86 aimed
at. The schematic figures lie 3.0-3.6 % above those that this section gave before (1377.9 MHz
at tt -40 C then), which were taken with the schematic's former 2 fF wire loads; every ratio here
is taken against the schematic as it now stands, without them. Against the former figures, on
which the earlier ratios of 0.78-0.81 were taken, the extracted core now runs at 0.82-0.84. Each run of the bench (one corner, both temperatures) took
94-105 s on the extracted core and 32-36 s on the schematic (one process, shared machine).

The wiring on each ring output (which is also a latch gate of the other half and the input of
the next stage) is listed below, before and after, from the same extraction. The bottom-plate
column is coupling in series with the MIMs, which at band 7 leaves mostly the plates' own
capacitance to ground: 16.9 fF a side after, 16.6 before.

| node | wiring before (fF) | wiring after (fF) | to vss | to the band MIMs' bottom plates | to vreg | to the other output |
|------|--------------------|-------------------|--------|---------------------------------|---------|---------------------|
| op1, on1 | 129.4-129.5 | 114.7 | 35.1 / 31.1-31.2 | 33.1 / 31.5 | 21.6-21.7 / 18.2 | 7.7 / 4.4 |
| op2, on2 | 151.0-152.4 | 125.2 | 44.7-45.4 / 34.3 | 33.0 / 31.5 | 19.5 / 16.4-16.5 | 9.6 / 4.6 |
| op3, on3 | 118.7 | 105.0-105.1 | 28.0 / 24.1-24.2 | 33.1 / 31.5 | 19.9 / 17.7 | 7.3 / 4.7 |

(before / after in each of the last four columns.) Outside the bottom-plate coupling the six
outputs carry 501 fF, against 601 fF before.

What is left is mostly not routing. In the kit's generated pfet of 2 x 14 um (Magic alone,
2026-12-23) each drain strip sees 2.15 fF from each neighbouring source strip: 0.153 fF per um of
strip, most of it between the two strips' metal1, about W in all for every device on an output.
The same device gives 1.03 fF with metal1 on only one of the two strips and 0.86 fF with none;
the strips keep their full metal1, because the bare local-interconnect strip's resistance, which a
capacitance-only extraction does not see, would take the gain back. Taking out op3's band-MIM strap
lowered its capacitance to vss from 27.8 to 19.9 fF, and taking out the stage 3 to stage 1
connection to 14.4 fF (ablation runs on copies, 2026-12-23): the MIM top plates' network, the
ring connections and the next stage's gates make most of what op3 sees of vss. Two sensitivity
runs on the first extraction (tt, -40 C, its capacitors edited in a copy of the bench deck)
bound what layout can still do: every output's wiring outside the bottom plates scaled by 0.7
gave 1181.2 MHz against 1092.7 (+8.1 %), and the bottom plates' capacitance to vss taken out gave
1133.3 MHz (+3.7 %). Reaching 0.86 at ss -40 C needs 9 % more from here, close to taking out
another third of what is left, most of it inside the devices and under the MIMs. Section 1's
changes were each kept for a lower figure at tt and a drc, lvs and pex pass.

### 3.1 The benches' netlist: fingers merged

layout/ring_core_pex.tcl (`make layout`) reads back the GDS, flattens it and extracts it with
Magic as the sign-off tool does (capacitance only, no threshold), with one setting more:
`ext2spice merge conservative`, which writes equal parallel fingers (same nets, W and L) as one
device with M. Each merged device also carries mult = M, the factor by which the kit's models
divide its mismatch (1 / sqrt(l w mult)), so its threshold spreads as its fingers' mean would.
Both configurations name the file (extracted = "build/layout/ring_core.spice"); signoff's pex
check matches it against the schematic and its capacitance against Magic's own extraction.

| | sign-off tool's extraction | build/layout/ring_core.spice |
|---|---|---|
| devices | 489 | 254 (the schematic's count) |
| capacitors, total (fF) | 1723, 2434.469 | 1723, 2434.469 |
| ring bench, ss 125 C, band 7, seven legs, 0.95 V (MHz) | 836.958 | 836.943 |
| that run alone, CPU (s) | 53.9 | 21.7 |
| osc bench, one corner run (tt 125 C), two side by side, CPU (s) | 578 | 370 |

(Runs of 2026-12-23: the ring deck of the clean-clone sign-off run with its cells file swapped;
the osc deck of that run and of `signoff sim signoff/chargetileclock.toml osc --corner tt`.)

The osc bench's 70 points at tt and -40 C move by -0.04 to +0.06 % between the two netlists, and
its fine steps by up to 0.05 points: that is the read's own numerical noise (6 ns windows in bands
3-7; doc/notes/osc.md). fine_step_min at tt and -40 C came out 0.498 % on the merged netlist
(band 6, 1043.46 to 1048.66 MHz) against 0.551 % there on the other (1043.27 to 1049.02 MHz);
the tt row rests within that noise of its 0.5 % limit.

Magic does not write the capacitors in the same order from one run to the next (the same
devices, nets and values; the GDS differs only in its timestamp), and ngspice's sums then round
differently. Two clean-clone CI runs of 2026-12-23 on the same sources (21:56 and 22:38 UTC) read
fine_step_min 0.538 / 0.570 % at tt -40 C and 0.445 / 0.488 % at ff -40 C, step_mismatch_pct
9.36 / 10.02, 11.25 / 10.64 and 13.66 / 15.46 % at tt / ss / ff, lock_error_ps 6.13 / 6.03 at tt,
and range_high within 0.1 %: the size of the benches' numerical noise on the ring. `make layout`
now writes the capacitors sorted by their nets and value and numbered in that order, so the
netlist is the same file on every build (two builds, and both runs' netlists sorted the same way,
compared byte for byte).

## 4. Layout fault

Fault layout_mim_group (tests/faults/layout_mim_group.patch, [[fault]] in signoff/ring_core.toml)
lists the fourth band MIM of each side under band 1 in the script's group table, so its switch is
drawn with gate bn1 where the schematic has bn2. The patch was remade for the script's new line
numbers. Applied to a copy of the worktree, `make layout` rebuilds the copy and `signoff run
signoff/ring_core.toml --only lvs` fails there: 27 MIMs in the layout against 33 in the schematic
(parallel ones as one), and op1-op3 each lack a MIM top plate (2026-12-23).

## 5. Open

- Band 7 at 0.86 of the schematic: 0.79-0.82 on the extracted core against today's schematic,
  0.82-0.84 against the former one with 2 fF wire loads (section 3). ring_range_high
  itself is met at every corner (837.0 MHz at ss and 125 C).
- The PLL's configuration (signoff/chargetileclock.toml) names the merged extraction (section
  3.1), so its osc, loop and model benches simulate it; their figures on it are in
  doc/notes/ring.md, section 7, and the README's results.
- The latch has an n-tap guard ring; the NMOS rows have a substrate rail below row 2 and two taps in
  the input row, not a closed ring.
