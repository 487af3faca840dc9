* chargetileclock: the closed loop on transistors at N = 32 (bench loop)
* Every block on transistors (ldo, pfd, cp, lpf, ring_core, d2s, spine, three div2, fbdiv as kit
* cells, retime, vwin), codes as the band search leaves them (loop_codes.spice, band from the
* characterisation), vctrl and C1 preset to the control voltage found for 800 MHz (vpre), and the
* reference's first edge 1 ns after the first feedback edge (tref0, from a short run of this same
* deck with no reference edge). Parameters from the loop command: b0 b1 b2 vpre tref0 tstop.
* vsup feeds the IP alone (power); the bench's driver has its own supply.
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbgs vbgp 0 {vbg}
rbg vbgp vbg 5k
* 25 MHz reference, 100 ps edges, through a kit inverter (so the source is inverted)
vrefin refin 0 pulse({vdd} 0 {tref0} 100p 100p 19.9n 40n)
xdrv refin 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
.include loop_codes.spice
vpe pump_en 0 {vdd}
xpll ref vbg band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ n24 n32 trim0 trim1 pump_en preset en byp ss0 ss1 rst_n ratio0 ratio1
+ clk_out lw vhi vlo vctrl vreg fb div8 vdd 0 chargetileclock
* preset: the filter at the control voltage for 800 MHz, the ring kicked from its operating point
.ic v(vctrl)={vpre} v(xpll.c1)={vpre} v(xpll.op1)=1.2 v(xpll.on1)=0.2
.options method=trap
.tran 20p {tstop} 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata loop.txt v(ref) v(fb) v(clk_out) i(vsup) v(vctrl)
.endc
.end
