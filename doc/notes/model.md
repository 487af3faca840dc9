# model: block characterisation, fit and loop budget

The model bench (`bench/model.py`, bench `model`, a command bench with every block in `cell`)
measures the blocks on transistors at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`,
fits the real-number model's parameter file from those runs (`model/fit.py`), runs the loop budget
(`model/budget.py`) and then the real-number model around pll_ctrl for the ramp and relock rows. It
works in `$SIGNOFF_DIR`, writes the fitted `corner_CORNER.svh` and `noise_CORNER.json` there and
never into the repository, shares no result with another bench, and ends with a non-zero status
when a simulation, a compile or a measurement fails. Development runs:
`signoff sim bench/dev/model.toml model --corner tt,ss,ff -j 2`.

## 1. Characterisation runs

Each deck below is one ngspice run at one temperature (`.temp` after the corner header), one
thread, trap integration (gear for the kicks). The ring's first window allows 30 ns for its bias to
settle, and each window reads three periods or more (20 ns in band 0, 6 ns from band 5 up). The ring decks feed the ring from a rail source so that the regulator is
measured on its own; every block carries its next stage and the architecture's wire loads.

| deck | blocks | read | temperatures |
|---|---|---|---|
| model_ring.spice | ring_core, d2s, spine, two div2 | frequency of each band at vctrl 0.40, 0.65, 0.75, 0.85 and 1.10 V (fine 3), fine 0 and 7 in bands 2 and 7, the rail 50 mV up in bands 2 and 7, rail current | corner: every point; -40 and 125 C: each band at the search point, and the rail step |
| model_ldo.spice | ldo, vwin, the ring as a load (its current and slope) | rail, rejection (AC, 10 kHz-100 MHz), output noise, taps 0-2, bypass rail and rejection, window thresholds on a 22 mV/us ramp, settling of the tap step 2 to 3 | -40 C, corner, 125 C (rejection, noise); the rest at the corner |
| model_delay.spice | ring_core, d2s, spine, three div2, retime, pfd as fb's load | ring to ck, ring to clk_drv, clk_drv to the spine end, ck to the first div2's q, that q to fb; with vdd and then the rail 50 mV up | corner |
| model_isf.spice | ring_core with its loads at the 800 MHz lock point | 18 charge kicks of 3 fC (40 ps) into op1, one every four periods from 60 ns (the ring's bias settles first), at phases spread by the golden ratio | corner |
| model_ringnoise.spice | ring_core, its six outputs held at 16 points of the running cycle | .noise of the current into op1 (1 kHz-1 GHz) | corner |
| model_pump.spice | cp with lpf; lpf alone; pfd, cp and lpf locked | Icp at N = 16, 24, 32, leakage, the preset path's resistance, pump noise with both currents on, the filter's impedance and resistor noise, net charge and overlap of a locked cycle, lw delay | corner |

## 2. Fit

`model/fit.py` turns the runs into the parameter file of the real-number model
(`model/corner.svh` gives the format). The ring's curves are moved from the deck's 1.45 V rail to
the fitted `REG_VREG_V` along the measured supply gain, which is taken on the line through bands 2
and 7.

| parameter | from |
|---|---|
| RING_F_BANDk_MHZ | band k at fine 3, interpolated at the measured vmid |
| RING_KVCO_BANDk_MHZ_V | least-squares slope over the control points within 0.1 V of vmid |
| RING_FINE_STEP_PCT | (f(fine 7) - f(fine 0)) / (7 f(fine 3)), mean of bands 2 and 7 |
| RING_DRIFT_PCT_PER_C | (f(125 C) - f(-40 C)) / (165 f(corner)), mean over the bands that run at both ends, each temperature with its own regulated rail |
| RING_KVDD_BAND0_MHZ_V, RING_KVDD_BAND7_MHZ_V | bands 0 and 7 with the rail at vdd against the deck's 1.45 V rail: the secant that bypass moves along (the budget's supply tones use the small rail step in the band that the search picks for 800 MHz) |
| VWIN_* | the ramp's crossings at vdd/2; the hysteresis is the smaller of the two |
| CP_*, LPF_* | Icp at N = 32 over 32; the locked cycle's net charge; the filter's R, C1 and C2 solved from its impedance at 1 kHz and 10 MHz |
| PFD_RESET_PS | up and dn both above vdd/2 at zero phase error (pfd outputs) |
| DLY_* | mean stage delays and their change for 50 mV on vdd |
| REG_* | rail at taps 3 and 0-2 (taps loaded with the ring as a resistor), bypass drop at the ring's current, time to 63% of the tap step |

The format has no place for the delay of the output path (d2s to the spine end), for the delay's
change with the rail, for the regulator's rejection against frequency, or for the curvature of the
ring's tuning towards the window's ends. The budget below uses them; the real-number model does
not.

## 3. Loop budget

For each ratio the lock point is the band that the search picks (nearest at fine 3 and vmid), then
the control voltage on the measured curve; fine legs are stepped when that voltage falls outside the
window. With Kvco the curve's slope there,

    G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N,   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),
    H = G / (1 + G),  Cs = C1 C2 / (C1 + C2).

The sampled PFD is not in H: each ratio prints `model_nN_sampling_cost_deg`, the phase of half a
reference period of delay at the unity-gain frequency, beside its phase margin.

Supply tones of 10 mV at 100 kHz, 1 MHz and 10 MHz reach the output as TIE phasors

    TIE = -(2 pi Kvdd reg(f) a / (j 2 pi f)) (1 - H) / (2 pi f0) + tau_out - H tau_fb,

with reg(f) the regulator's measured transfer (1 in bypass, the bypass AC), tau_out the change of
the output path's delay (d2s to the spine end) and tau_fb that of the feedback path (d2s to ck,
the first div2, retime), each from vdd and the rail. The three tones, turned so that their peaks
coincide, make an 800 MHz edge train over 25 us whose TIE (measure/tie.py) gives `tone_pp_ps`.

Random jitter is an estimate. The ring's phase density is

    S(f) = 6 [ <h^2 W> + <h sqrt(F)>^2 / f ] / (2 pi f)^2,

with h the sensitivity from the kicks (a Fourier series in phase) and W + F / f the noise current
into a node at each bias point; the six outputs are taken alike. The regulator's output noise
enters through Kvdd, the filter resistor's through Kvco, both left by the loop as |1 - H|^2; the
pump's noise with both currents on, scaled by the overlap's share of the reference period,
enters as N^2 |H|^2 (2 pi / Icp)^2. PFD and divider noise are not included. The integral runs from
10 kHz to 12.5 MHz at 800 MHz.

Figure 1 (doc/noise_tt.png, drawn by `doc/plot_noise.py` from the run's noise_tt.json) shows the
output phase noise by source at tt.

## 4. Ramp and relock

`bench/model_ramp_tb.sv` starts the model at -40 C with the ratio written, waits for the lock flag
and ramps to 125 C in 2 ms. It counts falls of the flag, slips (reference and feedback edge counts
more than one apart) and a ratio that never locks, and the largest period error from the first
lock. `bench/model_relock_tb.sv` locks at N = 16 at the corner's temperature, writes N = 32 and
times the write to the flag. Both are compiled with Icarus against the run's own parameter file.

The model's ring is linear in vctrl, while the measured curve flattens towards the window's ends,
so the model can reach a target that the transistors cannot. A ratio whose target has no lock point
on the measured curve inside the window at the corner's temperature therefore counts once more in
`ramp_unlocks` (the ramp passes through that temperature), and `relock_us` is not printed when
800 MHz is such a target.

## 5. Results

The whole sign-off run of 2026-12-22 (`signoff run signoff/chargetileclock.toml`, bench model at
tt, ss and ff; schematic netlists with the third-round ring, the 0.50 / 0.725 / 0.95 V window and
the 19.6 kOhm / 62 pF filter) printed the figures below. Every figure is from the model fitted at
that corner; random jitter is an estimate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bw_min_mhz | 1.245 | 1.251 | 0.918 | >= 0.6 |
| bw_max_mhz | 2.364 | 1.605 | 1.433 | <= 2.5 |
| peaking_db | 0.93 | 0.78 | 1.42 | <= 2 |
| tone_pp_ps | 35.6 | 72.3 | 29.3 | <= 100 |
| tone_bypass_pp_ps | 3004 | 5868 | 3910 | printed |
| rj_rms_ps (estimate) | 5.77 | 6.84 | 4.82 | <= 15 |
| ramp_unlocks | 0 | 0 | 0 | 0 |
| ramp_period_err_pct | 0.51 | 0.53 | 0.48 | <= 3 |
| relock_us | 8.60 | 6.96 | 8.52 | <= 12 |

The lock points at N = 32:

| at N = 32 | tt | ss | ff |
|---|---|---|---|
| band, fine legs | 3, 3 | 5, 3 | 2, 3 |
| vctrl (V) | 0.796 | 0.682 | 0.846 |
| Kvco (MHz/V) | 1310 | 722 | 798 |
| bandwidth (MHz) | 2.36 | 1.25 | 1.40 |
| ring supply gain (MHz/V) | 685 | 786 | 684 |
| ring phase noise at 1 MHz, open loop (dBc/Hz) | -105.3 | -105.0 | -102.9 |
| rj: ring, regulator, filter R, pump (ps) | 1.8, 2.1, 4.6, 2.2 | 2.4, 4.3, 4.3, 2.0 | 2.9, 2.0, 2.9, 1.5 |
| drift of the band at fixed codes, -40 to 125 C, rail at its regulated level (%) | 15.4 | 4.7 | 13.1 |

Kvco at the lock points is over the architecture's 700 MHz/V at tt (signoff/pending, ring_kvco);
the filter's R was lowered from 28 to 19.6 kOhm and C1 raised from 48 to 62 pF so that the
bandwidth row holds with it. The output and feedback paths change their delay with vdd by nearly
the same amount (-524 and -524 ps/V at tt), so the loop cancels their part of the low tones.

The bench took 237, 208 and 234 s at tt, ss and ff in the whole sign-off run, eight runs side by
side on an 8-core machine (model_wall_s).
