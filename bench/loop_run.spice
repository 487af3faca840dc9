* chargetileclock: the closed loop on transistors at N = 32 (bench loop)
* Every block on transistors (ldo, pfd, cp, lpf, ring_core, d2s, spine, three div2, fbdiv as kit
* cells, retime, vwin), codes as the band search leaves them (loop_codes.spice; band and fine from the
* characterisation), vctrl and C1 preset to the control voltage found for 800 MHz (vpre), and the
* reference's first edge 1 ns after the first feedback edge (tref0, from a short run of this same
* deck with no reference edge). Parameters from the loop command: b0 b1 b2 nfine vpre tref0 tstop.
* vsup feeds the IP alone (power); the bench's driver has its own supply.
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbgs vbgp 0 {vbg}
rbg vbgp vbg 5k
* 25 MHz reference, 100 ps edges, through a kit inverter (so the source is inverted)
vrefin refin 0 pulse({vdd} 0 {tref0} 100p 100p 19.9n 40n)
xdrv refin 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
* the band code starts at 0 and steps to its value at 2 ns: the operating point of the whole level
* converges from band 0 and not from every band (docs/failures.md)
vb0 band0 0 pwl(0 0 2n 0 2.1n {b0*vdd})
vb1 band1 0 pwl(0 0 2n 0 2.1n {b1*vdd})
vb2 band2 0 pwl(0 0 2n 0 2.1n {b2*vdd})
.include loop_codes.spice
* fine bank: nfine legs on (thermometer), nfine from the loop command
vf1 fine1 0 {nfine >= 1 ? vdd : 0}
vf2 fine2 0 {nfine >= 2 ? vdd : 0}
vf3 fine3 0 {nfine >= 3 ? vdd : 0}
vf4 fine4 0 {nfine >= 4 ? vdd : 0}
vf5 fine5 0 {nfine >= 5 ? vdd : 0}
vf6 fine6 0 {nfine >= 6 ? vdd : 0}
vf7 fine7 0 {nfine >= 7 ? vdd : 0}
vpe pump_en 0 {vdd}
xpll ref vbg band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ n24 n32 trim0 trim1 pump_en preset en byp ss0 ss1 rst_n ratio0 ratio1
+ clk_out lw vhi vlo vctrl vreg fb div8 vdd 0 chargetileclock
* preset: the filter at the control voltage for 800 MHz
.ic v(vctrl)={vpre} v(xpll.c1)={vpre}
* KLU and device bypass: about 2x faster on this level, with the same edges (docs/run-times.md)
.options method=trap klu bypass=1
* 1 GOhm from every node to ground: the operating point of the whole level does not converge with
* the filter's node floating (docs/failures.md). On vctrl it draws under 1 nA, 1/10000 of the pump
* current: about 3 ps of static phase error at the PFD at most.
.options rshunt=1e9
* about 42 steps a cycle of 800 MHz at most 30 ps apart
.tran 30p {tstop} 0 30p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata loop.txt v(ref) v(fb) v(clk_out) i(vsup) v(vctrl)
.endc
.end
