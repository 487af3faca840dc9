# model: block characterisation, fit and loop budget

The model bench (`bench/model.py`, bench `model`, a command bench with every block in `cell`)
measures the blocks on transistors at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`,
fits the real-number model's parameter file from those runs (`model/fit.py`), runs the loop budget
(`model/budget.py`) and then the real-number model around pll_ctrl for the tone, ramp and relock
rows and the logic bench's corner-dependent cases. It
works in `$SIGNOFF_DIR`, writes the fitted `corner_CORNER.svh` and `noise_CORNER.json` there and
never into the repository, shares no result with another bench, and ends with a non-zero status
when a simulation, a compile or a measurement fails. It runs two ngspice runs at once: the
temperature ends' ring runs, then their control grids and the pump and filter runs, go on a second
worker beside the corner's own ring, delay, kick and noise runs. Development runs, one corner at a
time: `signoff sim bench/dev/model.toml model --corner tt`.

## 1. Characterisation runs

Each deck below is one ngspice run at one temperature (`.temp` after the corner header), one
thread, trap integration (gear for the kicks). The ring's first window allows 30 ns for its bias to
settle, and each window reads three periods or more (20 ns in band 0, 6 ns from band 5 up). The
ring decks feed the ring from a rail source so that the regulator is measured on its own; every
block carries its next stage and the architecture's wire loads.

Each later ring window waits as long as its step needs. A first ring run at the corner's
temperature holds band 4 at 0.725 V, steps vctrl to 0.625 V and then the band to 3, each for
50 ns, and reads for each step the time after which every period stays within 0.2 % of the
settled frequency (`model_ring_settle_ctrl_ns`, `model_ring_settle_code_ns`) and the vctrl step's
mean delay tau (`model_ring_settle_tau_ns`, below). A window after a band, fine or rail step waits
the code time, and one after a step of k bands tau_code ln k longer, tau_code being the
exponential that reaches 0.2 % of the band step's frequency in the code time
(`model_ring_settle_tau_code_ns`; the band step moves fast and then creeps, so its mean delay would
be too short); one after a vctrl step of up to 0.1 V waits the control time, and one after a larger
step tau ln(step / 0.1 V) longer, as a first-order lag needs. The three windows of the first run
are read as ring points too. The drift gate of section 3 checks every window that a loop case
uses.

| deck | blocks | read | temperatures |
|---|---|---|---|
| model_ring.spice | ring_core, d2s, spine, two div2 | frequency of each band at vctrl 0.625, 0.725 and 0.825 V (fine 3), fine 0 and 7 in bands 2 and 7, the rail 50 mV up in bands 2 and 7, the rail at vdd in bands 0 and 7, rail current, the charge that the ring's vctrl pin takes at each control step; then a second run: a 50 mV vctrl step at the 800 MHz lock point held 50 ns (tau_ctrl), and the bands that the search picks for 400, 600 and 800 MHz at 0.50, 0.55, 0.90 and 0.95 V | corner: the settling run, then both runs; -40 and 125 C: each band at the search point and the rail step, then a second run with the control grid of the bands that the search picks there |
| model_ldo.spice | ldo, vwin, the ring as a load (its current and slope) | rail, rejection (AC, 10 kHz-100 MHz), output noise, taps 0-2, bypass rail and rejection, window thresholds on a 22 mV/us ramp, settling of the tap step 2 to 3 | -40 C, corner, 125 C (rejection, noise); the rest at the corner |
| model_delay.spice | ring_core, d2s, spine, three div2, retime, pfd as fb's load, at the 800 MHz lock point | ring to ck, ring to clk_drv, clk_drv to the spine end, ck to the first div2's q, that q to fb, the ring's frequency; with vdd and then the rail 50 mV up | corner |
| model_isf.spice | ring_core with its loads at the 800 MHz lock point | 32 Gaussian charge kicks of 3 fC (sigma 10 ps) into op1, one every four periods from 60 ns (the ring's bias settles first), at phases spread by the golden ratio; at most 6 ps a step (208 a cycle) | corner |
| model_ringnoise.spice | ring_core, its six outputs held at 16 points of the running cycle | .noise of the current into op1 (1 kHz-1 GHz) | corner |
| model_pump.spice | cp with lpf; lpf alone; pfd, cp and lpf locked | Icp at N = 16, 24, 32, leakage, the preset path's resistance, pump noise with both currents on, the filter's impedance and resistor noise, net charge and overlap of a locked cycle, lw delay | corner |
| model_pumpt.spice | cp with lpf; lpf alone | Icp at N = 16, 24, 32 and the filter's impedance | -40 and 125 C where the corner is not there |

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
| CP_*, LPF_* | Icp at N = 32 over 32; the locked cycle's net charge; the filter's R, C1 and C2 solved from its impedance at 1 kHz and 10 MHz, with the ring's vctrl pin at the 800 MHz lock point and the 20 fF wire load added to C2 |
| PFD_RESET_PS | up and dn both above vdd/2 at zero phase error (pfd outputs) |
| DLY_* | mean stage delays and their change for 50 mV on vdd |
| REG_* | rail at taps 3 and 0-2 (taps loaded with the ring as a resistor), bypass drop at the ring's current, time to 63% of the tap step |

The format has no place for the delay of the output path (d2s to the spine end), for the delay's
change with the rail, for the regulator's rejection against frequency, for the ring's supply gain at
the lock point, or for the curvature of the ring's tuning towards the window's ends. The tone run
of section 3 takes the first four from the bench on its command line; the curvature is in no model
run.

## 3. Loop budget

For each ratio the lock point is the band that the search picks (nearest at fine 3 and vmid), then
the control voltage on the measured curve; fine legs are stepped when that voltage falls outside the
window. With Kvco the curve's slope there,

    G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / (N (1 + s tau_c)),
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),   H = G / (1 + G),  Cs = C1 C2 / (C1 + C2).

tau_c is the ring's control lag: vctrl drives the control gate vcg through a V-to-I chain, so the
frequency follows vctrl late. The bench reads it on the second ring run at the corner's
temperature: a 50 mV vctrl step at the 800 MHz lock point, held 50 ns, gives the frequency's mean
delay

    tau_c = integral (f1 - f(t)) dt / (f1 - f0)

from the step, with f0 and f1 the frequency before and over the last 8 ns, the integral of f being
the count of ring periods (`model_ring_tau_ctrl_ns`). A first-order lag of that time constant has
the same phase as the measured response at frequencies well below 1 / tau_c, where the loop
crosses over.

C2 here holds the filter's own C2, the ring's vctrl pin and the wire load. The pin's capacitance
is the charge that the pin takes over a control step of the ring run, averaged over whole ring
periods on either side of the step, over the step: 0.33-0.78 pF at tt over the bands and the
window, 0.58 pF at the 800 MHz lock point.

The PFD samples the phase error once a reference period T. Taken as a charge Icp T e / 2 pi at
each reference edge, the loop is exactly the discrete one

    L(z) = T sum_{n >= 1} g(nT) z^-n
         = T A [ T z / (z - 1)^2 - tau_c E(c) + k (tau3 E(a) - tau_c E(c)) ],
    g(t) = A [ t - tau_c (1 - exp(-t / tau_c)) + k (tau3 (1 - exp(-t / tau3)) - tau_c (1 - exp(-t / tau_c))) ],
    A = Icp Kvco / (N (C1 + C2)),  tau2 = R C1,  tau3 = R Cs,  k = (tau2 - tau3) / (tau3 - tau_c),
    E(b) = 1 / (z - 1) - b / (z - b),  a = exp(-T / tau3),  c = exp(-T / tau_c),

which is T A [ T z / (z - 1)^2 + (tau2 - tau3) E(a) ] without the lag. model/step.py follows the
same lag event by event (the oscillator runs at f0 + Kvco (w - v0), w being vctrl through the lag),
and agrees with |H(z)| within 2 % with a 16 ns lag (tests/test_model_budget.py);
a lag of 1 / (2 pi 20 MHz) takes atan(0.05) from a 1 MHz loop's phase margin.

and the feedback edges follow the reference's phase as H(z) = L / (1 + L), on z = exp(j 2 pi f T)
up to fref / 2. The rows bw_min_mhz, bw_max_mhz and peaking_db are the -3 dB point and the largest
value of |H(z)|; the continuous transfer's figures are printed beside them (`_cont`). For the design
review's loop of finding C3 (N = 32, 1310 MHz/V, 19.9 kOhm, 62.2 pF, 2.0 pF) the continuous transfer
gives 2.35 MHz and 0.62 dB and H(z) 2.53 MHz and 0.63 dB; model/step.py driven by a 5 ps
phase-modulated reference gives the same -3 dB point within 0.5 % (tests/test_model_budget.py).

The rows are judged over these cases, and the worst of each is printed with its ratio,
temperature, control voltage and Kvco (`model_bw_min_*`, `model_bw_max_*`, `model_peaking_*`):

| case | band | Kvco | Icp, R, C1, C2 |
|---|---|---|---|
| each ratio's lock point at the corner's temperature | the search's, fine legs as needed | the curve's slope at the lock point | at the corner's temperature |
| each ratio at 0.50 V, vmid and 0.95 V, at -40 C, the corner's temperature and 125 C | the band that the search picks at that temperature | least-squares slope over the grid points within 0.05 V of the window's ends and 0.125 V of vmid | Icp and the filter at that temperature (model_pumpt.spice); the pin's capacitance from the corner's temperature, at the band's step nearest to the control voltage |

A case whose Kvco is not positive does not close the loop. bw_min_mhz is then 0 and peaking_db is
not printed; a case that cannot be read (a band that does not run at a grid point) leaves all
three rows unprinted. So does a control window, in a band that a case uses, whose frequency over
its later rising edges differs from that over its earlier ones by more than 1 %
(`model_ring_window_drift_max_pct`): the ring has then not settled within the window's wait
(section 1), and Kvco read there is wrong.

Supply tones of 10 mV at 100 kHz, 1 MHz and 10 MHz are run on the real-number model
(`bench/model_tone_tb.sv`, Icarus, the run's own parameter file): pll_ctrl and the model from
reset at N = 32, regulated and then in bypass (the bypass bit written during soft start), read over
40-60 us, the loop's first lock 10 us or more before the read. Each tone enters as

    vdd tone  v(t) = a cos(2 pi f (t - t_pk) + phi)
    rail      reg_rn: rail = level + ripple,  ripple = a |reg(f)| cos(2 pi f (t - t_pk) + phi + arg reg(f))
    ring      ring_rn: f = ... + Kvdd (rail - vreg),  Kvdd at the 800 MHz lock point (KVDD_MHZ_V)
    feedback  div_rn's delay + fb_extra_ns,  fb_extra_ns = k_fb,vdd v + k_fb,rail ripple
    output    t_out = t_ring + d_out + k_out,vdd v + k_out,rail ripple

with a = 10 mV, reg(f) the regulator's measured transfer (regulated: tap 3 at the corner's
temperature; bypass: the bypass AC), Kvdd the rail step of the delay run at the band, fine legs and
control voltage of the 800 MHz lock point (`model_kvdd_mhz_per_v`), k_fb the sums of d2s-to-ck,
div2 and retime and k_out those of ring-to-clk_drv and the spine, each against vdd and the rail
(model_delay.spice). The rail ripple is set every 1 ns at the step's midpoint; the model's vdd input
stays at the corner's supply, so that reg_rn's own bypass path does not carry the tone a second
time. The spine end's rising edges are the ring's whole cycles, integrated exactly over each
interval of constant frequency, moved by the output delay; the 16000 edges of 40-60 us go to
`tone_edges_reg.txt` and `tone_edges_byp.txt` and measure/tie.py gives their TIE (ideal 800 MHz
clock, mean removed); `tone_pp_ps` and `tone_bypass_pp_ps` are its peak to peak.

Each tone's phase phi is -arg of its TIE phasor (below), so that the three TIE peaks fall together
at t_pk = 50 us, the read's middle. A least-squares fit of the three tones to the run's TIE prints
each tone's peak to peak and where its peak falls (`model_tone_reg_1mhz_run_pp_ps`,
`_run_peak_deg`), and the peak to peak that the misalignment costs, sum 2 A (1 - cos theta)
(`model_tone_reg_align_loss_ps`); when that exceeds 1 % of the figure, a second run turns each tone
by its measured phase (`model_tone_reg_runs`). The lock flag's falls and the fine bank's moves in
the read are printed (`model_tone_reg_lock_drops`, `_fine_moves`), and a fall is stated on stderr.

The phasor sum stays beside the run as a cross-check (`model_tone_phasor_pp_ps`,
`model_tone_bypass_phasor_pp_ps`, and the run over it, `model_tone_run_over_phasor`,
`model_tone_bypass_run_over_phasor`): each tone's TIE phasor

    TIE = -(2 pi Kvdd reg(f) a / (j 2 pi f)) (1 - H) / (2 pi f0) + tau_out - H tau_fb,

with H the continuous transfer at the 800 MHz lock point, tau_out and tau_fb the output and
feedback paths' delay changes, the three turned so that their peaks coincide, make an 800 MHz edge
train over 25 us whose TIE (measure/tie.py) is the phasor figure.

Random jitter is an estimate. The ring's phase density is

    S(f) = 6 [ <h^2 W> + <h sqrt(F)>^2 / f ] / (2 pi f)^2,

with h the sensitivity from the kicks (a Fourier series in phase) and W + F / f the noise current
into a node at each bias point; the six outputs are taken alike. The regulator's output noise
enters through Kvdd, the filter resistor's through Kvco, both left by the loop as |1 - H|^2; the
pump's noise with both currents on, scaled by the overlap's share of the reference period,
enters as N^2 |H|^2 (2 pi / Icp)^2. PFD and divider noise are not included. The integral runs from
10 kHz to 12.5 MHz at 800 MHz, and each source's part is printed beside the total
(`model_rj_ring_ps`, `model_rj_regulator_ps`, `model_rj_filter_ps`, `model_rj_pump_ps`). The tone
and noise transfers use the continuous H and 1 - H at the 800 MHz lock point.

Figure 1 (doc/noise_tt.png, drawn by `doc/plot_noise.py` from the run's noise_tt.json) shows the
output phase noise by source at tt.

## 4. Ramp, relock and the logic cases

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

The logic bench's corner-dependent cases run on the parameter file that the bench has just
written: `python3 bench/logic.py --params corner_CORNER.svh` with lock_n16, lock_n24, lock_n32,
relock_16_32 and bypass_both, in the work folder's `logic_cases/`. The bench prints
`model_logic_case_failures` and names each failed check on stderr (`model: logic case failed:
CASE/CHECK`); a failed check does not end the bench, while a logic bench that cannot run (an exit,
a missing case or count) leaves the figure out and ends the bench with a non-zero status after its
figures.

## 5. Results

Development runs of 2026-12-23 (`signoff sim signoff/chargetileclock.toml model --corner C`, one
corner a run; schematic netlists with the third-round ring, the 0.50 / 0.725 / 0.95 V window and
the 19.6 kOhm / 62 pF filter) printed the figures below. Every figure is from the model fitted at
that corner; random jitter is an estimate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bw_min_mhz (sampled) | 0 | 0 | 0.135 | >= 0.6 |
| bw_max_mhz (sampled) | 2.484 | 1.939 | 2.053 | <= 2.5 |
| peaking_db (sampled) | not printed | not printed | 7.64 | <= 2 |
| loop cases that do not close (Kvco <= 0) | 1 | 3 | 0 | |
| tone_pp_ps | 41.1 | 79.6 | 31.0 | <= 100 |
| tone_bypass_pp_ps | 3960 | 6783 | 4365 | printed |
| rj_rms_ps (estimate) | 6.25 | 7.39 | 4.61 | <= 15 |
| ramp_unlocks | 0 | 0 | 0 | 0 |
| ramp_period_err_pct | 0.40 | 0.43 | 0.29 | <= 3 |
| relock_us | 8.60 | 6.96 | 8.52 | <= 12 |

The loop rows fail at the window's low end. The third-round ring's control characteristic is
nearly flat from 0.50 to 0.625 V: Kvco there is 19-273 MHz/V at tt over the lock bands and the
temperatures, and at -40 C it is -9.9 MHz/V in band 4 at tt and -3.4 and -23.4 MHz/V at 0.50 V
and -161 MHz/V at 0.95 V in bands 4 and 5 at ss. The worst cases:

| worst case | tt | ss | ff |
|---|---|---|---|
| least bandwidth: N, temperature, vctrl, Kvco | 32, -40 C, 0.50 V, -9.9 MHz/V | 24, -40 C, 0.50 V, -3.4 MHz/V | 16, -40 C, 0.50 V, 31.9 MHz/V |
| greatest bandwidth: N, temperature, vctrl | 32, 27 C, lock point 0.796 V | 32, 125 C, lock point | 32, 125 C, 0.742 V |
| most peaking: N, temperature, vctrl | | | 16, -40 C, 0.50 V (7.64 dB) |

The lock points at N = 32:

| at N = 32 | tt | ss | ff |
|---|---|---|---|
| band, fine legs | 3, 3 | 5, 3 | 2, 3 |
| vctrl (V) | 0.796 | 0.682 | 0.843 |
| Kvco (MHz/V) | 1309 | 721 | 922 |
| C2 with the ring's pin and the wire (pF) | 2.60 | 2.88 | 2.33 |
| bandwidth, sampled (continuous) (MHz) | 2.484 (2.354) | 1.307 (1.278) | 1.774 (1.686) |
| peaking, sampled (continuous) (dB) | 0.73 (0.70) | 0.84 (0.83) | 1.01 (0.99) |
| ring supply gain at the lock point (interpolated between bands 2 and 7) (MHz/V) | 868 (684) | 872 (790) | 814 (684) |
| rj: ring, regulator, filter R, pump (ps) | 1.7, 2.8, 4.8, 2.2 | 2.4, 5.0, 4.5, 2.0 | 1.7, 2.3, 3.2, 1.5 |

The ring's vctrl pin holds 0.33-0.85 pF over the bands and the window at the three corners
(0.58, 0.62 and 0.55 pF at the 800 MHz lock point). The supply gain read at the lock point is 10-27 %
above the interpolated one, so the tone figure rose from 35.6 to 41.1 ps at tt and from 72.3 to
79.6 ps at ss. The output and feedback paths change their delay with vdd by nearly the same
amount (-524 and -524 ps/V at tt), so the loop cancels their part of the low tones.

The lpf_c1_units fault (C1 of 5 plates) was run once at tt on a copy: the lock points' sampled
peaking rose from 0.98 / 0.75 / 0.73 dB to 5.73 / 4.83 / 4.67 dB at N = 16 / 24 / 32, and
bw_max_mhz from 2.484 to 2.537 MHz; peaking_db itself is not printed at tt with this ring, clean or
faulted, because a case does not close.

The fault is now judged by bench/lpf_budget.py (`make lpf-cases` writes its case file), not by
the model bench: the filter as built (build/xschem/lpf.spice, ngspice .ac at each case's
temperature with the kit's tt models) stands in for the fitted R, C1 and C2 in the 30 loop cases
of tests/cases/model/loop_cases_tt.json (the model bench's cases at tt, with the ring's own
capacitance on vctrl, from `signoff sim signoff/chargetileclock.toml model --corner tt`,
2026-12-23), and the sampled loop is judged against the rows' limits. Clean, it prints
lpf_budget: met (peaking at most 1.257 dB); with the fault's five plates, peaking 4.53 dB and
lpf_budget failed: peaking. The whole sign-off run caught the configuration's two faults
(logic_lw_blank and this one) in 26 s (clean-clone CI run of 2026-12-23), where the fault's three
model bench runs took about 15 minutes each before.

### 5.1 Fourth-round ring

With the fourth-round ring (control legs' gates on vcg, fed by a native V-to-I from vctrl) the
same runs printed the figures below. The loop rows are not printed at any corner: the control
windows' frequency still moves by 11.5, 10.3 and 7.7 % at tt, ss and ff, so the 2 ns after each
control step does not settle the ring. A separate run at tt (band 3 at the lock point's fine
code, vctrl stepped from 0.70 to 0.75 V) took the frequency from 834.8 to 872.2 MHz with 41 % of
the change after 6 ns, 87 % after 15 ns and 99 % after 30 ns: the control path has a time
constant near 8 ns (a pole near 20 MHz in the loop) besides a delay of about 2 ns. The vctrl pin
itself holds only 0.9-1.1 fF.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bw_min_mhz, bw_max_mhz, peaking_db | not printed | not printed | not printed | |
| model_ring_window_drift_max_pct | 11.5 | 10.3 | 7.7 | 1 |
| tone_pp_ps | 50.7 | 92.4 | 35.0 | <= 100 |
| Kvdd at the 800 MHz lock point (interpolated) (MHz/V) | 952 (904) | 950 (409) | 993 (1679) | |
| rj_rms_ps (estimate) | 7.46 | 9.20 | 6.77 | <= 15 |
| ramp_unlocks | 0 | 0 | 0 | 0 |
| ramp_period_err_pct | 0.31 | 2.36 | 0.33 | <= 3 |
| relock_us | 9.04 | 9.96 | 7.72 | <= 12 |

The ring's curves, and so the lock points, Kvco and the fitted parameter file, come from windows
that have not settled, so these figures are not final for this ring.

A development copy of the bench with 40 ns after each control and code step (60 ns first)
settles every window (largest drift 0.19 % at ss) but takes 706 s at ss, and did not finish at tt
within the bench's 15 minutes. At ss it printed bw_min_mhz 0.398 (N = 32, 125 C, 0.50 V, Kvco
224.5 MHz/V), bw_max_mhz 1.378 (N = 16, -40 C, 0.712 V, 791.1 MHz/V) and peaking_db 1.81 dB
(N = 32, 125 C, 0.50 V), every case closed; tone_pp_ps 97.0 ps. Its tt ring run, read at 27 C,
gives Kvco of 278-880 MHz/V over the lock bands and the window, and 0.51-1.63 MHz and at most
1.85 dB with the present filter. The spread of bandwidth over the cases read so far is 3.2-3.5 to
1, inside the rows' 4.2 to 1, so a larger R (near 1.5 times at ss) can centre it once every corner
and temperature end is read on settled windows and the control pole is in the loop's transfer.

The bench took 363-502 s at tt, 345 s at ss and 406 s at ff with two to four runs side by side
(model_wall_s; 220 s at tt before this change): the two runs of the lock bands' control grid at the
temperature ends (35-59 s), 16 more windows at the corner's temperature (about 25 s) and the 32
kicks at 6 ps a step (75-100 s against 36 s).

### 5.2 Settled windows, the control lag and the 43.7 kOhm / 50 pF filter

Runs of 2026-12-23 on the extracted ring core (fourth round), the other blocks from their
schematics: `signoff sim signoff/chargetileclock.toml model --corner C`, one corner at a time, each
window settled as in section 1, the control lag in the loop (section 3) and the filter of
cells/lpf.sch at R 43.7 kOhm (res_high_po 0.35 x 43.0 um) and C1 50 pF (28 plates). Every figure is
from the model fitted at that corner; random jitter is an estimate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bw_min_mhz (sampled, with the lag) | 0.803 | 0.125 | 0.671 | >= 0.6 |
| bw_max_mhz | 1.800 | 1.707 | 2.020 | <= 2.5 |
| peaking_db | 1.18 | 3.33 | 1.20 | <= 2 |
| model_ring_window_drift_max_pct | 0.17 | 0.60 | 0.21 | 1 |
| model_ring_tau_ctrl_ns | 5.24 | 6.30 | 3.22 | |
| settling after a vctrl / band step (ns) | 15.9 / 19.8 | 20.1 / 26.6 | 11.1 / 14.7 | |
| tone_pp_ps | 42.2 | 73.5 | 26.6 | <= 100 |
| rj_rms_ps (estimate) | 5.51 | 7.40 | 4.39 | <= 15 |
| ramp_unlocks | 0 | 1 | 0 | 0 |
| relock_us | 7.72 | not printed | 8.08 | <= 12 |
| CPU time user + sys (s), wall (min) | 1279, 12.1 | 935, 10.8 | 924, 11.6 | 300 |

tt is the 22-plate filter; ss and ff were run with 28 plates (50 pF) and not rerun on 22. At ss the
least bandwidth and the most peaking are at N = 16, -40 C, 0.95 V, where the ring's curve is flat
(Kvco 26.8 MHz/V): no filter holds both bandwidth rows there. At ss 800 MHz needs 1.018 V, above the
window, so relock_us is not printed and ramp_unlocks counts that ratio. With the kit's filter
spread (R +16.7 / -14.2 % with Icp x R held, C +-12.4 %) the tt cases re-judged on the model give
0.79-1.89 MHz and at most 1.64 dB (22 plates).

### 5.3 Run time: device bypass in the ring decks

`signoff sim signoff/chargetileclock.toml model --corner tt` under /usr/bin/time, extracted ring core, 2026-12-23: the old bench (1091 s CPU, user + sys, 635 s wall) and the bench with `bypass=1` in model_ring.spice (932 s CPU, 544 s wall). Model figures, tt:

| figure | old | bypass |
|---|---|---|
| bw_min_mhz / bw_max_mhz | 0.8651 / 1.9388 | 0.8666 / 1.9435 |
| peaking_db | 1.257 | 1.264 |
| model_ring_tau_ctrl_ns | 5.124 | 5.162 |
| tone_pp_ps / rj_rms_ps (estimate) | 19.85 / 5.137 | 19.77 / 5.162 |
| relock_us / ramp_period_err_pct | 8.92 / 0.620 | 8.52 / 0.758 |
| model_ring_window_drift_max_pct | 0.133 | 0.190 |

ramp_period_err_pct is not continuous in the fitted file (doc/failures.md). ss was not rerun with this version. Bypass was not adopted: the osc bench's trial of the same option read bands 3-7 of the extracted ring 2.0-2.8 % fast (doc/notes/osc.md, section 6), which the 60 ns check at band 4 above does not rule out for the model's windows; model_ring.spice keeps full evaluation, and the bench stays over its 5 minutes (signoff/pending, model_run_time).

### 5.4 Supply tones on the real-number model; the logic cases on the fitted file

`signoff sim signoff/chargetileclock.toml model --corner C` under `time`, 2026-12-24, extracted ring
core, the other blocks from their schematics. The tone figures are from the real-number model
fitted in the same run (section 3), the phasor figures from the budget; both are model figures.

| figure | tt | ss | limit |
|---|---|---|---|
| tone_pp_ps (run) | 19.685 | 38.895 | <= 100 |
| model_tone_phasor_pp_ps | 19.847 | 39.160 | |
| model_tone_run_over_phasor | 0.992 | 0.993 | |
| tones' peak to peak in the run, 0.1 / 1 / 10 MHz (ps) | 1.35 / 9.12 / 9.13 | 4.53 / 19.20 / 15.68 | |
| phasor, 0.1 / 1 / 10 MHz (ps) | 1.40 / 9.59 / 9.12 | 4.58 / 19.48 / 15.67 | |
| peaks' misalignment: where each falls (deg), its cost (ps) | 1.8 / 3.5 / -2.6, 0.03 | -1.1 / 0.7 / -3.5, 0.03 | |
| tone_bypass_pp_ps (run) | 7341 | 8227 | printed |
| model_tone_bypass_phasor_pp_ps | 7130 | 9954 | |
| model_tone_bypass_run_over_phasor | 1.030 | 0.827 | |
| lock flag's falls in the read, regulated / bypass | 0 / 6 | 0 / 4 | |
| model_logic_case_failures | 0 | 0 | |
| Kvdd at the lock point (MHz/V) | 1006.4 | 958.7 | |
| CPU of the bench, user + sys (s); the tone runs and the logic cases (s) | 849; 7.5 and 0.8 | 712; 10.6 and 0.8 | |

Regulated, the run and the phasor sum agree within 1 % at tt and ss, inside the 10 % that the
cross-check allows; in bypass within 3 % at tt, but the run reads 17 % under the phasor at ss. Tone
by tone the run reads 3 % under the phasor at 100 kHz, 5 % under at 1 MHz and the same at 10 MHz
(tt). The two loops differ: the model locks in band 4 on the band's line (Kvco 452 MHz/V, no control
lag, the PFD sampling), the budget at the measured lock point in band 5 at 0.597 V (421 MHz/V, the
5.1 ns lag, continuous H). With those values |1 - H| at 1 MHz is 1.019 (the model's loop, sampled)
against 1.086 (the budget's), 6 % less, and the ring's path carries most of the 1 MHz tone. The
tones' TIE peaks fell within 3.5 degrees of each other on the first run, which costs 0.03 ps of the
sum, so one run a mode was enough. After the three tones are fitted out, 1.07 ps p-p (0.18 ps rms)
of the run's TIE is left at tt (0.67 ps at ss), spread over multiples of 100 kHz below 2 MHz (at
most 0.10 ps each); with the tones off the same run reads 0.18 ps p-p. That remainder was not
separated further.

The bypass phasor keeps the regulated lock point's loop, while the model in bypass locks where its
ring meets 800 MHz on the higher rail. At ss that is band 3 on the band's line (Kvco 367.6 MHz/V, no
lag) against band 7 at 0.879 V (255.5 MHz/V, the 6.2 ns lag) in the budget: with those values the
sampled |1 - H| at 100 kHz is 0.0895 against 0.1317 (0.68) and at 1 MHz 1.262 against 1.315 (0.96),
and the run's tones read 0.675 and 0.963 of their phasors (3310 against 4901 ps, 4704 against 4883
ps). At tt bypass locks in band 2 (393.1 MHz/V), whose |1 - H| at 100 kHz is 1.075 times the
budget's; the run reads 1.065 times. The run is the loop that bypass has; the phasor's bypass figure
is not. At ss the bypass tones' first run missed alignment by more than 1 % of p-p and a second run
turned them (model_tone_byp_runs = 2; its peaks then fell within 0.01 degree).

In bypass the rail carries each tone at 0.97 of vdd (tt), the output's TIE swings by 2.8 ns p-p at
100 kHz and 4.2 ns at 1 MHz (tt), beyond the lock detector's lw sample at 2.2 ns (PFD_LW_DELAY_NS):
the lock flag fell six times in the read at tt and four at ss, and the bench states it on stderr.
The figure is the TIE of those edges all the same (printed row, no limit).

The logic cases lock_n16, lock_n24, lock_n32, relock_16_32 and bypass_both passed every check (36)
on the tt and on the ss file of the same runs. ff was not run. A second tt run of the same bench,
after its tone code was tidied, printed the same tone and logic figures to the last digit (889 s
CPU beside other runs).

The bypass run now keeps the model's band line for the ring's supply gain, the secant from the
regulated rail to vdd that the bench measures in bypass, and the lock point's Kvdd stays on the
regulated run. Taken across the 0.44 V bypass step at ff, the lock point's gain moved the bands so
far that the search ended in band 0 and never locked, and the clean-clone CI run of 2026-12-24
(03:03 UTC) printed no bypass figure at ff. With the band line the bypass run locks at tt, ss and
ff in bands 3, 4 and 1 (20.3 / 21.9 / 22.0 us) and reads 4402 / 5862 / 2872 ps, 0.62 / 0.52 / 0.53
of the phasor sum, which keeps the regulated lock point's Kvdd (`signoff sim
signoff/chargetileclock.toml model --corner tt,ss` and `--corner ff`, 2026-12-24, extracted ring
core). The regulated figures are unchanged by this: 19.94 / 39.39 / 11.04 ps.
