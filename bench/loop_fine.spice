* chargetileclock: ring characterisation for the closed-loop bench (loop), fine sweep
* As loop_char.spice, at one band (b0, b1, b2 from the loop command) with vctrl forced at vmid
* (0.75 V): the fine bank steps 0..7 legs (thermometer), one leg more each tseg. Data file fine.txt.
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbgs vbgp 0 {vbg}
rbg vbgp vbg 5k
* the reference is held low through its kit driver (pump off)
vrefin refin 0 {vdd}
xdrv refin 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
* the band code starts at 0 and steps to its value at 2 ns (see loop_run.spice)
vb0 band0 0 pwl(0 0 2n 0 2.1n {b0*vdd})
vb1 band1 0 pwl(0 0 2n 0 2.1n {b1*vdd})
vb2 band2 0 pwl(0 0 2n 0 2.1n {b2*vdd})
.include loop_codes.spice
* fine bank: leg k on from k tseg (100 ps edges)
vf1 fine1 0 pwl(0 0 {1*tseg} 0 {1*tseg+100p} {vdd})
vf2 fine2 0 pwl(0 0 {2*tseg} 0 {2*tseg+100p} {vdd})
vf3 fine3 0 pwl(0 0 {3*tseg} 0 {3*tseg+100p} {vdd})
vf4 fine4 0 pwl(0 0 {4*tseg} 0 {4*tseg+100p} {vdd})
vf5 fine5 0 pwl(0 0 {5*tseg} 0 {5*tseg+100p} {vdd})
vf6 fine6 0 pwl(0 0 {6*tseg} 0 {6*tseg+100p} {vdd})
vf7 fine7 0 pwl(0 0 {7*tseg} 0 {7*tseg+100p} {vdd})
vpe pump_en 0 0
vvc vctrl 0 0.75
xpll ref vbg band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ n24 n32 trim0 trim1 pump_en preset en byp ss0 ss1 rst_n ratio0 ratio1
+ clk_out lw vhi vlo vctrl vreg fb div8 vdd 0 chargetileclock
* KLU; no device bypass here: with bypass, gmin stepping can end on a false operating point
* (docs/failures.md)
.options method=trap klu
.tran 30p {8*tseg} 0 30p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata fine.txt v(clk_out)
.endc
.end
