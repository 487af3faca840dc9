# Faults: the regulator's injection capacitor

Fault ldo_cx_mirror_side (tests/faults/ldo_cx_mirror_side.patch, [[fault]] in
signoff/chargetileclock.toml) puts the top plate of the regulator's supply-injection capacitor CX on
x, the diode side of the M7/M8 mirror, where cells/ldo.sch has it on o1: one net label between the
mirror's two drains. On o1, CX's current sets gp = -(CX/CC) vdd above the dominant pole and cancels
the follower's drain feedthrough; on x the mirror hands it to o1 with its sign reversed, and it adds
to the feedthrough. The regulator still holds its level (vreg_v, own_ua and byp_drop_mv are
unchanged; the noise figures move by at most 0.53 nV/rtHz), so only the rejection shows the slip.
signoff simulates the row ldo_rejection_10m_budget alone on the patched copy after `make netlists`:
the ldo bench at tt, ss and ff, about 6 s in all.

Supply rejection in dB at tt (1.8 V, 27 C) / ss (1.71 V, 125 C) / ff (1.89 V, -40 C), 8 mA, bench
ldo, schematic, `signoff sim signoff/chargetileclock.toml ldo --corner tt,ss,ff -j 1` on the tree
and on copies of it (2026-12-24):

| cells/ldo.sch | psrr_100k_db | psrr_1m_db | psrr_10m_db |
|---|---|---|---|
| CX on o1 (the regulator) | 68.7 / 63.4 / 68.8 | 61.1 / 59.5 / 60.1 | 40.8 / 39.5 / 40.1 |
| CX on x (the fault) | 61.6 / 58.0 / 63.5 | 44.5 / 41.4 / 46.8 | 24.4 / 21.0 / 27.1 |
| CX on vss, no injection (comparison only) | 65.0 / 60.5 / 66.5 | 50.7 / 46.5 / 53.5 | 31.0 / 26.6 / 34.1 |

With the fault the 10 MHz figure misses the row's 26 dB at tt (by 1.6 dB) and ss (by 5.0 dB) and
meets it at ff; the 100 kHz and 1 MHz rows still pass. The copy with no injection lies between the
two: the fault loses the cancellation and adds the injected current to the feedthrough.

The check faults judged it with the configuration's two other faults (`signoff run
signoff/chargetileclock.toml --only faults -j 2`, 2026-12-24): 3 of 3 caught, ldo_cx_mirror_side by
spec:ldo_rejection_10m_budget, 20.98 dB at ss; 685 s wall, of which the fault's copy took 6.6 s
(doc/run-times.md).
