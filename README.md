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

This release holds every analog block as a transistor schematic, the whole loop locking on
transistors at the typical corner, the logic with its self-checking bench around a real-number
model, and the model bench that fits that model at each corner and runs the loop budget. Nothing is
drawn yet, and the logic's flow is not built; signoff/pending lists every unmet row and every part
not built, each with its reason.

## Block diagram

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

## Results

Every figure below is from transistors (schematic netlists with the architecture's wire-load
estimates; nothing is drawn yet) or from the real-number model fitted to them at the corner, as the
row says. All come from one whole run, `signoff run signoff/chargetileclock.toml` on this release
(2026-12-22, 8 cores, about 30 minutes); the ring core's row from `signoff run
signoff/ring_core.toml` the same day. Where a row is read at both temperature ends the cell gives
-40 C / 125 C. A figure in **bold** misses its limit; "none" means the bench printed no figure
there, and signoff/pending gives each miss its reason. Corners: tt 1.8 V 27 C; ss 1.71 V 125 C;
ff 1.89 V -40 C.

| row | figure (run) | limit | tt | ss | ff |
|---|---|---|---|---|---|
| range_low | osc.fmin_mhz (schematic) | <= 400 MHz | 196 / 197 | 147 / 133 | 272 / 295 |
| range_high | osc.fmax_mhz (schematic) | >= 800 MHz | 1391 / 1300 | 1063 / 1056 | 1773 / 1596 |
| band_overlap | osc.band_overlap_pct (schematic) | >= 15 % | 25.1 / 24.4 | 23.6 / 28.1 | 23.7 / 20.6 |
| fine_step_min | osc.fine_step_min_pct (schematic) | >= 0.5 % | **0.487** / 0.618 | 0.700 / 0.766 | 0.507 / **0.482** |
| fine_step_max | osc.fine_step_max_pct (schematic) | <= 2 % | 1.17 / 1.27 | 1.54 / 1.92 | 0.87 / 0.89 |
| fine_step_min_mismatch | 10 samples at tt (schematic) | >= 0.5 % | 0.564-0.642 | | |
| fine_step_max_mismatch | 10 samples at tt (schematic) | <= 2 % | 1.20-1.23 | | |
| bypass_range_low (printed) | osc.bypass_fmin_mhz (schematic) | | 252 / 255 | 185 / 171 | 362 / 384 |
| bypass_range_high (printed) | osc.bypass_fmax_mhz (schematic) | | 1957 / 1708 | 1461 / 1369 | 2482 / 2105 |
| search_band7 (project) | osc.search_b7_mhz at ss (schematic) | >= 880 MHz | | 912 / 909 | |
| search_band0 (project) | osc.search_b0_mhz at ff (schematic) | <= 364 MHz | | | 317 / 359 |
| ring_range_high (ring_core.toml) | ring.fmax_mhz, ring core alone (schematic) | >= 800 MHz | 1408 / 1311 | 1108 / 1067 | 1776 / 1606 |
| ldo_rejection_100k (project) | ldo.psrr_100k_db (schematic) | >= 46 dB | 50.6 | 50.4 | 50.2 |
| ldo_rejection_1m (project) | ldo.psrr_1m_db (schematic) | >= 40 dB | 48.7 | 44.7 | 51.7 |
| ldo_rejection_10m_budget (project) | ldo.psrr_10m_db (schematic) | >= 26 dB | 31.7 | 26.3 | 37.5 |
| ldo_rejection_10m (stretch) | ldo.psrr_10m_db (schematic) | >= 30 dB | 31.7 | **26.3** | 37.5 |
| static_window (project) | cp_pfd.static_max_ps (schematic) | <= 40 ps | 15.4 | 28.3 | 8.2 |
| lock_typical, lock_corners | loop.lock_error_ps (settling run) | <= 100 ps | 3.51 | 3.23 | 1.12 |
| model_agreement | loop.step_mismatch_pct (settling run against the model) | <= 20 % | 6.55 | 8.93 | 4.66 |
| reference_spur | loop.ref_spur_dbc (settling run) | <= -32 dBc | -73.3 | -75.3 | -73.1 |
| static_phase_error (printed) | loop.static_phase_error_ps (settling run) | | +2.8 | +2.2 | +0.4 |
| loop_transistor_count, _sign (project) | loop.tr_count_errors, tr_wrong_sign (transistor run) | 0 | 0, 0 | 0, 0 | 0, 0 |
| loop_start_drift (project) | loop.settle_start_drift_mv (settling run) | <= 20 mV | 1.8 | 0.7 | 3.4 |
| power | loop.power_mw (transistor run) | <= 30 mW | 16.0 | (12.9) | (19.9) |
| bandwidth_low | model.bw_min_mhz (model) | >= 0.6 MHz | 1.25 | 1.25 | 0.92 |
| bandwidth_high | model.bw_max_mhz (model) | <= 2.5 MHz | 2.36 | 1.61 | 1.43 |
| peaking | model.peaking_db (model) | <= 2 dB | 0.93 | 0.78 | 1.42 |
| supply_tones | model.tone_pp_ps (model) | <= 100 ps | 35.6 | 72.3 | 29.3 |
| supply_tones_bypass (printed) | model.tone_bypass_pp_ps (model) | | 3004 | 5868 | 3910 |
| random_jitter | model.rj_rms_ps (model, estimate) | <= 15 ps | 5.8 | 6.8 | 4.8 |
| ramp_lock | model.ramp_unlocks (model) | 0 | 0 | 0 | 0 |
| ramp_period | model.ramp_period_err_pct (model) | <= 3 % | 0.51 | 0.53 | 0.48 |
| relock | model.relock_us (model) | <= 12 us | 8.60 | 6.96 | 8.52 |
| logic_bench, logic_cases, logic_reset | logic.failures, cases, reset_unknowns (Icarus, model) | 0, >= 8, 0 | 0, 13, 0 | | |
| flow rows | | | not built yet | | |

The loop bench finds band 3, fine 7 and vctrl 0.768 V for 800 MHz at tt (Kvco 1270 MHz/V,
ring 6.2 mA), and Kvco 753 / 1268 MHz/V with 5.1 / 7.6 mA at ss / ff (signoff/pending, ring_kvco
and ring_current: over the architecture's 350-700 MHz/V and 6 mA; the filter's R of 19.6 kOhm
holds the bandwidth row). Its lock figures come from the settling run (ring and dividers
behavioural, fitted to the corner's characterisation; regulator, pfd, pump, filter and vwin on
transistors; 5 us at N = 32 with the reference 1 ns late), step_mismatch_pct compares that run
with the model (model/step.py) on the same reference edges, and count, sign and power come from ten
reference cycles of the whole level on transistors started in lock. The model's parameter files
(model/corner_*.svh) are those that the model bench fitted at each corner (`make model-params`).
The logic bench runs thirteen cases; drift_step, drift_limit and cal_fail use a slow, drifting ring
(tests/cases/logic/corner_ss_drift.svh, the first cut's slow corner), because the present ring
drifts too little to leave its window and reaches 800 MHz at -40 C. The crossings of the corners
(slow and cold, fast and hot at 1.71 V, passives against transistors) were run once outside CI for
the blocks other than the ring: doc/notes/crossings.md.

## Set-up and the two commands

The project needs, on the machine: ngspice 45, xschem, yosys (with read_slang), GNU make, Python 3
with the packages of requirements.txt, the sky130A kit under $PDK_ROOT, and **signoff**, the
project's sign-off tool (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

1. The main job, the closed loop on transistors at the typical corner, which prints its figures
   (band, fine code and control voltage found for 800 MHz, lock error, static phase error,
   reference spur, power, and each step's wall time):

       python3 -m pip install -r requirements.txt && make loop

   It also runs the model on the settling run's phase step and prints step_mismatch_pct.

2. The tests: pytest (measurement code, the counter's netlist, the loop bench's own measures), then
   the whole sign-off run of each configuration (signoff/ring_core.toml, then
   signoff/chargetileclock.toml, at tt, ss and ff), then the list of open items:

       python3 -m pip install -r requirements.txt && make test

`make plots` redraws doc/tuning_tt.png, doc/lock_tt.png and doc/noise_tt.png from fresh runs (not part of CI).
CI (.ci/run) installs what is missing and runs `make test`.

## Plots

- doc/tuning_tt.png: tuning curves at tt, fine 3, over the window (schematic; bench tuning of
  bench/dev/plots.toml, the whole level with the pump off, 2026-12-23).
- doc/lock_tt.png: the settling run's phase step at tt beside the model's on the same reference
  edges (bench loop at tt in the whole sign-off run of 2026-12-22; regulator, pfd, pump, filter on
  transistors, schematic; ring behavioural).
- doc/noise_tt.png: phase noise by source at tt (model, estimate; bench model at tt in the whole
  sign-off run of 2026-12-22). `make plots` redraws all three.

## Repository

| folder | what |
|---|---|
| cells/ | xschem leaves: pfd, cp, lpf, ring_core, ldo, d2s, div2, retime, vwin |
| spice/ | the hand-written level above them (chargetileclock.spice) and the clock spine |
| rtl/ | pll_ctrl and its parts, one module a file; fbdiv.sv; their yosys scripts |
| model/ | the real-number model (SystemVerilog blocks, per-corner parameter files), its fit and the loop budget (Python) |
| bench/ | plain ngspice decks (osc, ldo, cp_pfd, ring, block benches), the loop, model and logic benches (their scripts, decks and SystemVerilog tops), bench/dev/ development configurations |
| measure/ | measurement code: wrdata reader, edges, phase error, TIE, reference spur, power |
| signoff/ | chargetileclock.toml (the PLL's configuration), ring_core.toml (the ring core's own), the locked limits, pending |
| tests/ | pytest; cases/ (inputs written here); faults/ (deliberate test bugs) |
| doc/ | block notes (doc/notes/), design rules, failures, review table (design_review.rst), run times, plots |
