# loop bench: the transistor run's start, model agreement, run time

The loop bench (bench/loop.py) on the extracted ring core (build/extracted/ring_core.spice in the
runs of sections 1-3; since commit 3f678bb the merged extraction build/layout/ring_core.spice), the
other blocks on their schematics. "Old" is the bench of commit 97387f1, "new" the bench of this
note. Runs named "sim" are `signoff sim signoff/chargetileclock.toml loop --corner C -j 1` of
2026-12-23, two of them side by side on the 8-core machine beside the other work on it, CPU
time by /usr/bin/time (user + sys) over the whole command. "CI" is the clean-clone sign-off run of
2026-12-23 (about ten runs side by side).

## 1. Runs

| run | what | simulated | largest step |
|---|---|---|---|
| char | band sweep, fine 3, vctrl 0.75 V | 20 ns + 8 windows of 36-56 ns | 20 ps |
| fine | fine sweep at the chosen band | 20 ns + 8 x 16 ns | 20 ps |
| vctrl | control sweep, 0.55-0.95 V | 20 ns + 5 x 44 ns | 20 ps |
| settle | settling run, ring and dividers behavioural | 5 us | 40 ps |
| held1 | whole level held at vlock, opened at 74 ns, to its first feedback edge | about 100 ns | 20 ps |
| held2 | whole level held one secant step away | old: to 75 ns; new: to 165 ns | 20 ps |
| transistor | whole level held at vhold, opened, ten reference cycles | old: about 90 + 422 ns; new: about 180 + 422 ns | 20 ps |
| kvdd | ring on a stepped rail | 20 ns + 2 x 16 ns | 20 ps |

## 2. The transistor run's start

At ss the old bench read step_mismatch_pct 44.85 % (CI): the transistors' error after nine
cycles +121 ps, the model's -58 ps. Read from the CI run's own tables (loop.txt at ss), per
feedback period:

- Kvco is right. The ring's frequency against the mean vctrl of each period, between periods 3
  and 9, has a slope of 249 MHz/V against tr_kvco_mhz_per_v 248.4. The pump current, the filter and the lag
  were left as the bench read them.
- The start frequency is not. With f - Kvco (vctrl - vhold) the ring on its own runs at
  799.70, 799.57, 799.50 MHz over the first three periods and at 799.45-799.47 MHz from the
  fourth, where the model starts at tr_start_mhz 799.99 MHz, read over 54-74 ns, before the
  opening.
- The held ring is still falling when it is read. In the same run, held at vhold, the ring
  gives 800.41, 800.21, 800.05, 799.90, 799.77 MHz over 10 ns windows from 40 to 90 ns.

A development run held the ss level at 0.8126 V (bench/loop_op.spice and bench/loop_held.spice
with the hold never opened, 320 ns, extracted core, 2026-12-23):

| ns from the start | 40 | 60 | 80 | 100 | 120 | 140 | 160 | 180 | 200 | 240 | 280 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| frequency, MHz (10 ns) | 800.45 | 800.06 | 799.85 | 799.73 | 799.66 | 799.63 | 799.60 | 799.59 | 799.58 | 799.57 | 799.57 |
| band plate bx21a, mean mV | 188 | 207 | 220 | 231 | 239 | 246 | 252 | 257 | 262 | 270 | 277 |

The band code steps from 0 to the lock band at 2 ns (the level's operating point converges from
band 0); the ring's frequency then settles within 40 kHz of its end by about 150 ns at ss, while
the switched MIMs' floating bottom plates go on rising; which node sets the drift was not isolated.

The model on the CI run's own edges with only its start frequency moved (the rest as the bench
read it, tau_ctrl 5.62 ns):

| f0, MHz | 799.993 (bench) | 799.743 | 799.493 | 799.463 | 799.393 |
|---|---|---|---|---|---|
| step_mismatch_pct | 44.87 | 27.82 | 9.19 | 6.96 | 4.54 |

The fix is in the bench: held2 and the transistor run stay held to 164 ns (T_OPEN_RUN); the
secant's Kvco is still read at 74 ns in both held runs, on the same start, and vhold is placed
from held2's read at 144-164 ns; the transistor run reads the frequency that it gives the model
over the same window. tr_held2_settled_mhz and tr_held_drift_khz (second half of that read less
its first) are printed.

| figure | tt old (CI) | tt new (sim) | ss old (CI) | ss new (sim) |
|---|---|---|---|---|
| step_mismatch_pct | 17.05 | 10.23 | 44.85 | 9.93 |
| tr_held2_mhz (74 ns) | 800.158 | 800.130 | 800.089 | 800.075 |
| tr_held2_settled_mhz (164 ns) | | 800.046 | | 799.629 |
| tr_held_mhz | 800.157 | 800.151 | 800.054 | 800.035 |
| tr_held_drift_khz | | -28.9 | | -13.7 |
| tr_kvco_mhz_per_v | 435.5 | 449.0 | 248.4 | 252.8 |
| tr_error9_ps / tr_model_error9_ps | 128.0 / 63.5 | 107.4 / 69.3 | 121.4 / -58.0 | -8.2 / -48.0 |
| tr_correction_pct | 69.38 | 74.44 | 70.55 | 97.46 |
| lock_error_ps | 6.157 | 6.157 | 10.615 | 10.615 |
| static_phase_error_ps | 4.975 | 4.975 | 8.278 | 8.278 |
| ref_spur_dbc | -48.42 | -47.17 | -54.41 | -52.64 |
| power_mw | 18.3822 | 18.3833 | 14.9805 | 14.9860 |

The settling run is unchanged (the same figures). At tt the counter's release at 150 ns lies
inside the read, as it lay inside the old one at 60 ns, and moves the held ring by about
+0.1 MHz; tr_held_drift_khz carries it.

## 3. Run time

| run (sim) | tt old | tt new | ss old | ss new |
|---|---|---|---|---|
| char, fine, vctrl (wall, s) | 130 + 57 + 107 | 127 + 57 + 109 | 116 + 57 + 95 | 111 + 57 + 89 |
| settle (wall, s) | 239 | 246 | 257 | 248 |
| held1, held2 and their operating points (wall, s) | 138 | 214 | 159 | 226 |
| operating point and transistor run (wall, s) | 341 | 369 | 370 | 388 |
| whole bench, CPU (user + sys, s) | 1035 | 1144 | 1080 | 1142 |

The old bench's sim runs give the CI run's step_mismatch_pct, lock, phase error, spur, power and
tr_held_mhz figures (section 2) unchanged. Walls of one run move by up to 8 % with the machine's
load (settle 239-257 s with the same deck). The later opening costs about 90 ns of the whole level
in two runs: 110 s of CPU at tt, 63 s at ss.

The bench stays over the architecture's 15 minutes (signoff/pending, loop_run_time). The settling
run (at least 5 us: design review of the plan, "Lesser remarks"; its 40 ps step: doc/failures.md)
and the ten reference cycles at 20 ps (about 422 ns of the 600 ns transistor run) take about 500 s
and set the lock, spur and phase error figures; the sweeps keep the 20 ps that the ring's edges
need (doc/notes/osc.md, section 5) and take 260-295 s; the tt band choice rests on 4 MHz (band 4
at 743.7 MHz against band 5 at 860.2), so the band windows were not shortened.

At ff the new bench gives step_mismatch_pct 13.00 % (15.63 in CI), lock_error_ps 4.615, ref_spur_dbc
-46.87 (-47.27), power_mw 22.7057 (22.7050), 1097 s of CPU (sim, ff, 2026-12-23, one run beside others).

## 4. Progress of `make loop`

`signoff sim` sends a command bench's standard output and error to command.log in the run folder
and prints only the figures once the bench ends, so `make loop` was silent for the whole run. The
bench now writes a line as each ngspice run ends (run, deck, wall and CPU seconds of that run) to
standard error, which lands in command.log, and appends it to the file that $BENCH_PROGRESS names;
the loop target sets that to build/loop.progress and follows the file until signoff ends. The
figures the bench prints are unchanged.

`make loop`, 2026-12-24, sources of commit ac9ef62, at a load average of 7 to 11 on the 8-core
machine: exit 0, 22.3 minutes wall, 1161.9 s of CPU (user + sys, /usr/bin/time over make). Thirteen
progress lines came out as their runs ended, the first after 93 s. CPU seconds of each run:

| run | char | fine | vctrl | settle | pump | refdrv | op_held1 | held1 | op_held2 | held2 | op | transistor | kvdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CPU (s) | 82.2 | 44.1 | 73.8 | 236.3 | 2.1 | 0.4 | 3.9 | 67.5 | 5.5 | 160.8 | 7.1 | 455.5 | 14.6 |

Its figures: loop_band 4, loop_fine 7, loop_vpre_v 0.8034, loop_kvco_mhz_per_v 437.3, lock_error_ps
6.517, static_phase_error_ps 5.071, settle_step_mismatch_pct 6.93, step_mismatch_pct 9.51,
ref_spur_dbc -47.17, power_mw 18.3835, tr_kvco_mhz_per_v 447.9, loop_ring_ma 7.517. The filter as
the bench reads it: R 43.746 kOhm, C1 39.101 pF, C2 1.999 pF, Icp 12.890 uA.

## 5. The larger fine capacitors

With stage 2's fine capacitors at 2.0 x 3.0 um (doc/notes/ring.md, section 9) the bench finds
800 MHz at tt in band 5 with no leg (vctrl 0.690 V), against band 4 with seven legs (0.803 V)
before. The transistor run's phase errors are within 7 ps of the earlier run's at every cycle
(-400, -362, -295, -215, -130, -49, +20, +71, +105 ps), but the held level's Kvco there is 418.7
MHz/V against 447.9, so the model, which takes that Kvco, now corrects more slowly and
step_mismatch_pct rose from 9.51 to 17.50 % (limit 20). The held secant agrees with the control
sweep (416.8 MHz/V over 0.65-0.75 V), so the slower model is not a misread Kvco; why the loop's
correction does not follow Kvco here was not separated. At ss and ff the rows hold with the lock
points in band 7, seven legs, and band 3, three legs: 11.52 and 13.30 %.

| figure | tt | ss | ff |
|---|---|---|---|
| band, legs | 5, 0 | 7, 7 | 3, 3 |
| tr_kvco_mhz_per_v | 418.7 | 247.5 | 540.7 |
| step_mismatch_pct | 17.50 | 11.52 | 13.30 |
| lock_error_ps | 9.33 | 10.99 | 4.55 |
| ref_spur_dbc | -47.52 | -52.71 | -46.81 |
| power_mw | 18.17 | 14.99 | 22.69 |

Runs: `signoff sim signoff/chargetileclock.toml loop --corner tt|ss|ff --out build/chk-loop...`,
2026-12-24, extracted ring core with the larger fine capacitors, other blocks on their schematics.
