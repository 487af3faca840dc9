# chargetileclock

A per-tile clock PLL for a many-core accelerator on SKY130 (sky130A, 1.8 V +-5%, -40 to 125 C).
From a 25 MHz reference it makes 400, 600 or 800 MHz (N = 16, 24, 32), chosen by the tile's
voltage-frequency controller. What sets it apart is an on-tile step-down regulator that feeds the
ring oscillator and the charge pump from a quiet 1.45 V rail; a bypass mode, in which a PMOS ties
that rail to the tile supply, is the fallback. The loop is a tri-state PFD, a current-steering
charge pump programmed in proportion to N from the bandgap pin, a passive second-order filter, a
three-stage tail-less differential ring with a 3-bit band and a 7-leg fine bank, a differential to
single-ended buffer driving the tile's clock spine, three TSPC divide-by-2 stages and a synthesised
counter of 2, 3 or 4, whose output is re-timed by the first divider.

This release is the first closed loop: every analog block is a first-cut transistor schematic, and
the whole loop, regulator included, closes and locks on transistors at the typical corner within
its lock row (below). The logic (sequencer, band search, lock detection, drift tracking), the
real-number model, the ring core's layout and the logic's flow are not built yet; signoff/pending
lists them with every unmet row.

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
                          [pll_ctrl: regs, seq, search, lock, drift, watchdog] <-- bus (not built yet)
```

## Results

Every figure below is from transistors (schematic netlists with the architecture's wire-load
estimates; nothing is drawn yet). The osc and ldo figures at the corners are from the whole
sign-off run on a clean clone of 2026-12-21: ring, regulator and osc corner runs are unchanged
since. The mismatch rows are from development runs of the samples with the bench as it stands
(2026-12-22), whose samples run the fine points alone (all ten). The loop's figures at tt are from the
main job (`make loop`, 2026-12-22); the run at ff with the pfd as it stands
(`signoff sim signoff/chargetileclock.toml loop --corner ff`) had not finished when this was
written. Where a row is read at both temperature ends the cell gives -40 C / 125 C. A figure in
**bold** misses its limit; "none" means the bench printed no figure there. The ring core's row is
from `signoff run signoff/ring_core.toml` (2026-12-22). signoff/pending gives each miss its reason. Corners: tt 1.8 V 27 C; ss 1.71 V 125 C (rows at both temperature ends at
1.71 V); ff 1.89 V -40 C.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| range_low | osc.fmin_mhz | <= 400 MHz | 346 / 340 | **none / none** | **453 / 461** |
| range_high | osc.fmax_mhz | >= 800 MHz | 824 / 982 | **607 / 787** | 1077 / 1190 |
| band_overlap | osc.band_overlap_pct | >= 15 % | 89.4 / 88.1 | **none / none** | 85.9 / 87.9 |
| fine_step_min | osc.fine_step_min_pct | >= 0.5 % | **0.455** / 1.34 | **0.480** / 1.27 | **0.435** / 1.38 |
| fine_step_max | osc.fine_step_max_pct | <= 2 % | 1.02 / 1.85 | 0.91 / 1.72 | 1.07 / 1.92 |
| fine_step_min_mismatch | osc.fine_step_min_pct, 10 samples at tt | >= 0.5 % | 0.83-0.90 in seven, **none in 3** (samples 3, 5, 8) | | |
| fine_step_max_mismatch | osc.fine_step_max_pct, 10 samples at tt | <= 2 % | 1.28-1.33 in seven, **none in 3** | | |
| bypass_range_low (printed) | osc.bypass_fmin_mhz | | 540 / 492 | 412 / 361 | 704 / 662 |
| bypass_range_high (printed) | osc.bypass_fmax_mhz | | 1413 / 1406 | 1048 / 1107 | 1795 / 1727 |
| search_band7 (project) | osc.search_b7_mhz at ss | >= 880 MHz | (746 / 867) | **549 / 691** | (980 / 1061) |
| search_band0 (project) | osc.search_b0_mhz at ff | <= 364 MHz | (510 / 589) | (372 / 455) | **679 / 754** |
| ring_range_high (ring_core.toml) | ring.fmax_mhz, ring core alone | >= 800 MHz | 820 / 985 | **604 / 790** | 1070 / 1196 |
| ldo_rejection_10m (stretch) | ldo.psrr_10m_db | >= 30 dB | 31.8 | 26.1 | 37.8 |
| ldo_rejection_100k (project) | ldo.psrr_100k_db | >= 46 dB | 50.6 | 50.7 | 50.5 |
| ldo_rejection_1m (project) | ldo.psrr_1m_db | >= 40 dB | 48.9 | 44.9 | 51.9 |
| ldo_rejection_10m_budget (project) | ldo.psrr_10m_db | >= 26 dB | 31.8 | 26.1 | 37.8 |
| lock_typical | loop.lock_error_ps | <= 100 ps | 75.6 | | |
| lock_corners | loop.lock_error_ps | <= 100 ps | 75.6 | **none** | not finished |
| reference_spur | loop.ref_spur_dbc | <= -32 dBc | -49.5 | **none** | not finished |
| power | loop.power_mw | <= 30 mW | 9.90 | | |
| static_phase_error (printed) | loop.static_phase_error_ps | | +13.4 | none | not finished |
| model, logic and flow rows | | | not built yet | | |

Other figures of the same runs: the ring draws 2.06-2.66 mA from vreg near 800 MHz (osc, tt);
the regulator gives 1.452 / 1.421 / 1.483 V at tt / ss / ff with 13.2 / 17.2 / 10.5 nV/rtHz at
1 MHz and a bypass drop of 25 / 30 / 22 mV at 8 mA (ldo). The loop bench found band 7, fine 2 and
vctrl 0.741 V for 800 MHz at tt, with Kvco 494 MHz/V there. At ff the loop bench found band 2, fine 2, 0.753 V and 806 MHz/V. Block figures (pfd, cp, div2,
vwin, fbdiv) from their development benches are in doc/notes/.

The closed loop at tt locks within about 2.5 us of its 5 us run (doc/lock_tt.png) and then holds a
static phase error of +13.4 ps (feedback late), with the error of the final 20 cycles between
-76 and +67 ps. That spread is numerical (40 ps steps; design review R5), since nothing in the run
is noisy. The static error was +95 ps in the first cut. The pump's steering pairs broke before they
made, and the charge that the cascode drains took and gave back at each edge reached the filter
unevenly. The pfd's last drivers are now sized so that each pair makes before it breaks, and the
pump driven by the real pfd leaves +8 / +1 / +18 ps at tt / ss / ff (bench/dev/cp_locked.spice,
doc/notes/cp.md). The first 50 ns of the run still show the PFD's state at the operating point (DN
on until the first reference edge), which pulls vctrl to 0.58 V before the loop takes over (design
review R9).

### Sign-off status

`signoff run signoff/ring_core.toml` ends SIGNOFF OPEN here (its one row is listed in
signoff/pending). No whole run of signoff/chargetileclock.toml with this release's final files
finished here: on this machine one takes close to CI's two hours, and the attempts made are in
doc/failures.md and doc/run-times.md. Each row above was run with the final decks and netlists, or
is unchanged since the run named, and its pass or miss agrees with signoff/pending.

## Set-up and the two commands

The project needs, on the machine: ngspice 45, xschem, yosys (with read_slang), GNU make, Python 3
with the packages of requirements.txt, the sky130A kit under $PDK_ROOT, and **signoff**, the
project's sign-off tool (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

1. The main job, the closed loop on transistors at the typical corner, which prints its figures
   (band, fine code and control voltage found for 800 MHz, lock error, static phase error,
   reference spur, power, and each step's wall time):

       python3 -m pip install -r requirements.txt && make loop

   It ends with a non-zero status while the row model_agreement has no figure: step_mismatch_pct
   compares the loop with the real-number model, which is not built yet.

2. The tests: pytest (measurement code, the counter's netlist, the loop bench's own measures), then
   the whole sign-off run of each configuration (signoff/ring_core.toml, then
   signoff/chargetileclock.toml, at tt, ss and ff), then the list of open items:

       python3 -m pip install -r requirements.txt && make test

`make plots` redraws doc/tuning_tt.png and doc/lock_tt.png from fresh runs (not part of CI).
CI (.ci/run) installs what is missing and runs `make test`.

## Plots

- doc/tuning_tt.png: frequency against vctrl in every band at fine 3, tt, 27 C (schematic; bench
  `tuning` of bench/dev/plots.toml, which runs bench/loop_vctrl.spice in the whole level).
- doc/lock_tt.png: vctrl and the phase error at the PFD through the closed-loop run at tt
  (schematic; bench `loop`).

## Repository

| folder | what |
|---|---|
| cells/ | xschem leaves: pfd, cp, lpf, ring_core, ldo, d2s, div2, retime, vwin |
| spice/ | the hand-written level above them (chargetileclock.spice) and the clock spine |
| rtl/ | fbdiv.sv and its yosys script (kit cells, write_spice) |
| bench/ | plain ngspice decks (osc, ldo, block benches), the loop bench (loop.py and its decks), bench/dev/ development configurations |
| measure/ | measurement code: wrdata reader, edges, phase error, TIE, reference spur, power |
| signoff/ | chargetileclock.toml (the PLL's configuration), ring_core.toml (the ring core's own), the locked limits, pending |
| tests/ | pytest; cases/ (inputs written here) |
| doc/ | block notes (doc/notes/), design rules, failures, review table (design_review.rst), run times, plots |
