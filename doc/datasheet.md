# chargetileclock: datasheet

## 1. The IP

chargetileclock is a per-tile clock PLL for a many-core accelerator on SKY130 (sky130A). From a
25 MHz reference it delivers 400, 600 or 800 MHz (N = 16, 24 or 32) at the end of the tile's
clock spine, as the tile's voltage-frequency controller selects. The ring oscillator and its charge
pump run from a quiet 1.45 V rail that an on-tile regulator makes from the tile supply, referenced
to the chip's bandgap pin. In bypass the regulator's op-amp is off and a PMOS ties that rail to the
tile supply, which is the fallback when the regulator can't be used. A synthesised controller,
pll_ctrl, runs on the reference clock: it soft-starts the regulator, searches the ring's band,
closes the loop on a reference edge, detects lock and its loss, tracks drift with the fine legs,
watches the reference and sequences bypass. The tile programs it through a small register bus.

The operating conditions and the clocks are listed in the table below.

| item | value |
|---|---|
| supply vdd | 1.8 V +-5 % (1.71 to 1.89 V) |
| junction temperature | -40 to 125 C |
| regulated rail vreg | 1.45 V from the bandgap pin (vbg, 1.2 V through 5 kOhm), vdd in bypass |
| reference ref | 25 MHz, 1.8 V CMOS |
| output clk_out | 400, 600, 800 MHz (ratio code 0, 1, 2), 1.8 V CMOS at the spine end |
| spine load | 100 Ohm and 1 pF in three RC sections, ending in a kit clkbuf_16 |
| controller clocks | ref (25 MHz) and div8, the ring divided by 8 (asynchronous to ref) |
| sign-off corners | tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C (the oscillator rows at -40 and 125 C at each) |

## 2. Block diagram

The loop is a tri-state PFD, a current-steering charge pump, a passive second-order filter and a
three-stage differential ring. Its feedback path is three TSPC divide-by-2 stages and a counter of
2, 3 or 4, whose output is re-timed by the first divider.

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

The blocks, how each is built and its supply are listed in the table below.

| block | function | built as | supply |
|---|---|---|---|
| ldo | two-stage op-amp regulator, native follower pass device, soft-start taps, bypass PMOS | xschem schematic | vdd |
| pfd | tri-state phase-frequency detector with reset delay and lock window (lw) | xschem schematic | vdd |
| cp | current-steering pump, Icp = 0.4 uA x N x trim from vbg across res_high_po, cascode mirrors, preset switches to vmid | xschem schematic | vreg |
| lpf | R 43.7 kOhm, C1 39 pF, C2 2 pF (tt) in res_high_po and cap_mim_m3_1 | xschem schematic | |
| ring_core | three tail-less differential stages, 3-bit band of switched MIMs, seven fine legs, control through a V-to-I and mirror | Magic layout (layout/ring_core.tcl), extracted | vreg |
| d2s | differential to 1.8 V single-ended buffer, drives the spine and the dividers | xschem schematic | vreg, vdd |
| div2 | TSPC divide by 2, three in series | xschem schematic | vdd |
| fbdiv | counter of 2, 3 or 4 on div8 | SystemVerilog, kit cells by yosys | vdd |
| retime | flop re-timing fb on the first divider's output | xschem schematic | vdd |
| vwin | window comparators on vctrl (0.50 and 0.95 V, 20 mV hysteresis) and vmid (0.725 V) | xschem schematic | vreg, vdd |
| pll_ctrl | registers, sequencer, band search, lock detector, drift tracking, watchdog | SystemVerilog (rtl/), synthesis checked on the kit's cells | vdd |

## 3. Pins and registers

### 3.1 Pins

The IP's pins are listed in the table below. Levels are 1.8 V CMOS unless the row says otherwise.

| pin | direction | domain | description |
|---|---|---|---|
| vdd, vss | supply | | tile supply and ground |
| vbg | in | analog | bandgap reference, 1.2 V, driven through 5 kOhm (it draws no DC current) |
| ref | in | | 25 MHz reference (pll_ctrl's ref_clk) |
| rst_n | in | asynchronous | reset, low active; released synchronously in each clock domain. Hold rst_n low until vdd and vbg have been at their levels for at least 0.61 ms (five times RF1 x CF1, 121 us at ss, -40 C: doc/notes/ldo.md, section 1). The regulator's reference filter (RF1, CF1) sets the rail, and the band search runs 11.08 us after the release. |
| wr | in | ref | register write strobe |
| addr[1:0] | in | ref | register address |
| wdata[7:0] | in | ref | write data |
| rdata[7:0] | out | | read data of addr (combinational) |
| clk_out | out | | output clock at the spine end |
| lock, cal_fail, track_limit, ref_lost | out | ref, div8 | status flags, also in register 1 (the watchdog in the div8 domain drops lock and sets ref_lost) |
| vctrl, vreg | out | analog | control voltage and regulated rail, for observation only |

The analog level (spice/chargetileclock.spice) and pll_ctrl are joined by the nets in the table
below. pll_ctrl sets every code in its ref_clk domain.

| net | from | to | description |
|---|---|---|---|
| band[2:0] | pll_ctrl | ring_core | coarse band, binary (band 0 slowest) |
| fine[7:1] | pll_ctrl | ring_core | fine legs, thermometer code |
| ratio[1:0] | pll_ctrl | fbdiv | 0, 1, 2 for N = 16, 24, 32 |
| n24, n32 | pll_ctrl | cp | pump current for N = 24 or 32 (both low: N = 16) |
| trim0, trim1 | pll_ctrl | cp | pump trim from register 0 |
| pump_en, preset | pll_ctrl | cp | pump on, filter tied to vmid |
| ldo_en, vwin_en | pll_ctrl | ldo, vwin | regulator and comparator enable, always equal (one net, en, on the analog level) |
| ss1, ss0 | pll_ctrl | ldo | soft-start tap, 3 = full rail |
| byp | pll_ctrl | ldo | bypass |
| pfd_hold | pll_ctrl | pfd | PFD held clear until the loop closes (reset gate forced; first edges after the release fire) |
| div8 | div2 | pll_ctrl, fbdiv | ring / 8 |
| vhi, vlo | vwin | pll_ctrl | vctrl above or below its window |
| lw | pfd | pll_ctrl | UP or DN still high 2 ns after an edge (phase part of lock) |

### 3.2 Registers

The register block is written on ref_clk with wr, a 2-bit address and 8-bit data. Its fields
are listed in the table below.

| address | bits | access | reset | description |
|---|---|---|---|---|
| 0 | [0] enable | read, write | 1 | 0 turns the regulator off and opens the loop, 1 starts the soft start |
| 0 | [1] bypass | read, write | 0 | 1 runs the ring and pump from vdd through the bypass PMOS |
| 0 | [3:2] ratio | read, write | 2 | 0, 1, 2 for N = 16, 24, 32 (a write with ratio 3 is refused whole) |
| 0 | [5:4] trim | read, write | 0 | pump current x1 (0), x0.75 (1), x1.25 (2), x1 (3), applied at once |
| 0 | [7:6] | read | 0 | |
| 1 | [0] lock | read | 0 | locked |
| 1 | [1] cal_fail | read | 0 | no lock after the search and one retry |
| 1 | [2] track_limit | read | 0 | drift asked for a leg beyond 0 or 7 |
| 1 | [3] ref_lost | read | 0 | the reference stopped, held until the next lock |
| 1 | [6:4] band | read | 4 | band in use |
| 1 | [7] | read | 0 | |
| 2 | [2:0] fine | read | 3 | fine legs on |
| 3 | | read | 0 | |

A write during reset release, soft start or a bypass change waits in one pending slot (a later
write replaces it) and takes effect when that ends. A ratio change starts a search, a bypass
change runs the bypass sequence, and any write leaves CAL_FAIL with a search.

## 4. Modes and sequencer timing

The sequencer runs on ref_clk (40 ns a cycle). Its states and times are listed in the table
below, in the order of a start from reset.

| state | what is set | time | leaves for |
|---|---|---|---|
| OFF | regulator off, pump off, preset on, PFD held | until enable | SS (BYPW in bypass) |
| SS (soft start) | regulator on, taps 0, 1, 2, 3 (0.75, 0.99, 1.22, 1.45 V at tt) | 4 x 63 cycles, 10.08 us | SETTLE |
| SETTLE | pump off, preset on, PFD held, band 4, fine 3 | 25 cycles, 1 us | SEARCH |
| SEARCH | successive approximation on band[2:0], then the nearer neighbour, in four windows of 8 cycles to settle and 16 counting div8 against 2N | 4.28 us (5.28 us from SETTLE to the close) | LOCKWAIT |
| LOCKWAIT (close) | preset off, pump on and PFD released on one reference edge, windows back to back | at most 8 windows (6.08 us) | LOCKED, or else SETTLE once more and then CAL_FAIL |
| LOCKED | lock 1, drift tracking | until loss | LOCKWAIT |
| CAL_FAIL | cal_fail 1, pump off, preset on | until a write or reset | SETTLE |
| BYPSW, BYPW (bypass change) | pump off and preset on, then byp (entering bypass waits 1 us, leaving runs the soft start) | 1 cycle, then 1 us or 10.08 us | SETTLE |

Lock is declared when the count is within 1 of 2N in two windows running and lw has been low for
16 reference cycles. Loss is a count off by more than 2 in two windows running, or lw high for 8
cycles running. Drift tracking adds a leg when vhi is set and removes one when vlo is set, at most
one step every 64 reference cycles (2.56 us); lw does not count towards loss for 64 cycles after a
step. An end band that misses 2N is kept and the loop closed, because the window can still reach
the target (as in bypass at 400 MHz on fast parts). The watchdog in the div8 domain drops pump_en
and lock and sets ref_lost when no reference edge arrives for 1.5 reference periods while the loop
is closed (31 div8 periods while it is open); the reference's return starts a search.

The times from a start in the table below are those of the logic bench, run on 2026-12-23: pll_ctrl
in Icarus on the real-number model with the parameter files committed in model/. Those files were
fitted by the model bench on 2026-12-22 to the third-round schematic ring and the filter of that
day (19.6 kOhm, 62 pF), not to the extracted core and the present filter. Section 5's relock row
is the model bench's own run at each corner, fitted in that run.

| event | tt | ss |
|---|---|---|
| reset to lock, N = 16 / 24 / 32 | 17.6 / 17.1 / 18.6 us | 17.9 us (N = 32) |
| relock 400 to 800 MHz, search included (logic bench) | 8.44 us | |
| reference stopped to ref_lost, loop closed / open | 108 ns / 312 ns | |

## 5. Electrical results

Every figure in the table below comes from one whole run, the clean-clone CI run (`.ci/run`) of
2026-12-24, 03:03 UTC, on commit 4c8a821, at the corners of section 1, except supply_tones_bypass,
whose bench changed after it (named in its row). The source column says
from which netlist the figure comes: "extracted" is the ring core as Magic extracts it
(capacitance only, equal parallel fingers merged) with the other blocks on their schematics;
"schematic" is every block on its schematic with estimated wire loads; "model" is the real-number
model or the Python loop budget, fitted in the same run to that corner's block simulations. The osc
bench reads its frequencies at d2s's output, where the spine starts, and the duty cycle at the
spine end, where clk_out is defined. Where a row is read at both temperature ends the cell gives
-40 C / 125 C. A figure in **bold** misses its limit; section 7 gives the reasons. Figures in
parentheses are printed at a corner where the row is not judged.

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

In bypass at ss, -40 C the spine end fails to toggle in band 7 with seven legs, so clk_out's bypass
range there is below bypass_range_high.

The settling run simulates the regulator, pfd, pump, filter and vwin on their schematics, with the
ring and dividers as a phase integrator fitted to that corner's characterisation of the extracted
core, for 5 us at N = 32 with the reference 1 ns late. The transistor run is the whole level on
transistors (the extracted ring core, the other blocks on their schematics) for ten reference
cycles, started in lock: vctrl and C1 are held by a bench switch of kit devices while the ring and
the rail run for 164 ns, and the PFD then sees a 400 ps phase step. Random jitter and phase noise
are estimates built from the ring's impulse sensitivity and the .noise of the pump, filter and
regulator, because ngspice has no periodic noise analysis and its devices are silent in transient.
The regulator figures are taken at an 8 mA load. The ring draws 7.4, 6.3 and 9.1 mA at 800 MHz at
tt, ss and ff (loop bench, control sweep, extracted), and at ff, -40 C and 9.5 mA the ldo bench gave
60.2 dB of rejection at 1 MHz and 40.1 dB at 10 MHz (development run of 2026-12-23, schematic).

The drawn ring core measures 30204 um2 with 2441 fF of extracted wiring (ring_core configuration,
the release run on the same commit). DRC (Magic's full rules and the kit's KLayout deck) and LVS
(254 devices, 19 ports) pass in the CI run and in the release run.

## 6. Plots

The four plots below are committed PNGs, drawn by doc/plots.py, doc/plot_noise.py and
doc/layout_png.py. `make plots` redraws them all; the plots here were made on 2026-12-24 by the
same commands.

![Tuning curves](tuning_tt.png)

Figure 1. Tuning curves at tt, 27 C, fine 3, over the control window (0.50 to 0.95 V, shaded):
the ring's frequency at d2s's ck for bands 0 to 7. Extracted ring core with the regulator, d2s,
spine and dividers on their schematics, the pump off; each point read over 36 ns after the
control has settled for 32 ns. Run: `signoff sim bench/dev/plots.toml tuning --corner tt`,
2026-12-24, on the circuits of commit cff4061 (stage 2's fine capacitors at 2.0 x 3.0 um).

![Lock transient](lock_tt.png)

Figure 2. The settling run's response to a 1 ns phase step at tt, N = 32, beside the model's on the
same reference edges: vctrl (top) and the phase error at the PFD (bottom). Regulator, pfd, pump,
filter and vwin on their schematics; ring and dividers behavioural, fitted to the extracted core.
Run: `signoff sim signoff/chargetileclock.toml loop --corner tt`, 2026-12-24, on the circuits of
commit cff4061, beside the model bench. This run gives lock_error_ps 9.33, static_phase_error_ps
7.56, step_mismatch_pct 17.50, ref_spur_dbc -47.52 and power_mw 18.17; the lock point is band 5
with no leg (doc/notes/loop.md, section 5).

![Phase noise by source](noise_tt.png)

Figure 3. Phase noise at 800 MHz by source at tt, 27 C, an estimate from the model: the ring's
impulse sensitivity with its device noise, and the .noise of the regulator, filter resistor and
pump, each through the loop's transfer; the integration band is shaded. Extracted ring core, other
blocks on their schematics. Run: `signoff sim signoff/chargetileclock.toml model --corner tt`,
2026-12-24, on the circuits of commit cff4061. It gives rj_rms_ps 5.15.

![Ring core layout](ring_core_layout.png)

Figure 4. The drawn ring core (layout/ring_core.tcl, `make layout`), drawn with KLayout and the
kit's layer properties. The three stages stand side by side in the order 2, 1, 3, each as two
mirrored halves about a shared vreg track with the band MIMs at the outer edges. Stage 2's fine
legs and the fine-code inverters close the left end; the band inverters and the control's V-to-I,
mirror and hold MIM close the right end. GDS built by `make layout` on 2026-12-24 from the
layout sources of commit cff4061, with stage 2's fine capacitors at 2.0 x 3.0 um.

## 7. What is not met

The rows and parts below are open. Each stands in signoff/pending with its reason and its run,
and CI prints that list. Figures are from the run of section 5.

Rows of the specification that miss their limit, each after analysis and recorded attempts:

- Band overlap (band_overlap) is at most 9.8 % against 15 %, and negative at 125 C (-38.7 to
  -51.7 %). The ring's control current compresses Kvco, so band 0's span no longer reaches band 1.
  Trials that met it at ss lost the band-0 search point or the smallest fine step at ff.
- Band 7's search point at ss (search_band7) is 802 / 746 MHz against 880 MHz. The drawn core runs
  at 0.79-0.82 of the schematic in band 7, and band 7 of the ring alone saturates near 1.05 GHz at
  ss whatever the sizes. Four design rounds are recorded; a change of topology is open.
- Bandwidth and peaking at ss (bandwidth_low, peaking) are 0.158 MHz and 3.45 dB at N = 16, -40 C
  and the window's top (0.95 V), where the ring's control saturates when slow and cold. More pump
  current or another filter cannot reach that case without breaking the others; a window top of
  0.865 V meets both rows but halves the drift tracking's reserve at ss and leaves range_high 0.35 %
  over its limit, so it is not adopted (doc/notes/loop_budget.md).
- ring_range_high in the ring core's own configuration is met on the extracted core (836 MHz at ss,
  125 C), but its load, d2s, is not drawn, so the row stays listed as judged with d2s on its
  schematic.

Rows of the specification not built yet:

- The handover between regulated and bypass while locked (handover_lock, handover_period,
  handover_pulse): a bypass write while locked runs the bypass sequence of section 4, which opens
  the loop and searches again, and no bench runs a handover.

Found in the analysis of the window's top:

- On the measured ss curves a band search at -40 C for N = 32 leaves 6.7 % of up range before the
  last fine leg, against the band's -8.8 % drift to 125 C; the ramp row passes on the model, whose
  ring is linear in vctrl.
- The osc bench reads range_high, and the model bench its top case, at a fixed 0.95 V, while vwin
  trips at 0.933 V at ss: range_high at ss reads about 3 MHz high.

Targets of the architecture that are missed on development benches, and run costs:

- The PFD's reset overlap is 404 ps at ss, over 250-400 ps.
- The pump's static phase error at ss, -40 C is 60.1 ps, over 40 ps (cp_pfd bench, 2026-12-24,
  schematic). static_window's figure also moves with the simulation step (5.5 ps at 10 ps and
  15.6 ps at the bench's 20 ps, tt).
- The preset settles vctrl and C1 within 5 mV of vmid in 1.0-1.7 us with the present filter
  (cp_preset bench, five corners, 2026-12-24, schematic), longer than the search's 1 us wait.
- Kvco at the lock bands spans 166-615 MHz/V over the window, against 350-700 MHz/V; the ring draws
  7.4 mA at tt and 9.1 mA at ff at 800 MHz, over 6 mA; the control settles with a time constant of
  3.2-6.3 ns.
- The filter's R and C spread beyond the loop budget's allowance over the kit's corners.
- The osc, loop and model benches take longer than their run-time budgets, and a whole CI run took
  180.8, 194.7 and 184.4 CPU-minutes (three runs of 2026-12-24) against the 200 allowed, with runs of the same kind differing by up to 11 %.

The 800 MHz band's drift from -40 to 125 C is now within the architecture's 10 %: -9.14 / -8.20 /
-9.18 % at tt / ss / ff (model bench, the run of section 5).
