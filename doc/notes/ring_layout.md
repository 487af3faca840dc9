# ring_core layout: design notes

The ring core is drawn in Magic by layout/ring_core.tcl, one batch script on the kit's own device
generators (`magic::gencell_makecell` of sky130_fd_pr__nfet_01v8, nfet_01v8_lvt, nfet_03v3_nvt,
pfet_01v8, pfet_01v8_lvt, res_high_po_0p35 and cap_mim_m3_1, placed with `getcell`). `make layout`
writes build/layout/ring_core.gds and the .mag views beside it. The device sizes stand as named
variables at the top of the script, and the floor plan is computed from them, so a resize is a
one-line change. Figures below name their run; "schematic" is cells/ring_core.sch with its 2 fF
wire loads, "extracted" is the drawn core through `signoff extract signoff/ring_core.toml
ring_core` (parasitics "c").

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
| MIMs | CB0-2 at the outer edge over bare field: seven 6.2 x 6.2 MIMs, bottom plates joined by band group, top plates joined by a metal4 bar along the edge |
| rail | substrate tap with metal1 along the whole side (vss) |
| row 2 | MCC, MS0-2 and MSC0-2 (a leg of n units is one device of n fingers), one MBC beside each band MIM's bottom-plate contact |
| channel 1 | metal3 tracks bn2-0, vb2-0, band2-0, vcg, sc, vss, out |
| row 1 | MI0-2 and MIC0-2 above their switches on shared strips, a substrate tap, MB, MCI, the latch (MPL, MPS) in an n-tap guard ring |
| in | metal3 track just above the input devices |
| channel 2 | out and xo (the latch gate), then vreg, shared with the mirrored side |

Nothing is drawn under the MIMs. At band 7 a band's bottom plate floats behind its open switch, in
series with the MIM, so what the plate sees to ground loads the ring directly; over row 2 the
plates of the four-unit group saw 18 fF, over bare field 9.5 fF. Devices are wired in metal1,
stubs run vertically in metal2, tracks horizontally in metal3, and
metal4 carries the MIM top plates, the latch cross between sides A and B, and the ring's crossings
between stages. The switch and input device of a band leg share their strips, so each internal
source (s0-2, sc0-2) is one straight metal2 stub. The side's own ring tracks (out, xo, in) are cut
to the span of the devices that use them and lengthened only where a ring connection needs them.

The block measures 28605 um2 (figure ring_core.area_um2 of `signoff run signoff/ring_core.toml
--only drc,lvs,pex`, 2026-12-23, the fourth round's final sizes).
doc/ring_core_layout.png shows it, drawn by doc/layout_png.py with KLayout.

## 2. Checks

The checks below are from `signoff run signoff/ring_core.toml --only drc,lvs,pex`, 2026-12-23, on
the schematic without its wire-load capacitors, which the layout replaces.

| check | result |
|-------|--------|
| drc, KLayout deck | no violation |
| drc, Magic full rules | no violation (with RV at L = 0.51 um, below) |
| lvs | 254 devices and 19 ports match |
| pex | 2583 fF of wiring capacitance in all (figure ring_core.wiring_fF) |

RV is res_high_po_0p35 at L = 0.50 um, the kit's minimum. The kit's generator draws that length as
a 0.34 um body between its contacts, which Magic's full rules flag as narrower than 0.35 um
(P+ poly.1a); the kit's KLayout deck passes it. Drawn at L = 0.51 um the body passes, but lvs then
refuses L = 0.51 against the schematic's 0.50, so the schematic and the script both give RV 0.51 um;
Magic's rules then pass too (`signoff run signoff/ring_core.toml --only drc,lvs,pex`, 2026-12-23;
the whole run of that day gives the same, with 28947 um2 of area).

## 3. Extracted ring

The table below compares `signoff sim signoff/ring_core.toml ring --corner X -j 1` (band 7, seven legs,
control at 0.95 V, d2s as the load) on the extracted core with the same bench on the schematic,
2026-12-23, the fourth round's final sizes. The row ring_range_high asks for 800 MHz.

| corner | temp (C) | schematic (MHz) | extracted (MHz) | extracted / schematic |
|--------|----------|-----------------|-----------------|-----------------------|
| tt | -40 | 1377.9 | 1092.9 | 0.793 |
| tt | 125 | 1233.4 | 990.5 | 0.803 |
| ss | -40 | 1084.7 | 847.2 | 0.781 |
| ss | 125 | 1002.4 | 799.6 | 0.798 |
| ff | -40 | 1723.8 | 1385.0 | 0.803 |
| ff | 125 | 1497.6 | 1206.2 | 0.805 |

The layout slows the ring by 20-22%, most at ss and -40 C, against the 12% that the architecture
leaves for it. The extracted core misses ring_range_high at ss and 125 C by 0.4 MHz. On the same
layout with the third round's sizes it met the row everywhere, at 832.0 MHz and up. Each run of
the bench takes about 52 s on the extracted core (one process, shared machine). The wiring on each ring output, from the same extraction, is
listed below; stage 2 carries its fine legs and the one long ring connection, to stage 3.

| node | wiring (fF) | to vss | to the band MIMs' bottom plates | to vreg | to the other output |
|------|-------------|--------|---------------------------------|---------|---------------------|
| op1, on1 | 130 | 35 | 33 | 22 | 8 |
| op2, on2 | 151-152 | 45 | 33 | 20 | 10 |
| op3, on3 | 119 | 28 | 33 | 20 | 7 |

The coupling to the band MIMs' bottom plates lies in series with the open band switches at band 7,
so the fastest code sees mostly the bottom plates' own capacitance to the substrate. Development
runs at tt, -40 C (2026-12-23, third-round sizes) give the steps that led here. The first drawing,
with full-width ring tracks, in on channel 2 and a tap strip under channel 1's out track, loaded the
outputs with 147-177 fF and ran at 0.70 of the schematic. Short ring tracks and in just above the
input devices gave 110-141 fF and 0.77. The MIMs moved off row 2 to bare field gave 0.78. The
extraction before that move ran at 1087.5 MHz; with every capacitor on the bottom plates taken out
of its netlist it ran at 1158.0 MHz, and with no wiring capacitance at all at 1590.7 MHz, 13% above
the schematic, whose own wire loads are 2 fF a net. Most of the wiring capacitance lies inside the
kit's generated devices, between their source and drain strips and gates. Drawn with local
interconnect alone on the strips (metal1 only at the vias), one side's out net falls from 78.5 to
68.0 fF (side cell alone, same date); the strips keep their full metal1 all the same, because the
bare strips' resistance, which a capacitance-only extraction does not see, would take part of that
gain back.

## 4. Layout fault

Fault layout_mim_group (tests/faults/layout_mim_group.patch, [[fault]] in signoff/ring_core.toml)
lists the fourth band MIM of each side under band 1 in the script's group table, so its switch is
drawn with gate bn1 where the schematic has bn2. `make layout` rebuilds the copy and lvs fails
(`signoff run signoff/ring_core.toml --only lvs` on a patched copy, 2026-12-23).

## 5. Open

- ring_range_high at ss and 125 C: 799.6 MHz on the extracted core, section 3 (799.3 MHz in the
  whole run of 2026-12-23, with RV at 0.51 um).
- The PLL's configuration (signoff/chargetileclock.toml) names the layout, so its osc, loop and
  model benches simulate this extraction (doc/notes/ring.md, section 7).
- The latch has an n-tap guard ring; the NMOS rows have a substrate rail below row 2 and two taps in
  the input row, not a closed ring.
