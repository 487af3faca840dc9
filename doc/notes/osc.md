# osc bench: schedule, settling of the first read, run time

The osc bench (bench/osc.spice) on the extracted ring core (build/extracted/ring_core.spice, written
by `signoff extract signoff/ring_core.toml ring_core`; since commit 3f678bb the benches simulate the
merged extraction build/layout/ring_core.spice), trap, 20 ps steps. "Old" is the bench of
commit 62eb4f6, kept as bench/dev/osc_ref.spice; "new" in sections 1-5 is the bench of commit
97387f1 (kept as bench/dev/osc_base.spice), and section 6 gives the present bench. All runs are development
runs of 2026-12-23 on the extracted core, one ngspice thread each, beside five to eight other
simulations on the same 8-core machine.

## 1. Schedule

| | old | new |
|---|---|---|
| first vmid read after a band change, corner run | 14 ns | 44 ns |
| the same, mismatch sample | 14 ns | 30 ns |
| vmid reads, bands 0-7, corner run | 21, 15, 10, 10, 10, 10, 10, 10 ns | 21, 15, 10, 8, 6, 6, 6, 6 ns |
| vmid reads, bands 0-7, mismatch sample | 21, 15, 10, 10, 10, 10, 10, 10 ns | 14, 10, 8, 6, 6, 6, 6, 6 ns |
| high reads (3 legs, 0.95 V) | 21, 15, 10, 10, 10, 10, 10, 10 ns | unchanged |
| low reads, fmin, fmax, bypass block | | unchanged |
| simulated time, corner run / sample | 1525 / 1038 ns | 1591 / 878 ns |

Windows hold 2.5 periods of the band's slowest point, and 6 ns at least: at ss 125 C for a corner
run (band 0 at 122 MHz), at tt 27 C for a sample (band 0 near 200 MHz). Shorter vmid reads were
checked on waveforms written from the old schedule at tt -40 C: in band 0 (215 MHz) 8-16 ns reads
give every fine step within 0.03 points of the 21 ns read; in band 7 (990-1032 MHz) 6 ns reads give
every step within 0.024 points of the 10 ns read, on clk and on the ring's differential output alike.
At ff -40 C bands 6 and 7 run at 1.17-1.31 GHz, where the 20 ps step beats with the period: there
single points move by up to 0.08 % with the read's start, whatever its length (section 3).

## 2. Settling of the first vmid read (bench/dev/osc_first.spice)

Frequency over 8 ns from each delay after the change, as a share of its mean from 70 to 110 ns.
Corner run: band k-1 at 0.50 V with legs 1-3, then band k at vmid with no leg (a block's start).
Sample: band k-1 at vmid with legs 1-7, then band k with no leg.

| run | change | 14 ns | 22 ns | 30 ns | 38 ns | 46 ns |
|---|---|---|---|---|---|---|
| corner, tt -40 C | 1 to 2 | -0.92 % | -0.10 % | +0.01 % | +0.02 % | +0.01 % |
| corner, tt -40 C | 3 to 4 | -1.69 % | -0.24 % | -0.03 % | -0.01 % | 0.00 % |
| corner, tt -40 C | 6 to 7 | -0.32 % | -0.05 % | +0.01 % | +0.03 % | +0.09 % |
| corner, ss 125 C | 3 to 4 | -4.19 % | -0.98 % | -0.23 % | -0.04 % | -0.01 % |
| corner, ss 125 C | 6 to 7 | -1.12 % | -0.26 % | -0.07 % | -0.02 % | 0.00 % |
| corner, ss -40 C | 3 to 4 | -7.02 % | -4.18 % | -2.83 % | -1.91 % | -1.30 % |
| corner, ss -40 C | 6 to 7 | -2.25 % | -1.33 % | -0.84 % | -0.60 % | -0.40 % |
| sample, tt 27 C | 1 to 2 | -1.06 % | -0.06 % | -0.01 % | +0.01 % | +0.01 % |
| sample, tt 27 C | 3 to 4 | -1.67 % | -0.22 % | -0.04 % | -0.01 % | 0.00 % |
| sample, tt 27 C | 6 to 7 | -0.24 % | -0.04 % | 0.00 % | +0.01 % | +0.01 % |
| sample, ss -40 C | 3 to 4 | -7.05 % | -4.19 % | -2.85 % | -1.93 % | -1.29 % |

The old bench read band k's first point 14-24 ns after the change: at tt -40 C band 4's first point
read 707.3 MHz against 717.5 settled, and its first fine step 2.09 % against 0.71 %. Its second
point, 26-36 ns after the change, still read about 0.3 % low in band 4 at ss 125 C. At ss -40 C
bands 2 and 4 still rise 0.2-0.5 % over the last 30 ns of the 110 ns after a band change, with or
without the control step; band 7 settles in about 55 ns after a sample's change and 80 ns after a
corner run's. No read in a block of practical length is settled there: the ring's band gates follow
vcg slowly when cold (signoff/pending, ring_control_settling).

## 3. Old and new bench on the same extracted netlist

Corner runs: `signoff sim bench/dev/osc_ref.toml osc_ref` (old) and `signoff sim
bench/dev/osc_time.toml osc` (new), `--corner C --at temp=T --samples 0 -j 1`. Sample: the run deck
of the tt corner at 27 C with MC_MM_SWITCH = 1 and seed 1, old and new bodies on the same header.

| figure | tt -40 C old | new | ss 125 C old | new | ff -40 C old | new |
|---|---|---|---|---|---|---|
| fmin_mhz | 169.816 | 169.816 | 103.154 | 103.154 | 238.511 | 238.511 |
| fmax_mhz | 1083.69 | 1083.45 | 784.801 | 784.396 | 1378.15 | 1379.00 |
| bypass_fmin_mhz | 209.639 | 209.630 | 127.854 | 127.854 | 312.964 | 312.956 |
| bypass_fmax_mhz | 1536.18 | 1536.90 | 1012.80 | 1012.41 | 1954.95 | 1953.50 |
| search_b0_mhz | 219.036 | 219.036 | 124.553 | 124.553 | 297.093 | 297.093 |
| search_b7_mhz | 1009.34 | 1009.43 | 722.749 | 722.909 | 1282.31 | 1282.39 |
| band_overlap_pct | 9.871 | 9.797 | -38.659 | -38.894 | -3.265 | -3.331 |
| fine_step_min_pct | 0.379 | 0.359 | 0.650 | 0.639 | 0.470 | 0.444 |
| fine_step_max_pct | 2.087 | 0.784 | 3.935 | 1.047 | 0.842 | 0.664 |
| ring_ma | 7.404 | 7.418 | 6.153 | 6.153 | 9.092 | 9.091 |
| duty_pct | 51.06 | 51.00 | 48.76 | 48.74 | 51.40 | 51.40 |

| run | largest frequency change, points 64-83 | largest step change, legs 3-7 | legs 2 | first legs |
|---|---|---|---|---|
| tt -40 C | -0.21 % (low read, band 3) | +0.042 points | -0.077 points (band 4) | -1.38 points (band 4) |
| ss 125 C | -0.14 % (low read, band 2) | -0.036 points | -0.338 points (band 4) | -3.03 points (band 4) |
| ff -40 C | -0.07 % (bypass fmax) | +0.071 points (band 6) | -0.015 points | -0.28 points (band 4) |
| sample, tt 27 C | (none read) | +0.024 points | -0.055 points (band 4) | -1.36 points (band 4) |

Sample, tt 27 C: fine_step_min_pct 0.555 old, 0.542 new; fine_step_max_pct 2.104 old, 0.800 new.

Every frequency but the first two vmid points after a band change is within 0.3 % of the old bench,
and every fine step from the third leg on within 0.05 points but two at ff -40 C: band 6's point
with 5 legs reads 0.065 % higher, and the steps on either side of it move by +0.071 and -0.067
points. There band 6 runs at 1.2 GHz, where the 20 ps step beats with the period. A trial with 10 ns
reads in bands 6-7 (the old length) moved other points instead, band 6 with 4 legs by -0.052 % and
band 7 with 7 legs by -0.082 % (steps by up to 0.066 points): the offset comes with the read's
start, 30 ns later than in the old bench, not with its length, and the old bench carries the same
error. The first and second legs after a band change differ by what the old bench's early read
left out (section 2); the new first points match the settled frequencies of bench/dev/osc_first.spice
(tt -40 C: band 2 450.40 against 450.43 MHz, band 4 717.47 against 717.47). band_overlap_pct rests
on the low reads, which move by up to 0.21 %; over band 0's small span that is 0.07-0.24 points.

## 4. Run time

CPU time (user + sys, /usr/bin/time) of one signoff sim or ngspice run, beside five to eight other
simulations (load average 6-9 on 8 cores):

| run | old | new |
|---|---|---|
| corner, tt -40 C | 646 s | 707 s |
| corner, ss 125 C | 755 s | 626 s |
| corner, ff -40 C | 706 s | 759 s |
| sample, tt 27 C | 478 s (200608 Newton iterations) | 378 s (170254) |

Four runs side by side or one alone were not measured: the machine was shared. A corner run is 4 %
longer in simulated time and a sample 15 % shorter (15 % fewer iterations). The 6 and 4 minutes
are not reached.

## 5. Solver settings tried (tt -40 C, 300 ns of the old schedule, band 0 or band 7 throughout)

| setting | band | timepoints | iterations | CPU | fine steps against 20 ps |
|---|---|---|---|---|---|
| trap, 20 ps (the bench) | 0 | 15185 | 52650 | 120 s | |
| trap, 40 ps | 0 | 8449 (581 rejected) | 33636 | 81 s | within 0.013 points, +0.07 % in frequency |
| trap, 20 ps | 7 | 15862 (566 rejected) | 66090 | 163 s | |
| trap, 40 ps | 7 | 15932 (4626 rejected) | 70645 | 201 s | up to 0.33 points, -0.50 % in frequency |
| reltol 2e-3 | 0 | 15065 | 51330 | 143 s | within 0.012 points |
| abstol 1e-9, vntol 1e-5 | 7 | 15816 | 64554 | 160 s | |
| bypass = 1 | 0 | 15065 | 37168 | 95 s | the ring did not start (operating point failed) |

The ring's edges hold the step near 20 ps in the upper bands whatever the limit, and the Newton
iterations (3.5-4.2 a point) do not fall with looser tolerances. A larger step would serve bands 0-2
only, in a second transient of its own with its own start, for about 10 % of a run.

## 6. Second cut: first read at 40 ns, 1 ns after a fine leg, KLU

"Old" is the bench of commit 97387f1, kept as bench/dev/osc_base.spice (`signoff sim
bench/dev/osc_base.toml osc_base`); "new" is the present bench (`signoff sim bench/dev/osc_time.toml
osc`), both `--corner C --at temp=T --samples 0` on the same extracted netlist (build/extracted/
ring_core.spice of 2026-12-23). Sample: the run deck that signoff writes for the tt sample 1 (27 C,
MC_MM_SWITCH = 1, seed 1) with the old and new bodies, run by ngspice with signoff's .spiceinit.
Development runs of 2026-12-23, extracted layout, two osc runs side by side beside the other work on
the machine (load 3-7 on 8 cores).

| change | corner run | sample |
|---|---|---|
| first read at 40 ns, not 60 (band 0 from .ic settles within 30 ns: period 4962 +- 1.5 ps from 25 ns on, vreg within 0.1 mV from 30 ns, tt 27 C) | -20 ns | -20 ns |
| a fine leg switched 1 ns before its read, not 2 | -56 ns | -56 ns |
| `.option klu` (the same figures to the last digit on a sample; 363 against 382 s) | -5 % CPU | -5 % CPU |
| simulated time | 1515 ns (1591) | 802 ns (878) |

| figure | tt -40 C old | new | ss 125 C old | new | ff 125 C old | new |
|---|---|---|---|---|---|---|
| fmin_mhz | 174.6 | 174.6 (+0.002 %) | 106.2 | 106.2 (+0.002 %) | 258.9 | 258.9 (+0.001 %) |
| fmax_mhz | 1135 | 1135 (-0.048 %) | 822.1 | 822 (-0.012 %) | 1252 | 1252 (+0.010 %) |
| bypass_fmin_mhz | 215.4 | 215.4 (-0.006 %) | 131.4 | 131.4 (+0.007 %) | 334.5 | 334.5 (-0.000 %) |
| bypass_fmax_mhz | 1614 | 1615 (+0.071 %) | 1062 | 1062 (-0.011 %) | 1649 | 1649 (+0.017 %) |
| search_b0_mhz | 225.3 | 225.3 (-0.003 %) | 128.3 | 128.3 (+0.002 %) | 296.1 | 296.1 (-0.001 %) |
| search_b7_mhz | 1056 | 1055 (-0.013 %) | 755.9 | 755.8 (-0.005 %) | 1167 | 1167 (-0.003 %) |
| band_overlap_pct | 9.655 | 9.596 (-0.059) | -38.93 | -39.19 (-0.256) | -51.91 | -51.95 (-0.037) |
| fine_step_min_pct | 0.5413 | 0.534 (-0.007) | 0.6702 | 0.6436 (-0.027) | 0.448 | 0.4377 (-0.010) |
| fine_step_max_pct | 0.8297 | 0.8442 (+0.015) | 1.142 | 1.172 (+0.030) | 0.6711 | 0.654 (-0.017) |
| ring_ma | 7.338 | 7.341 (+0.043 %) | 6.137 | 6.134 (-0.058 %) | 8.629 | 8.629 (-0.003 %) |
| duty_pct | 51.1 | 50.98 (-0.119) | 48.71 | 48.7 (-0.010) | 51.63 | 51.65 (+0.020) |

Sample, tt 27 C: fine_step_min_pct 0.5648 old, 0.5587 new (-0.006 points); fine_step_max_pct 0.8389
old, 0.8735 new (+0.035 points). With 2 ns kept after a fine leg (the rest as new): 0.5359 and
0.8475 (-0.029 / +0.009 points).

Every printed frequency is within 0.3 % of the old bench and both fine-step figures within 0.05
points. Single points and steps that are no figure move more: up to 0.12 / 0.22 % (the low
reads of bands 4 and 3 at tt -40 / ss 125 C) and 0.087 points (one step of band 5 or 4), since any change
of the schedule gives the ring another numerical trajectory. band_overlap_pct rests on those low
reads over band 0's small span: -0.06 points at tt -40 C, -0.26 at ss 125 C.

Tried and dropped:

- Reads of 5 ns in bands 3 and 4 ns in bands 4-7 for the samples (730 ns, 256 s): fine_step_min_pct
  0.5141 against 0.5648 (-0.051 points), one step of band 7 -0.091 points. Read offline on the old
  run's waveform the same windows moved the steps by 0.043 points at most; a new run's own trajectory
  adds as much again. 6 ns kept.
- Shorter first reads per band change (sample, tt 27 C, read on the old run's waveform): 0 to 1 and
  2 to 3 settle to 0.02 % in 18 ns, 3 to 4 needs 30 ns (-0.049 % at 26 ns), the others 26 ns; the
  gain, 32 ns a sample, was left for a run that checks it.
- bypass = 1 now starts the ring and cuts a sample to 235 s (323 s with the new bench as it is), but
  reads every point fast, by 0.1-0.2 % in band 0 and 2.0-2.8 % in bands 3-7 (fine_step_max_pct
  0.8881 against 0.8389 old): the skipped device evaluations change the ring's period. Dropped.

CPU time (user + sys, /usr/bin/time):

| run | old | new |
|---|---|---|
| corner, tt -40 C | 754 s | 496 s |
| corner, ss 125 C | 607 s | 420 s |
| corner, ff 125 C | 660 s | 492 s |
| sample, tt 27 C (ngspice alone) | 382 s | 323 s |

The old and new runs did not run side by side with the same neighbours; the load of the machine
moves these figures by 10-20 %, more than the 5 % of simulated time that was cut from a corner run.
The 450 s a corner run and 220 s a sample are not reached: the reads that are left (496 ns of 802 in a
sample, 8 ns and more a band in a corner run's bands 0-3) are held by the numerical noise of the
edges, and the band changes (30-44 ns each, ring_control_settling) by the circuit.
