.. ---------------------------------------------------------------------------------------------
.. design_review.rst: review findings and the tests that cover them
.. ---------------------------------------------------------------------------------------------

=====================================
chargetileclock: design review table
=====================================

1. Scope
========

The plan was reviewed once before any circuit (findings D1-D12), the first closed loop was reviewed
from its netlists, benches and runs (R1-R9), a second reading of the plan added two cases of the
sequencer (S1, S2), and the loop at the corners was reviewed with the logic and the model (C1-C15). Each row gives the failing case in short, its severity, the fix or the reason
for none, and the test or run that covers it. State "exists" means that the test is in the tree and
runs in CI; its result is that of the sign-off run, and signoff/pending lists what is still unmet.
"Waits" names the part that is not built yet; those parts are listed in signoff/pending under keys
with no colon. Figures up to section 4 are from schematic netlists (transistors) unless a row says model; section 5
names the extracted ring core where its run used it.

2. Review of the plan
=====================

The following table holds the serious findings of the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 22 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D1
     - Ramp -40 to 125 C at N = 32 with Kvco 200-300 MHz/V: tracking reserve 3-10% against a 15% drift.
     - high
     - Kvco 350-700 MHz/V, window matched to the pump, fine legs of about 1.5%, drift <= 10%.
     - Model: ring drift and tracking reserve; rows ramp_lock and ramp_period.
     - exists and holds: the model's reserve assertion (model/reserve_rn.sv) with the fitted
       parameters gives tracking reserve 21.7 / 22.9 / 6.5% against drift 7.4 / 7.5 / 5.0% at
       tt / ss / ff (model); ramp_lock 0 and ramp_period 0.48-0.53% at every corner (whole
       sign-off run of 2026-12-22)
   * - D2
     - Band 7 at the search point runs at 683-758 MHz at ss and 125 C, so the search fails.
     - high
     - Search-point targets: band 7 >= 880 MHz at ss, band 0 <= 364 MHz at ff.
     - osc bench: search_b7_mhz, search_b0_mhz; rows search_band7 and search_band0 at -40 and 125 C.
     - met: band 7 at ss 912 / 909 MHz, band 0 at ff 317 / 359 MHz at -40 / 125 C (osc bench,
       schematic) (whole sign-off run of 2026-12-22)
   * - D3
     - Reference stops while locked: vctrl falls to 0 and the lock flag stays high.
     - high
     - Watchdog in the div8 domain drops pump_en and lock and sets ref_lost.
     - Logic bench case "loss of reference"; vctrl droop in the model.
     - exists: case ref_lost passes (ref_lost 102 ns after the last reference edge, loop closed)
   * - D4
     - A failed search re-runs forever; lock wait has no exit; a write mid soft start strands a tap.
     - high
     - CAL_FAIL held until a write or reset, lock-wait timeout, writes wait for soft start.
     - Logic cases "calibration fails" and "write during soft start"; div2 bench at ss in bypass.
     - exists: logic cases cal_fail and ss_write pass; div2 bench (development)
   * - D5
     - Bypass write: the first count window opens while the rail is still 0.26-0.44 V high.
     - high
     - Pump off, preset on, byp changes, soft start (leaving) or 1 us (entering), then search.
     - Logic case "bypass both ways" around the model's regulator.
     - exists: case bypass_both passes; the model's regulator settling (REG_TAU_NS 12-25 ns) is
       fitted by the model bench
   * - D6
     - ss, low Kvco: 79 ps of supply-tone error from the ring path alone.
     - high
     - Kvdd x regulator transfer <= 3, 6, 30 MHz/V at 0.1, 1, 10 MHz.
     - ldo bench at every corner; rows ldo_rejection_100k, ldo_rejection_1m, ldo_rejection_10m_budget.
     - exists; met at tt, ss and ff
   * - D7
     - 0.6-1.1 ns of vdd-sensitive delay in the feedback path adds 27-80 ps p-p.
     - high
     - fb re-timed by the first div2; each vdd block's delay sensitivity in the model.
     - retime in the transistor loop; the model's tone run.
     - retime exists; the model's tone run gives 35.6 / 72.3 / 29.3 ps at tt / ss / ff (row
       supply_tones, model) (whole sign-off run of 2026-12-22)
   * - D8
     - Random jitter integrated with a brick-wall bandwidth reads 17.3 ps against 15 at ss.
     - high
     - Ring <= -99 dBc/Hz at 1 MHz, real transfers, RC on vbg inside the ldo.
     - Python budget's noise-by-source plot and its known-answer test.
     - exists: rj_rms_ps 5.8 / 6.8 / 4.8 ps at tt / ss / ff (model, estimate); doc/noise_tt.png
       and its known-answer test (tests/test_model_budget.py) (whole sign-off run of
       2026-12-22)
   * - D9
     - N = 16: the lock flag rose with 11-16 ns of phase error; slips were never counted.
     - high
     - lw from the PFD must be quiet for 16 cycles; a slip is a loss.
     - pfd bench prints lw at 1 and 3 ns; model ramp and relock; logic case with a slip.
     - exists: lw blanked only after a fine step (S1); the model's ramp and relock rows met at
       every corner; the logic bench counts slips as losses (whole sign-off run of 2026-12-22)
   * - D10
     - div8 changes within 0.2 ns of the reference edge, so the count is read half-changed.
     - high
     - Count in the div8 domain in a synchronised window, frozen, read two cycles later.
     - Logic case with div8 edges 0-0.5 ns before ref; crossings in the flow's SDC.
     - logic case div8_edge passes (edges swept 0.10 after to 0.49 ns before ref), though it
       cannot fail in zero-delay RTL; the cover is the SDC's max-delay on the frozen count
       (20 ns, flow/pll_logic.sdc), met in bench flow (2026-12-24)
   * - D11
     - The osc bench as separate runs costs 10-17 CPU-hours.
     - high
     - One osc transient a corner, temperature and sample; the loop's cost measured at tt.
     - Run times in doc/run-times.md and the loop bench's loop_wall_*_s figures.
     - exists
   * - D12
     - vmid from a 10-20 uA ladder drives 48 pF through 25 kOhm: first windows off by 4-6%.
     - medium
     - Preset switches on vctrl and C1, vmid from <= 5 kOhm.
     - bench/cp_preset.spice (development) prints the preset settling; the model's search.
     - preset exists, settles in 1.1-2.0 us against 1 us (bench/cp_preset.spice at the 0.725 V
       vmid; pending cp_preset_settle); a preset buffer settled in 350-660 ns but its offset
       moved the static error (doc/failures.md)

3. Review of the first loop
===========================

The following table holds the findings of the review of the first closed loop.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 22 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - Band 7 / band 0 at vmid is 1.44-1.48 while one code spreads 1.78-1.93x from ss to ff.
     - high
     - lvt input pair and latch, wider band span or a reference-led spread; 1.0 GHz schematic target.
     - Search-point and range rows at both temperature ends; the ring core's own row.
     - partly: third round (wider lvt latch and base leg): band 7 at ss 912 / 909 MHz (met,
       under the 1.0 GHz schematic aim: pending ring_layout_margin), band 0 at ff 317 / 359 MHz
       (met), band overlap 20.6-28.1%, ring_range_high 1067-1776 MHz on the schematic; Kvco at
       the lock points 516-1310 MHz/V and the ring's current 7.6 mA at ff stay open (pending
       ring_kvco, ring_current) (whole sign-off run of 2026-12-22)
   * - R2
     - Fixed-code drift is 16% (746 to 867 MHz at tt) against 10%.
     - high
     - Bias the control device nearer its zero-temperature point.
     - osc bench drift of the search point; the model's tracking reserve.
     - partly: the search points move -0.3% at ss from -40 to 125 C (osc bench); the model's
       drift of the 800 MHz band with the rail at its regulated level at each temperature reads
       15.4% at tt and 13.1% at ff (pending ring_drift); the tracking reserve holds (D1) (whole
       sign-off run of 2026-12-22)
   * - R3
     - A fine leg moves 0.44-0.48% at -40 C.
     - high
     - A leg whose step does not hang on a threshold (switched MIM).
     - fine_step rows at both temperature ends and in the mismatch samples.
     - partly: fine legs of a current part on stage 2 and a switched 2.0 um MIM: fine_step_max
       1.92% (met), fine_step_min 0.482% at ff 125 C and 0.487% at tt -40 C (pending
       fine_step_min; three rounds in doc/failures.md); mismatch samples 0.56-1.23% (met)
       (whole sign-off run of 2026-12-22)
   * - R4
     - +95 ps static phase error at tt: the steering pairs break before they make, and the
       cascode drains take and return charge at each edge.
     - high
     - Steering-gate drivers in the pfd sized so that each pair makes before it breaks (up and upb
       fall fast and rise slowly, dn and dnb rise fast and fall slowly).
     - bench/cp_pfd.spice (real pfd driving cp and lpf, ref and fb aligned, net charge over 20
       reference cycles at 0.50 V, vmid and 0.95 V), row static_window at tt, ss and ff;
       lock_typical, lock_corners.
     - partly: row static_window met, 15.4 / 28.3 / 8.2 ps at tt / ss / ff at 0.50 / 0.725 /
       0.95 V (whole sign-off run of 2026-12-22); 59.9 ps at ss and -40 C (pending
       cp_static_cold); matched drivers inside the pump on vreg were tried and failed
       (doc/failures.md)
   * - R5
     - The loop's +-45 ps cycle-to-cycle wander is numerical (40 ps steps).
     - medium
     - Final reference cycles at <= 6 ps a step.
     - The loop bench prints its step and the spread of its final cycles (settle_step_ps,
       settle_spread_pp_ps).
     - exists: the lock figures come from the settling run, whose ring is a behavioural phase
       integrator (no ring waveform to wander); at 10 and 40 ps steps its first 1.5 us agree
       within 2.6 ps at tt, so 40 ps is kept
   * - R6
     - The spine was built as three sections of 100 Ohm and 1 pF, nine times too slow.
     - high
     - Three sections of 33.3 Ohm and 0.333 pF.
     - osc bench duty at the spine end; lock_corners at ss.
     - fixed in spice/spine.spice (three sections of 33.3 Ohm, 0.333 pF); lock_corners met at
       ss, 3.23 ps (whole sign-off run of 2026-12-22)
   * - R7
     - The pump loses headroom and gains dead time at the window's ends.
     - high
     - The drivers of R4 and a window where Kvco and the pump both hold.
     - bench/cp_pfd.spice at the window's ends (row static_window); the model's ramp.
     - fixed: vwin's window at 0.50 / 0.725 / 0.95 V (bench/vwin.spice, every corner and both
       ends); static_window met over it; the model's ramp rows met (whole sign-off run of
       2026-12-22)
   * - R8
     - One osc run is 16-18 minutes, the loop 35 minutes a corner; CI took 216 CPU-minutes.
     - high
     - osc <= 5 minutes a run, loop <= 15 minutes a corner, CI <= 200 CPU-minutes.
     - Run times with each CI run (doc/run-times.md); the loop bench prints loop_wall_*_s.
     - not met: the osc bench reads only the points its rows need (1525 ns a corner run, 5.8-6.9
       minutes on the schematic), but on the extracted ring core it takes about 12-16 minutes a
       corner run, the loop about 19 and the model 9-11; the clean-clone CI run took 52.9
       minutes and 265.7 CPU-minutes on 8 cores (whole run of 2026-12-23; signoff/pending,
       ci_cpu_time)
   * - R9
     - The loop closes with the PFD in the state the operating point left (DN on for 50 ns).
     - medium
     - Hold the PFD in reset until the close and release it on a reference edge.
     - The loop bench's settling run: vctrl's largest move before the first reference edge
       (row loop_start_drift, at most 20 mV); step_mismatch_pct.
     - exists: the settling run starts with the PFD's flops clear and the reference 1 ns after
       the first feedback edge; loop_start_drift 1.8 / 0.7 / 3.4 mV; step_mismatch_pct (the
       model on the same reference edges) 6.6 / 8.9 / 4.7% at tt / ss / ff (whole sign-off run
       of 2026-12-22)

4. Second review of the plan
============================

The following table holds two cases of the sequencer found in a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 22 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1
     - Locked at 800 MHz, one fine step moves vctrl 34 mV, and the phase error stays above 2 ns for
       12-29 reference cycles, so lw reports a loss although no cycle slipped.
     - high
     - lw does not count towards loss for 64 reference cycles after a fine step; the count test
       stays on.
     - Logic bench: a drift ramp that starts near a window threshold, so that fine steps occur.
     - exists: case drift_step (125 to 80 C on a slow, drifting ring, the first cut's slow corner:
       tests/cases/logic/corner_ss_drift.svh) takes three fine steps with a 2.71 ns phase peak
       and reports no loss; the planted fault logic_lw_blank removes the blanking and the case
       fails. The fitted ss model drifts too little to leave its window
   * - S2
     - Bypass at N = 16 on a fast part: band 0 runs near 456 MHz at the search point, the search
       ends in CAL_FAIL, yet the window could reach 400 MHz.
     - medium
     - An end band that misses the target is kept and the loop closed; cal_fail only after the
       lock wait times out.
     - Logic bench: bypass at N = 16 with the ff model.
     - fixed: case bypass_ff_n16 locks at 400 MHz in band 0 (4.7 us) on the fitted ff model,
       whose per-band supply gain (the secant of bands 0 and 7 to vdd) replaced the first cut's
       single figure; the end-band rule is in pll_ctrl

5. Review of the corners
========================

The following table holds the findings of the review of the corners (schematic, the loop at tt,
ss and ff, the logic and the model). C7-C9 and C12 are covered by the logic bench, the model bench and
the logic's flow, C15 by the model's time-domain tone run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 22 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - C1
     - step_mismatch_pct compared the model with the settling run, whose ring is the model's own
       Kvco, so the transistors were never compared.
     - high
     - The comparison on the transistor run's own phase step, the model started from the same
       vctrl and C1; the settling comparison kept as settle_step_mismatch_pct.
     - Loop bench: row model_agreement (loop.step_mismatch_pct) on the transistor run, and its
       numerical wander (row loop_transistor_wander, under a tenth of the 400 ps step).
     - fixed: 9.36 / 11.25 / 13.66 % at tt / ss / ff on the transistor run, the model with the ring's control lag, both started from the frequency the held ring reaches once settled (the transistor run and held2 opened at 164 ns; doc/notes/loop.md, section 2); numerical wander 0.26 / 0.10 / 0.51 % of the step (clean-clone CI run of 2026-12-23, 21:56 UTC, extracted ring core)
   * - C2
     - The reference spur, a transistor row, was read on the behavioural ring (-73 dBc).
     - high
     - ref_spur_dbc from the transistor run; the settling figure kept as settle_ref_spur_dbc.
     - Loop bench: row reference_spur from the 25 MHz ripple of vctrl and the rail in the
       transistor run, through the level's measured Kvco and Kvdd (the bench prints the method).
     - fixed: -47.1 / -52.6 / -47.0 dBc at tt / ss / ff from the transistor run (clean-clone CI run of 2026-12-23, 21:56 UTC, extracted ring core)
   * - C3
     - The bandwidth rows left out the PFD's sampling: 2.36 MHz continuous against 2.55 MHz
       sampled at tt.
     - high
     - Bandwidth and peaking from the sampled loop's transfer H(z); the continuous figures
       printed beside them.
     - tests/test_model_budget.py (a slow loop within 2 % of the continuous transfer; the review's
       loop, z-domain against model/step.py with a phase-modulated reference, within 2 %); rows
       bandwidth_low, bandwidth_high and peaking.
     - exists: the tests pass (z-domain within 0.5 % of model/step.py, with and without the control lag); the rows are printed on settled windows (clean-clone CI run of 2026-12-23, 21:56 UTC, extracted ring core, model: bw_min 0.865 / 0.184 / 0.724 MHz, bw_max 1.94 / 1.44 / 2.14 MHz, peaking 1.26 / 3.04 / 1.44 dB at tt / ss / ff), see C4
   * - C4
     - Kvco 164-217 MHz/V in the window's lower half at ss -40 C gives 0.30-0.34 MHz and up to
       2.5 dB; the ring's vctrl capacitance was missing from the filter.
     - high
     - A control current that vctrl steers (ring core, fourth round: a native V-to-I, a mirror and
       an lvt diode set the control gate vcg); the model bench judges each ratio at 0.50 V, vmid
       and 0.95 V at the corner's temperature and both ends, with the ring's pin in C2.
     - Model bench cases (model_*_bw_mhz, printed per case) and rows bandwidth_low,
       bandwidth_high, peaking; Kvco by window half in doc/notes/ring.md, section 6.
     - partly: Kvco at the lock bands 166-615 MHz/V over both halves at ss and ff (osc bench, schematic, 2026-12-23), 164-1142 before; the model bench now waits for the ring's control (drift at most 0.6 %) and prints every case; the filter is retuned (43.7 kOhm, C1 39 pF); at ss, N = 16, -40 C, 0.95 V the ring's curve is flat (26.8 MHz/V) and bandwidth_low and peaking miss there (0.158 MHz, 3.45 dB; clean-clone CI run of 2026-12-24, 03:03 UTC, extracted ring core); three attempts recorded: pump current and filter fail, a window top of 0.865 V meets both but halves the drift tracking's reserve at ss and is not adopted (doc/notes/loop_budget.md; signoff/pending); the built filter is held to the same cases at tt by bench/lpf_budget.py (fault lpf_c1_units)
   * - C5
     - The regulator bench drew 2.4 mA, a third of the ring's current; at the real load the
       10 MHz rejection was 25.3 dB at ss.
     - high
     - Constant-gm bias, M10 on its own low-density gate line, native pass device at 150 fingers;
       the bench loaded with 8 mA, above the ring's current at every corner.
     - Rows ldo_rejection_100k, _1m and _10m_budget at 8 mA.
     - fixed: at ss, the least of the three corners, 63.4 / 59.5 / 39.5 dB at 100 kHz / 1 MHz / 10 MHz at 8 mA (bench ldo, schematic, clean-clone CI run of 2026-12-23, 21:56 UTC); 66.1 / 56.3 / 34.2 dB at ss and -40 C (development runs of 2026-12-23); the 30 dB stretch row is met at every corner
   * - C6
     - With en = 0 the native pass device kept the rail at 0.45-0.54 V with the ring running.
     - high
     - Header MH in the native device's drain and clamp MPDR on the rail while en is low.
     - Bench ldo_off (regulator, ring core, d2s and div2, en falling): row ldo_off_rail, at most
       100 mV, at both temperature ends and both supply ends.
     - fixed: at most 28.5 mV (ff 125 C, 1.89 V) over twelve corner, temperature and supply points, with the extracted ring core on the rail (clean-clone CI run of 2026-12-23, 21:56 UTC, extracted ring core)
   * - C10
     - The impulse sensitivity came from 18 kicks at about 150 steps a cycle.
     - medium
     - 32 kicks at 6 ps a step (208 a cycle), Gaussian charge kicks.
     - Model bench: rj_rms_ps and its split by source at every corner.
     - fixed: 32 kicks at 208 steps a cycle; rj_rms_ps 5.1 / 6.3 / 4.3 ps at tt / ss / ff with its split by source (model, estimate, clean-clone CI run of 2026-12-23, 21:56 UTC, extracted ring core)
   * - C11
     - Band 7 at the search point gave 912 MHz at ss -40 C on the schematic, 3.6 % over 880 MHz,
       with no margin for the layout.
     - high
     - Band 7 at ss -40 C and vmid >= 1.0 GHz on the schematic; a compact layout.
     - Rows search_band7 and range_high on the extracted ring core; the ring core's own row
       ring_range_high.
     - partly: the compacted layout runs at 0.79-0.82 of the schematic; range_high 821.7 MHz at ss 125 C and ring_range_high 836.9 MHz are met; search_band7 reads 814.7 / 756.0 MHz at ss -40 / 125 C (clean-clone CI run of 2026-12-23, 21:56 UTC, extracted ring core); band 7 on the ring alone saturates near 1.05 GHz at ss whatever the sizes (fifth round, doc/notes/ring.md, section 8): four rounds recorded, a change of topology open
   * - C13
     - Kvdd for the tone row was interpolated between bands at vmid.
     - medium
     - Kvdd from a rail step at the 800 MHz lock point (its band, fine code and vctrl).
     - Model bench: row supply_tones at every corner.
     - fixed: Kvdd from a rail step at the lock point; supply_tones 19.9 / 39.2 / 10.6 ps at tt / ss / ff (model, clean-clone CI run of 2026-12-23, 21:56 UTC, extracted ring core)
   * - C14
     - The ten cycles on transistors started with the ring's start pulling vctrl 33-50 mV, so the
       phase error swung to +1.1 / +1.8 ns.
     - high
     - vctrl and C1 held by a bench switch of kit devices while the ring and the rail start, the
       counter in reset and no reference edge; the PFD sees its first edges at the release.
     - Loop bench: row loop_transistor_start (first cycle's error within 10 % of the intended
       400 ps step), model_agreement on this run.
     - fixed: first cycle within 0.26-0.39 % of the 400 ps step, wander 0.10-0.51 % of it, count and sign met at tt, ss and ff (clean-clone CI run of 2026-12-23, 21:56 UTC, extracted ring core)
   * - C7
     - A reference burst of a few edges leaves ref_lost set for good: the clear acts only on its
       request's rising edge.
     - high
     - pll_watchdog clears ref_lost on each synchronised reference edge while the request is
       high; the status word reads ref_lost from ref_clk's synchronised flags.
     - Logic cases ref_burst_n16 and ref_burst_n32: for k = 1 to 7, from reset, locked, the
       reference stops, a burst of k edges, stops again (ref_lost set, pump and lock off), then
       returns for good: lock and ref_lost clear within 40 us.
     - exists: both cases pass, 28 checks each (python3 bench/logic.py, 2026-12-24, model tt);
       run once on the old watchdog they failed burst3_relocks at N = 32 and burst3_relocks and
       burst4_relocks at N = 16 (ref_lost stuck at 1, no lock)
   * - C8
     - A write on the cycle after a bypass write loses enable = 0.
     - high
     - pll_regs applies no write on the cycle after an applied one (the sequencer acts on it
       then, and its busy follows a cycle later): the second write waits in the pending slot.
     - Logic case write_pairs: two writes on consecutive cycles in soft start, search, lock wait,
       locked, off, the bypass wait, locked in bypass and the soft start on leaving bypass,
       including bypass = 1 then enable = 0 while locked; each ends with the control register
       read back equal to the last write and to the codes it drives (ldo_en, byp, ratio, n24,
       n32, trim).
     - exists: the case passes, 25 checks (python3 bench/logic.py, 2026-12-24, model tt); run
       once on the old register block it failed bypass_enable0_off and bypass_enable0_regs_drive
       (30 us later ldo_en 1 and lock 1 with enable reading 0)
   * - C9
     - The logic rows run on parameter files that CI never makes.
     - medium
     - The model bench runs the corner-dependent cases on the file it has just fitted.
     - The model bench's case failures at every corner (model_logic_case_failures, each failed
       check named on stderr: lock_n16, lock_n24, lock_n32, relock_16_32, bypass_both through
       bench/logic.py --params); logic rows at tt.
     - exists: model_logic_case_failures = 0 at tt, ss and ff, 36 checks each (row model_logic_cases, clean-clone CI run of 2026-12-24, 03:03 UTC, extracted ring core); the logic bench's parameter files are test inputs in tests/cases/logic/, each saying what made it
   * - C12
     - div8 runs at 230 MHz in the fast bypass search, not the 150 MHz planned; the status word
       carries an unsynchronised flag.
     - medium
     - The SDC times div8 at 4.3 ns with asynchronous groups; the status word from synchronised
       flags.
     - The flow's setup and hold rows at slow and fast (bench flow, flow/pll_logic.sdc); the
       logic case ref_loss reads ref_lost and lock through the status word.
     - exists: drc 0, setup +0.141 / +1.433 ns, hold +0.431 / +0.136 ns at slow / fast (bench
       flow, signoff sim, 2026-12-24, routed layout); the watchdog's limit and count registered
       to meet 4.3 ns (doc/failures.md, Logic flow)
   * - C15
     - The supply-tone row is a phasor sum, not a run of the model.
     - medium
     - A time-domain run of the real-number model at N = 32 (bench/model_tone_tb.sv) with the
       three tones on vdd: the rail through the regulator's measured transfer, the ring's Kvdd at
       the lock point, the output and feedback delays by their vdd and rail gains, the TIE peaks
       set to coincide; 20 us of the spine end's edges measured by measure/tie.py; the phasor sum
       printed beside it with the ratio.
     - Row supply_tones and the bypass figure at every corner; tests/test_model_tone.py.
     - exists: tone_pp_ps 19.94 / 39.39 / 11.04 ps at tt / ss / ff (model, clean-clone CI run of 2026-12-24, 03:03 UTC, extracted ring core), within 1-3 % of the phasor sum; the bypass figure 4402 / 5862 / 2872 ps from the run that keeps the ring's bypass supply gain (model bench runs of 2026-12-24 after the fix: the lock point's gain taken across the bypass step kept ff from locking, doc/failures.md), 0.52-0.62 of the phasor sum, which uses the regulated lock point's Kvdd

6. Findings of the closing work
===============================

The logic's flow, the model's tone run, the datasheet and the analysis of the slow corner's
bandwidth found the following faults. Each row names its run; doc/failures.md keeps the detail.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 22 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - F1
     - pll_ctrl drives pfd_hold, but the transistor PFD had no hold input: on transistors the PFD
       was never held clear while the loop was open.
     - high
     - A hold input in the PFD's reset gate (AOI21), wired through the level; RD trimmed so the
       reset overlap stays where it was.
     - bench/pfd.spice (hold_* and pfd_hold_ok at five corners, development runs); cp_pfd's
       static_window unchanged at tt within 0.25 ps.
     - fixed: up and dn under 1 mV while held at every corner (2026-12-24, schematic); the loop
       decks tie hold low, so no CI bench drives the held close on transistors
   * - F2
     - The watchdog's limit (3 x count_last + 31 over 32) and its compare took one 4.3 ns div8
       period: -1.70 ns at the slow view, then -1.28 ns with the limit registered.
     - high
     - 3 x count_last and the limit each in a register; a down-count of the periods left, whose
       zero sets ref_lost.
     - Rows flow_setup_slow and flow_setup_fast; logic cases ref_loss, ref_burst_n16, ref_burst_n32.
     - fixed: setup +0.141 ns at the slow view (clean-clone CI run of 2026-12-24)
   * - F3
     - In OpenSTA an asynchronous clock group cuts every path between its clocks, max-delays
       included, so the frozen count's max-delay (D10's cover) timed nothing.
     - high
     - The groups keep their paths (-allow_paths); each crossing has a max-delay and a hold
       release, and a crossing not named is timed edge to edge.
     - flow/pll_logic.sdc; bench flow.
     - fixed: each named crossing has setup paths on the routed layout (doc/notes/flow.md)
   * - F4
     - The bypass tone run took the regulated lock point's Kvdd across the 0.44 V bypass step;
       at ff the search ended in band 0 and never locked, so the bypass figure was missing.
     - low
     - The bypass run keeps the band line (the bypass secant); the lock point's gain stays on the
       regulated run.
     - Printed row supply_tones_bypass at every corner.
     - fixed: 4402 / 5862 / 2872 ps (clean-clone CI run of commit 6c412c0)
   * - F5
     - At ss, -40 C the ring's control saturates above about 0.86 V, so the window's top case gives
       bandwidth_low 0.158 MHz and peaking 3.45 dB; on the measured curve a loop warming from
       -40 C runs out of fine legs, which the model's linear ring hides from the ramp row.
     - high
     - None adopted: pump current and filter fail; a window top of 0.865 V meets both rows but
       halves the tracking reserve at ss (doc/notes/loop_budget.md).
     - Rows bandwidth_low, peaking and ramp_lock at ss.
     - open: signoff/pending (bandwidth_low, peaking, drift_legs_ss)
   * - F6
     - The osc bench reads range_high, the model bench its top case and cp_pfd its high point at a
       fixed 0.95 V, while vwin trips at 0.933 V at ss: range_high at ss reads about 3 MHz high.
     - low
     - Read at vwin's measured trip (not done).
     - Row range_high at ss.
     - open: signoff/pending (window_top_fixed); range_high met by 21 MHz at ss 125 C

   * - F7
     - bypass_range_high, read at d2s's output, overstated clk_out's range in bypass at ss, -40 C;
       no power-up wait covered RF1 x CF1.
     - low
     - Row renamed with its caveat; rst_n held 0.61 ms.
     - none (documents)
     - fixed: datasheet sections 3.1, 5
