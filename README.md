# chargetileclock

A per-tile clock PLL for a many-core accelerator on SKY130 (sky130A, 1.8 V +-5%, -40 to 125 C).
From a 25 MHz reference it makes 400, 600 or 800 MHz (N = 16, 24, 32), chosen by the tile's
voltage-frequency controller. What sets it apart is an on-tile step-down regulator that feeds the
ring oscillator and the charge pump from a quiet 1.45 V rail; a bypass mode, in which a PMOS ties
that rail to the tile supply, is the fallback. The loop is a tri-state PFD, a current-steering
charge pump programmed in proportion to N from the bandgap pin, a passive second-order filter, a
three-stage tail-less differential ring with a 3-bit band and a 7-leg fine bank, a differential to
single-ended buffer driving the tile's clock spine, three TSPC divide-by-2 stages and a synthesised
counter of 2, 3 or 4, whose output is re-timed by the first divider.

This release is the first closed loop: every analog block is a first-cut transistor schematic, and
the whole loop locks on transistors at the typical corner. The logic (sequencer, band search, lock
detection, drift tracking), the real-number model, the ring core's layout and the logic's flow are
not built yet; signoff/pending lists them with every unmet row.

## Block diagram

```
 vbg --5k--> [ldo] --vreg 1.45 V--+------------------+---------------+
 vdd ------> [ldo] (byp: PMOS     |                  |               |
                    vreg = vdd)   v                  v               v
 ref 25M --> [pfd] --up/dn--> [cp]--+--> vctrl --> [ring_core] --op/on--> [d2s] --clk_out--> spine
   lw <--------'  Icp = 0.4 uA*N*trim  [lpf] ^       ^ band[2:0]             |
               ^       preset ^    vmid -+    |       | fine[7:1]             ck (1.8 V)
               |              +--------------[vwin] --vhi,vlo--+             v
          [retime] <-- fb -- [fbdiv /2,3,4] <--div8-- [div2] x3 <------------+
               ^ clocked by the first div2          (TSPC, /8)
                          [pll_ctrl: regs, seq, search, lock, drift, watchdog] <-- bus (not built yet)
```

## Results

RESULTS_TABLE

## Set-up and the two commands

The project needs, on the machine: ngspice 45, xschem, yosys (with read_slang), GNU make, Python 3
with the packages of requirements.txt, the sky130A kit under $PDK_ROOT, and **signoff**, the
project's sign-off tool (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

1. The main job, the closed loop on transistors at the typical corner, which prints its figures
   (band, fine code and control voltage found for 800 MHz, lock error, static phase error,
   reference spur, power, and each step's wall time):

       python3 -m pip install -r requirements.txt && make loop

2. The tests: pytest (measurement code, the counter's netlist, the loop bench's own measures), then
   the whole sign-off run at tt, ss and ff, then the list of open items:

       python3 -m pip install -r requirements.txt && make test

`make plots` redraws docs/tuning_tt.png and docs/lock_tt.png from fresh runs (not part of CI).
CI (.ci/run) installs what is missing and runs `make test`.

## Plots

- docs/tuning_tt.png: frequency against vctrl in every band at fine 3, tt, 27 C (schematic; bench
  `tuning` of bench/dev/plots.toml, which runs bench/loop_vctrl.spice in the whole level).
- docs/lock_tt.png: vctrl and the phase error at the PFD through the closed-loop run at tt
  (schematic; bench `loop`).

## Repository

| folder | what |
|---|---|
| cells/ | xschem leaves: pfd, cp, lpf, ring_core, ldo, d2s, div2, retime, vwin |
| spice/ | the hand-written level above them (chargetileclock.spice) and the clock spine |
| rtl/ | fbdiv.sv and its yosys script (kit cells, write_spice) |
| bench/ | plain ngspice decks (osc, ldo, block benches), the loop bench (loop.py and its decks), bench/dev/ development configurations |
| measure/ | measurement code: wrdata reader, edges, phase error, TIE, reference spur, power |
| signoff/ | chargetileclock.toml (configuration), the locked limits, pending |
| tests/ | pytest; cases/ (inputs written here) |
| docs/ | block notes (docs/notes/), design rules, failures, review table, run times, plots |
