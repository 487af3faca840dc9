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

## Tests and what they catch

Run here: `python3 -m pytest tests -q`, 47 passed (waves 22, tie 7, loop 18).

- PM tone, 800 MHz, beta = 0.02 rad at 25 MHz, 1 ps samples, 1 us: TIE peak beta/(2 pi f0) =
  3.98 ps within 2% (cosine modulation, whose peaks the line fit leaves alone); TIE equal to
  -phi/(2 pi f0), detrended, within 1% of the peak; spur within 0.2 dB of -40 dBc for sine and
  cosine, and of -33.98 dBc at beta = 0.04. A 0.3 rad phase step checks the sign: the TIE falls
  by 0.91 x 59.7 ps across it.
- Phase errors: 150 ps late (exact), 80 ps early (negative), 150 ps then mixed (200 ps and
  75 ps), the worst picked of +300/-250 and -300/+250 in both orders, 25%- and 75%-duty pulse
  trains (a falling edge taken for a rising one reads 10 or 30 ns), fewer than 20 pairs, feedback
  at twice and half the rate.
- Power: 10 mA for a tenth of each cycle, 1.8 mW exact over a window of 10.4 cycles (the whole
  window would read 4% low); 0.2 mA handed back gives 1.44 mW; a source that absorbs is refused.
- Command line: a synthetic 1 us table in ngspice's layout gives 150.000, 150.000, -39.97 dBc,
  1.8000 mW; as `python3 -m measure.loop` too; a missing file, an empty file, a table without
  the vectors, a garbled number at line 50001, a missing vector name, too late a settling time and
  a missing option each exit non-zero with nothing on standard output.

pytest.approx allows 1e-12 absolute by default, as much as a whole ps: every comparison in
seconds or watts here sets abs.

Twelve single changes to the code were each tried on a copy of it, and each failed the tests: TIE
x2, TIE sign inverted, phase x1/2, spur beta instead of beta/2, rising and falling swapped, lock
error as max e, static error as mean |e|, phase error sign inverted, power as vdd |i|, power over
the whole window, power /2, first K cycles instead of last.
