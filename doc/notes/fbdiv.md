# fbdiv: the feedback counter

The counter after the three divide-by-2 stages (architecture, "Blocks and budgets": fbdiv). Source
rtl/fbdiv.sv; gate netlist build/rtl/fbdiv.spice of kit cells (sky130_fd_sc_hd), made by
rtl/fbdiv.ys; transistor bench bench/fbdiv.spice; logic bench bench/fbdiv_tb.sv (Icarus);
netlist test tests/test_fbdiv_netlist.py.

## Function

    module fbdiv (input logic clk, input logic rst_n, input logic [1:0] ratio, output logic fb);

- clk is div8 (100 MHz at 800 MHz out; at most about 150 MHz in bypass). Division by 2, 3, 4 for
  ratio 0, 1, 2 (N = 16, 24, 32); code 3, refused by pll_ctrl, divides by 4.
- rst_n (asynchronous, ref_clk's domain): a two-flop synchroniser, cleared at once by rst_n and
  released on the second div8 edge after it rises. Its output resets the counter and fb.
- ratio: two flops re-sample it in the div8 domain (cleared by rst_n itself, so the code is valid
  at the first terminal count after the release). The counter reads it only at its terminal
  count, so a change takes effect at a period boundary: no period is shorter than the old or the
  new division. A change of both bits (2 -> 1 is 10 -> 01) can be caught half-way for one div8
  period; if the terminal count falls on it, one period divides by 2 or 4. pll_ctrl changes ratio
  with the pump off, before a search, where one such period does no harm.
- A 2-bit down counter loads division - 1 at 0 (load = {r1 | r0, r1 | ~r0}); fb is a flop fed with
  the terminal count: it rises once an output period, high for one div8 period.

Cells (build/rtl/fbdiv.stat, tt Liberty): 9 dfrtp_1, 2 nor2_1, 1 each of nor3b_1, nand2_1, or2_0,
o21ai_0, clkinv_1, and a conb_1 tie for the synchroniser's constant 1.

## Gate netlist

The Makefile's target `rtl` (from the project's root):

    mkdir -p build/rtl
    ln -sf $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/rtl/hd_tt.lib
    TMPDIR=/tmp yosys -q -l build/rtl/fbdiv.log -s rtl/fbdiv.ys

Yosys scripts expand no environment variables, hence the link to the kit's tt Liberty. The script
synthesises with read_slang, maps flops (dfflibmap) and logic (abc) to the tt Liberty with the
lpflow, probe and delay cells left out, ties constants with conb_1, and splits ratio into ratio0
and ratio1. write_spice writes a cell's pins in the port order of the cell's module, so the script
declares each cell it may use as a module with the pins of the kit's SPICE subcircuit
(libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice) in that order, supplies included;
`hierarchy -check` stops the script if abc picks a cell not declared there. `add -global_input`
then joins every cell's VPWR, VGND, VPB and VNB to top-level ports, the wells are joined to the
rails, and the rails are renamed vdd and vss. Result:

    .SUBCKT fbdiv clk rst_n ratio0 ratio1 fb vdd vss

No post-processing script is needed. tests/test_fbdiv_netlist.py holds the built netlist to the
kit's subcircuits (pin counts, each supply pin on its rail, no open input, the port order), with
one case for each fault in tests/cases/fbdiv/.

## Benches and figures

Logic (Icarus, RTL): `iverilog -g2012 rtl/fbdiv.sv bench/fbdiv_tb.sv && vvp -n a.out`. It checks
the periods at codes 0..3 (six periods each), fb high one div8 period, fb low and not X through
the reset's release, a change of code in mid-period (only periods of the old or the new division),
and the asynchronous assert. Run here: `fbdiv_tb failures = 0`. Two mutants of the RTL were run
against it outside the repository (code 1 loading 3; fb held for two periods): both failed it.

Transistors: bench/fbdiv.spice feeds the gate netlist through kit inverters with div8 = 100 MHz,
releases the reset at 32 ns and steps ratio 2 -> 1 -> 0 at 500 and 900 ns; fb drives a kit flop
(stand-in for retime) and 20 fF wire loads sit on the nets between blocks. Each period figure is
the mean of four periods in its code's window; a measure that fails leaves no figure printed.

`signoff sim bench/dev/fbdiv.toml fbdiv --corner tt,ss,ff`, 2026-12-24, schematic (the kit cells'
SPICE, no layout):

| corner | fb_period_n4_ns | fb_period_n3_ns | fb_period_n2_ns | fb_high_ns |
| --- | --- | --- | --- | --- |
| tt (1.8 V, 27 C) | 40 | 30 | 20 | 9.951 |
| ss (1.71 V, 125 C) | 40 | 30 | 20 | 9.968 |
| ff (1.89 V, -40 C) | 40 | 30 | 20 | 9.895 |

Clock source to fb (the source's falling edge, 215.0 to 215.1 ns, through the inverter and the fb
flop): fb's first rise after 200 ns crosses vdd/2 at 215.61 ns (tt), 215.77 ns (ss) and 215.51 ns
(ff), from the same runs. The bench was not run at
150 MHz; no timing analysis of the counter has been run (the flow's bench covers pll_ctrl's).

## Configuration note

bench/dev/fbdiv.toml lists the gate netlist as the cell's `schematic`. With `netlist =` in its
place, `signoff sim` included the file but supplied only the kit cells named in the deck itself
(inv_2, dfxtp_1), and ngspice stopped: "unknown subckt: xfbdiv.x0 0 0 vdd vdd xfbdiv.1
xfbdiv._nc0 sky130_fd_sc_hd__conb_1". With `schematic =` it finds the cells inside the netlist.
