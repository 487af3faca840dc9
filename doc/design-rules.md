# chargetileclock: design rules of the project

How every leaf, level and bench of this IP is written. The limits are the specification's
(signoff/chargetileclock.limits.toml); the blocks, ports and budgets are those of the architecture
(chargetileclock: architecture, sections "Blocks and budgets" and "Figures").

## Supplies and senses
- vdd is the tile supply, 1.8 V +-5% (1.71 V at ss, 1.89 V at ff); vss is ground.
- vreg is the regulated rail, 1.45 V, made by ldo. The ring core, the charge pump, the analog side of
  vwin and the input pair of d2s run from vreg. The PFD, div2, retime, fbdiv, the output side of d2s
  and all logic levels (codes, up/dn, vhi/vlo) run from vdd.
- Codes are 1.8 V CMOS levels: band0-2 (binary, band0 = LSB), fine1-7 (thermometer), n24, n32,
  trim0, trim1, pump_en, preset, en, byp, ss0, ss1.
- UP raises vctrl; a higher vctrl, a higher band or one more fine leg raises frequency. vhi means
  vctrl is above its window (ring too slow).

## Leaves (cells/BLOCK.sch)
- One xschem schematic a block, flat, on the kit's devices (sky130_fd_pr symbols; kit standard cells
  from sky130_stdcells where a block needs a buffer). Nets are joined by lab_pin labels placed on the
  device pins; the ports are ipin/opin/iopin symbols in the order of the architecture's port list.
- Each device carries its reason in a text beside it (what sets W, L and m).
- Junction areas: the symbols' default ad/as/pd/ps expressions, left in place.
- Wire loads (architecture, "Blocks and budgets"): a 2 fF capacitor (capa.sym) on each net inside a
  leaf, marked `wire load` in its text; 20 fF on each net between blocks, in the level above.
- Resistors are res_high_po (or res_xhigh_po), capacitors cap_mim_m3_1, where a value matters.
- `make netlists` writes build/xschem/BLOCK.spice; signoff reads that netlist as the cell's schematic.

## Benches (bench/)
- Plain ngspice decks that instantiate cells by name and include the levels above (spice/) where
  they need them. signoff supplies models, temperature, vdd and vbg: a deck never sets its own
  temperature, never defines vdd or vbg, and has no .lib.
- `set num_threads=1` in every deck; trap integration; about 50 steps a cycle for frequency.
- Clocks and data are fed through a real source impedance with real edges: a kit inverter
  (sky130_fd_sc_hd__inv_2) between the source and the block. vbg is driven through 5 kOhm from {vbg}.
  Each block is loaded with its next stage.
- Figures are printed bare, `name = number`, in the unit of the row (ps, MHz, %, dB, mW).
- A measure that can fail is tested before its value is used; a bench never prints a stale value.
