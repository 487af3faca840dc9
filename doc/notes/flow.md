# pll_logic through the stock OpenROAD flow

pll_logic (rtl/pll_logic.sv) is the logic of chargetileclock as it is placed and routed: pll_ctrl,
and the feedback counter fbdiv on div8 with its ratio from pll_ctrl. flow/ takes it through the
kit's stock OpenROAD-flow-scripts ($FLOW_HOME, PLATFORM sky130hd), from synthesis to the routed,
filled layout with its OpenRCX extraction, and then times the routed result at the slow and fast
views, one OpenROAD run each. The bench `flow` (signoff/chargetileclock.toml) runs
`python3 flow/run.py`, which prints drc_violations and the setup and hold slack of each view.

| file | what it holds |
|---|---|
| flow/config.mk | sources, corners, floorplan, repair margins, threads |
| flow/pll_logic.sdc | clocks, ports, derate, every crossing |
| flow/Makefile | `route` (the stock flow to `finish`), `timing` (flow/timing.tcl at each corner) |
| flow/timing.tcl | one corner: its Liberty alone, 6_final.odb, 6_final.spef, the SDC, propagated clocks, 5 % derate |
| flow/run.py | runs flow/Makefile, reads the reports, prints the figures; fails with no figures if any report is missing or unread |

The run folder is $SIGNOFF_DIR under signoff, build/flow otherwise (ORFS's WORK_HOME).

## Ports

| port | dir | clock | constraint |
|---|---|---|---|
| ref_clk | in | ref_clk | 40 ns |
| div8 | in | div8 | 4.3 ns |
| wr, addr[1:0], wdata[7:0] | in | ref_clk | 16 ns max, 0 min |
| vhi, vlo, lw | in | none | asynchronous: 4.3 ns to the ref_clk synchroniser |
| rst_n | in | none | asynchronous: 4.3 ns to either domain's synchroniser and clears |
| rdata, band, fine, ratio, n24, n32, trim0, trim1, preset, pfd_hold, ldo_en, ss0, ss1, byp, vwin_en, cal_fail, track_limit | out | ref_clk | 10 ns outside, 0 min |
| pump_en, lock, ref_lost | out | ref_clk, and div8 by the watchdog | as above; 20 ns from div8 |
| fb | out | div8 | 2.15 ns outside (half a div8 period), 0 min |

Inputs are driven by sky130_fd_sc_hd__buf_2; every output carries 20 fF. The fb budget is this
flow's own choice; where retime samples fb is set by the ring and the dividers on transistors,
which the loop bench simulates with fbdiv's unplaced gate netlist.

## Clocks and crossings

div8 is timed at 4.3 ns, the ring's fastest bypass search at ff (1842 MHz) over 8 (design review
C12), at both views. The two clocks form an asynchronous group with paths kept (-allow_paths):
in OpenSTA a plain asynchronous group cuts every path between the clocks, max-delays included, so
the count read below would go untimed. With the paths kept, each crossing carries a max-delay
without clock latency and a hold release, and a crossing not named in the SDC is timed edge to
edge, which fails. Each crossing's register pattern must match a pin, or the SDC stops the run.
On the routed layout at the slow view (OpenROAD report_checks from and to each crossing's ends,
2026-12-24) every crossing below holds setup paths and no hold check, and the only paths between
the clocks outside them are the status word's, rdata[0] and rdata[3] (Results).

| crossing | from | to | max-delay |
|---|---|---|---|
| vhi, vlo, lw | ports | u_ctrl.u_in.s1 | 4.3 ns |
| win_en | ref_clk | u_ctrl.u_count.u_en.s1 | 4.3 ns |
| ref_tog | ref_clk | u_ctrl.u_wd.u_ref.s1 | 4.3 ns |
| clr | ref_clk | u_ctrl.u_wd.u_clr.s1 | 4.3 ns |
| closed | ref_clk | u_ctrl.u_wd.u_cls.s1 | 4.3 ns |
| ratio into fbdiv | ref_clk | u_fbdiv.ratio_s1 | 4.3 ns, so both bits land in one div8 period |
| rst | rst_n | both clocks' registers | 4.3 ns |
| ref_lost | div8 | u_ctrl.u_in.s1 | 4.3 ns |
| count read | div8 | u_ctrl.u_win.result | 20 ns |
| ref_lost to outputs | div8 | pump_en, lock, ref_lost | 20 ns |

The count read is design review D10's cover. pll_window reads the frozen count 80 ns (two
reference cycles) after win_en falls; the count's last edge comes within three div8 periods of
that fall (two synchroniser stages and the counting edge), 60 ns at 50 MHz, the div8 of the
400 MHz output. That leaves 20 ns for the wire from the count to the result register. In the
zero-delay RTL bench this case cannot fail.

## Flow settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both views |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60.lib | the kit has no 1.71 V view; of the two 1.60 V views the cold one is the slower (the watchdog path of a first synthesis, unplaced: 8.1 against 7.0 ns) |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | the fastest view |
| derate | early 0.95, late 1.05 | in the SDC and again in flow/timing.tcl |
| uncertainty | 0.10 ns setup, 0.05 ns hold | |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| SETUP_SLACK_MARGIN | 0.3 ns | repair goes on past zero at the slow view |
| CORE_UTILIZATION, PLACE_DENSITY | 25 %, 0.45 | a small, easily routed core |
| ABC_CLOCK_PERIOD_IN_PS | 2500 | div8 at tt, less the slow view's factor (ORFS otherwise reads the first period, 40, as ps) |
| ADDER_MAP_FILE | empty | abc builds the adders; the kit's half-adder chain was the count increment's slow path |
| NUM_CORES | 2 | |

Synthesis gives 894 cells (8,396 um2), 162 of them flip-flops. The die is 191 x 191 um; repair
and the clock trees bring the core to 33 % use. Yosys merges fbdiv's reset synchroniser with
pll_ctrl's div8 reset synchroniser (the same registers), so u_fbdiv.rst_sync[1] does not appear.

The timing check counts a driver with no SPEF as a failure only if its net has a load: the sums
that abc leaves unused on half adders and the unused bits of wdata have no wire to extract.

## Results

Routed layout, timed on its OpenRCX extraction (6_final.spef, the platform's nominal rules), one
view at a time. Runs of 2026-12-24 with the flow as committed.

| figure | limit | this branch's RTL: `signoff sim signoff/chargetileclock.toml flow` | trial copy with the two RTL changes below: `python3 flow/run.py` |
|---|---|---|---|
| drc_violations | 0 | 0 | 0 |
| setup_slack_slow_ns | >= 0 | **-13.1899** | 0.0236 |
| hold_slack_slow_ns | >= 0 | 0.3335 | 0.3478 |
| setup_slack_fast_ns | >= 0 | **-10.9920** | 1.3982 |
| hold_slack_fast_ns | >= 0 | 0.1374 | 0.1188 |

Failing paths on this branch's RTL:

- rdata[0] and rdata[3], at both views (-13.19 ns slow, -10.99 ns fast): the status word reads
  lock and ref_lost through ref_lost_d8, the watchdog's div8 register, without a synchroniser
  (design review C12, second half). The path is a crossing into the ref_clk outputs that the SDC
  does not name, so it is timed edge to edge.
- u_ctrl.u_wd.ref_lost at the slow view (-1.70 ns): the watchdog's limit, 3 x count_last + 31
  over 32, and the compare with its counter take 6.45 ns in one div8 period.

The trial copy (outside the repository) changed only the RTL that the flow reads:

- pll_ctrl: the status word takes ref_lost_s, the synchronised flag, for ref_lost and for the
  lock bit (lock_q & ~ref_lost_s).
- pll_watchdog: 3 x count_last in a register, the limit (its upper five bits, plus one when any
  lower bit is set) in a second register, and the compare against that register. The limit then
  follows a new count_last two div8 periods later.

Trials on the way, at the slow view: the status fix with the limit in one register, -0.97 ns
(the limit's arithmetic alone, 5.65 ns); with the second register, -0.26 ns on the count's
increment through the kit's half adders; with abc's adders, -0.063 ns on the compare and on fb;
with the setup margin of 0.3 ns, the figures above. The slow view's setup slack of 0.024 ns is
thin: the integrator's rerun after the RTL changes decides the row.

## Run time

| run | CPU (user + sys) | wall |
|---|---|---|
| `signoff sim signoff/chargetileclock.toml flow`, this branch, beside a second flow run | 290 s | 278 s |
| the same, again (the same five figures to the last digit) | 298 s | 206 s |
| `python3 flow/run.py`, trial copy, beside the run above | 304 s | 284 s |

Pin access takes about a minute of CPU in global routing and again in detailed routing; the
detailed router needs five iterations (397, 142, 119, 2, 0 violations). The bench's budget is
20 minutes.
