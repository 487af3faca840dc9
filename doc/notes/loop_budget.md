# Loop bandwidth and peaking at the window's top

Rows bandwidth_low (at least 0.6 MHz) and peaking (at most 2 dB) at ss, where both miss at
N = 16, -40 C, vctrl 0.95 V. Loop figures are from the model (the sampled loop of model/budget.py
with the control lag) fitted to transistor runs of the model bench; range and band figures from
the osc bench on transistors. The ring core is the extraction (build/layout/ring_core.spice), the
other blocks their schematics. All runs of 2026-12-24, one corner each.

| run | what | CPU (user + sys) |
|---|---|---|
| base-ss | `signoff sim signoff/chargetileclock.toml model --corner ss`, the sources as committed | 674 s |
| win85-ss, win85-ff | the same bench on a development copy of bench/model.py (control grid 0.50, 0.55, 0.625, 0.725, 0.80, 0.825, 0.85, 0.875, 0.90, 0.95 V; the top case at vwin's measured high trip, not at 0.95 V) and a copy of vwin's netlist with the high taps at 0.85 / 0.83 V | 766 s, 687 s |
| win85-tt | as win85-ss with the grid of section 6 | 920 s |
| win865-ss, win885-ss | as win85-tt, high taps at 0.865 / 0.845 V and 0.885 / 0.865 V | 621 s, 720 s |
| win865-tt, win865-ff | as win865-ss at tt and ff | 687 s, 525 s |
| osc-V | the osc bench at ss, 125 C (`--at temp=125 --samples 0`) on a copy of bench/osc.spice with its high control level vhw at V (0.835, 0.869 and 0.849 V) instead of 0.95 V | 357, 355 and 288 s |
| vwin865 | bench/vwin.spice on the 0.865 V ladder (`signoff sim` of a copy of bench/dev/digital.toml) at tt, ss, ff, ss -40 C, ff 125 C 1.71 V, tt -40 C and tt 125 C | about 4 s a run |
| re-judged | model/budget.py on the ring points, pump currents and filter values that a run above read (its own ngspice output, no new simulation); on the same points it gives back that run's printed cases exactly | |

## 1. The cases at ss

base-ss prints bw_min_mhz 0.1836, bw_max_mhz 1.4412 and peaking_db 3.038. The least bandwidth
and the most peaking are both at N = 16, -40 C, 0.95 V; N = 32, -40 C, 0.95 V misses as well:

| case at 0.95 V | band | Kvco (MHz/V) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|
| N = 16, -40 C | 2 | 41.4 | 0.184 | 3.04 |
| N = 24, -40 C | 4 | 265.4 | 1.035 | 0.94 |
| N = 32, -40 C | 6 | 115.4 | 0.441 | 1.56 |
| N = 16, 125 C | 3 | 332.1 | 1.304 | 1.04 |
| N = 24, 125 C | 4 | 286.5 | 1.140 | 0.92 |
| N = 32, 125 C | 7 | 208.0 | 0.837 | 1.00 |

The lock bands' curves at -40 C (fine 3, the rail at its regulated level; MHz):

| vctrl (V) | 0.50 | 0.55 | 0.625 | 0.725 | 0.80 | 0.825 | 0.85 | 0.875 | 0.90 | 0.95 |
|---|---|---|---|---|---|---|---|---|---|---|
| band 2 (N = 16) | 289.6 | 302.9 | 334.8 | 356.0 | 397.3 | 404.9 | 411.2 | 416.0 | 418.4 | 420.4 |
| band 4 (N = 24) | 513.6 | 530.4 | 558.9 | 587.5 | 621.3 | 634.5 | 644.4 | 653.0 | 660.3 | 670.7 |
| band 6 (N = 32) | 692.7 | 710.3 | 735.1 | 786.0 | 804.0 | 809.3 | 814.1 | 818.3 | 822.2 | 828.0 |

(win85-ss; base-ss reads the lock bands within 1.2 % at its seven points.) Slow and cold, the
control saturates above about 0.85 V: band 2's slope falls from 252 MHz/V (0.825-0.85 V) to 192,
96 and 40 MHz/V over the next steps. At 125 C the lock bands (3, 4 and 7) keep 208-332 MHz/V at
0.95 V.

## 2. Where vctrl rests

At ss every band runs slower hot than cold (-8.7 % in band 2, -8.8 % in band 6 from -40 to
125 C, at vmid), so a locked loop that warms moves vctrl up and one that cools moves it down. A
search at -40 C closes N = 16 in band 2 at 0.821 V (fine 3) and N = 32 in band 6 at 0.780 V.
Warming from there, vctrl climbs the curve until it reaches vhi (0.933 V at ss), where drift
tracking adds a leg (about 0.86 % at ss) and vctrl falls back. Between 0.90 V and vhi band 2
changes by 0.3 %, which the ring's drift (8.7 % over 165 C) covers in about 6 C; over that span,
and for as long as the temperature stays in it, the loop rests with Kvco near 41 MHz/V. A 2 ms
ramp over 165 C crosses 6 C in about 70 us, some 80 times the loop's time constant there
(1 / (2 pi 0.18 MHz)). The case is a state the loop rests in, not one it passes through, and
tracking does not take it out: a leg is added only at vhi, above the flat part.

## 3. What the sampled loop needs

Above the filter's zero the open loop is near

    G(j w) = Icp R Kvco / (N j w),   so   w_c = Icp R Kvco / N,

and the sampled closed loop's -3 dB point is about 1.4 f_c when the phase margin is near 60
degrees (N = 16, -40 C, vmid at ss: Icp 5.75 uA, R 46.8 kOhm, Kvco 344 MHz/V give f_c 0.92 MHz
and 1.32 MHz sampled). Bisection of Kvco in model/budget.py at each case's Icp, R, C1, C2 and
lag gives the least Kvco for each row:

| corner | for 0.6 MHz | for 2 dB |
|---|---|---|
| ss (base-ss cases) | 149-156 MHz/V | 70-80 MHz/V |
| tt (tests/cases/model/loop_cases_tt.json) | 145-151 MHz/V | 83-95 MHz/V |

The flat case has 41.4 MHz/V, 3.7 times short. Whatever raises the loop gain everywhere is held
by bandwidth_high: 1.94 / 1.44 / 2.14 MHz at tt / ss / ff in the clean-clone CI run of
2026-12-23 (model) leave 1.29 / 1.74 / 1.17 times. No pump or filter setting gives one case 3.7
times the gain without the others; the case must move to where Kvco holds.

## 4. Attempts

### 4.1 Pump current following the ratio

The pump's trim (x1.25) at every ratio, or a unit current raised at N = 16 only, in the base-ss
cases and the tt cases (re-judged):

| pump | ss: bw_min, peaking | tt: bw_max, peaking |
|---|---|---|
| as built | 0.184 MHz, 3.04 dB | 1.939 MHz, 1.26 dB |
| x1.25 at every ratio (trim) | 0.218 MHz, 2.64 dB | 2.306 MHz, 1.82 dB |
| x1.5 at N = 16 | 0.252 MHz, 2.35 dB | 2.217 MHz, 1.77 dB |
| x2 at N = 16 | 0.324 MHz, 3.37 dB (N = 16, 125 C, vmid) | 2.723 MHz, 2.73 dB |

Not met. The flat case alone reaches 0.6 MHz at x3.75; x2 at N = 16 already breaks
bandwidth_high and peaking at tt.

### 4.2 Filter

R and C1 scaled in the same cases (re-judged); C2 as built, with the ring's pin:

| filter | ss: bw_min, peaking | tt: bw_max, peaking |
|---|---|---|
| R x1.25 | 0.209 MHz, 2.34 dB | 2.146 MHz, 2.43 dB |
| R x1.25, C1 x1.25 | 0.200 MHz, 2.28 dB | 2.149 MHz, 2.37 dB |
| R x1.5, C1 x1.5 | 0.227 MHz, 3.53 dB | 2.264 MHz, 3.65 dB |
| C1 x1.5 | 0.165 MHz, 2.22 dB | 1.944 MHz, 1.08 dB |
| C1 x2 | 0.155 MHz, 1.77 dB | 1.947 MHz, 0.99 dB |

Not met. A larger R lifts the flat case by its own factor only and lowers the ripple pole R C2
towards the lagged crossover of the fast cases; a larger C1 brings the flat case's peaking under
2 dB at twice the area but slows it further, and 28 plates already cost the ramp and relock rows
at ss (doc/failures.md, Model bench).

### 4.3 The window's top lowered

vwin's ladder with R1 and R3 traded so that R1 + R3 stays 31.22 um (the same 16 kOhm, bias
current, vmid and low taps); res_high_po 1.41 um taken as 0.274 kOhm + 0.226 kOhm/um:

| high taps at 1.45 V | R1, R3 (um) | ss trip (V) | ss bw_min / bw_max (MHz) | ss peaking (dB) | ss top cases at -40 C, N = 16 / 32 (MHz) | range_high, ss 125 C (MHz) | band_overlap, ss 125 C | tracking reserve, ss |
|---|---|---|---|---|---|---|---|---|
| 0.95 / 0.93 (as built) | 22.65, 8.57 | 0.933 | 0.184 / 1.441 | 3.04 | 0.184 / 0.441 | 822.0 | -39.3 % | 5.22 % |
| 0.885 / 0.865 | 25.76, 5.47 | 0.869 | 0.394 / 1.428 | 1.69 | 0.394 / 0.574 | 806.8 | -80.9 % | 3.18 % |
| 0.865 / 0.845 | 26.71, 4.52 | 0.849 | 0.730 / 1.727 | 1.53 | 0.749 / 0.783 | 802.8 | -94.7 % | 2.53 % |
| 0.85 / 0.83 | 27.42, 3.80 | 0.835 | 0.732 / 1.559 | 1.30 | 0.978 / 0.741 | 800.3 | -106.2 % | 2.07 % |

Model figures from base-ss, win885-ss, win865-ss and win85-ss; range_high and band_overlap from
osc-0.869, osc-0.849 and osc-0.835 at the model bench's measured trip (the osc bench's own run at
0.95 V read 822.0 MHz, doc/notes/osc.md, section 6; band_overlap -39.3 % is the CI run's);
model_reserve_tracking_pct as the model bench prints it. Every tap setting kept ramp_unlocks 0
(ramp_period_err_pct 0.80-1.02 %) and relock_us 8.76 at ss.

The top is held from both sides at ss. Cold, band 2 saturates above about 0.86 V, so a trip at
0.869 V leaves N = 16 at 102 MHz/V (0.394 MHz); hot, band 7 with seven legs reaches 800 MHz only
above about 0.835 V (800.3 MHz there, 0.04 % over the limit). Taps at 0.865 V put the trip
between: 0.730 MHz (the least bandwidth is then at the window's low end, N = 32, 125 C, 0.50 V,
as it is at tt and ff) and 802.8 MHz.

At tt and ff the top is not where the rows are decided. With taps at 0.85 V, win85-tt and
win85-ff print bw_min_mhz 0.864 / 0.725, bw_max_mhz 1.898 / 2.123 and peaking_db 1.21 / 1.44
(trips 0.854 / 0.871 V; the CI run's 0.95 V window: 0.865 / 0.724, 1.94 / 2.14, 1.26 / 1.44),
each extreme at 0.50 V or vmid; ramp_unlocks 0 and relock_us 8.92 / 7.72. With taps at 0.865 V
(win865-tt, win865-ff: trips 0.868 / 0.885 V) the bench prints 0.864 / 0.726, 1.898 / 2.124 and
1.21 / 1.44, ramp_unlocks 0, relock_us 8.92 / 7.72 and model_reserve_tracking_pct 6.63 / 8.57
(9.7 / 8.0 in the CI run).
vwin865 reads the high trip at 0.866-0.875 V, the hysteresis 20.9-24.2 mV and vmid 0.725-0.728 V
over the seven conditions, on a 1.45 V bench rail; the model bench's 0.849 V is the same ladder on
the ss regulator's 1.42 V.

## 5. What it costs, and what is left

- range_high at ss 125 C falls from 822.0 MHz (2.7 % margin) to 802.8 MHz.
- band_overlap, already unmet, falls at ss 125 C from -39.3 % to -94.7 %: the bands' spans are read
  between the window's ends.
- Tracking range. The window above vmid shrinks from 0.22 to 0.14 V at ss, and 800 MHz at 125 C
  locks in band 7 at fine 5 (0.826 V) instead of fine 3 (0.879 V). On the measured curves, the range
  that a search at -40 C leaves before the last leg (N = 32, band 6) falls from 6.7 to 5.2 %,
  against the band's -8.8 % from -40 to 125 C: short with either window. The ramp row holds
  because it runs the model's ring, which is linear in vctrl at vmid's Kvco and so reaches farther
  than the measured curve near the window's ends.
- The benches judge the window that vwin makes only after the changes of section 6.

The rows stay unmet as built (signoff/pending). The ss corner asks for a low top when cold and a
high one when hot: a trip that rises with temperature (about 0.2 mV/C, 0.835 V at -40 C and
0.87 V at 125 C) would give both, since band 7 at ss -40 C already runs 814.7 MHz at vmid and
fine 3 (CI run of 2026-12-23). Neither that nor a ring whose control holds 155 MHz/V up to the top
when slow and cold (signoff/pending, ring_kvco) is built.

## 6. The bench changes the new window needs

bench/model.py judges the window's top at V_ENDS[1] = 0.95 V whatever vwin does, and its control
grid has no points within 0.05 V (KVCO_END_HALF) of a 0.835-0.886 V trip. The change run in
win85-tt, win865-ss, win865-tt, win865-ff and win885-ss:

    -V_GRID = [0.50, 0.55, 0.625, 0.725, 0.825, 0.90, 0.95]
    +V_GRID = [0.50, 0.55, 0.625, 0.725, 0.80, 0.825, 0.85, 0.90]
    -            for vc in (V_ENDS[0], vmid, V_ENDS[1]):
    +            for vc in (V_ENDS[0], vmid, vhi_rise):

It adds one control point a lock band and temperature (6-9 of about 100 ring windows). A trip
above 0.90 V (taps above about 0.88 V, at ff) would leave one point within 0.05 V and stop the
bench. The slope over the points within 0.05 V of the trip reads Kvco lower when the window
reaches past the knee: at 0.869 V the points 0.825, 0.85 and 0.90 V gave 102 MHz/V in band 2,
where the full grid of win85-ss gives 181 MHz/V there.

bench/osc.spice reads fmax_mhz and the bands' high ends at vhw = 0.95 V; range_high's row reads at
the window's high threshold, so vhw follows the trip. bench/cp_pfd.spice's vhi_pt (0.95 V) is then
outside the window. tests/cases/model/loop_cases_tt.json (bench/lpf_budget.py's cases) is remade
by `make lpf-cases`.
