# Crossings: the blocks at the corners between the specification's ranges

The specification's corners are tt, ss and ff. Its ranges also allow slow transistors when cold,
fast transistors when hot at the low supply, and passives that spread against the transistors
(chargetileclock: specification, "The check"). Each block's shortest bench was run once at these
four crossings, outside CI. The ring core, the charge pump and the PFD were not run on their own.

| corner | transistors | vdd (V) | temp (C) | res, cap | vbg (V) |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | 1.176 |
| ff_hot_lv | ff | 1.71 | 125 | low | 1.224 |
| ss_rlow | ss | 1.71 | 125 | low | 1.176 |
| ff_rhigh | ff | 1.89 | -40 | high | 1.224 |

The corners are in bench/dev/crossings.toml, beside bench/dev/corners.toml. Each block has a
configuration that includes both, bench/dev/crossings_BLOCK.toml, and the runs were
`signoff sim bench/dev/crossings_BLOCK.toml BENCH --corner C`. ss_cold is the same corner as ss at
-40 C. All figures are from schematics (xschem netlists with junction areas and 2 fF wire loads),
run on 2026-12-22. **Bold** marks a miss.

## ldo

The regulator at ss_cold lost its loop gain entirely. Its rejection was 15 dB at every frequency,
which is the follower's own figure. The folded current of the op-amp was zero there: M3 gave 32.6 uA
and the input device took 32.6 uA. Two mirror ratios drift apart at this corner. The tail M0 had
6 um fingers against the 2 um of its reference MB3, and these fall in other model bins of the kit,
so its ratio rose from 12.6 at tt to 13.4. The PMOS source M3 sits at a lower Vsd than MB1, and near
threshold its ratio fell from 6.8 at tt to 6.7. M0 is now twelve 2 um fingers, which puts it in
MB3's bin (cells/ldo.sch). Its ratio is 10.9 to 11.9 at the seven corners, and the folded current is 3.4
to 9.7 uA (bench/dev/cross_ldo_op.spice).

Bench bench/ldo.spice (the ring's mean load, 2.4 mA), after the change:

| figure | target | ss_cold | ff_hot_lv | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|
| vreg_v | 1.4065-1.4935 | 1.4240 | 1.4794 | 1.4216 | 1.4822 |
| psrr_100k_db | >= 46 | 50.97 | 47.13 | 47.69 | 53.02 |
| psrr_1m_db | >= 40 | 44.49 | 44.74 | 45.62 | 51.33 |
| psrr_10m_db | about 26 | **25.64** | 27.95 | 29.25 | 34.05 |
| noise_1m_nv (nV/rtHz) | <= 16 | 12.57 | **16.43** | **16.31** | 11.53 |
| byp_drop_mv (8 mA) | <= 50 | 28.92 | 24.85 | 29.65 | 21.96 |

Before the change (same bench and corners):

| figure | ss_cold | ff_hot_lv | ss_rlow | ff_rhigh |
|---|---|---|---|---|
| psrr_100k / 1m / 10m (dB) | **15.23 / 14.55 / 14.89** | 47.81 / 45.24 / 28.34 | 48.24 / 46.02 / 29.43 | 53.38 / 51.62 / 34.19 |
| noise_1m_nv | **29.47** | **16.15** | 15.90 | 11.27 |

Development benches at the same corners (bench/dev/crossings_ldo.toml), after the change, with the
figures before it in parentheses:

| figure | target | ss_cold | ff_hot_lv | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|
| lg: phase margin at 0.5 / 8 mA (deg) | >= 45 | 66.2 / 71.8 (no loop: 25.7 dB at 10 kHz) | 59.8 / 63.9 (54.1 / 58.5) | 55.1 / 61.3 (**44.4** / 51.0) | 66.2 / 74.1 (64.3 / 70.1) |
| lg: crossing at 0.5 / 8 mA (MHz) | | 36.9 / 26.5 (0.13 / 0.10) | 42.4 / 41.4 | 43.8 / 39.5 | 83.5 / 79.6 |
| bypexit: back above 1.35 V after byp falls, code 3 (us) | within the soft start | 2.35 (**none**: 1.08 V 2.9 us after) | 1.08 (1.16) | 1.10 (1.27) | 1.98 (2.29) |
| modes: vreg at codes 3 / 2 / 1 / 0 (V) | code 3 regulated | 1.424 / 1.217 / 1.011 / 0.804 | 1.479 / 1.296 / 1.113 / 0.929 | 1.422 / 1.229 / 1.037 / 0.844 | 1.482 / 1.208 / 0.933 / 0.658 |
| modes: own current, code 3 (uA) | | 306 | 469 | 468 | 376 |
| en: back above 1.35 V after en rises (us) | | 2.03 | 0.70 | 0.72 | 1.63 |
| en: with en = 0, vreg (V) / current from vdd (mA) | no current | **0.138 / 0.228** | **0.420 / 0.696** | **0.329 / 0.545** | **0.206 / 0.341** |

The same benches at the specification's corners, before and after the change:

| figure | tt | ss | ff |
|---|---|---|---|
| psrr_100k_db | 50.64 -> 50.58 | 50.69 -> 50.44 | 50.48 -> 50.17 |
| psrr_1m_db | 48.91 -> 48.72 | 44.91 -> 44.72 | 51.94 -> 51.66 |
| psrr_10m_db | 31.76 -> 31.68 | 26.06 -> 26.33 | 37.81 -> 37.52 |
| noise_1m_nv | 13.23 -> 13.54 | **17.21 -> 17.70** | 10.47 -> 10.67 |
| vreg_v | 1.4523 -> 1.4523 | 1.4209 -> 1.4208 | 1.4834 -> 1.4834 |
| lg: phase margin at 0.5 / 8 mA (deg) | 58.1 / 62.8 -> 65.6 / 70.8 | 58.6 / 63.0 -> 69.9 / 74.3 | 55.2 / 61.8 -> 59.1 / 66.6 |
| bypexit (us) | 1.66 -> 1.48 | 2.11 -> 1.82 | 1.30 -> 1.16 |

The sign-off rows on the regulator (rejection at least 46, 40 and 26 dB at tt, ss and ff) still
hold. Runs: build/signoff/cross/ldo and build/signoff/cross/ldo_dev before the change (the
crossings), build/signoff/cross/ldo_after after it; the figures before it at tt, ss and ff are from
the same benches on a copy of the netlist as it was. The lg bench reads build/dev/ldo_lg.spice, made
from the netlist by the sed line in its header. About 2 s a corner for ldo, lg and modes, 5 s for
bypexit and en.

Other widths were tried first, on copies of the netlist at all seven corners. Each raised the folded
current, and with it the supply ripple that the bias carries into the op-amp (the bias is
(vdd - Vsg)/RB1), so the rejection below 1 MHz fell:

| change | folded current at tt / ss_cold (uA) | psrr_100k at ss / ff_hot_lv (dB) | psrr_10m at ss_cold (dB) | kept |
|---|---|---|---|---|
| none | 4.2 / 0 | 50.7 / 47.8 | 14.9 | |
| M3, M4 34 um | 9.2 / 2.6 | 49.4 / **44.3** | 26.2 | no: a new miss at ff_hot_lv |
| M3, M4 36 um | 14 (estimate) / 6.5 (estimate) | **45.9** / **41.8** | 26.7 | no: the ss row fails |
| M3, M4 40 um | | **40.4** / **35.4** | 27.1 | no |
| M0 12 x 2 um, M3, M4 32 um as 8 x 4 um | 15.1 / 9.3 | **43.9** / **41.2** | 26.2 | no: the ss row fails |
| M0 12 x 2 um, M3, M4 28 um as 7 x 4 um | 7.9 / 4.6 | 50.6 / 47.3 | 25.9 | no: close to the one kept |
| M0 12 x 2 um | 7.6 / 3.4 | 50.4 / 47.1 | 25.6 | yes |

The modes bench prints no figure that signoff reads (its lines begin with the code), so its values
above are from its log. Its en = 0 operating point at ss_cold reads 2.73 mA and 1.14 V. That is a
false solution: the bias node behind the open enable switch (nbr) sits at 262 V in it. In the en bench
(bench/dev/cross_ldo_en.spice), which turns en off in a transient, the same corner gives the state
in the table. The development deck bench/dev/ldo_dev_ac.spice stops on a net that the schematic no
longer has (pc1), and was not run. bench/dev/ldo_dev_nat.spice holds the native device's gate at
1.6 V. That is not the regulator's operating point, so its figures are not used here. At ff_hot_lv
that gate leaves the device with 0.10 V across it (triode). In the regulator, the gate sits at
1.315 V with 0.23 V across the device, against a Vdsat of 0.09 V.

## div2 and retime

Bench bench/div2.spice (the divide-by-8 and retime, retime loaded by the pfd's fb input as the pfd
netlist stood on 2026-12-22). div2_fmax_ghz is the highest segment of the bench's steps (1.0 to
2.2 GHz by 0.2, then 2.6, 3.0, 3.4) below which every segment divides by 8. The target is 1.2 x the
ring's fastest bypass frequency. That was measured by the osc bench at ss and ff at both
temperature ends (the first-cut ring, schematic, sign-off run of 2026-12-21), not at the crossings.

| figure | ss_cold | ff_hot_lv | ss_rlow | ff_rhigh |
|---|---|---|---|---|
| div2_fmax_ghz | 1.6 (1.8 fails) | 2.2 (2.6 fails) | 1.8 (2.0 fails) | 2.6 (3.0 fails) |
| target (GHz) | 1.26 (ss, -40 C: 1048 MHz) | 2.07 or less (ff, 125 C, 1.89 V: 1727 MHz; lower at 1.71 V) | about 1.4 (ss, 125 C: 1107 MHz, cap high; low caps speed the ring a few %) | 2.15 or less (ff, -40 C: 1795 MHz, cap low) |
| retime_clk_q_ps | 330 | 246 | 336 | 201 |

About 1.7 min a corner, two runs side by side. No miss. The targets follow the ring, which is
being redesigned.

## vwin

Bench bench/vwin.spice (vreg a 1.45 V bench source; the thresholds are ratiometric to it).

| figure | target | ss_cold | ff_hot_lv | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|
| vhi_rise_v / vhi_fall_v | 1.10 / 1.08 | 1.1027 / 1.0802 | 1.1117 / 1.0905 | 1.1045 / 1.0829 | 1.1018 / 1.0802 |
| vlo_fall_v / vlo_rise_v | 0.42 / 0.40 | 0.4270 / 0.3961 | 0.4273 / 0.4026 | 0.4288 / 0.4026 | 0.4237 / 0.3962 |
| hyst_mv | >= 20 | 22.5 | 21.2 | 21.6 | 21.6 |
| vmid_v | 0.75 | 0.7521 | 0.7543 | 0.7549 | 0.7510 |
| vmid_rout_ohm | <= 5000 | 4375 | 3633 | 3581 | 4435 |
| ivreg_ua (en = 1) | | 84.3 | 102.9 | 103.2 | 83.6 |
| en_off_ok | 1 | 1 | 1 | 1 | 1 |

About 4 s a corner. No miss. The high comparator trips 12 mV high at ff_hot_lv (offset of its NMOS
pair and lvt mirror), and its hysteresis holds.

## fbdiv

Bench bench/fbdiv.spice (the counter's gate netlist, build/rtl/fbdiv.spice, at div8 = 100 MHz).

| figure | target | ss_cold | ff_hot_lv | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|
| fb_period_n4_ns | 39.9-40.1 | 40 | 40 | 40 | 40 |
| fb_period_n3_ns | 29.9-30.1 | 30 | 30 | 30 | 30 |
| fb_period_n2_ns | 19.9-20.1 | 20 | 20 | 20 | 20 |
| fb_high_ns | 9-11 | 9.91 | 9.92 | 9.97 | 9.90 |

About 45 s a corner. No miss.

## lpf

Bench bench/dev/cross_lpf.spice. It is an AC admittance at 100 kHz with both ports at 0.75 V. The
first table is the first cut's filter (runs of 2026-12-22), whose target is the architecture's 28 kOhm, 48 pF and 2 pF, with the spread that the loop's budget allows
(R +-14%, C +-11%; chargetileclock: architecture, "Budgets").

| figure | tt | ss | ff | ss_cold | ff_hot_lv | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|---|---|
| R (kOhm) | 28.00 | 32.68 | 24.02 | 29.98 | 26.18 | 24.49 | 32.05 |
| R against 28 kOhm | -0.0% | **+16.7%** | **-14.2%** | +7.1% | -6.5% | -12.5% | **+14.5%** |
| C1 (pF) | 47.99 | 53.85 | 42.44 | 53.85 | 42.44 | 42.44 | 53.85 |
| C1, C2 against 48, 2 pF | -0.0%, -0.1% | **+12.2%, +12.4%** | **-11.6%, -11.8%** | **+12.2%, +12.4%** | **-11.6%, -11.8%** | **-11.6%, -11.8%** | **+12.2%, +12.4%** |
| zero 1/(2 pi R C1) (kHz) | 118.5 | 90.4 | 156.2 | 98.6 | 143.2 | 153.2 | 92.2 |

Under 1 s a corner. R moves with the res corner and, at the same corner, by about 9% from -40 to
125 C (ss_cold against ss). C moves with the cap corner alone.

The filter has since changed to 43.7 kOhm, 39 pF and 2 pF (doc/notes/cp.md, section "lpf"). The
same bench on it (`signoff sim bench/dev/crossings_lpf.toml lpf --corner C`, 2026-12-24, schematic;
its printed dev_pct figures and rows still compare with the first cut's 28 kOhm and 48 pF, so they
are not used here):

| figure | tt | ss | ff | ss_cold | ff_hot_lv | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|---|---|
| R (kOhm) | 43.75 | 51.09 | 37.51 | 46.83 | 40.93 | 38.27 | 50.08 |
| R against tt | +0.0% | +16.8% | -14.2% | +7.0% | -6.4% | -12.5% | +14.5% |
| C1 (pF) | 39.10 | 43.88 | 34.58 | 43.88 | 34.58 | 34.58 | 43.88 |
| C1 against tt | +0.0% | +12.2% | -11.6% | +12.2% | -11.6% | -11.6% | +12.2% |
| zero 1/(2 pi R C1) (kHz) | 93.0 | 71.0 | 122.7 | 77.5 | 112.5 | 120.3 | 72.4 |

## d2s

Bench bench/dev/cross_d2s.spice. d2s is driven at 800 MHz by a stand-in for the ring's third stage.
The stand-in is op3 and on3 from 0 to vreg in antiphase, with edges of about 150 ps, each through
1 kOhm and 20 fF. vreg is a bench source at 1.45 V x vbg / 1.2, which is the regulator's level. d2s
drives the spine (spice/spine.spice) and, on ck, div2. The delay is from the input's differential
crossing to the 50% point.

| figure | target | tt | ss | ff | ss_cold | ff_hot_lv | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|---|---|---|
| duty at clk_out (%) | | 51.4 | 51.1 | 51.7 | 51.7 | 51.0 | 51.2 | 51.9 |
| duty at the spine end (%) | 45-55 | 53.2 | 52.5 | 53.4 | 53.7 | 52.3 | 52.4 | 53.8 |
| delay to clk_out, rise / fall (ps) | | 444 / 462 | 538 / 552 | 379 / 401 | 600 / 621 | 410 / 423 | 561 / 576 | 365 / 388 |
| delay to the spine end (ps) | | 713 | 937 | 567 | 950 | 666 | 906 | 581 |
| spine end swing (V) | | -0.02 to 1.84 | -0.02 to 1.75 | -0.02 to 1.93 | -0.04 to 1.77 | -0.01 to 1.74 | -0.02 to 1.75 | -0.02 to 1.93 |
| power from vdd (mW) | | 3.76 | 3.28 | 4.18 | 3.33 | 3.46 | 3.37 | 4.16 |

With edges of about 300 ps (parameter shape = 1.5), the duty at the spine end is **55.4%** at
ss_cold and 52.8% at ss. About 6 s a corner. d2s adds 1.0-1.9 points of duty, and the spine and its
clkbuf_16 add 1.2-2.0 more. Both add in the same direction at every corner.

## Misses and their causes

- ldo, ss_cold, before the change: the op-amp's folded current was zero, and with it the loop gain.
  Rejection was 15 dB at every frequency, noise 29.5 nV/rtHz, and the rail did not come back within
  2.9 us of leaving bypass. The cause was the tail's fingers in another model bin from its
  reference. Mended (M0 as 12 x 2 um).
- ldo psrr_10m_db at ss_cold, 25.6 dB against about 26. The loop crosses at 26.5-37 MHz there and
  gives 8-11 dB at 10 MHz, as at ss at 125 C (26.3 dB). A faster loop at the slow corners is needed,
  such as a constant-gm bias. Not mended.
- ldo noise_1m_nv at ff_hot_lv (16.4) and ss_rlow (16.3), against 16; 17.7 at ss. The bias
  (vdd - Vsg)/RB1 falls at the low supply, and the input pair's gm/I falls when hot. The change
  raised the noise by 0.2-0.5 nV/rtHz (the tail is 7% lower). Same next step. Not mended.
- ldo with en = 0 and a loaded rail: the native follower, its gate at vss, still conducts, because
  its threshold is near or below 0 V. With the bench's 604 Ohm ring stand-in, vreg rests at
  0.14-0.42 V and 0.23-0.70 mA flows. This happens at every corner, not only at the crossings. The
  ring's real current at such a rail is far below the resistor's, and was not measured. Listed.
- lpf: R is 16.7% high at ss and 14.5% high at ff_rhigh, and 14.2% low at ff. C1 and C2 are 11.6-12.4%
  off at every corner that moves cap. Both are beyond the budget's R +-14% and C +-11%. The cause
  is the kit's spread of res_high_po (with its temperature coefficient) and of cap_mim_m3_1, which
  no value in the schematic narrows. The pump's unit current is vbg over the same resistor
  material, so Icp x R holds (0.359-0.374 V at tt, ss and ff, doc/notes/cp.md). C spreads on its
  own, and the zero moves from 90 to 156 kHz. The model's bandwidth and peaking rows must be run
  with this spread. Listed.
- d2s: the duty at the spine end is within 45-55% at every corner with the 150 ps stand-in. It is
  55.4% at ss_cold with 300 ps edges. The stand-in is not the ring. At tt the real ring gave 48.7% at
  the spine end (bench/dev/ring_d2s.spice), against 53.2% here. The osc bench at ss gave no crossing at
  the spine end above about 620 MHz (doc/notes/ring.md). So d2s's duty depends on the ring's edges,
  and it must be read again on the redesigned ring. Listed; d2s not changed.
