.. ---------------------------------------------------------------------------------------------
.. design_review.rst: review findings and the tests that cover them
.. ---------------------------------------------------------------------------------------------

=====================================
chargetileclock: design review table
=====================================

1. Scope
========

The plan was reviewed once before any circuit (findings D1-D12), the first closed loop was reviewed
from its netlists, benches and runs (R1-R9), and a second reading of the plan added two cases of the
sequencer (S1, S2). Each row gives the failing case in short, its severity, the fix or the reason
for none, and the test or run that covers it. State "exists" means that the test is in the tree and
runs in CI; its result is that of the sign-off run, and signoff/pending lists what is still unmet.
"Waits" names the part that is not built yet; those parts are listed in signoff/pending under keys
with no colon. Every figure here is from schematic netlists (transistors) unless a row says model.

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
     - logic case div8_edge passes (edges swept 0.10 after to 0.49 ns before ref); the flow waits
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
     - partly: loop 9-10 minutes a corner, model about 4 minutes a corner, cp_pfd about 3; the
       osc bench takes 7.6-9.2 minutes a corner run and 4.3-4.9 a mismatch sample with eight
       side by side, over its 5 minutes (doc/run-times.md)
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
