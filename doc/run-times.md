# chargetileclock: bench run times

Wall times of the benches, which must fit CI (design review D11 and R8). Each ngspice run is
single-threaded. The osc and loop times below are from development runs on this project's 8-core
machines of 2026-12-22, with six to eight runs side by side; the loop times are the bench's own
`loop_wall_*_s` figures, which every run of bench/loop.py prints.

| bench | run | wall time | note |
|---|---|---|---|
| osc | one corner and temperature (12 code points a band and the bypass block, a settling time a step and a 12 ns read, 20 ps steps, first read at 300 ns), first-cut ring | 4.5-5.3 min | six a sign-off run |
| osc | the same with the redesigned ring, 24 ns reads in bands 0-1 and the bypass band 0 points | 8.0-9.7 min with three or four side by side | over the 5 minutes of design review R8: open |
| osc | one mismatch sample at tt (8 fine points a band at vmid, first read at 60 ns) | 2.6-2.9 min | ten a sign-off run |
| osc | third-round ring at the 0.50 / 0.725 / 0.95 V window (reads by band, 5 ns a fine leg, the ring started from .ic), whole sign-off run of 2026-12-22, eight side by side | 7.6-9.2 min a corner run, 4.3-4.9 min a mismatch sample | over the 5 minutes of design review R8: open (pending osc_run_time) |
| ldo | one corner (.op, .ac, .noise, a second .op in bypass) | 1-2 s | |
| ring | the ring core alone at its fastest code, one corner | under 1 min | signoff/ring_core.toml |
| loop | characterisation in bench/loop_ring.spice: band sweep, fine sweep, control sweep | 27 s, 21 s, 14 s (tt) | loop_wall_char_s, _fine_s, _vctrl_s |
| loop | settling run (bench/loop_settle.spice, 5 us, 40 ps steps, ring and dividers behavioural) | 203 s (tt) | loop_wall_settle_s |
| loop | transistor run: operating point, first 100 ns, then ten reference cycles on the whole level | 4 s, 29 s, 128 s (tt) | loop_wall_op_s, _first_s, _transistor_s |
| loop | the whole bench at tt | about 7 min (first-cut ring); 10.5 min at tt, 12.4 min at ff (redesigned ring, whole sign-off run) | against 35-65 min before the split |
| loop | settling run with the smooth reference, the model's step (bench/loop_pump.spice) and the transistor run, whole sign-off run of 2026-12-22 | settle 199-221 s, pump 2 s, transistor 139-189 s; about 9-10 min a corner | |
| model | one corner: ring, ldo, delay, kick, ring-noise and pump decks, fit, Icarus ramp and relock | 4.4-5.4 min beside other runs | |
| model | the same with the bypass points of bands 0 and 7, whole sign-off run of 2026-12-22 | 3.5-3.9 min | also run three times by the fault lpf_c1_units |
| cp_pfd | one corner, 940 ns, three pfd, pump and filter copies | 2.8-4.2 min | |
| logic | twelve cases and the reset test in Icarus | 4-6 s | |
| osc | the shortened bench (84 points, windows by band, least-squares period; 1525 ns a corner run, 1038 ns a sample), schematic, development runs of 2026-12-23 with six to eight side by side | 5.8-6.9 min a corner run, 3.9-4.4 min a sample | over R8's 5 minutes |
| osc | the same on the extracted ring core, whole run of 2026-12-23, eight side by side | 11.8-14.2 min a corner run, 7.1-9.6 min a sample | signoff/pending, osc_run_time |
| ring | the extracted ring core alone, one corner and temperature | about 1 min | signoff/ring_core.toml |
| ldo_off | the regulator with the ring core, d2s and div2 on the rail, en falling; twelve runs | 10-27 s a run | |
| loop | the transistor run started in lock (three held runs, the supply-gain deck, then ten reference cycles), extracted ring core, whole run of 2026-12-23 | about 19 min a corner: char 110 s, fine 48-51 s, vctrl 34-37 s, settle 215 s, held runs 200-240 s, transistor 384-389 s | signoff/pending, loop_run_time |
| model | sampled-loop cases at the window's ends and vmid at three temperatures, 32-kick ISF, Kvdd at the lock point; extracted ring core, whole run of 2026-12-23 | 540-674 s a corner | also three times by the fault lpf_c1_units; signoff/pending, model_run_time |
| osc | settled first reads (44 ns after a band change, 30 in a sample), vmid reads by period; 1591 ns a corner run, 878 ns a sample; extracted core, development runs of 2026-12-23 beside five to eight other runs (doc/notes/osc.md, section 4) | 626-759 s CPU a corner run, 378-403 s a sample | signoff/pending, osc_run_time |
| ring | the extracted ring core alone, the compacted layout, one corner and temperature | 94-105 s wall (32-36 s on the schematic) | signoff/ring_core.toml |
| loop | band windows by band, settled control windows (44 ns), two held runs; extracted core, development runs of 2026-12-23 at a load of 9-11 on 8 cores | 1040 / 1067 s CPU at tt / ff; 295 s at ss, which stops after its sweeps (no lock point); tt wall: char 94 s, fine 48 s, vctrl 78 s, settle 208 s, held runs 166 s, transistor 421 s | signoff/pending, loop_run_time |
| model | settled ring windows (a calibration run, then waits by step), the temperature ends and the pump and filter runs on a second worker; extracted core, development runs of 2026-12-23 | 924-1279 s CPU, 10.8-12.1 min wall a corner | signoff/pending, model_run_time |
| ldo | one corner, the new regulator | about 2 s | |
| osc | first read at 40 ns, a fine leg 1 ns before its read, KLU; 1515 ns a corner run, 802 ns a sample; extracted core, development runs of 2026-12-23, two side by side beside other work (doc/notes/osc.md, section 6) | 420-496 s CPU a corner run (607-754 s before), 323 s a sample (382 s before) | signoff/pending, osc_run_time |
| loop | the transistor run and held2 opened at 164 ns, once the held ring has settled; extracted core, development runs of 2026-12-23, two side by side (doc/notes/loop.md, section 3) | 1144 / 1142 / 1097 s CPU at tt / ss / ff (1035 / 1080 s before) | signoff/pending, loop_run_time |
| model | unchanged bench, timed alone at tt; extracted core, 2026-12-23 (doc/notes/model.md, section 5.3) | 1091 s CPU, 635 s wall (bypass in the ring decks: 932 s, not adopted) | signoff/pending, model_run_time |
| lpf_budget | the built filter at -40, 27 and 125 C in the 30 loop cases of tests/cases/model/loop_cases_tt.json; the fault lpf_c1_units runs it in place of three model runs | 12 s | |
| ring_core | whole `signoff run signoff/ring_core.toml -j 2` (drc, lvs, pex, ring_range_high at six corner runs, the layout fault), 2026-12-23 | 153 s wall, 297 s CPU | |
| ring (merged) | the ring core's extraction with equal parallel fingers merged (layout/ring_core_pex.tcl), ss 125 C, the ring deck alone by ngspice, 2026-12-23 | 21.7 s CPU (53.9 s on the unmerged extraction) | doc/notes/ring_layout.md, section 3.1 |
| osc (merged) | `signoff sim signoff/chargetileclock.toml osc --corner tt -j 8` (two corner runs, ten samples), merged extraction, 2026-12-23 | 3315 s CPU, 513 s wall in all; one corner run (tt 125 C) 370 s CPU against 578 s unmerged, two side by side | signoff/pending, osc_run_time |
| model (merged) | `signoff sim signoff/chargetileclock.toml model --corner tt`, merged extraction, beside the loop bench, 2026-12-23 | 826 s CPU, 467 s wall (1091 s CPU unmerged) | signoff/pending, model_run_time |
| loop (merged) | `signoff sim signoff/chargetileclock.toml loop --corner tt`, merged extraction, beside the model bench, 2026-12-23 | 1119 s CPU, 1116 s wall (1144 s CPU unmerged): char 87 s, fine 42 s, vctrl 54 s, settle 258 s, held runs 230 s, transistor 423 s | signoff/pending, loop_run_time |
| cp_pfd | `signoff sim signoff/chargetileclock.toml cp_pfd --corner tt`, 2026-12-23 | 215 s CPU | |
| faults | `signoff run signoff/chargetileclock.toml --only faults -j 2` (the three faults of this configuration), no layout built in the tree, 2026-12-24 | 685 s wall, 709 s CPU (user + sys); the fault ldo_cx_mirror_side's own copy (patch, make netlists, ldo bench at tt, ss and ff) 6.6 s wall | 3 of 3 caught; with spec left out of the run, the check ran the clean tree's spec itself with an empty item list, all 40 rows: cp_pfd's three corners took the time, and the rows on the ring core stopped at once with no build/layout; a whole run was not timed here |
| flow | pll_logic through the stock OpenROAD flow (synthesis to the routed, filled layout and its extraction), then timed at the slow and fast views; `signoff sim signoff/chargetileclock.toml flow`, 2026-12-24, twice | 206-278 s wall, 290-298 s CPU (user + sys) | pin access about 1 min of CPU in global and again in detailed routing (doc/notes/flow.md) |
| make loop | `make loop` with the progress lines (13 lines, one as each run ends, the first after 93 s), extracted core, 2026-12-24, at a load of 7-11 on 8 cores | 22.3 min wall, 19.4 CPU-minutes | doc/notes/loop.md |
| osc (larger fine capacitors) | `signoff sim signoff/chargetileclock.toml osc` at ff, ss and tt (two corner runs each) and tt's ten samples, fine MIMs 2.0 x 3.0 um, extracted core, 2026-12-24 | ff 14.2, ss 12.4, tt 11.9 CPU-minutes; tt with the ten samples 40.4 CPU-minutes, 20.2 min wall | doc/notes/ring.md, section 9 |

What was done to fit: each osc point settles only as long as its step needs (12 ns after a band
change, 3 ns after one fine leg) and reads 12 ns, counting rising edges, so a 250 MHz band 0 still
gives three; the mismatch samples run the fine points alone; the loop bench runs the specification's
two runs (a settling run with a behavioural ring and dividers, then ten reference cycles of the
whole level on transistors, started in lock). Trials that were dropped are in doc/failures.md.

## Whole CI runs

| date | commit | machine | wall time | CPU time | result |
|---|---|---|---|---|---|
| 2026-12-22 | the split benches, first-cut ring | CI's machine (core count not printed) | 1035 s | not printed | passed |
| 2026-12-22 | redesigned ring, logic, model and cp_pfd benches; clean-clone .ci/run | 8 cores | 25.0 min | 149.6 min (user + sys) | SIGNOFF OPEN on both configurations, exit 0 |
| 2026-12-23 | third-round ring, 0.50-0.95 V window, 19.6 kOhm / 62 pF filter, smooth settling reference, model step, two faults; clean-clone .ci/run | 8 cores | 27.8 min | 161.0 min (user + sys) | SIGNOFF OPEN on both configurations, exit 0 |
| 2026-12-23 | fourth-round ring drawn and extracted in every bench, regulator at 8 mA, transistor run started in lock, sampled-loop model; clean-clone .ci/run | 8 cores | 52.9 min | 265.7 min (user + sys) | SIGNOFF FAIL on both configurations (the failing rows were not yet listed in signoff/pending; they are now), exit 2 |
| 2026-12-23 | the same sources with signoff/pending from the run above; clean-clone .ci/run | 8 cores | 54.3 min | 294.8 min (user + sys) | SIGNOFF OPEN on both configurations, exit 0; pytest 190 passed; over the 200 CPU-minutes (signoff/pending, ci_cpu_time) |
| 2026-12-23 | compacted ring layout, settled osc, loop and model benches, the model's control lag, new regulator and filter; clean-clone .ci/run | 8 cores | 45.7 min | 271.1 min (user + sys) | SIGNOFF OPEN on ring_core; SIGNOFF FAIL on chargetileclock, exit 2, only on ten pending rows under which nothing failed any more (range_high, fine_step_max, fine_step_max_mismatch, lock_corners, reference_spur and the five loop_transistor and loop_start_drift rows), removed from signoff/pending after the run; every other failing item has its row; faults open (lpf_c1_units); the run with the new list is still to be made; over the 200 CPU-minutes (ci_cpu_time) |
| 2026-12-23 | the same sources with the filter's loop budget (bench/lpf_budget.py) in the fault lpf_c1_units, the transistor run opened at 164 ns, the osc bench's second cut; clean-clone .ci/run | 8 cores | 45.3 min | 265.5 min (user + sys) | SIGNOFF OPEN on both configurations, exit 0; pytest 247 passed; faults 1 of 1 and 2 of 2 caught; over the 200 CPU-minutes (ci_cpu_time) |
| 2026-12-23 | the ring core's merged extraction (layout/ring_core_pex.tcl) in every bench; clean-clone .ci/run | 8 cores | 36.1 min | 199.4 min (user + sys) | SIGNOFF OPEN on both configurations, exit 0; pytest 247 passed; faults 1 of 1 and 2 of 2 caught; under the 200 CPU-minutes by 0.6 (signoff/pending, ci_cpu_time) |
| 2026-12-23 | the same sources with the results, review table and pending from the run above (commit b9f058e); clean-clone .ci/run | 8 cores | 30.6 min | 182.4 min (user + sys) | SIGNOFF OPEN on both configurations, exit 0; pytest 247 passed; faults caught; the figures differ from the run above by the ring's numerical noise, since Magic wrote the capacitors in another order (doc/failures.md, Sign-off run time) |
| 2026-12-23 | the extraction's capacitors sorted, so every build gives the same netlist (commit 3e8efec); clean-clone .ci/run | 8 cores | 33.6 min | 185.4 min (user + sys) | SIGNOFF OPEN on both configurations, exit 0; pytest 247 passed; faults caught; the same failing items as the runs above |
| 2026-12-24 | the logic's repairs and its OpenROAD flow (bench flow), the model's time-domain tone runs and logic cases, the fourth circuit fault, stage 2's larger fine capacitors, the PFD's hold input (commit 4c8a821); clean-clone .ci/run | 8 cores | 32.2 min | 180.8 min (user + sys) | SIGNOFF OPEN on both configurations, exit 0; pytest 294 passed; faults 1 of 1 and 3 of 3 caught; open: search_band7, band_overlap, bandwidth_low, peaking, and ring_range_high in ring_core |
| 2026-12-24 | the same with the bypass tone run's fix (bench/model.py), documents and the release runs' record (commit 6c412c0); clean-clone .ci/run | 8 cores | 33.9 min | 194.7 min (user + sys) | SIGNOFF OPEN on both configurations, exit 0; pytest 294 passed; faults 1 of 1 and 3 of 3 caught; the same open items and figures, and supply_tones_bypass printed at every corner (4402 / 5862 / 2872 ps) |
| 2026-12-24 | the locked limits with the three handover rows (listed in signoff/pending as not built), datasheet and regulator notes (commit 31067d8); clean-clone .ci/run | 8 cores | 31.1 min | 184.4 min (user + sys) | SIGNOFF OPEN on both configurations, exit 0; pytest 294 passed; faults 1 of 1 and 3 of 3 caught; the same figures, with handover_lock, handover_period and handover_pulse open as not built |

## Release runs

`signoff run CONFIG --release` on the clean clone of the run above, after it (8 cores). A release
allows nothing open, so every pending row that stands for a signoff item fails it.

| date | commit | configuration | wall time | CPU time | last line |
|---|---|---|---|---|---|
| 2026-12-24 | 4c8a821 | signoff/ring_core.toml | 41.3 s | 193.4 s (user + sys) | SIGNOFF FAIL ring_core (not signed off): 5 passed; failed: spec; not applicable: lef, rebuilt, goals |
| 2026-12-24 | 4c8a821 | signoff/chargetileclock.toml | 37.0 min | 194.5 min (user + sys), beside three model bench runs | SIGNOFF FAIL chargetileclock (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals |

Both release runs fail on exactly the items that signoff/pending lists (ring_range_high in
ring_core; search_band7, band_overlap, bandwidth_low and peaking in chargetileclock), with the same
figures as the CI run; every other check passed, faults included (1 of 1 and 3 of 3).
