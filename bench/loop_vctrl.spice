* chargetileclock: ring characterisation for the closed-loop bench (loop), control sweep
* As loop_char.spice, at one band (b0, b1, b2 from the loop command) and fine 3, with vctrl stepped
* v0, v0 + dv, ... v0 + 4 dv, one step each tseg (5 windows). Data file vctrl.txt.
vrefin refin 0 {vdd}
* the band code starts at 0 and steps to its value at 2 ns: the operating point of the whole level
* converges from band 0 and not from every band (doc/failures.md)
vb0 band0 0 pwl(0 0 2n 0 2.1n {b0*vdd})
vb1 band1 0 pwl(0 0 2n 0 2.1n {b1*vdd})
vb2 band2 0 pwl(0 0 2n 0 2.1n {b2*vdd})
.include loop_level.spice
* fine bank: nfine legs on (thermometer), nfine from the loop command
vf1 fine1 0 {nfine >= 1 ? vdd : 0}
vf2 fine2 0 {nfine >= 2 ? vdd : 0}
vf3 fine3 0 {nfine >= 3 ? vdd : 0}
vf4 fine4 0 {nfine >= 4 ? vdd : 0}
vf5 fine5 0 {nfine >= 5 ? vdd : 0}
vf6 fine6 0 {nfine >= 6 ? vdd : 0}
vf7 fine7 0 {nfine >= 7 ? vdd : 0}
vpe pump_en 0 0
vvc vctrl 0 pwl(0 {v0} {tseg} {v0} {tseg+1n} {v0+dv} {2*tseg} {v0+dv} {2*tseg+1n} {v0+2*dv}
+ {3*tseg} {v0+2*dv} {3*tseg+1n} {v0+3*dv} {4*tseg} {v0+3*dv} {4*tseg+1n} {v0+4*dv} {5*tseg} {v0+4*dv})
.tran 30p {5*tseg} 0 30p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vctrl.txt v(clk_out)
.endc
.end
