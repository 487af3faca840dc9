# pll_ctrl: the logic, its model and its bench

Sources rtl/pll_ctrl.sv (top) with rtl/pll_seq.sv, pll_search.sv, pll_window.sv, pll_count.sv,
pll_lockdet.sv, pll_track.sv, pll_watchdog.sv, pll_regs.sv, pll_sync.sv and pll_rstsync.sv;
synthesis check rtl/pll_ctrl.ys. Real-number model model/*.sv with one parameter file a corner,
test inputs of the bench (tests/cases/logic/corner_tt.svh, corner_ss.svh, corner_ff.svh). Bench bench/logic_tb.sv with its cases in
bench/logic_cases.sv, reset test bench/logic_reset_tb.sv, command bench/logic.py, development
configuration bench/dev/logic.toml, parser tests tests/test_logic_bench.py. The modes are those of
chargetileclock: architecture, "Modes and sequencer (pll_ctrl)".

## Ports

| port | dir | domain | meaning |
|---|---|---|---|
| ref_clk | in | | 25 MHz reference |
| rst_n | in | async | reset, asserted asynchronously, released on the second edge of each clock |
| div8 | in | | ring / 8, asynchronous to ref_clk |
| vhi, vlo, lw | in | async | window comparators and the PFD's lw, two flops each into ref_clk |
| wr, addr[1:0], wdata[7:0] | in | ref_clk | write strobe, address, data |
| rdata[7:0] | out | | read data of addr (combinational) |
| band[2:0], fine[7:1] | out | ref_clk | ring codes (fine is a thermometer code, legs 1 up) |
| ratio[1:0], n24, n32 | out | ref_clk | to fbdiv and the pump, changed only with the pump off |
| trim0, trim1 | out | ref_clk | pump trim from the register |
| pump_en, preset, pfd_hold | out | ref_clk | pump on, filter to vmid, PFD held clear; pump_en is also dropped by the watchdog |
| ldo_en, ss0, ss1, byp, vwin_en | out | ref_clk | regulator enable, soft-start tap, bypass, comparator enable |
| lock, cal_fail, track_limit, ref_lost | out | | status flags (lock is also dropped by the watchdog) |

Outputs after reset (rst_n low, then released, with div8 stopped and running): band 4, fine 3
legs, ratio 2, pump_en 0, preset 1, pfd_hold 1, every flag 0; ldo_en, vwin_en and ss code 0 one
ref_clk cycle after the release.

## Registers

| addr | access | bits |
|---|---|---|
| 0 | read, write | [0] enable (reset 1), [1] bypass (0), [3:2] ratio (2: N = 32), [5:4] trim (0: x1; 1: x0.75; 2: x1.25) |
| 1 | read | [0] lock, [1] cal_fail, [2] track_limit, [3] ref_lost, [6:4] band (ref_clk flags only) |
| 2 | read | [2:0] fine legs on |
| 3 | read | 0 |

- A write to address 0 with ratio 3 is refused whole: the register keeps its value.
- While reset has just been released, during soft start and during a bypass change, and on the
  cycle after a write took effect (the sequencer acts on it in that cycle; its busy follows a
  cycle later), a write waits in one pending slot (a later write replaces it) and takes effect
  when that ends. Writes while rst_n is low are lost (the flops are held).
- Effects: enable 0 turns the regulator off and opens the loop; enable 1 starts soft start (or
  the 1 us wait in bypass); a bypass change runs the bypass sequence; a ratio change starts a
  search; any write leaves CAL_FAIL with a search; trim acts at once.
- ref_lost reads 1 from the watchdog's detection, as ref_clk sees it through two flops once the
  reference returns, until the next lock; lock reads 0 from that moment. The status word holds
  no flop of the div8 domain (the ref_lost and lock pins do: the watchdog drops them at once).

## Sequencer (ref_clk cycles of 40 ns)

| state | outputs | leaves |
|---|---|---|
| OFF | ldo_en 0, pump off, preset on, PFD held | enable: SS (or BYPW in bypass) |
| SS | ldo_en 1, ss code 0, 1, 2, 3, each 63 cycles (2.52 us) | after tap 3: SETTLE (10.08 us in all) |
| BYPSW | pump off, preset on, PFD held (one cycle), then byp takes the register's value | BYPW on entering bypass, SS on leaving |
| BYPW | byp 1, ss code 3 | after 25 cycles (1 us): SETTLE |
| SETTLE | pump off, preset on, PFD held, band 4, fine 3 | after 25 cycles (1 us): SEARCH |
| SEARCH | windows with 8 cycles to settle after each band change | fourth window read: LOCKWAIT |
| LOCKWAIT | preset off, pump on, PFD released, all on one ref_clk edge; windows back to back | lock criterion: LOCKED; 8 windows: SETTLE once, then CAL_FAIL |
| LOCKED | lock 1, drift tracking | loss: LOCKWAIT |
| CAL_FAIL | cal_fail 1, pump off, preset on, PFD held | any write: SETTLE |

- Measuring window: the window's enable (ref_clk) reaches the div8 counter through two flops; the
  counter counts div8 edges while it is high (16 ref_clk cycles), holds the count when it falls,
  and ref_clk reads it two cycles after the window shuts. A window once opened always runs its 16
  cycles, so that the watchdog only ever sees whole windows' counts. Target 2N (32, 48, 64).
- Search: band 4 first; each window clears the band bit under trial when the count is above
  2N (too fast) and sets the next bit; a fourth window measures the neighbour of the result that
  was not yet measured (the band above when the third trial kept its bit, the band below the
  trial when it cleared it), and the band whose count is nearer 2N is kept (a tie keeps the
  slower). Band 7 kept at the third window ends the search there. An end band that misses 2N is
  kept and the loop closed. Search length 132 cycles (5.28 us) from SETTLE to the close.
- Close: pfd_hold, preset and pump_en change on the same ref_clk edge, so the PFD's first edge is
  the next reference edge.
- Lock: count within 1 of 2N in two windows running (19 cycles each) and lw low for 16 cycles
  running. Lock wait: 8 windows (6.08 us).
- Loss (LOCKED): count off by more than 2 in two windows running, or lw high for 8 cycles
  running. lw does not count towards loss for 64 cycles after a fine step; the count test stays on.
- Drift tracking (LOCKED): vhi adds a leg, vlo removes one, at most one step per 64 cycles;
  a step asked for beyond 7 or 0 legs sets track_limit, which a step back or a search clears.

## Watchdog (div8 domain)

A ref_clk flop toggles on each reference edge; its level lasts one reference period, so div8 sees
each change even at N = 16, where div8 runs at twice the reference (a reference sampled directly
shows no edge when div8's edges fall on its own). The count of div8 edges since the last
synchronised change is compared with a limit:

- loop closed (pump_en set): 1.5 reference periods, ceil(3 c / 32) div8 periods with c the last
  whole window's count (6 at N = 32, 5 at N = 24, 3 at N = 16);
- loop open (soft start, search, bypass changes), where the ring may run anywhere in its range
  against that count: 31 div8 periods.

At the limit ref_lost is set, which drops pump_en and lock at once. ref_clk sees it through two
flops when the reference returns, starts a search and asks the watchdog to clear it; the request
stands while ref_clk sees ref_lost, and each synchronised reference edge while it stands clears the
flag. A burst of a few edges that ends before the request reaches div8 leaves the flag set; one that
ends after it clears the flag, which the watchdog sets again at its limit; either way the edges of
the reference's return clear it (cases ref_burst_n16, ref_burst_n32).

## Synthesis

rtl/pll_ctrl.ys reads the sources with read_slang and maps them to sky130_fd_sc_hd (tt Liberty,
lpflow, probe and delay cells left out). Run of 2026-12-24 (make rtl): 773 cells, 7453 um2, of
which 136 dfrtp_1 and 18 dfstp_1. The log holds no warning outside ABC's two notes (the network
is combinational; nine multi-output cells such as fa_1), which do not bear on the netlist.

## Real-number model

One block a file around pll_ctrl (model/pll_model.sv: pll_ctrl with model/pll_analog.sv).

| file | block | equations |
|---|---|---|
| reg_rn.sv | regulator | rail to its target with REG_TAU_NS: 0 (en low), vdd - drop (byp), tap 0-2 (scaled with vdd), REG_VREG_V |
| pfd_rn.sv | PFD | tri-state flops, both clear PFD_RESET_PS after both are set, held clear by pfd_hold; lw = up or dn PFD_LW_DELAY_NS after the first edge |
| cp_rn.sv | pump | i = CP_IUNIT_UA x N x trim x (up - dn) with pump_en, plus CP_LEAK_NA; CP_QNET_FC x N/32 delivered at each reset overlap |
| lpf_rn.sv | filter | exact over each interval of constant current: Q = C1 v1 + C2 v2 grows as i t, v2 - v1 relaxes to i tau / C2, tau = R C1 C2 / (C1 + C2); preset pulls both to vmid through CP_PRESET_R_KOHM |
| vwin_rn.sv | window | vhi above VWIN_VHI_V, vlo below VWIN_VLO_V, VWIN_HYST_V hysteresis, vmid, all scaled by rail / REG_VREG_V |
| ring_rn.sv | ring | f = (F(band)(1 + step (fine - 3)) + Kvco(band)(vctrl - vmid))(1 + drift (T - T0)) + Kvdd(band) (rail - vreg), Kvdd(band) between the bypass secants of bands 0 and 7 along F(band); stopped below 0.5 V of rail |
| div_rn.sv | dividers | div8 toggles every 4 ring cycles of the integrated phase; rtl/fbdiv.sv; fb one div2 period plus the d2s, div2 and retime delays later |
| reserve_rn.sv | assertion | tracking reserve at each ratio against 1.2 x the drift from -40 to 125 C (design review D1) |

The parameter file is chosen at compile time: iverilog -I model -DPLL_CORNER='"DIR/corner_X.svh"'.
model/corner.svh names every parameter with its unit and stops the compile when PLL_CORNER is not
given; the committed files tests/cases/logic/corner_tt.svh, corner_ss.svh and corner_ff.svh are
those that the model bench fitted at each corner (`make model-params`, 2026-12-22, schematic), test
inputs of this bench. The model bench runs the corner-dependent cases on the file it has just
fitted with `bench/logic.py --params FILE`, which runs every selected case on that one file. tests/cases/logic/corner_ss_drift.svh keeps the first cut's
slow corner, typed in, for the cases that need a ring that drifts out of its window or can't reach
800 MHz. Cost: a -40 to 125 C ramp in 2 ms at N = 32 and tt (2.03 ms simulated, lock held, no fine
step needed) took 9.3 s in Icarus.

Tracking reserve (model, fitted parameters, whole sign-off run of 2026-12-22): tt 21.7% against a
drift of 7.4%, ss 22.9% against 7.5%, ff 6.5% against 5.0% (the assertion asks 1.2 x).

Limits of the model: Kvco is linear in vctrl about vmid, while the ring's gain differs between the
window's halves (doc/notes/ring.md, Kvco by half-window); the supply gain is a secant from the
regulated rail to vdd, exact in bypass and at vreg, interpolated between.

## Cases

`python3 bench/logic.py` (as the configuration's bench logic runs it), 2026-12-24, the parameter
files of tests/cases/logic/ (the fitted tt, ss and ff files and the stress file corner_ss_drift.svh),
Icarus 13: failures = 0, cases = 16, reset_unknowns = 0 (180 output bits tested in reset with div8
stopped, after the release, and with div8 running). Wall time about 6 s on two simulations side by
side; `signoff sim signoff/chargetileclock.toml logic --corner tt` gives the same three figures.

| case | model | what is checked | result |
|---|---|---|---|
| lock_n16 | tt | ratio written during soft start; lock; release of the PFD on a reference edge with preset and pump; status and fine registers; 400 MHz within 0.2%; lock held 24 us | pass: lock 17.6 us from reset |
| lock_n24 | tt | the same at 600 MHz | pass: 17.1 us |
| lock_n32 | tt | the same at 800 MHz | pass: 18.6 us |
| lock_ss_n32 | ss | the same at 800 MHz on the fitted slow corner | pass: 17.9 us |
| relock_16_32 | tt | ratio write opens the loop; relock within 12 us | pass: 8.44 us |
| ss_write | tt | writes wait for soft start, the last one taken; taps 2.52 us apart; ratio 3 refused; enable 0 turns all off; enable 1 through soft start | pass |
| drift_step | ss_drift | from 125 to 80 C in 0.6 ms at N = 32 (lock point 1.045 V, near vhi): fine steps while locked, each step's transient sets lw inside the blanking for 8 cycles running, no loss, no track_limit | pass: 3 steps, phase error peak 2.71 ns (design review S1) |
| drift_limit | ss_drift | 125 to 40 C in 20 us (faster than the tile sees, so vhi stays set): steps 64 cycles apart, then track_limit at 7 legs | pass: 4 steps 2.60 us apart |
| cal_fail | ss_drift | at -40 C band 7 can't reach 800 MHz within the rail: no lock, cal_fail after the retry, pump off and preset on for 20 us, a write starts a search | pass |
| ref_loss | tt | reference stopped while locked: ref_lost, pump_en and lock drop; held; search on return, status reading ref_lost 1 and lock 0; relock; ref_lost clears in the pin and the status; stopped again during a search (loop open) | pass: 108 ns after the last edge (closed), 312 ns (open) |
| bypass_both | tt | pump off and preset on before byp rises; loop closed; lock in bypass; pump off before byp falls; soft start; lock regulated | pass: band 2 in bypass (count 65), lock 2.4 us after the search |
| bypass_ff_n16 | ff | bypass at N = 16 (design review S2): band 0 too fast at the search point, kept, loop closed, lock | pass: band 0 (count 40 against 32), lock 4.7 us after the search |
| div8_edge | tt | feedback delay swept so that div8 rises 0-0.5 ns before each reference edge while locked at N = 32: lock held, no ref_lost | pass; a regression run only: zero-delay RTL can't fail it, the frozen count's timing is the flow's max-delay (design review D10) |
| ref_burst_n16 | tt | design review C7, at N = 16, for k = 1 to 7 from reset: locked; reference stopped (ref_lost, pump and lock off); a burst of k edges; stopped 3 us (ref_lost set, pump and lock off); reference back: lock, ref_lost clear | pass: relock 9.2-9.6 us; on the old watchdog burst3 and burst4 failed |
| ref_burst_n32 | tt | the same at N = 32 | pass: relock 8.5-8.7 us; on the old watchdog burst3 failed |
| write_pairs | tt | design review C8: two writes on consecutive cycles in soft start, search, lock wait, locked (two ratios; bypass 1 then enable 0), off, the bypass wait, locked in bypass (out, then in) and the soft start on leaving bypass; each state checked at the first write; after each pair the control register reads the second write and equals ldo_en, byp (when enabled), ratio, n24, n32 and trim | pass; on the old register block bypass 1 then enable 0 left ldo_en 1 and lock 1 30 us later |

drift_step, drift_limit and cal_fail run on the stress file: the fitted slow corner drifts
0.046 %/C and locks within a few tens of mV of vmid, so no ramp the tile sees moves it out of its
window, and it reaches 800 MHz at -40 C. bypass_ff_n16 failed on the first cut's typed-in ff file
(a single supply gain took band 0 to 1243 MHz in bypass); the fitted file's per-band secants give
band 0 about 500 MHz at the search point there (count 40 against 32), and the case passes.

Not exercised by a case of its own: loss by the count test alone (in drift_limit the count and lw
tests fire together). A trim write is checked only as the codes it drives (write_pairs), not its
effect on the pump.

## Fault

tests/faults/logic_lw_blank.patch removes the blanking of lw after a fine step. With it,
`python3 bench/logic.py --strict --case drift_step` fails drift_step/no_loss (one loss of lock in
the ramp) and exits 3; on the clean sources it passes.
