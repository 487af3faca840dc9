# measure: figures from simulated waveforms

Python 3.11 with numpy only. Package `measure/`; tests `tests/test_measure_*.py`
(`python3 -m pytest tests -q`). Every function raises `MeasureError` (a `ValueError`) on input it
cannot measure; the command line then exits 2 with `measure.loop: error: ...` on standard error and
prints no figure.

## The closed-loop command (architecture, "Figures", loop)

    python3 -m measure.loop DATAFILE --ref 'v(ref)' --fb 'v(fb)' --out 'v(out)' \
        --isup 'i(vsupply)' --vdd 1.8 --vlevel 0.9 --fref 25e6 --last 20 --settle-from 2e-6

prints, bare and only when all four are computed:

| figure | definition |
| --- | --- |
| lock_error_ps | max \|t_fb - t_ref\| over the final 20 reference rising edges at or after --settle-from |
| static_phase_error_ps | mean of t_fb - t_ref over the same edges (positive: feedback late) |
| ref_spur_dbc | 20 log10(beta / 2), beta the peak phase deviation of --out at --fref (from its TIE) |
| power_mw | mean of -vdd x i(vsupply) over whole reference cycles from --settle-from to the end |

The deck writes its table after `run` with:

    set wr_singlescale
    set wr_vecnames
    set numdgt=12
    wrdata FILE v(ref) v(fb) v(out) i(vsupply)

`numdgt` is not required; ngspice's default 8 digits resolve 0.05 ps at 5 us.

## The table (measure/waves.py, read_wrdata)

Exactly what ngspice 45 writes with wr_singlescale and wr_vecnames: a line of names (`time` first,
then one a vector), then one line a time point, one time column and one column a vector. Refused,
each with the file and line: a missing or empty file; a first line that is not names starting
with `time` (no wr_vecnames); `time` again among the names (no wr_singlescale); a repeated name; a
line with another number of columns; a field that is not a plain number (`nan`, `inf` and `1_0`
included); fewer than two time points; time that decreases; a vector asked for that is not in the
table. Equal consecutive times are taken (8-digit printing can show two close steps so).
tests/cases/ngspice45/ holds three tables written here by ngspice 45 from its probe.cir: the
named single-scale one is read, the two others refused. tests/cases/wrdata/ holds the hand-written
bad tables.

## Functions

- `edges(t, v, level, rising=True)`: crossing times by linear interpolation,
  t_x = t_k + (level - v_k)(t_(k+1) - t_k)/(v_(k+1) - v_k), rising where v_k < level <= v_(k+1).
  No hysteresis: a waveform that rings through the level gives extra edges, which the checks
  below then refuse.
- `measure.loop.phase_errors(ref, fb)`: e_i = t_fb(j_i) - t_ref(i), j_i the nearest feedback
  edge. A reference edge outside [first, last] feedback edge is left out, since its partner may
  lie beyond the data.
- `measure.loop.lock_figures(ref, fb, last=20, t_from=None)`: lock error max |e| and static phase
  error mean e over the final K = last pairs. Refuses fewer than K pairs, and final partners that
  are not K consecutive feedback edges (a cycle slip, or a feedback at twice or half the rate,
  whose nearest edges would otherwise read as a small error).
- `tie(edges, f0=None)`: TIE_k = t_k - (t0 + k T), the least-squares line (T fitted, or 1/f0),
  mean removed, in s. A late edge is positive; a leading phase phi gives TIE = -phi/(2 pi f0).
  Refuses an interval outside (T/2, 3T/2) (a missing or extra edge).
- `spur_dbc(tie, edges, f_out, f_spur=25e6)`: phi_k = 2 pi f_out TIE_k over the edges in the first
  whole number of spur periods; least squares on c0 + c1 t + a cos(w t) + b sin(w t); beta =
  hypot(a, b); 20 log10(beta/2) dBc. The line terms keep the fit free of what the TIE's own line
  fit took from the tone (3/(pi M) of its peak over M periods for a sine).
- `mean_power(t, i, vdd, t_start, t_stop, f_ref)`: (1/nT) integral of -vdd i(t) over the last n
  whole reference cycles that end at t_stop, trapezoidal, window ends interpolated. i is ngspice's
  i(vsupply), negative while the source delivers. The signed power is used, not vdd |i|: charge
  that flows back into the supply is not consumption. A negative mean (wrong sign or vector) is
  refused.

## The loop bench's transistor run

The ten reference cycles on transistors (bench/loop.py, bench/loop_run.spice) start in lock. A bench
switch (bench/loop_hold.spice: two transmission gates of nfet_01v8 and pfet_01v8, W 2 um, L 0.15 um)
holds vctrl and C1 while the ring and the rail start; the counter is held in reset and the reference
gives no edge, so the pfd sees nothing and stays clear. The counter is released at 60 ns and the
switch opens at 74 ns on a 2 ns ramp, after the band's floating switched plates have settled. The
first feedback edge then releases the pfd, and the reference follows 400 ps later (the intended
step, feedback early). Its driver's delay is measured first by bench/loop_refdrv.spice.

Two held runs with no reference edge set the hold; the transistor run itself holds the third
level and places its reference:

| run | vctrl held at | gives | ends |
| --- | --- | --- | --- |
| held1 (bench/loop_held.spice) | the settling run's final vctrl | the held ring's frequency, the charge the opening leaves on vctrl | at its first feedback edge after the release |
| held2 (bench/loop_held.spice) | one step along the characterised Kvco (at least 2 mV) | a second frequency, so the level's own Kvco by secant | at the opening (75 ns) |
| transistor (bench/loop_run.spice) | the secant's 800 MHz point, vctrl's source offset by the injection | the first feedback edge, the start frequency, the wander, then the ten cycles | ten and a half reference cycles after the reference's first edge |

The transistor run stops at its first feedback edge after the release (ngspice's `stop when`),
reads that edge's time with `meas`, moves the reference source's first edge to it plus 400 ps less
the driver's delay (`alter`), and resumes. Until that edge it is the same deck as the former third
held run, which it replaces. The altered source's edges get no breakpoints (ngspice set the
pulse's first one at its original delay, 1 s), so the 20 ps step resolves them: the first reference
edge landed 0.67 ps late at tt and 1.04 ps at ff (tr_ref_place_ps; signoff sim loop, 2026-12-23,
extracted ring core),
and the bench refuses a miss of over 1 % of the 400 ps step.

The supply gain (bench/loop_kvdd.spice) still reads 6 to 16 ns after its rail step. At tt the
frequency's slow part after that step is 4 % of the step with a 6.2 ns time constant
(step_settling on the development run's kvdd.txt), so tr_kvdd_mhz_per_v reads about 0.8 % low.

The model (model/step.py) then runs on the transistor run's own reference edges from its first
feedback edge, with the pump current and filter of bench/loop_pump.spice, the secant Kvco, and the
frequency held3 measured, moved by the secant Kvco for the small change of vctrl at the opening. The
ring's supply gain comes from bench/loop_kvdd.spice (ring, d2s and dividers on a rail stepped by
+-20 mV at the lock point).

The bench prints these figures of the transistor run; the settling run's spur and model
comparison keep names of their own (settle_ref_spur_dbc, settle_step_mismatch_pct).

| figure | definition |
| --- | --- |
| tr_start_error_pct | first cycle's phase error against the intended -400 ps, in % of it |
| tr_wander_pct | held3's peak-to-peak TIE of clk_out over its last 32 cycles before the opening, in % of the step |
| step_mismatch_pct | largest difference of the run's and the model's phase errors over the ten cycles, in % of the step |
| ref_spur_dbc | worst spur of the cycles centred on the final eight reference edges, from the 25 MHz ripple of vctrl and vreg through the secant Kvco and the measured Kvdd |
| tr_count_errors | feedback periods that do not hold 32 output cycles |
| tr_wrong_sign | 1 when vctrl moves against the mean phase error over the first two cycles |
| power_mw | mean supply power over the ten cycles |

## The loop bench's characterisation windows

- Band sweep (bench/loop_char.spice): band k runs from tw_k to tw_(k+1). Each window skips 6 ns
  and reads 30 ns, or five periods of the band's slowest expected frequency where that is longer
  (F_BAND_SLOW: 0.8 x the bands at ss 125 C, vmid, fine 3 on the extracted core, 100 to 580 MHz):
  band 0 reads 50 ns, band 1 32 ns (windows rounded up to whole nanoseconds). A window that
  holds fewer than five rising edges is refused with its number.
- Control sweep (bench/loop_vctrl.spice): five steps of 0.1 V from 0.55 V, each window 44 ns, read
  over its last 12 ns after 32 ns. The ring's control chain settles after a step with a first-order
  time constant of 4.3 ns at tt, 6.0 ns at ss and 3.3 ns at ff (60 ns windows, extracted core,
  2026-12-23), so 32 ns is about five of ss's. In the bench's own sweeps at the lock band the
  steps' tau is 4.40-4.62 ns at tt, 5.74-6.41 ns at ss and 2.53-2.75 ns at ff, and at most 0.31 %
  of a step is left in a read (ss step 1; signoff sim loop at each corner, 2026-12-23).
- `measure.loop.step_settling(edges, t_step, t_from, t_to)`: the frequency over two periods,
  f_k = 2 / (t_(k+2) - t_k) at the pair's midpoint, fitted by least squares to
  f_inf + a exp(-(t - t_step) / tau): f_inf and a linear for each tau, tau on a log grid from 10 ps
  to 1 us, then refined by golden section. The bench fits from 1.5 ns after each control step
  (its ramp is 1 ns) to the window's end and prints each step's tau
  (loop_ring_tau_ctrl_stepK_ns) and loop_ring_tau_ctrl_ns, the step into the segment that holds
  800 MHz (the top one where none does).
- `measure.loop.settling_residual(a, tau, t_step, t_from, t_to)`: what the fit leaves of the step in
  the read, (tau / w)(exp(-s / tau) - exp(-(s + w) / tau)) for a read of w from s after the step.
  The bench prints it (loop_ctrl_left_stepK_pct) and refuses the sweep if any step leaves over 1 %:
  its frequencies would not be settled.
- Where 800 MHz lies outside the control sweep of the chosen band and fine code, the bench says so
  on a line of its own, prints the characterisation, tau, the top segment's slope
  (loop_kvco_top_mhz_per_v) and the ring's current there (loop_ring_top_ma) and its wall times, and
  runs nothing more: the settling run's behavioural ring would have to extrapolate the tuning curve
  past its last point, and the transistor run cannot start in lock. The rows of the loop are then
  not printed, so signoff reads them as not measured.

## The transistor run's figures (measure.loop)

The loop bench reads the transistor run with:

- `start_error_pct(e0, step)`: 100 |e0 - step| / |step|, the first cycle's phase error against
  the intended step (both signed, positive: feedback late). A zero step is refused.
- `cycle_mean(t, v, clock, start, stop)`: the mean of v over the whole clock periods between the
  first clock edge at or after start and the last at or before stop, trapezoidal, ends
  interpolated, so that the ring's own ripple on vctrl averages out. The held and released levels
  of vctrl and C1 and the rail's level are read so.
- `ripple_spur_dbc(t, vctrl, vrail, kvco, kvdd, f_ref, centres, width)`: one reference period
  centred on each given time is read on its own. The vector's net change over the period, taken
  between means over `width` (the ring's period) centred on the period's two ends, is removed as
  a ramp, so that the piece repeats without a jump; its fundamental is then
  V = 2 f_ref x integral of v exp(-j 2 pi f_ref t) dt over the period. Repeated every cycle, the
  oscillator moves by Kvco Vc + Kvdd Vr at f_ref, beta = |Kvco Vc + Kvdd Vr| / f_ref and the
  spur is 20 log10(beta / 2) dBc. The worst cycle is taken, because a loop still correcting its
  step turns its ripple over from cycle to cycle, and one fit over eight cycles let them cancel
  (-83 dBc at ss against -44 dBc for its worst cycle). Fewer than 16 samples a cycle, data that
  do not span a period, centres that do not increase, Kvco or f_ref not positive, and a beta
  under 1e-9 rad are refused.

The bench takes the held ring's numerical wander as the peak-to-peak of `tie` over its last 32
cycles before the hold opens, and compares the run with `model/step.py` through
`step_mismatch_pct` over its ten cycles (`least` = 10).

## Tests and what they catch

Run here: `python3 -m pytest tests -q`, 198 passed on the whole suite (measure.loop 36, the loop bench 14).

- PM tone, 800 MHz, beta = 0.02 rad at 25 MHz, 1 ps samples, 1 us: TIE peak beta/(2 pi f0) =
  3.98 ps within 2% (cosine modulation, whose peaks the line fit leaves alone); TIE equal to
  -phi/(2 pi f0), detrended, within 1% of the peak; spur within 0.2 dB of -40 dBc for sine and
  cosine, and of -33.98 dBc at beta = 0.04. A 0.3 rad phase step checks the sign: the TIE falls
  by 0.91 x 59.7 ps across it.
- Phase errors: 150 ps late (exact), 80 ps early (negative), 150 ps then mixed (200 ps and
  75 ps), the worst picked of +300/-250 and -300/+250 in both orders, 25%- and 75%-duty pulse
  trains (a falling edge taken for a rising one reads 10 or 30 ns), fewer than 20 pairs, feedback
  at twice and half the rate.
- Start error: -380 against -400 ps reads 5 %; twice the step reads 100 % and the step with
  its sign swapped 200 %; a zero step and a nan error are refused.
- Held means: 0.02 sin^2 of the 800 MHz ring on 0.74 V reads 0.75 V within 0.1 uV over a window
  of 7.3 periods (the plain mean would not); a level change reads each side exactly; a window
  shorter than a period, unequal lengths, a nan sample and falling clock edges are refused.
- Ripple spur: 1 mV at 25 MHz on vctrl at 1.25 GHz/V (beta 0.05) reads -32.04 dBc within
  0.02 dB beside a settling ramp and 5 mV of 800 MHz ripple, and 2 mV reads 6 dB higher; 1 mV on
  the rail at 1 GHz/V reads -33.98 dBc; a rail tone in phase with vctrl's adds (beta 0.075) and
  one in opposition subtracts (0.025); a staircase of 0.5 mV a cycle reads its sawtooth's
  fundamental, 0.5 mV / pi; amplitudes 0.2, 0.5, 1 mV in either order give the 1 mV cycle, and
  +1 mV turning to -1 mV reads 1 mV; random steps of 0.5-20 ps read the same; a window beyond the
  data, unequal lengths, a negative Kvco, falling centres, 10 samples a cycle, an infinite sample
  and a settling ramp with no ripple are refused.
- Power: 10 mA for a tenth of each cycle, 1.8 mW exact over a window of 10.4 cycles (the whole
  window would read 4% low); 0.2 mA handed back gives 1.44 mW; a source that absorbs is refused.
- Command line: a synthetic 1 us table in ngspice's layout gives 150.000, 150.000, -39.97 dBc,
  1.8000 mW; as `python3 -m measure.loop` too; a missing file, an empty file, a table without
  the vectors, a garbled number at line 50001, a missing vector name, too late a settling time and
  a missing option each exit non-zero with nothing on standard output.

- Control settling: a clock at 700 MHz stepping by +-60 MHz with tau 8 ns reads tau within 2 %,
  f_inf within 1e-4 and a of the opposite sign to the step within 3 %; 3 and 6 ns read apart within
  3 %; a window with too few edges, one that starts before the step, falling edges and a clock with
  no step are refused. The left share at tau 8 ns, read 32-44 ns after the step, is
  (8 / 12)(exp(-4) - exp(-5.5)); at 4 ns it is under a tenth of that. In the bench's own sweep
  table, a +40 MHz step with 6 ns and a -30 MHz step with 3 ns read back within 5 % with their
  signs and left shares.
- Band windows: band 0 gets 6 + 50 ns, the fast bands 6 + 30 ns, and every band at least five
  periods of its slowest expected frequency; a 120 MHz clock in a 56 ns window reads within 0.2 %
  beside 800 MHz in a 36 ns one, and the same clock in a 36 ns window is refused as window 0 with 4
  edges.

pytest.approx allows 1e-12 absolute by default, as much as a whole ps: every comparison in
seconds or watts here sets abs.

Twelve single changes to the code were each tried on a copy of it, and each failed the tests: TIE
x2, TIE sign inverted, phase x1/2, spur beta instead of beta/2, rising and falling swapped, lock
error as max e, static error as mean |e|, phase error sign inverted, power as vdd |i|, power over
the whole window, power /2, first K cycles instead of last.

Nine single changes to the settling fit and the band windows were each tried on a copy, and each
failed the tests: the two-period frequency halved, tau doubled in the fit, the left share's
tau / w inverted, the amplitude's sign swapped, the sample time taken at the pair's end, band
windows one period short, the settling skip dropped, the left share read from the fit's start,
three edges taken as enough.

Ten single changes to the new functions were each tried on a copy, and each failed the tests:
the rail's term subtracted, beta x2, spur beta instead of beta/2, the least cycle taken, the
first cycle taken, no ramp removed, the ramp's ends read at single samples (the ring's ripple
enters), the fundamental x1/2, start error of magnitudes, held mean over the raw window.
