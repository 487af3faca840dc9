# chargetileclock: design failures

Each failure met while the blocks and the loop were designed: what failed / the cause / the fix.
All on schematic netlists (transistors), in development runs of the block benches (bench/dev/) or
the loop bench, at tt unless the line names another corner.


## Measurement code (measure/)

- PM tone TIE amplitude read 3.6% high, yet the test passed / pytest.approx allows 1e-12 absolute by default, as much as a whole ps / every comparison in seconds or watts now sets abs.
- PM TIE peak read 3.6% high with sine modulation / the line fit in the TIE takes 3/(pi M) of a sine over M periods / the amplitude test uses cosine modulation, and the spur fit includes line terms.
- Probe ngspice table gave ~0 supply current / the probe deck's load resistor had no path to ground / tied it to ground and wrote the tables again.
- Phase-step sign test failed / the sign of the TIE after detrending a step was taken wrong / the test now checks the fall across the step.

## Feedback counter (fbdiv)

- The power pins were left unconnected (_NC) / read_verilog marks empty modules as black boxes, so add -global_input skipped them / read them with -noblackbox, and set them back to black boxes after connecting.
- The bench stopped with "ambiguous output redirect" / ngspice's control language reads > as a redirect / use gt and and.
- Kit cells used inside the netlist were "unknown subckt" / netlist = supplies only the cells named in the deck / use schematic = for the gate netlist.
- With no cells excluded, abc picked lpflow_inputiso1p_1 for logic / it was allowed to choose from the whole library / exclude *lpflow*, probe and delay cells in dfflibmap and abc.

## Regulator (ldo)

- Standard-cell instances named U1... netlisted as SPICE U elements / xschem prints the name as given / renamed them XU1...
- The cascode bias of two stacked PMOS diodes sat at 0 V / pfet_01v8 Vsg is about 1.15 V, so two need more than vdd / tied the cascode gates to vss and removed MB4-MB6.
- Bias currents came out at half their design values / the resistor was sized for a 0.7 V Vsg instead of 1.15 V / RB1 changed from 103 k to 60 k.
- Noise at 1 MHz was 30 nV/rtHz / input-pair flicker (40 um2) and low input-pair gain per uA / made the pair 400 um2, doubled its current, degenerated the mirror.
- Phase margin was 34 deg / the 2 pF input-pair gate on the 2.1 kOhm divider tap, plus a slow mirror pole / 5 pF across the top divider resistor, degenerated mirror.
- ff phase margin was 36 deg at 0.5 mA / the zero resistor RZ at 3 kOhm pushed the crossing to 140 MHz at ff, -40 C / RZ back to 2 kOhm, M10 to 150 uA.
- The bypass drop was 52 mV at 8 mA, tt / MP at 600 um / MP to 1200 um.

- At ss, -40 C, 1.71 V the rejection was 15 dB at every frequency, noise 29.5 nV/rtHz, and the rail did not return from bypass within 2.9 us (crossings run, bench/dev/crossings_ldo.toml) / the op-amp's folded current was zero: the tail M0's 6 um fingers sat in another model bin from MB3's 2 um, its ratio rose to 13.4 (12.6 at tt) while M3's fell to 6.7 / M0 as twelve 2 um fingers (3.4 uA folded there, 7.6 uA at tt).
- Wider folding sources M3/M4 (34, 36, 40 um) to restore the folded current / the bias (vdd - Vsg)/RB1 carries supply ripple into the folded current, so rejection at 100 kHz fell to 44.3 dB at ff, 125 C, 1.71 V (34 um) and 45.9 dB at ss (36 um) / dropped; M0's fingers changed instead.
- The modes bench's en = 0 point at ss, -40 C read 2.73 mA / a false operating point, with the bias node behind the open enable switch at 262 V / the off state is read from a transient (bench/dev/cross_ldo_en.spice).
- Rejection at 10 MHz was 23.0 dB at ss and 18.1 dB at ss -40 C with the ring's 8 mA load (design review C5) / M10 in triode (its gate at vdd - 89 mV) and the bias (vdd - Vsg)/R falling to 43 % / constant-gm bias, M10 on its own low-density gate line, the native pass device at 150 fingers.
- The constant-gm cell's noise reached the rail through the tail (21 nV/rtHz at 1 MHz, ss) / its gate line was unfiltered / RNF and CNF on the tail gate.
- With RS7 and RS8 at 20 kOhm, ss with low passives gave 37.9 dB of rejection at 1 MHz / the pole at node x moved above f1 / RS7 and RS8 to 11.9 kOhm.
- With en = 0 and the header alone, the rail stayed at 0.50 V at ff 125 C (design review C6) / leakage of the header and the bypass switch kept the ring running / clamp MPDR pulls the rail down while en is low.
- Gate filters of about 650 kOhm held M10 off through start-up: the rail overshot to 1.8 V and took 4.4-7.5 us / the filter's time constant against the soft start / 133 kOhm.
- Each en edge kicked the filtered reference by 55 mV, which took 30 us to recover / the input pair's channel charge / MTU holds the tail at vdd while the regulator is off.

- 10 MHz rejection 26.9 dB at ss -40 C, 8 mA (stretch 30) / the native follower passes gds/gm (1/5.5 to 1/7) of vdd at 0.25 V across it and the loop has only 10-13 dB at 10 MHz; more fingers or a longer native did not help (section 6 of doc/notes/ldo.md) / CX from vdd into the Miller node cancels the feedthrough: 34.2-44.2 dB (ldo bench, tt/ss/ff at -40 and 125 C, 2026-12-23, schematic).
- Noise 22.0 nV/rtHz at 100 kHz at ss / the input pair's flicker (nfet_01v8), RF1's thermal noise above its corner and the folding sources / nfet_01v8_lvt pair, RF1 3.1 MOhm, M3/M4 60/2: at most 14.9 (ldo bench, 2026-12-23, schematic).
- The first CX (12 x 12 um) left 36 degrees at ff, 0.5 mA / its capacitance at o1 lowers the second pole / CC 2.74 pF with CX 16 x 16 um: 50.8 degrees.
- With M3/M4 60/2 the rail stayed at 0.1 V for 2.5 us after bypass, then with RPF at 90 kOhm overshot to 1.79 V at en rising, ff / the PMOS bias line's RC against the tail's / RPF 190 kOhm: 1.41-1.77 us and a peak of at most 61 mV (bypexit and en decks, 2026-12-23, schematic).
- At ss with low passives the 60/2 sources left M5 at 80 mV of Vds and the noise at 100 kHz at 18.1 nV/rtHz / x too high under f1 at 23 uA of fold current / M7/M8 8/2: 13.3.
- 10 MHz rejection 29.8 dB in one of twenty mismatch samples at ff with high passives (nominal 34.4; `signoff sim bench/dev/crossings_ldo.toml ldo --corner ff_rhigh --samples 20 -j 1`, 2026-12-23, schematic) / the bias cell's small devices (MB3 2/1 um) move the bias current by about 4 % sigma and the loop's gain with it / open: larger bias devices not tried.
- The first soft-start taps after the divider change read 1.175 / 0.898 / 0.621 V at tt / the injected current's drop scales with RT / RI1-RI3 grown from 1.34 to 2.0 um: 1.219 / 0.986 / 0.754 V.

## pfd, retime, div2, vwin

- pfd first-cut reset overlap was 817 ps at tt / reset went rst -> a -> xb -> q with the NMOS stack fighting the pull-up, plus weak drivers and a long RC / output made q = NOR(xb, rst), drivers upsized, RC shortened.
- lw read 0 at 3 ns / three inverters after the lw RC inverted the sampling clock / two inverters.
- res_xhigh_po in the reset RC voided the ff run / ngspice "out of range for ^" in the model during gmin stepping at ff, -40 C / changed to res_high_po.
- Reset overlap spreads 1.65-1.75x from ff to ss, against 1.6x allowed / kit R, C and gates all slow together at ss / open, sized for ff >= 250 ps.
- vwin drew 31 uA with en = 0 / a floating node turned on the second-stage PMOS against its pull-down / added a PMOS holding that node at vreg.
- vwin high comparator tripped at 1.066 V with 11 mV hysteresis at ff, -40 C / the regular-threshold PMOS mirror dropped 1.0 V and the input pair left saturation / low-threshold PMOS mirror and second stage.
- upb lagged up by 51 ps at ss / the 0.5 um pass PMOS was slow on the rising edge / widened to 1.0 um.

- pfd reset overlap 503 ps at ss and 536 ps at ss, -40 C (bench/pfd.spice) / the 2x2 um MIM of the reset delay moves +22/-19% with the corner, the gates spread about 2x, and when cold the standard reset inverter trips far down the RC tail / res_xhigh_po with an nfet-gate capacitor (within 2% over corners), lvt NAND, reset inverter and NOR pull-downs: 404 / 382 / 252 ps at ss / ss -40 C / ff (still 4 ps over at ss: pending pfd_reset_ss).
- pfd reset trials that missed (ss over ff overlap): lvt NOR pull-ups 1.56 but 315-493 ps; a larger reset inverter or NOR 1.52, then 1.59-1.64 once the resistor was cut to recentre; a low reset-inverter trip 1.79; a high one 1.63 / each moves one end of the spread only / the delay kept as above.
- The shorter reset left up and dnb short of mid-rail at ss, -40 C with the 1.0/0.6 um drivers / the pulse ends before the slow edge arrives / drivers 1.25/0.75 um.
- Steering drivers at 1.5/0.9 um gave +33 to +39 ps, at 1.0/0.6 um -26 ps at tt on bench/cp_pfd.spice / both move where the skewed gate edges cross / sized between them (1.25/0.75 um); a quarter micron moves the static error 20-40 ps, so the matched drivers of design review R4 are still needed.
- Resistor-limited slow driver edges: +31 ps at tt and -89 ps at ss, -40 C (bench/cp_pfd.spice) / the resistor's edge follows the corner's gate charge / dropped.
- vwin's low comparator with a regular-threshold pair at 0.50 V: trips spread to 0.486 / 0.537 V at ss -40 C / the pair's common source sat near vreg, leaving its tail no headroom / a pfet_01v8_lvt pair (0.494 / 0.522 V) (bench/vwin.spice, 2026-12-22, schematic).
- pfd hold, first cut (AOI21 reset gate, MPRH 2 um) moved the static error at tt (bench/cp_pfd.spice, 2026-12-24, schematic) by +1.16 / +0.50 / +0.87 ps (lo / mid / hi) / MNRH's drain on rn and the series MPRH lengthened the reset overlap by 2.1 ps, and the static error follows the overlap at about 0.5 ps a ps / MPRH 4 um and RD 1.49 um (from 1.5): overlap 319.4 ps against 319.3 ps, static error within +0.25 ps.

## Charge pump and filter (cp, lpf)

- V-to-I regulated vr to 1.0 V, not vbg / pfet_01v8 needs about 1.0 V of |Vgs| on a 1.45 V rail / all PMOS made pfet_01v8_lvt.
- Up current drooped 4% toward 1.15 V / cascode bias left 0.29 V across the source and squeezed the cascode / cascode bias diode W/L raised from 0.5 to 1.
- Leftover charge reached 2.7 ns equivalent away from vmid when dumping into vmid / about 150 fF of cascode drain jumps between vmid and out at each edge / dump node held at out by a buffer.
- One-stage dump buffer was 8-19 mV off at the window ends (4-15 ps per mV) / too little gain / two-stage buffer, within 1 mV.
- Narrower cascodes raised mismatch to 4.2% / moderate inversion at 16 uA / back to 80 um units.
- Steering at the source drains gave a constant +200 ps / the out cascode's source node droops while off and shares charge with 320 um of source drain / back to steering at the cascode drains.
- Preset from 1.3 V took 1.85 us / vmid's node rises and starves the NMOS switch / PMOS halves added (1.49 us).

- Steering drivers inside the pump, trials on copies of the pump's netlist (bench/cp_pfd.spice deck, schematic, 2026-12-22; doc/notes/cp.md): a cross-coupled NOR latch passed half each pair's current for a time set by its own edges / 230-250 ps pulses are too short for the latch's two gate delays / not adopted.
- Drivers that switch both pairs from the same signals with slow break edges: within 5 ps at vmid at tt and at ss, -40 C, but -92 / +69 ps at 0.50 / 0.95 V at tt / the break edges' timing follows out through the switches' turn-off points / not adopted; reduced-swing gates referred to out are not tried yet.
- Half-size dummy switches alone: at ss, -40 C the 0.95 V point went from -35.8 to -61.8 ps / not identified / not adopted.
- An internal trial node named Dnb shorted to the pump's dnb port / SPICE ignores case / renamed; the run was discarded.
- A preset buffer for c1 with a resistor tail took 1.63 us at ss -40 C / with c1 low the common source fell and the resistor passed only 21-28 uA / a tail from a switched current mirror (583 ns).
- The preset buffer sensing c1 raised cp_pfd by 10 ps at 0.95 V at tt / its 850 fF gate on c1 gave charge back to the filter after preset / sense the buffer's own output; not adopted (next line).
- The preset buffer's 2-7 mV offset raised cp_pfd to 64.7 ps at ss -40 C / out and c1 start apart after preset, so the dump node starts off and slews by up to 13.7 mV / not built: it needs an offset well under 1 mV (pending cp_preset_settle).
- Steering drivers inside the pump on vreg (design review R4): the pulse was lost in the delay chain at the smallest sizes, and larger sizes left +81 ps at 0.95 V at tt / gates on the 1.45 V rail are slow when cold, and the NMOS switches get about 0.5 V of gate drive at out = 0.95 V / not built; the pfd's skewed drivers stay (pending cp_static_cold). Smaller steering switches did worse (+100 ps at ss -40 C); an ideal dump follower alone left 54 ps there.
- cp_pfd with a larger step to cut its 3.5 minutes a corner (tt, the bench's deck rerun by ngspice with the transient's largest step changed, 2026-12-23): 50 ps read static_max_ps 13.3 ps with every sign reversed and 100 ps 19.2 ps, against 15.6 ps at 20 ps and 5.5 ps at 10 ps / the net charge over 20 cycles is a small difference of large pulse charges, and the step's truncation error in each pulse does not cancel / kept 20 ps; the figure's dependence on the step stays open (doc/notes/cp.md, Open; signoff/pending, cp_pfd_step).

## Ring core, d2s, spine and the osc bench

- PMOS latch stronger than the NMOS pull-downs at L 0.3 / ring ran at 60-110 MHz / widened the NMOS legs and went to minimum length.
- vctrl devices as parallel pull-downs to ground / they fought the PMOS and stopped or slowed the ring / put the vctrl device in series with an input leg.
- Ring 1.5x slower than expected once junction areas, the MIM dummy and the 20 fF route were in / these fixed loads dominated / scaled the ring 4.5x (2.4 mA) and cut the control-leg input from 24k to 24 um.
- kit clkbuf_16 driving the spine / duty 35% at clk_out and no crossing at the spine end / balanced custom driver P 60 / N 24.
- meas when v(a)=v(b) in .control / ngspice compared against a constant / measure one node against a level.
- A deck parameter named ln / clashed with ngspice's ln() and stopped the run / prefixed the deck's parameters.
- Dev windows of 20 ns, to the 8th rising edge / frequencies below about 400 MHz read as "no oscillation" / longer windows, as the osc bench has.

- Ring redesign, first round (design review R1-R3; osc runs on bench/dev/ring_osc.spice, a 24 ns read, schematic, 2026-12-22): lvt latch beside a standard one (drift -3 to -8%), bands of current legs with switched 67 fF MIMs, fine legs of a small current leg and a switched MIM; band 7 at ss 867 / 840 MHz (-40 / 125 C), band 0 at ff 317 / 320 MHz, but Kvco 48-281 MHz/V and band overlap -57 to -162%, and fine_step_max 2.12-2.30% in band 0 / the vctrl leg is a small share of the pull-down current, the band capacitance divides its gain, the lvt control device is near threshold below 0.6 V; the fine leg's current part is too large in the low bands / second round: the control current through every band leg.
- Bands from current alone (base leg 1-3 um, wider band legs, band-switched PMOS latch slices): band 0 did not oscillate at ss, the latch winning below an onset current, and the series PMOS switches slowed band 7 (841 MHz at ss, -40 C) / a capacitive part in each band (a MIM grounded by an nfet).
- Wider band legs (2.7 to 4 or 5.4 um) made band 7 slower at ss (870 / 853 against 900 MHz) / the ring loads itself / kept 2.7 um.
- A d2s stand-in of its input inverters alone put band 7 at ss 8-10% above the real d2s / the stand-in lacked the cross-coupled pair's load / bench/dev/ring_pts.spice loads the ring with the real d2s.
- PMOS drain and source swapped in the first draw of the redesigned ring / junction areas differ on nf = 2 devices (0.8% in frequency) / redrawn.
- The osc bench's 12 ns read gives no frequency for the redesigned band 0 at ss (120-160 MHz) / three periods do not fit / the read is lengthened only in the blocks that need it.

- Ring redesign, second round: every band leg was a fixed current, so vctrl's share of the current, and Kvco/f, fell to 0.1-0.2 /V in band 7 / each band leg now has a vctrl-gated part beside its fixed part: overlap 36-43% at ss and ff (osc bench, schematic, 2026-12-22).
- Band 7 stops getting faster with more pull-down current (about 1.15 GHz at tt) / the PMOS latch's pull-up sets the rising edge once the pull-down is strong / a wider latch and narrower band-capacitor switches: band 7 at ss, -40 C still 844 MHz against 880 (open).
- No fmin at ss, 125 C (band 0, no leg, 0.40 V) once the latch was widened / the base leg must overpower the wider latch; on an ideal rail the ring runs at 109.5 MHz there, so on the bench it is presumably below the 83 MHz that a 24 ns read counts (not confirmed) / open.
- Fine steps of 2.6-3.1% in the first points after a band change (band 2 at ss, 125 C), 1.0-1.8% on an ideal rail / likely the regulated rail still settling after the band step (not confirmed) / open.
- Ring current 6.48 mA at ff, -40 C (against 6) and osc runs of 8.0-9.7 minutes (three or four side by side, against about 5) / the wider latch and base leg, and 24 ns reads in bands 0-1 / open.
- Ring redesign, third round (design review R1-R3; window 0.50 / 0.725 / 0.95 V; ring alone on bench/dev/ring_pts.spice and osc runs, schematic, 2026-12-22): the control gain cut by one shared degeneration resistor (every vctrl-gated source on one node, 600 Ohm or 1 kOhm and 1 pF to ground, control devices 2-4x wider): Kvco over 0.625-0.825 V fell at every corner alike (tt 1022 to 585-690 MHz/V, ss -40 C 560 to 353-427, ff -40 C 1100 to 780), and the overlap of bands 1/2 and 2/3 at ss -40 C fell from 26-29% to 9% and 3% / the lvt control devices are near threshold at ss -40 C, so gm R is small there and the 1.6-1.8 spread of Kvco stays / not adopted; Kvco at the lock points is open (bandwidth_high).
- Native control devices (nfet_03v3_nvt, L 0.5) over the shared resistor: Kvco 10-40 MHz/V at every corner / the series input device sets the current, not vctrl / dropped.
- Wider lvt latch MPL 24/0.35: band 7 at ss -40 C +42 MHz on the ring alone, but band 0 at ff -40 C from 284 to 261 MHz and +0.9 mA; MB 16 put band 0 at ff -40 C at 375 MHz (over 364) / the latch and base leg set both ends / MB 14 (318 MHz); the ring current, 7.57 mA at ff -40 C, is open.
- Fine current leg with L 1.0: band 2's step at ss 125 C from 2.80 to 2.19%, but band 7 with no leg lost 22 MHz / the longer gate loads every output / the current part on stage 2 only, with a 2.0 x 2.0 um MIM behind a 1.5/0.15 switch: 1.78% (ring alone), band 7 +20 MHz.
- Fine legs with no current part (MIM 2.1 or 2.2 um): band 2 at ss 125 C 1.71 / 1.86%, but band 2 at ff -40 C 0.61% on the ring alone / the low bands at ff lose the floor / not adopted.
- Steps of 2.5-3.0% after a band change, taken in the second round for the rail still settling / they grow steadily with the leg count (band 2, ss 125 C: 2.51 to 3.03%) and a 5 ns settle a leg gives the same as 3 ns: they are the legs' own steps / legs resized as above (1.92% worst on the osc bench).
- osc reads of 8 ns in bands 4-7: band 7's steps at ff -40 C read 0.51% among 0.80-0.93% / the shorter read / back to 12 ns from band 2.
- fine_step_min at ff -40 C: 0.4955% with a 3 ns leg settle, 0.507% with 5 ns; steps in bands 6-7 vary 0.51-0.73% from leg to leg / not found / the design sits at the floor; the bench settles 5 ns a leg.
- Fine legs of a 2.15 x 2.15 um MIM alone (current part and its wire loads removed), tried against fine_step_min 0.48 % at ff 125 C (osc bench, ss 125 C, 2026-12-22, schematic): fine_step_min 0.470 % and fine_step_max 2.01 % at ss 125 C (0.766 / 1.917 % with the current part) / at ss the current part carries much of the step in the high bands too, and the MIM alone steps unevenly over the bands / not adopted; the first try left the legs' 2 fF wire loads on nodes with nothing else, a singular matrix that stopped the ring at its operating point (removed with them).
- osc vmid reads of 6 ns in bands 4-7 read band 7's 6-leg point at tt -40 C 0.35 % low / the 20 ps step beats with the 830 ps period and moves single periods by up to 0.4 % / reads of at least 10 ns.
- osc high points read while still rising at ss -40 C / the band legs' gates follow vctrl above 0.8 V through the pfet pass device alone, over 60-90 ns (bench/dev/osc_settle.spice) / not mended in the bench, which can't wait 90 ns a band: the reads are low, so range_high and band_overlap are judged on the safe side.
- duty_pct from the first cycle's high time differed by up to 0.15 points from the mean over whole cycles / single-cycle numerical noise / the mean over whole cycles.
- Fourth round, control chain: the 60/0.35 lvt mirror passed 2.6 times its input at ff 125 C, pushing vcg to 0.92-1.08 V, Kvco to 217 / 130 MHz/V and band 0 to 500 MHz / the pair in weak inversion at 0.08 V Vsg / 8/1 and 11/1 (within 5 %), then 32/1 and 44/1.
- Fourth round, osc bench: fine_step_max 9.35 % and band overlap 6.5 / -56.5 % at ss / vcg had not settled within 12 ns of a band change (band 2's first leg read 11 % over its no-leg point) / the chain at four times its current; the first leg still reads 3.95 % at ss -40 C (open).
- Fourth round: a second lvt V-to-I beside the native one took vcg to 1.08-1.20 V and the ring saturated / too much control current / dropped.
- Fourth round: no model for a native device at L 1 (the native bins end at 0.9), for pfet_01v8_lvt at L 0.25, and a fatal Pclm error for a 2 um-finger lvt at L 0.15 at ff 125 C / sizes outside the kit's bins / sizes moved into valid bins.
- Fourth round: MCC 36 with MB 12 gave no frequency in 60 ns in band 0 at ss 125 C, 0.50 V / the latch wins against too weak a pull-down / dropped.
- Fourth round: a plain diode (no RND) gave Kvco 167-459 MHz/V, band spans too small for the overlap, band 7 at ss -40 C 935 MHz / vcg's swing too small / RND widens it.
- Fourth round, final sizes: band overlap -4.2 to -56.0 % at ss 125 C and ff (13.6 % at ss -40 C), fine_step_min 0.357 % at ff -40 C (osc bench, schematic) / the control current compresses Kvco (166-615 MHz/V), so the bands' spans shrink while the band steps stay, and band 0 to 1 no longer overlaps; the fine legs' share falls beside the stronger control legs / not mended (signoff/pending).

## Ring core layout (layout/ring_core.tcl)

- MB was drawn 12 um wide in place of 14 / Tcl's integer division (14 / 4 fingers = 3) / double(); lvs caught it.
- The first drawing ran at 0.70 of the schematic / full-width ring tracks, the input track in channel 2 with long gate stubs, and a tap strip under the output track / short tracks cut to the devices' span and the input track just above the input devices (0.77).
- The band MIMs over row 2 gave their floating bottom plates 18 fF to ground / the devices below / the MIMs over bare field at the sides' outer edge (9.5 fF; 0.78 of the schematic with the third round's sizes).
- Port labels fell off the output tracks after a resize, leaving op and on in isolated pieces / labels at fixed places / the labels follow each track's span.
- RV (res_high_po_0p35, L 0.50) failed Magic's poly.1a / the kit's generator draws 0.50 um with a 0.34 um body / L 0.51 in the schematic and the script.

## Closed loop (spice/chargetileclock.spice, bench/loop*.spice)

- The whole level ran 480 ns of characterisation in over 13 minutes / ngspice's default step limit was the 10 ps print step, about 4 Newton iterations a step at 5 ms each on ~820 devices / a 30 ps step limit in the characterisation decks and 40 ps in the 5 us run, with KLU (and device bypass in the run alone, see below).
- The loop run's operating point came out with vreg at 0.5 V, every kit gate at mid-rail and 200 mA from the supply / the device bypass option (turned on for speed) let gmin stepping end on a false solution; which deck hit it changed with the codes and the control voltage, and .ic, .nodeset, rshunt and source stepping did not cure it / no bypass in any deck that computes its own operating point; the closed loop's starting point is taken in a deck of its own (loop_op.spice) with sources holding vctrl and C1 at vpre, written with wrnodev as every node's initial condition, and only the run that starts from it (loop_run.spice) uses bypass.
- --settle-from with a negative value was read as an option / argparse takes a leading minus as a flag / the loop command passes --settle-from=VALUE, never below 0.
- The ring ran 7% slower in the whole level than on its own bench / the level above put the 20 fF route load on op1, on1, op2 and on2, which are inside the ring and already carry its matched dummy loads / only the nets between blocks (op3, on3 to d2s) carry the 20 fF.
- The loop bench at tt drifted to -3.5 ns of phase error while vctrl fell by 90 mV at a constant 800 MHz / with device bypass on, the regulator's input pair (its gate on the 1 MOhm, 29 pF reference filter) was not re-evaluated as its nodes crept, and charge leaked into the filter at about 0.17 uA: vbgf and the rail rose 6-8 mV/us (found by saving vbgf: flat without bypass) / no device bypass in any loop deck.
- The closed loop at tt locked within about 1.5 us but held +94 ps of static phase error (feedback late) with +-45 ps of wander: lock error 155 ps against 100 (loop bench, tt, schematic) / up and upb (dn and dnb) crossed near mid-rail, where both switches of a steering pair are off, and the cascode drains took and gave back charge at each edge, about 1.7 fC a cycle more to the down side; bench/dev/cp_locked.spice (the real pfd driving cp and lpf) gave +100 / +126 / +86 ps at tt / ss / ff / the pfd's last drivers skewed so that each pair makes before it breaks (up, upb 1.0/2.0 um; dn, dnb 3.0/0.6 um): +8 / +1 / +18 ps on cp_locked.
- Steering drivers skewed harder (up, upb 0.5/2.0 um; dn, dnb 4.0/0.5 um) with the switches cut to 2 um (PMOS) and 1.5 um (NMOS): -3 ps of net charge at tt, but up no longer reached 0.9 V within a locked pulse / a 0.5 um PMOS charging the switch gate and 20 fF too slowly for a 390 ps pulse / the milder skew, switches kept at 6 and 4 um (development runs of cp_locked's deck on a copy of the netlists).
- Cross-coupled NOR (up side) and NAND (down side) drivers, so that a pair can never be off together: +11 ps at tt, +1550 ps at ss and +1615 ps at vc 0.50 V / four gate delays against a 390 ps reset pulse, so the dump switch's gate never turned it off / dropped (development runs, as above).
- Smaller steering switches alone (PMOS 2 um, NMOS 1.5 um): -161 ps of net charge at tt, worse than the first cut / the mid-rail crossing stayed, and the higher on-resistance slowed the drain node's recovery / dropped (development run, as above).
- The first cp_locked runs read 3 ns of charge a cycle, falling over 500 ns / the pfd's operating point had DN set, which pulled dmp to a rail, and the dump buffer slews back at about 2.5 mV/ns / the bench starts with both flops clear and dmp at out (.ic); the slew stays a hazard for the close of the loop (doc/notes/cp.md, "Open").

- The settling run at ss with the redesigned ring stopped at 1.94 us with 'Timestep too small' at the behavioural feedback source bfb (whole sign-off run, 2026-12-22) / the reference's pulse source set a breakpoint on each edge, where ngspice restarts at first order with a 4 ps step, and once locked each restart falls inside the feedback's 100 ps edge; at 1.936 us the restart and every step cut from it down to delmin failed, the last on ideal-source branch currents over steps of about 1e-22 s (bfb, vss1). Not a circuit node: the same state 40 ns earlier passed, and abstol 1e-6 moved the stop to 276 ns; itl4 40, xmu 0.45, 100 Ohm at bfb and a phase kept below one period each still stopped at 1.936 us / the reference is a smooth source like the feedback (tanh of a sine, centred where the 100 ps ramp crossed half-rail), so the run has no breakpoints: 5 us at ss completes at 40 ps steps (lock 3.92 ps); at tt 3.76 ps against 4.07 ps with the pulse on the same netlists; 10 against 40 ps steps within 2.97 ps over the first 1.5 us (bench loop at ss and tt, 2026-12-22, schematic).
- A development reference came 2.1 ns early / `{tfb0+1.05n}` inside a B source's expression is pasted in as text without parentheses (`time - {a+b}` reads time - a + b) / a .param first (tedge0 in bench/loop_settle.spice).
- The model's step response first ran away from the transistors' (-3.7 ns after ten cycles) / the model started with the PFD clear, so the first reference edge set UP for a whole period; in the settling run the feedback edge at tfb0 sets DN / the model's PFD takes the edge at t_fb0 as the transistors' does (DN on, or clearing an UP set less than half a period before); 6.6 / 8.9 / 4.7 % at tt / ss / ff.
- bench/tuning.py (make plots) failed: it called window_frequencies without the window length, read v(clk_out), which bench/loop_vctrl.spice no longer writes, and 16 ns windows held two edges of band 0 / the loop bench's helpers changed under it, and it is not run in CI / window length passed, v(ck) read, 36 ns windows, the window 0.50-0.95 V.
- A 1 um hold switch left vctrl 0.5 mV low at 40 ns (transistor run) / its 4 kOhm recovered slowly from the ring's start kick / 2 um.
- A 4 um hold switch injected -0.57 mV on vctrl as it opened / the nfet's channel charge / 2 um with a 2 ns ramp (-0.30 mV), and the hold level offset by the measured injection.
- With the hold opened at 56 ns step_mismatch_pct read 22 % / the switched band MIMs' bottom plates float once a band bit is set and settle over about 40 ns, pulling the held ring down about 0.5 MHz / the hold opens at 74 ns (14 %).
- The model on the transistor run used the control sweep's secant Kvco (1270 MHz/V over 0.1 V), not the level's local 1430-1450 / the secant spans the curve / the held runs' own secant.
- The ripple spur fitted over eight reference cycles read -83 dBc at ss against -44 dBc for its worst cycle / the cycles' ripple cancelled in one fit / read cycle by cycle, the worst kept.
- At ss the first feedback edge came after 90 ns, past the short runs' end / the counter's release / the short runs end at 100 ns.
- On the extracted ring core the loop bench stopped at ss in its band characterisation ("window 0 holds 4 edges") / band 0 runs at about 124 MHz there, 4 rising edges in the 30 ns window where 5 are needed / not mended: band 7 reaches only 784.8 MHz at ss 125 C, so 800 MHz has no lock point there in any case (signoff/pending, lock_corners).
- step_mismatch_pct read 24.9 % at tt on the extracted core (10.4 % at ff; 11.8 % at tt on the fourth-round schematic) / the transistors' control chain adds a pole near 20 MHz that model/step.py does not have / not mended (signoff/pending, model_agreement, ring_control_settling).

## Sign-off run time

- The whole sign-off run on a clean clone was heading for about 125 minutes on the machine of 2026-12-22, over CI's two hours / each osc run took 28 minutes with eight side by side, the loop bench starts only after both waves of osc runs, and the loop took 65 minutes at tt / a mismatch sample runs only the 64 fine points its rows read (doc/run-times.md); the loop's own cost (design review R8) is still open.
- osc points of 26 ns read over four periods with a 25 ps step, for every run: fmin lost at tt and 125 C (340 MHz: the fifth rising edge fell outside the window) and three fine points lost at ff and 125 C / a window must hold five periods after the settling time, and an edge interpolated between two steps can land just before the window's start, which the deck takes for a failed measure / tried 28 ns with a start test that allows one step.
- osc points of 28 ns over four periods with a 25 ps step: fine_step_max read 2.21% at tt and 125 C, against 1.85% from the 30 ns, five-period, 20 ps bench / the coarser step and the shorter reading moved a row that the first bench met, so the figure rested on the bench's numerics more than on the ring / dropped; corner runs keep 30 ns, five periods and 20 ps, and only mismatch samples are shortened (by running fewer points, not by reading them faster).
- The sign-off run on a clean clone did not finish within CI's two hours (the landing attempt of 2026-12-22) / sixteen osc runs of 3.54 us at 20 ps and a 5 us closed loop of the whole level on transistors (55 minutes at tt) / osc points re-laid with a settling time per kind of step and a fixed 12 ns read (rising edges counted in the window, so a 250 MHz clock still gives three), bypass last; the loop bench split into the specification's two runs (bench/loop.py).
- osc with tmax left to the truncation-error control (50, 100 and 1000 ps in place of 20 ps): a third to half fewer steps, but band 0's frequencies moved by 0.1-0.7% and its fine steps by up to 0.5 MHz of a 6.5 MHz step / the trapezoidal rule's error control lets the ring's phase slip within each cycle / kept 20 ps (50 steps a cycle at 1 GHz). KLU and reltol 2e-3 or 5e-3 gave no gain: the device evaluations (four Newton iterations a step) set the cost.
- osc with bypass points first and the regulated points after: the regulator did not restart when byp fell; vreg went from 1.78 V to about 0 V within 20 ns and stayed there for the rest of the run (tt) / the regulator's bias is off in bypass (its gate line pulled to vdd) and its 0.6 us filter must release before the pass gate can rise, while the load empties the rail / the bench ends with its bypass points. bench/dev/ldo_dev_bypexit.spice (ldo alone, 604 Ohm and 5 pF load, schematic, 2026-12-22) then showed the restart: with code 3 held, vreg dips to 0 V and is back above 1.35 V 1.7 / 2.1 / 1.3 us after byp falls at tt / ss / ff; with the soft-start taps stepped every 0.5 us from the exit it follows them (0.32, 0.68, 0.92, 1.455 V at tt). The sequencer leaves bypass through its 10 us soft start, which covers the dip.
- osc with the 0.40 V points first in each block: at ss and -40 C band 0 stops at 0.40 V and was still restarting 40 ns later, so its 7-leg point at vmid read 0.3% low and fine_step_min came out -0.33% / the points after a stop were not settled / each block runs its vmid points first and its 0.40 V points last, as the first bench did, and its first point after a band change settles 12 ns.
- osc mismatch sample 5 read fine_step_max 1.82% (others 1.28-1.33%) at the first point of the run, read 40 ns after the start / the ring and regulator were not settled from the operating point / the first read starts at 60 ns.
- Loop settling run with a pulse source of 6 ps period to force steps over the final 20 cycles: ngspice kept 40 ps steps (126,700 points over 5 us) / the breakpoints did not reduce the step / dropped; the first 1.5 us at 10, 40 and 200 ps maximum step gave phase errors within 2.6 ps (10 against 40 ps) and up to 36 ps (200 ps), so the run keeps 40 ps.
- Loop transistor run read a correction of only 0.9% over ten cycles (-373 ps to -369 ps) / the ring in the whole level runs about 0.25% faster at the same vctrl than in the characterisation deck (vpre 0.7406 V against 0.7445 V), and the feedback drifts early by some 100 ps a cycle while the pump pulls it back / the sign of the correction is read from vctrl (it falls while the feedback is early: tr_wrong_sign), and the size is printed only.
- The clean-clone CI run of 2026-12-23 (19:19 UTC, the sources of commit 9b4b949) took 45.3 minutes on 8 cores and 265.5 CPU-minutes (user + sys), over the 200 / the osc, loop and model benches simulate the drawn core as the sign-off tool extracts it, 489 devices (one a gate finger, twice the schematic's 254) with 1723 capacitors, and the benches together are close to 1000 ring-core windows long / the benches now simulate layout/ring_core_pex.tcl's extraction of the same GDS, equal parallel fingers merged with M and mult (doc/notes/ring_layout.md, section 3.1): the same devices, nets and capacitance, a ring run alone 2.5 times faster, an osc corner run 36 % faster; the loop bench gained nothing (1118 s CPU at tt against 1144): in the whole level the other blocks set the cost. The clean-clone run with the merged extraction (21:56 UTC) took 36.1 minutes and 199.4 CPU-minutes, 0.6 under the 200 (signoff/pending, ci_cpu_time).
- Two clean-clone CI runs of the same sources (2026-12-23, 21:56 and 22:38 UTC) read fine_step_min 0.445 / 0.488 % at ff -40 C and step_mismatch_pct 13.66 / 15.46 % at ff / Magic wrote the ring core's capacitors in a different order each time (the same devices, nets and values), and ngspice's sums rounded apart into the ring's numerical noise / `make layout` sorts the capacitors and numbers them in that order, so every build gives the same netlist (doc/notes/ring_layout.md, section 3.1).

## Logic (rtl/pll_*.sv, bench/logic.py)

- ref_lost fired falsely during pull-in at N = 16 / the watchdog sampled ref_clk itself in the div8 domain, and at N = 16 div8 runs at twice the reference with its edges on the reference's edges, so no edge was seen / the watchdog synchronises a toggle flop of ref_clk instead.
- A count window cut short left a partial count (7), which set the watchdog's limit to 2 and raised a false ref_lost / a window, once opened, always runs its 16 cycles.
- The search restarted over and over after enable went 0 then 1 / the watchdog's 1.5-period limit still came from the N = 16 lock count while band 4 ran at 730 MHz / the 1.5-period limit holds only while the loop is closed; while it is open the limit is 31 div8 periods.
- Case bypass_ff_n16 (design review S2) ends in cal_fail: band 0 is kept and the loop closed as the end-band rule says (count 99 against 32), but the pull-in from 1243 MHz takes about 7 us in the model and the 8-window lock wait (6.08 us) times out twice / the ff parameters are typed in from the first-cut ring, whose band 0 runs far above 400 MHz in bypass, and the model's Kvco is linear up to the bypass vmid / still open (listed: signoff/pending, logic_bench); a 15-window wait locked in 13.7 us in a trial, but the wait stays at the sequencer's 8 windows.
- With the fitted ss file the cases drift_step, drift_limit and cal_fail failed their set-up checks (no fine step, no cal_fail) / the fitted slow ring drifts 0.046 %/C and locks within tens of mV of vmid, and it reaches 800 MHz at -40 C, so no ramp or cold start drives the tracking or a failed search / those cases run on the first cut's slow corner kept as a test input (tests/cases/logic/corner_ss_drift.svh); a lock case on the fitted ss file was added.
- Cases ref_burst_n16 and ref_burst_n32 (design review C7): after a burst of 3 reference edges (N = 32; 3 or 4 at N = 16) between two stops, ref_lost stayed set and the loop never relocked when the reference came back / the watchdog cleared ref_lost only on the rising edge of the clear request; the request rose after the burst ended, the cleared flag set again, and the request then stayed high with no further rising edge / ref_lost clears on each synchronised reference edge while the request is high.
- Case write_pairs (design review C8): bypass = 1 then enable = 0 on the next cycle while locked left ldo_en 1 and lock 1 with enable reading 0 / the second write was applied while busy was still computed from the locked state, and its applied pulse fell while the sequencer was busy with the first / no write is applied on the cycle after an applied one: it waits in the pending slot until busy ends.

## Model bench (bench/model.py, model/fit.py, model/budget.py)

- A model deck run outside signoff stopped with "could not find a valid modelname" on the regulator's native pass device / it needs the project's .spiceinit (ngbehavior=hsa), which signoff supplies / model decks run under signoff sim.
- The charge-kick transient at ss and ff stopped with "Timestep too small" at a kick / a 10 ps kick's edge against the control source / 40 ps kicks and gear integration in bench/model_isf.spice.
- The redesigned ring's period drifts for 20-30 ns after its start, so 8 ns windows missed band 0 (about 200 MHz) and the ISF noise floor rose to 1.5-4 ps / the ring settles from its operating point slowly at low current / a 30 ns first window, reads sized by band (20 ns in band 0 down to 6 ns from band 5), kicks from 60 ns: quiet residual 0.05-0.22 ps.
- The soft-start taps read 1.058 / 1.047 V at codes 0 and 1 with a linearised ring load / the load's offset current pushed current into the rail / the taps are loaded with the ring as a plain resistor (0.753 / 0.986 / 1.219 V).
- ngspice's control language dropped `let` vectors after a new analysis, and wrdata after .noise needed `setplot previous` / vectors belong to their analysis's plot / each result is echoed right after its analysis.
- Bypass at N = 16 on the ff model ended in cal_fail (design review S2) / the model moved every band along one supply gain, the 800 MHz band's small-signal figure, so band 0 in bypass ran at 1243 MHz where the osc bench reads at most 384 MHz / the model bench measures bands 0 and 7 with the rail at vdd and the model takes a supply gain per band between those secants (RING_KVDD_BAND0/7_MHZ_V); the case locks at 400 MHz (4.7 us).
- `make model-params` stopped at every corner with 'fewer than two control points within 0.1 V of 0.727 V' / the control grid moved to the 0.50-0.95 V window put the points beside vmid 0.1 V and more away / grid 0.50 / 0.625 / 0.725 / 0.825 / 0.95 V and Kvco over the points within 0.125 V of vmid (KVCO_HALF).
- `make model-params` copied nothing when a row missed / signoff sim exits non-zero on a missed row, which ended the recipe before the copy / the copy runs after the fitted files exist whatever the rows say; a missing file still fails it.
- Bandwidth 3.11 MHz at tt (limit 2.5) with the third-round ring (model, make model-params, 2026-12-22) / Kvco at the 800 MHz lock point rose to 1310 MHz/V, and cutting the ring's control gain failed the band overlap (ring entries above) / the filter's R from 28 to 19.6 kOhm and C1 from 48 to 62 pF: 2.36 MHz at most, peaking 1.42 dB at most (whole sign-off run).
- The charge-kick run of 32 kicks at 6 ps a step stopped with "Timestep too small" at ss and ff / the pwl kicks' corners put breakpoints on the time grid / Gaussian kicks from a behavioural source.
- The delay run gave "fewer than two edge pairs" on the fourth-round ring at tt / a 10 ns window holds one feedback edge at 770 MHz / 24 ns windows.
- With the third-round ring Kvco at 0.50 V is 19-273 MHz/V and at or below 0 at -40 C (ss: -161 MHz/V at 0.95 V), so the loop at the window's low end does not close and bw_min_mhz reads 0 (design review C4) / the lvt control devices near their threshold when cold / the ring's fourth round (section "Ring core").
- The fourth-round ring's control (vcg, held by CVG) settles in about 8 ns, so every 2 ns control window of the model bench drifted 8-11 % and the Kvco read from it was wrong / a pole near 20 MHz in the control chain / the bench withholds the loop rows when a window drifts over 1 %; the ring's chain must settle faster.
- Kvdd interpolated between bands 2 and 7 read 10-27 % low on the third-round ring (409 against 950 MHz/V at ss on the fourth) (design review C13) / the bands' supply gain is not linear in band / read from a rail step at the 800 MHz lock point.

## Loop bench windows and run time (bench/loop.py, extracted ring core)

- The control sweep read Kvco over windows of 16 ns, 6 ns after each 0.1 V step / the ring's frequency settles after a control step with a first-order time constant of 4.5 ns at tt, 6.0 ns at ss and 3.3 ns at ff (step_settling on 60 ns windows, development runs of 2026-12-23), so each read still held part of its step / windows of 44 ns read over their last 12 ns, each step's tau fitted and printed, and a sweep refused where a step leaves over 1 % in its read: Kvco at the lock point 409.8 / 494.9 MHz/V at tt / ff against 369 / 502 before (signoff sim loop at tt and ff, 2026-12-23, extracted ring core); tau 4.53 / 5.74 / 2.55 ns at tt / ss / ff, at most 0.31 % of a step left in a read (ss).
- At ss the band sweep stopped at band 0 (4 rising edges in 30 ns at 127 MHz) / one window length for every band / each band reads 30 ns or five periods of its slowest expected frequency, whichever is longer (band 0 50 ns, band 1 32 ns).
- The first sweep with windows sized to the picosecond stopped at ss with 'Timestep too small' at 113.25 ns on vvc#branch, where band 1 steps to band 2 (signoff sim loop --corner ss, 2026-12-23) / not found; the old deck's steps fell on whole nanoseconds and ran / windows rounded up to whole nanoseconds: the same deck ran through at ss (development run).
- The loop bench took about 19 minutes a corner / the third held run repeated the transistor run's first 90 ns, and the second ran 25 ns past the opening it does not read / the transistor run stops at its own first feedback edge, places the reference there (ngspice stop, meas, alter, resume) and goes on; the second held run ends at the opening: 1040 / 1067 s of CPU at tt / ff with the 44 ns control windows (signoff sim loop, 2026-12-23), still over 15 minutes (signoff/pending, loop_run_time). Coarser settling-run steps were not tried again: 200 ps moved its phase errors by up to 36 ps (entry above, "Sign-off run time").
- A check that the transistor run's reference lands 400 ps after the feedback within 1 ps would have stopped the bench at ff: 1.04 ps late there, 0.67 ps at tt / the altered pulse's edges have no breakpoints (ngspice set the source's first at its original delay) and are resolved by the 20 ps step / the miss is printed (tr_ref_place_ps) and refused over 1 % of the step; tr_start_error_pct (limit 10 %) reads 0.17 / 0.26 %.
## osc bench run time (bench/osc.spice, bench/dev/osc_*.spice)

- The first vmid read after a band change came 14 ns after it and read 0.3-4 % low (band 4 at tt -40 C: 707.3 against 717.5 MHz settled), so fine_step_max read 2.09 % at tt -40 C and 3.93 % at ss 125 C against 0.78 / 1.05 % settled / vcg recovers from a band change in 4-6 ns and the second read, 26 ns after it, was still 0.3 % low at ss 125 C / 44 ns after a corner run's change, 30 ns after a sample's (bench/dev/osc_first.spice; doc/notes/osc.md, section 2); development runs of 2026-12-23, extracted core.
- At ss -40 C no vmid read of bands 2 and 4 is settled: the frequency still rises 0.2-0.5 % in the last 30 ns of 110 ns after a band change, with or without a control step / the band gates follow vcg slowly when cold (ring_control_settling) / open; the bench reads 44 ns after the change there too.
- A 40 ps step limit cut band 0's run by a third but put band 7's fine steps off by up to 0.33 points with 4626 rejected steps in 300 ns, and took longer / the ring's edges hold the step near 20 ps above about 800 MHz / the bench keeps 20 ps (doc/notes/osc.md, section 5).
- At ff -40 C two fine steps of band 6 (1.2 GHz) moved by +0.071 / -0.067 points against the old bench, and with 10 ns reads in bands 6-7 two other points moved by -0.05 / -0.08 % / the 20 ps step beats with periods under 0.85 ns, and the reads start 30 ns later than before / open: the old bench carries the same error; 6 ns kept (development runs of 2026-12-23, extracted core).
- reltol 2e-3, and abstol 1e-9 with vntol 1e-5, cut the Newton iterations by 2.5 and 2 % / 3.5-4.2 iterations a point are set by the edges, not the tolerances / dropped. bypass = 1 left the ring unstarted (the operating point failed) / dropped.
- The osc bench stays over its run time: a corner run is 1591 ns of 20 ps steps, a sample 878 ns (378 s CPU beside five to eight other runs) / the settled first reads cost 30 ns a band more than the shorter windows save in a corner run / open (signoff/pending, osc_run_time).
- The first settled model runs stopped with "no ring window at band 5, fine 3, 0.5 V" / the tuning curve was read over every grid point while the first ring run now holds three of them in each band / the curve takes the points read so far (development runs of 2026-12-23, extracted ring core, tt and ss).
- With a 26.6 ns wait after every band step, the window of band 2 at 0.95 V, -40 C, ss came after a step of two bands (662 to 415 MHz) and still drifted 0.70 %; it read Kvco 12.9 MHz/V there / the calibration step is one band, and a larger step takes longer / a step of k bands waits tau_code ln k longer (model bench, ss, 2026-12-23). The curve there is flat all the same: 399, 414 and about 413 MHz at 0.825, 0.90 and 0.95 V.
- The model bench on settled windows took 20 min at tt and more than 15 min at ff with its runs one after another (extracted ring core, 2026-12-23), so signoff stopped it at its 15 minutes and no row was printed / each of about 100 ring windows waits 15-27 ns for the ring's control and bands to settle, and the kick (about 3 min), delay and pump runs take about 5 min of their own / the temperature ends' runs and the pump and filter runs go on a second worker beside the corner's own runs (two ngspice runs at most), and the first run's windows are read as points; the CPU time stays far over the 5 minutes (signoff/pending, model_run_time).
- With the filter at 43.7 kOhm and 50 pF (28 plates) the real-number model at ss never locked N = 16 in the ramp and did not relock within 60 us (ramp_unlocks 1, relock_us not printed; model bench, ss, extracted ring core, 2026-12-23), where 23.2 kOhm and 69.8 pF locked / the zero at 73 kHz slowed the pull-in past the lock wait; the ring also reaches 800 MHz at ss only at 1.018 V, above the window / C1 of 22 plates (39 pF): the same fitted ss file with C1 44.9 pF relocks in 9.4 us and locks the ramp (Icarus runs of model_relock_tb and model_ramp_tb with the fitted file's LPF values replaced).
## Ring core layout, wiring on the fast nodes (layout/ring_core.tcl)

- Band 7 at 0.86 of the schematic not reached: 0.79-0.82 against today's schematic (`signoff sim signoff/ring_core.toml ring`, extracted and --schematic, tt / ss / ff at -40 and 125 C, 2026-12-23) / most of what is left lies in the kit's generated devices (each drain strip sees 0.153 fF per um from each source strip beside it, most of it metal1 to metal1) and under the band MIMs (their bottom plates' 16.4 fF a side to ground behind the open switches) / open (doc/notes/ring_layout.md, sections 3 and 5); the strips keep full metal1, since a bare local-interconnect strip's resistance, which the capacitance-only extraction does not see, would take the gain back.
- The band MIMs' top plates on a metal5 bar over the caps with one strap gave each output 2 fF more to vss than metal4 tabs and a bar with one strap (6.4 against 4.4 fF for the plates' network alone, ablation on a copy, 2026-12-23) / the bar's fringe reaches the substrate in the gaps between caps and at its ends / metal4 tabs and bar kept, with one strap instead of three.
- The fine MIMs' via4 on their 2 x 2 um top plates failed Magic's 'MiM cap contact width < 0.32 um' in 84 places / the via4 cut the MIM contact under it into slivers / the fine MIMs keep their metal4 bar (one strap).
- The band-0 legs drawn as two half-width fingers, so that their out strip is an inner one, ran at 1120.0 MHz against 1124.3 with one finger (ring bench, extracted, tt -40 C, 2026-12-23) / the second finger's strips and stubs added more wiring than the shared drain saved / one finger kept.

## Ring core, fifth round of sizes (cells/ring_core.sch)

Ring alone on bench/dev/ring_vcg.spice, ring_band.spice and ring_lo.spice, copies of the schematic's netlist with the sizes changed, and the osc bench on the schematic (`signoff sim signoff/chargetileclock.toml osc --corner ss|ff --schematic --at temp=-40,125`), 2026-12-23; doc/notes/ring.md, section 8.

- vcg's time constant 3.0-5.0 ns after a vctrl step (fourth round, ring alone, ss and ff at both ends) / CVG 10 x 10 and the 32/1 and 44/1 mirror, whose gate node was a second pole / CVG 2 x 2, mirror at L 0.5, the chain at three times its current (MVI 3.78, MND 108, RND 0.51): 1.2-1.8 ns.
- Band 7 at ss would not reach 1.1 GHz on the schematic (880 MHz over the extracted core's 0.80): wider latch, base leg, band units or all stage devices x1.3 gave at most 1066 / 1036 MHz on the ring alone at ss -40 / 125 C (1.3x the current for the last) / the ring loads itself; above about 1.05 GHz the latch and the input devices' own gates set the period / only MS 12 (band switches) and the chain's vcg were kept; sizes alone do not give the margin (doc/notes/ring.md, section 8).
- A narrower lvt latch (MPL 16 or 12) lifted band 7 at ss 125 C and lost 4-10 % at ss -40 C, where the lvt part carries the latch / kept 24/0.35. MPL at L 0.15 or 0.25: no model (pfet_01v8_lvt starts at L 0.35).
- Smaller band units with a 7 x 7 band MIM (MI 2.5, MIC 1.6, MSC 4, CB 7 x 7, CF 2.4 x 2.4) met the overlap at ss on the osc bench (45.1 / 42.0 %) but band 1 stepped 5-9 % a fine leg at ss 125 C (fine_step_max 9.03 %) / band 1 became very steep (span 3.1x over the window on the ring alone) / dropped; the units stay 4 / 2.7 / 6.75 um.
- CB 8.2 x 8.2: band 0 did not start at 0.50 V at ss 125 C and read 594 MHz at 0.95 V, faster than with smaller MIMs / the ring leaves its first mode with that much switched capacitance / dropped.
- MB 10 or 12: band 0 does not start at 0.50 V at ss 125 C / MB stays 14.
- Chain at three times the current with MCI 27 / MCC 40.5 (osc bench, schematic, ss and ff): overlap 38.0 / 41.2 % (ss), 35.9 / 22.5 % (ff), but search_band0 442.3 / 439.7 MHz at ff -40 / 125 C (at most 364; fourth round 332.8 / 335.8) and fine_step_max 3.11 % at ss -40 C (first leg of band 4) / vcg 50 mV higher than the fourth round's at ff and the wider control legs / the mirror's gain to 1.25 (MPM 60) and MCI 22 / MCC 33: band 0 at ff 125 C on the ring alone 406.5 against 466.7 MHz.
- The fifth round's sizes (doc/notes/ring.md, section 8, trial G4) were not adopted: they met band_overlap at ss and ff on the schematic but put search_band0 at 442 MHz at ff (at most 364) / the wider control legs and the faster chain lift band 0 at ff / the fourth round's sizes stand; a change of topology is open (ring_layout_margin).

## Loop bench: the transistor run's start at ss (bench/loop.py, extracted ring core)

- step_mismatch_pct read 44.85 % at ss (CI run of 2026-12-23): the transistors' error +121 ps after nine cycles, the model's -58 ps / the model started at the held ring's frequency read at 54-74 ns, while the held ring was still falling after the band code's step at 2 ns (0.45 MHz more at ss, within 40 kHz of settled by about 150 ns; 0.08 MHz at tt), so the ring in the run ran 0.53 MHz under the model's start; Kvco, pump current, filter and lag were right (the model on that run's edges at the settled 799.46 MHz: 6.96 %) / held2 and the transistor run are held to 164 ns, vhold placed and the model's start read from a read at 144-164 ns, the secant still read at 74 ns in both held runs: 9.93 % at ss, 10.23 % at tt (signoff sim loop, 2026-12-23, doc/notes/loop.md, section 2); the two longer runs cost 110 s of CPU at tt and 63 s at ss.
- The loop bench was to come down to 700 s of CPU a corner and did not: 1144 / 1142 s at tt / ss with the later opening, 1035 / 1080 s for the old bench in the same conditions (signoff sim loop, 2026-12-23) / the settling run (5 us at 40 ps, about 246 s) and the ten transistor cycles (about 422 ns at 20 ps) are set by the lock and spur figures, and the sweeps keep the 20 ps the ring's edges need; shorter band windows were not tried, since the tt band choice rests on 4 MHz (band 4 at 743.7 against band 5 at 860.2 MHz) / open (signoff/pending, loop_run_time; doc/notes/loop.md, section 3).
## osc bench, second run-time cut (bench/osc.spice, extracted ring core)

Development runs of 2026-12-23: `signoff sim bench/dev/osc_time.toml osc --corner C --at temp=T --samples 0` against bench/dev/osc_base.spice, and the tt sample 1 deck by ngspice; doc/notes/osc.md, section 6.

- Reads of 5 ns in band 3 and 4 ns in bands 4-7 in the samples cut a sample to 256 s but moved fine_step_min_pct from 0.5648 to 0.5141 (-0.051 points) and one step of band 7 by -0.091 points / the edges' numerical noise, which a new schedule's trajectory brings in afresh (the same windows on the old waveform moved steps by 0.043 at most) / 6 ns kept.
- bypass = 1 cut a sample to 235 s but read bands 3-7 2.0-2.8 % fast and band 0 0.1-0.2 % / skipped device evaluations change the ring's period / dropped.
- The cut reaches 420-496 s a corner run and 323 s a sample, not 450 and 220 / a corner run is only 5 % shorter in simulated time; the band changes' settling (30-44 ns) and the reads the noise holds are what remains / open (signoff/pending, osc_run_time).
## Model bench CPU time (bench/model.py, extracted ring core)

`signoff sim signoff/chargetileclock.toml model --corner tt|ss` under /usr/bin/time, one corner at a time, 2026-12-23; the old bench measured at tt the same way: 1091 s CPU (user + sys).

- Device bypass (`.options bypass=1`) in the kick and delay decks: the kick run's Fourier fit residual went from 4.1 to 10.1 % and the output path's delay moved by 5 ps (clk_drv, 1 %), its supply sensitivity by 1.3-1.8 % (tt, decks rerun on the CI run's netlists) / bypass skips devices whose terminals moved less than the tolerances, which bends the picosecond edge shifts these decks read / bypass is kept in the ring decks only, where frequency and rail current stay within 0.02 %; there it cut a 120 ns stretch of the tt ring run by 12 % (17.8 against 20.3 s).
- Device bypass in the ring decks: 932 s CPU at tt against 1091 s, with the loop rows within 0.6 % at tt, but the osc bench's trial of the same option read bands 3-7 of the extracted ring 2.0-2.8 % fast (doc/notes/osc.md, section 6) / bypass keeps a device's last evaluation when its terminals move less than the tolerances, and a ring's fast edges are where that errs / not adopted: model_ring.spice keeps full evaluation (model_run_time stays open).
- The kick run at 201 steps a cycle (6.2 ps) instead of 6 ps saved 3 % of its time but moved the fit residual from 4.09 to 4.79 % and rj_ring from 2.09 to 2.19 ps at tt / the fit residual follows the step closely at 200 steps a cycle / the kick run keeps 6 ps (208 a cycle).
- A vctrl step under the calibration step of 0.1 V waiting tau ln(step / 0.1 V) less (first-order lag) opened a loop case at ss: band 6 at -40 C, 0.95 V read Kvco -39.1 MHz/V against 117.0, and band 6's Kvco at vmid 316.6 against 383.6 MHz/V, so bw_min_mhz fell to 0 and peaking_db was not printed (tt: every row within 1.2 %; CPU 1031 s at tt, 796 s at ss) / the waits are calibrated at the corner's own temperature, and at ss -40 C the ring settles more slowly than at 125 C, where the calibration runs; the full control time had hidden it / reverted: every control step waits at least the control time.
- Tolerances: reltol 2e-3 or vntol 1e-4 changed the Newton iterations of a 60 ns ring run by under 4 % / the edges set the iterations / dropped.
- The ramp's period error is not continuous in the fitted file: with the old tt parameter file and only the bands' Kvco (each within 0.7 %), or only the fine step, drift and supply gains (within 0.4 %), taken from a new run, model_ramp_tb at N = 16 read 0.76 % instead of 0.25 % (Icarus runs of bench/model_ramp_tb.sv) / open: ramp_period_err_pct moves by a factor of three on changes far below the fit's accuracy (limit 3 %).

## Logic flow (flow/, rtl/pll_logic.sv)

- The count read's max-delay (design review D10) timed no path / in OpenSTA an asynchronous clock group cuts every path between its clocks, max-delays included / the group keeps its paths (-allow_paths), each crossing has a max-delay and a hold release, and a crossing not named is timed edge to edge and fails.
- rst_n's crossing read -5.5 ns / the port's 10 ns input delay counted inside the 4.3 ns bound / the asynchronous inputs have no input delay, so the bound is the wire from the port.
- The timing check listed 36 drivers without parasitics / the unused sums of half adders and wdata[7:6] have no wire to extract / only drivers of loaded nets count.
- Setup failed at both views on rdata[0] and rdata[3] (-13.2 / -11.0 ns) / the status word reads lock and ref_lost from the div8 watchdog without a synchroniser (design review C12) / fixed in rtl/pll_ctrl.sv: the status word reads ref_lost_s and lock_q & ~ref_lost_s (+1.43 ns at the fast view, bench flow, signoff sim, 2026-12-24).
- Setup failed at the slow view on the watchdog's ref_lost (9.4 ns in a 4.3 ns period) / the limit, 3 x count_last + 31 over 32, and the compare ran in one div8 period / open, in rtl/pll_watchdog.sv; trial copies: the limit registered, -0.97 ns (the limit's own arithmetic, 5.65 ns); 3 x count_last in a register of its own as well, -0.26 ns (the count's increment).
- The watchdog's ref_lost still missed the slow view by 1.28 ns with the limit in two registers (bench flow, signoff sim, 2026-12-24) / the 5-bit compare cnt >= limit mapped to three maj3 cells of 0.93 ns each behind a set flop's 1.34 ns clock to output / fixed in rtl/pll_watchdog.sv: 3 x count_last and the limit each in a register, and a down-count of the periods left, loaded with the limit at each reference edge, whose zero sets ref_lost (the same count of periods); all five flow rows met, setup +0.141 ns at the slow view (same bench, 2026-12-24); logic bench 16 cases, 0 failures.
- The count's increment then missed the slow view by 0.26 ns / ORFS maps adders to the kit's half adders, a ripple of ha cells / ADDER_MAP_FILE left empty, so abc builds them; with a setup margin of 0.3 ns the trial copy met all five rows.
## Model bench: supply tones on the real-number model (bench/model_tone_tb.sv, bench/model.py)

- A second tone run whenever a tone's TIE peak missed by over 1 degree ran twice at tt, and the 100 kHz tone read +1.7 and then -6.6 degrees / that tone is 1.35 ps p-p in the run, and the run's TIE holds about 1 ps p-p besides the tones (spread over multiples of 100 kHz), which moves its fitted phase by degrees / the second run is decided by what the misalignment costs the figure, sum 2 A (1 - cos theta), over 1 % of p-p (0.03 ps at tt: one run).
- In bypass the tones' run lost the lock flag six times in the read at tt and four at ss (TIE 7.3 and 8.2 ns p-p) / the rail carries 0.97 of each tone, and the TIE swings beyond the lock detector's lw sample (2.2 ns at tt) / open: bypass has no supply rejection, and its tone figure is a printed row; the bench states the falls.
- In the clean-clone CI run of 2026-12-24 (03:03 UTC) the bypass tone run at ff never locked (band 0 at the run's end; tone_bypass_pp_ps not printed, so the printed row supply_tones_bypass had no figure at ff) / the tone bench set the ring's supply gain to the regulated lock point's Kvdd in every band, and in bypass the rail sits 0.44 V above the regulated level at ff, so that local gain, taken across the whole step, moved the ring's bands and the search ended in band 0 / the bypass run keeps the model's band line, the secant from the regulated rail to vdd measured by the model bench in bypass; the lock point's gain stays on the regulated run (bench/model.py, run_tones); the same tb then locked at ff in band 1 at 22.0 us (ff fit of that run, development run, 2026-12-24).

## Ring core, fine legs at the fast corner (cells/ring_core.sch, layout/ring_core.tcl)

The osc bench on the extracted core, `signoff sim signoff/chargetileclock.toml osc --corner ff|ss|tt --samples 0 -j 2`, and the ring core alone on copies of the extracted netlist, 2026-12-24; doc/notes/ring.md, section 9. Rounds 1-3 of the fine legs are the entries above (third round's current part on stage 2, MIM 2.0 x 2.0; the MIM-alone leg; the reads of 8 ns).

- Fourth round's fine legs (MIM 2.0 x 2.0): fine_step_min 0.473 / 0.429 % at ff -40 / 125 C, in band 7 / the MIM carries 0.93-0.94 of the step in bands 6-7 at ff (ring alone, ff 125 C: 0.463 % as drawn, 0.435 % with no current part, 0.044 % with no MIM), and a 2 x 2 um MIM is 7.5 fF at cap low against 11.2 fF at cap high, its edge term weighing heavily / the MIM lengthened.
- Attempt 4, fine MIM 2.0 x 2.7: fine_step_min 0.490 / 0.593 % at ff -40 / 125 C, fine_step_max 1.591 / 1.523 % at ss / at ff -40 C band 7's point with one leg read high, so its second step read 0.490 % where the band's mean is 0.70 % (the read's numerical noise, 0.13-0.26 points in that band) / a longer MIM, so that band 7's mean stands clear of that noise.
- Attempt 5, fine MIM 2.0 x 3.0: fine_step_min 0.577 / 0.629 % at ff, 0.803 / 0.838 % at ss and 0.764 / 0.790 % at tt; fine_step_max 1.721 % at its largest (ss -40 C, band 4); ten samples at tt 0.766-0.804 / 1.197-1.261 %; every other osc row keeps its verdict / met; adopted.
## Loop bandwidth at the window's top (ss)

Model bench at ss on the extracted ring core, 2026-12-24: `signoff sim signoff/chargetileclock.toml model --corner ss` (base-ss) and the same bench on development copies with vwin's high taps moved (win85-ss, win85-tt, win85-ff, win865-ss, win865-tt, win865-ff, win885-ss; doc/notes/loop_budget.md); range_high from the osc bench at ss 125 C with its high control level moved (development copies of bench/osc.spice). Pump and filter changes re-judged by model/budget.py on base-ss's cases.

- bandwidth_low 0.184 MHz and peaking 3.04 dB at ss: N = 16, -40 C, 0.95 V in band 2 at Kvco 41.4 MHz/V; N = 32, -40 C, 0.95 V reads 0.441 MHz (band 6, 115.4 MHz/V) / slow and cold, the ring's control saturates above about 0.85 V (band 2: 411.2 / 418.4 / 420.4 MHz at 0.85 / 0.90 / 0.95 V), and a loop that warms from -40 C rests there, since tracking adds a leg only at vhi (0.933 V); the sampled loop needs Kvco >= 155 MHz/V for 0.6 MHz and >= 79 MHz/V for 2 dB with the pump and filter as built / three attempts below; open (signoff/pending).
- Attempt 1, pump current following the ratio: trim x1.25 at every ratio gave 0.218 MHz and 2.64 dB at ss and took tt to 2.306 MHz and 1.82 dB; x2 at N = 16 alone 0.324 MHz at ss with 3.37 dB at N = 16, 125 C, and 2.723 MHz and 2.73 dB at tt; the flat case alone needs x3.75 / the case is 3.7 times short of gain while bandwidth_high leaves 1.17 times at ff (2.14 MHz, CI run of 2026-12-23) / not adopted.
- Attempt 2, filter: R x1.25 gave 0.209 MHz at ss and 2.43 dB at tt; R and C1 x1.5 0.227 MHz with 3.5-3.7 dB; C1 x2 brought the flat case to 1.77 dB but 0.155 MHz / R lifts the flat case by its own factor only and lowers the ripple pole towards the lagged crossover of the fast cases; a larger C1 slows the flat case further, and 28 plates already lost the ramp and relock rows at ss (section "Model bench") / not adopted.
- Attempt 3, the window's top lowered (vwin R1 27.42 um and R3 3.80 um: taps 0.85 / 0.83 V at 1.45 V, trips 0.835 / 0.854 / 0.871 V at ss / tt / ff): bandwidth_low 0.732 / 0.864 / 0.725 MHz and peaking 1.30 / 1.21 / 1.44 dB at ss / tt / ff, ramp and relock held, but range_high at ss 125 C read 800.3 MHz at 0.835 V (822.0 at 0.95 V), band_overlap there -106.2 % (-39.3 %) and the model's tracking reserve at ss 2.07 % (5.22 %); taps at 0.885 V (trip 0.869 V at ss) gave range_high 806.8 MHz but bandwidth_low 0.394 MHz (N = 16, -40 C, 102 MHz/V) / the ss corner holds the top from both sides: cold, band 2 saturates above about 0.86 V; hot, band 7 with seven legs reaches 800 MHz only above about 0.835 V / taps at 0.865 / 0.845 V (R1 26.71 um, R3 4.52 um; trip 0.849 V at ss, 0.866-0.875 V on bench/vwin.spice at 1.45 V over seven conditions, hysteresis 20.9-24.2 mV): 0.730 MHz and 1.53 dB at ss, range_high 802.8 MHz and band_overlap -94.7 % at ss 125 C, tracking reserve 2.53 %, at tt and ff (trips 0.868 / 0.885 V) 0.864 / 0.726 MHz and 1.21 / 1.44 dB, ramp and relock held; not adopted here: the model and osc benches judge a fixed 0.95 V top, so the cell change lands with their changes (doc/notes/loop_budget.md, section 6) or not at all. Not adopted in this release: the lower top halves the drift tracking's reserve at ss (5.22 to 2.53 %), where on the measured curve a search at -40 C for N = 32 already leaves 6.7 % of up range before the last leg against the band's -8.8 % drift to 125 C, and it leaves range_high 0.35 % over its limit at ss 125 C; meeting the two rows without that cost needs a top that rises with temperature or a ring whose Kvco holds to the top when slow and cold (doc/notes/loop_budget.md).
