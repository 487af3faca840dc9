* chargetileclock: ring characterisation for the closed-loop bench (loop), fine sweep
* As loop_char.spice, at one band (b0, b1, b2 from the loop command) with vctrl forced at vmid
* (0.75 V): the fine bank steps 0..7 legs (thermometer), one leg more each tseg. Data file fine.txt.
* the reference is held low through its kit driver (pump off)
vrefin refin 0 {vdd}
* the band code starts at 0 and steps to its value at 2 ns (see loop_run.spice)
vb0 band0 0 pwl(0 0 2n 0 2.1n {b0*vdd})
vb1 band1 0 pwl(0 0 2n 0 2.1n {b1*vdd})
vb2 band2 0 pwl(0 0 2n 0 2.1n {b2*vdd})
.include loop_level.spice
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
.tran 30p {8*tseg} 0 30p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata fine.txt v(clk_out)
.endc
.end
