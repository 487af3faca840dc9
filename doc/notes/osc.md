# osc bench: schedule, settling of the first read, run time

The osc bench (bench/osc.spice) on the extracted ring core (build/extracted/ring_core.spice, written
by `signoff extract signoff/ring_core.toml ring_core`), trap, 20 ps steps. "Old" is the bench of
commit 62eb4f6, kept as bench/dev/osc_ref.spice; "new" is the present bench. All runs are development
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
