# chargetileclock

A per-tile clock PLL for a many-core accelerator on SKY130 (sky130A, 1.8 V +-5%, -40 to 125 C).
From a 25 MHz reference it makes 400, 600 or 800 MHz (N = 16, 24, 32), chosen by the tile's
voltage-frequency controller. What sets it apart is an on-tile step-down regulator that feeds the
ring oscillator and the charge pump from a quiet 1.45 V rail; a bypass mode, in which a PMOS ties
that rail to the tile supply, is the fallback. The loop is a tri-state PFD, a current-steering
charge pump programmed in proportion to N from the bandgap pin, a passive second-order filter, a
three-stage tail-less differential ring with a 3-bit band and a 7-leg fine bank, a differential to
single-ended buffer driving the tile's clock spine, three TSPC divide-by-2 stages and a synthesised
counter of 2, 3 or 4, whose output is re-timed by the first divider. The logic, pll_ctrl, soft-starts
the regulator, searches the band, closes the loop on a reference edge, detects lock and loss,
tracks drift with the fine legs, watches the reference and sequences bypass.

This release holds every analog block on transistors, with the ring core drawn in Magic
(layout/ring_core.tcl), extracted and simulated in every bench, the other blocks as schematics; the
whole loop locking on transistors at the typical, slow and fast corners; the logic with its
self-checking bench around a real-number model, and routed by the kit's stock OpenROAD flow
(flow/) with no violation and positive slack at the slow and fast corners; the model bench that
fits that model at each corner, runs the loop budget and the supply tones in the time domain; and
four planted faults, each caught. The drawn ring misses its band-7 search point at the slow corner
and its band overlap; the slow corner's bandwidth and peaking miss at one case, where the ring's
control is flat. Each miss stands in signoff/pending with its analysis and recorded attempts. The
handover between regulated and bypass while locked is not built: its three rows stand there too.

The blocks and their nets:

```
 vbg --5k--> [ldo] --vreg 1.45 V--+------------------+---------------+
 vdd ------> [ldo] (byp: PMOS     |                  |               |
                    vreg = vdd)   v                  v               v
 ref 25M --> [pfd] --up/dn--> [cp]--+--> vctrl --> [ring_core] --op/on--> [d2s] --clk_out--> spine
   lw <--------'  Icp = 0.4 uA*N*trim  [lpf] ^       ^ band[2:0]             |
               ^       preset ^    vmid -+    |       | fine[7:1]             ck (1.8 V)
               |              +--------------[vwin] --vhi,vlo--+             v
          [retime] <-- fb -- [fbdiv /2,3,4] <--div8-- [div2] x3 <------------+
               ^ clocked by the first div2          (TSPC, /8)
                          [pll_ctrl: regs, seq, search, lock, drift, watchdog] <-- bus
```

The datasheet, doc/datasheet.md, gives the block diagram, the pins and registers, the modes and
the sequencer's timing, the results at each corner with their runs, the plots, and what is not met.

## Results

The ring core is drawn; every osc, loop and model figure below comes from its extraction
(capacitance only, by Magic, equal parallel fingers merged: layout/ring_core_pex.tcl) with the other
blocks on their schematics, or from the real-number model fitted to those runs at the corner, as the
source says. All come from one whole run on a clean clone of commit 4c8a821, `.ci/run` (`signoff run
signoff/ring_core.toml`, then `signoff run signoff/chargetileclock.toml`), 2026-12-24, 03:03 UTC, 8
cores, 32.2 minutes and 180.8 CPU-minutes (doc/run-times.md), except supply_tones_bypass, named in
its row. Where a row is read at both temperature ends the cell gives -40 C / 125 C. A figure in
**bold** misses its limit, and signoff/pending gives each miss its reason. Corners: tt 1.8 V 27 C;
ss 1.71 V 125 C; ff 1.89 V -40 C. doc/datasheet.md, section 5, describes the runs.

| row | parameter | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| range_low | lowest frequency, band 0, no leg, vctrl 0.50 V (MHz) | <= 400 | 173 / 163 | 128 / 105 | 243 / 256 | osc bench, extracted |
| range_high | highest frequency, band 7, seven legs, vctrl 0.95 V (MHz) | >= 800 | 1133 / 1023 | 869 / 821 | 1443 / 1250 | osc bench, extracted |
| band_overlap | least overlap of adjacent bands at fine 3 (% of a band) | >= 15 | **9.8** / **-39.6** | **-2.1** / **-38.7** | **-3.3** / **-51.7** | osc bench, extracted |
| fine_step_min | smallest fine step at vmid (%) | >= 0.5 | 0.764 / 0.790 | 0.803 / 0.838 | 0.577 / 0.629 | osc bench, extracted |
| fine_step_max | largest fine step at vmid (%) | <= 2 | 1.21 / 1.24 | 1.72 / 1.64 | 0.96 / 0.97 | osc bench, extracted |
| fine_step_min_mismatch | smallest fine step, 10 mismatch samples (%) | >= 0.5 | 0.766-0.804 | | | osc bench, extracted |
| fine_step_max_mismatch | largest fine step, 10 mismatch samples (%) | <= 2 | 1.197-1.261 | | | osc bench, extracted |
| bypass_range_low | lowest frequency in bypass (MHz) | printed | 213 / 207 | 152 / 130 | 319 / 331 | osc bench, extracted |
| bypass_range_high | highest frequency in bypass, at d2s's output (MHz) | printed | 1613 / 1341 | 1210 / 1061 | 2042 / 1647 | osc bench, extracted |
| search_band7 | band 7 at fine 3 and vmid (MHz) | >= 880 at ss | | **802** / **746** | | osc bench, extracted |
| search_band0 | band 0 at fine 3 and vmid (MHz) | <= 364 at ff | | | 304 / 294 | osc bench, extracted |
| ring_range_high | ring core alone, band 7, seven legs (MHz) | >= 800 | 1145 / 1035 | 889 / 836 | 1450 / 1260 | ring bench (ring_core configuration), extracted |
| ldo_rejection_100k | rail rejection at 100 kHz, 8 mA (dB) | >= 46 | 68.7 | 63.4 | 68.8 | ldo bench, schematic |
| ldo_rejection_1m | rail rejection at 1 MHz, 8 mA (dB) | >= 40 | 61.1 | 59.5 | 60.1 | ldo bench, schematic |
| ldo_rejection_10m_budget, ldo_rejection_10m | rail rejection at 10 MHz, 8 mA (dB) | >= 26 (stretch 30) | 40.8 | 39.5 | 40.1 | ldo bench, schematic |
| ldo_off_rail | rail with en = 0 under the ring, 1.71 / 1.89 V, worst of -40 and 125 C (mV) | <= 100 | 3.08 / 3.62 | 0.94 / 0.88 | 21.9 / 28.6 | ldo_off bench, schematic regulator, extracted ring on the rail |
| static_window | static phase error of pfd, pump and filter over the window (ps) | <= 40 | 15.7 | 27.7 | 8.6 | cp_pfd bench, schematic |
| lock_typical, lock_corners | largest phase error over the last 20 cycles, N = 32, 1 ns step (ps) | <= 100 | 9.33 | 11.0 | 4.55 | loop bench, settling run, schematic with a behavioural ring |
| static_phase_error | mean phase error over the last 20 cycles (ps) | printed | +7.6 | +8.6 | +2.1 | loop bench, settling run, schematic with a behavioural ring |
| model_agreement | transistors against the model on a 400 ps phase step (%) | <= 20 | 17.5 | 11.5 | 13.3 | loop bench, transistor run, extracted |
| reference_spur | reference spur at 800 MHz (dBc) | <= -32 | -47.5 | -52.7 | -46.8 | loop bench, transistor run, extracted |
| power | IP power at 800 MHz, regulator included (mW) | <= 30 at tt | 18.2 | (15.0) | (22.7) | loop bench, transistor run, extracted |
| loop_transistor_count, _sign | count errors, wrong sign of the correction | 0 | 0, 0 | 0, 0 | 0, 0 | loop bench, transistor run, extracted |
| loop_transistor_start | first phase error of the transistor run against the 400 ps step (% of the step) | <= 10 | 0.09 | 0.40 | 0.28 | loop bench, transistor run, extracted |
| loop_transistor_wander | the held ring's TIE spread over its last 33 edges before the opening (% of the step) | <= 10 | 0.25 | 0.12 | 0.58 | loop bench, transistor run, extracted |
| loop_start_drift | vctrl drift before the settling run's first edge (mV) | <= 20 | 1.7 | 0.8 | 3.3 | loop bench, settling run, schematic with a behavioural ring |
| bandwidth_low, bandwidth_high | loop bandwidth over N, window and temperature (MHz) | 0.6 to 2.5 | 0.85-1.92 | **0.158**-1.74 | 0.72-2.11 | model (sampled loop) |
| peaking | closed-loop peaking (dB) | <= 2 | 1.23 | **3.45** | 1.45 | model (sampled loop) |
| supply_tones | error from 10 mV tones at 0.1, 1, 10 MHz, regulated (ps p-p) | <= 100 | 19.9 | 39.4 | 11.0 | model, time-domain run measured by measure/tie.py |
| supply_tones_bypass | the same in bypass (ps p-p) | printed | 4402 | 5862 | 2872 | model, time-domain run with the ring's bypass supply gain (model bench runs of 2026-12-24 on commit 4c8a821 with the bypass fix of bench/model.py) |
| random_jitter | random jitter, 10 kHz to 12.5 MHz, an estimate (ps rms) | <= 15 | 5.1 | 6.5 | 4.3 | model |
| ramp_lock | losses of lock in a -40 to 125 C ramp of 2 ms, each ratio | 0 | 0 | 0 | 0 | model |
| ramp_period | period error from first lock in that ramp (%) | <= 3 | 0.88 | 1.09 | 0.22 | model |
| relock | relock 400 to 800 MHz, search included (us) | <= 12 | 8.00 | 8.96 | 7.72 | model |
| model_logic_cases | failed checks of lock at N = 16, 24, 32, relock and bypass both ways on the corner's fit | 0 | 0 | 0 | 0 | model bench, logic in Icarus |
| logic_bench, logic_cases, logic_reset | failures, cases, unknown outputs in reset | 0, >= 8, 0 | 0, 16, 0 | | | logic bench (Icarus, model) |
| flow_drc | routing violations of the logic (pll_ctrl and fbdiv) | 0 | 0 | | | flow bench, stock OpenROAD flow, sky130hd |
| flow_setup_slow, flow_hold_slow | worst setup and hold slack at the slow view, 5 % derate (ns) | >= 0 | +0.141, +0.431 | | | flow bench, routed layout with its extraction |
| flow_setup_fast, flow_hold_fast | worst setup and hold slack at the fast view, 5 % derate (ns) | >= 0 | +1.433, +0.136 | | | flow bench, routed layout with its extraction |

The drawn ring core measures 30204 um2; drc and lvs pass, and the layout fault layout_mim_group
is caught by lvs. The four planted faults (tests/faults/) are each caught in the same run: the logic's
lw_blank by the logic bench, the filter's lpf_c1_units by bench/lpf_budget.py, the regulator's
ldo_cx_mirror_side by the 10 MHz rejection row, and the layout's layout_mim_group by lvs.

## Set-up and the two commands

The project needs, on the machine: ngspice 45, xschem, yosys (with read_slang), Magic, Icarus Verilog, OpenROAD-flow-scripts at
$FLOW_HOME (with openroad and klayout), GNU make, Python 3
with the packages of requirements.txt, the sky130A kit under $PDK_ROOT, and **signoff**, the
project's sign-off tool (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

1. The main job, the closed loop on transistors at the typical corner, which prints a line as
   each of its ngspice runs ends, then its figures (band, fine code and control voltage found for
   800 MHz, lock error, static phase error, reference spur, power, and each step's wall time):

       python3 -m pip install -r requirements.txt && make loop

   It also runs the model on the transistor run's phase step and prints step_mismatch_pct, and
   on the settling run's as settle_step_mismatch_pct.

2. The tests: pytest (measurement code, the counter's netlist, the loop bench's own measures), then
   the whole sign-off run of each configuration (signoff/ring_core.toml, then
   signoff/chargetileclock.toml, at tt, ss and ff), then the list of open items:

       python3 -m pip install -r requirements.txt && make test

`make flow` runs the logic's flow alone. `make plots` redraws the datasheet's four plots (doc/tuning_tt.png, doc/lock_tt.png,
doc/noise_tt.png, doc/ring_core_layout.png) from fresh runs at tt, outside CI.
CI (.ci/run) installs what is missing and runs `make test`.

## Repository

| folder | what |
|---|---|
| cells/ | xschem leaves: pfd, cp, lpf, ring_core, ldo, d2s, div2, retime, vwin |
| layout/ | ring_core.tcl, the ring core's Magic script on the kit's device generators (`make layout`) |
| spice/ | the hand-written level above them (chargetileclock.spice) and the clock spine |
| rtl/ | pll_ctrl and its parts, one module a file; fbdiv.sv; their yosys scripts |
| model/ | the real-number model (SystemVerilog blocks), its fit and the loop budget (Python); the logic bench's parameter files are test inputs in tests/cases/logic/ |
| flow/ | the logic (rtl/pll_logic.sv: pll_ctrl and fbdiv) through the kit's stock OpenROAD flow, its SDC and its timing at the slow and fast views |
| bench/ | plain ngspice decks (osc, ldo, cp_pfd, ring, block benches), the loop, model and logic benches (their scripts, decks and SystemVerilog tops), bench/dev/ development configurations |
| measure/ | measurement code: wrdata reader, edges, phase error, TIE, reference spur, power |
| signoff/ | chargetileclock.toml (the PLL's configuration), ring_core.toml (the ring core's own), the locked limits, pending |
| tests/ | pytest; cases/ (inputs written here); faults/ (deliberate test bugs) |
| doc/ | datasheet (datasheet.md) and its plots, block notes (doc/notes/), design rules, failures, review table (design_review.rst), run times |
