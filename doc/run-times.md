# chargetileclock: bench run times

Wall times of the benches (design review D11: the benches must fit CI). Measured on this project's
8-core machines; each ngspice run is single-threaded. The osc and ldo times are from a whole sign-off
run on a clean clone (2026-12-21), which ran 16 osc runs side by side on 8 cores; the loop times are
the loop bench's own `loop_wall_*_s` figures (printed by every run of bench/loop.py), from its runs
at tt (`make loop`). The run of 2026-12-22 had the machine to itself and still took 1.3-2.4 times
as long as the runs of 2026-12-21, step for step: the machines differ in speed.

| bench | run | wall time | note |
|---|---|---|---|
| osc | one corner and temperature, or one mismatch sample (3.54 us transient, 108 code points of 30 ns, 20 ps steps) | 16-18 min each with 8 running at once (2026-12-21); 28 min each with 8 running at once (2026-12-22) | 6 temperature runs and 10 mismatch samples a sign-off run: two waves of eight |
| osc | the bench as it stands: corner runs unchanged; a mismatch sample runs the 64 fine points alone (2.22 us transient) | about 23 min each with 8 running at once (2026-12-22, development runs of the samples) | the second wave (eight samples) is shorter |
| ldo | one corner (.op, .ac, .noise, a second .op in bypass) | 1-2 s | |
| loop | characterisation: band sweep (240 ns), fine sweep (240 ns), vctrl sweep (150 ns) | 153 s, 125 s, 65 s (2026-12-21); 204 s, 207 s, 115 s (2026-12-22) | loop_wall_char_s, _fine_s, _vctrl_s at tt |
| loop | operating point (loop_op.spice) and the short run that finds the first feedback edge (100 ns) | 8 s, 40 s (2026-12-21); 7 s, 70 s (2026-12-22) | loop_wall_op_s, _first_s at tt |
| loop | the closed loop, 5 us at N = 32 (loop_run.spice, steps at most 40 ps) | 1709 s and 1376 s (28.5 and 23 min) beside sign-off runs, 1377 s (23 min) at tt and 1419 s at ff in the sign-off run, side by side (2026-12-21); 3289 s (55 min) at tt alone (2026-12-22) | loop_wall_loop_s |

What was done to fit:
- One osc transient a corner, temperature and sample, with the codes stepped by sources (108
  points), in place of an operating point a code.
- The sign-off run starts the loop bench only once both waves of osc runs have finished, so its
  wall time is about two osc runs plus one loop run. With 28-minute osc runs and the 65-minute loop
  that came to about 125 minutes on the machine of 2026-12-22, over CI's two hours. A mismatch
  sample now runs only the 64 fine points that its rows read (2.22 us in place of 3.54 us), so
  that the second wave of osc runs (eight samples) is shorter and the loop can start sooner. No
  whole sign-off run with this bench finished here, so its total time on this machine is an
  estimate (about 115 minutes: 28-minute corner runs, 23-minute samples, then the loop), not a
  measurement. Shorter
  points for every run (26 or 28 ns, four periods, 25 ps steps) were tried and dropped: they moved
  the figures (doc/failures.md).
- The loop decks step at most 30 ps (characterisation) and 40 ps (the 5 us run) instead of the
  10 ps that ngspice takes from the print step, and use KLU. About 4 Newton iterations a step at
  3-5 ms each on the ~820 devices of the whole level set the cost.
- Device bypass was tried and dropped: it made the operating point false and, in the transient,
  let slowly moving gates leak charge (doc/failures.md).

The loop bench as a whole took about 35 minutes at tt on 2026-12-21 (6 minutes of characterisation,
28.5 of closed loop) and 65 minutes on 2026-12-22 (10 and 55), more than the 30 minutes a corner after which the specification asks for its
two-run split (a settling run with behavioural oscillator and dividers, then ten reference cycles on
transistors alone). That split is not built yet; signoff/pending lists it (loop_two_run_split).
