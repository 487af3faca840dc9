* chargetileclock: ring characterisation for the closed-loop bench (loop), band sweep
* The whole chargetileclock level with the pump off and vctrl forced by a source at vmid
* (0.75 V), fine 3: the band code counts 0..7, one step each tseg. The loop command reads the
* spine-end edges of each window (data file char.txt). Parameter from the loop command: tseg.
* the reference is held low through its kit driver (pump off)
vrefin refin 0 {vdd}
* band code: a binary count, band0 the LSB (edges 100 ps)
vb0 band0 0 pulse(0 {vdd} {tseg} 100p 100p {tseg-100p} {2*tseg})
vb1 band1 0 pulse(0 {vdd} {2*tseg} 100p 100p {2*tseg-100p} {4*tseg})
vb2 band2 0 pulse(0 {vdd} {4*tseg} 100p 100p {4*tseg-100p} {8*tseg})
.include loop_level.spice
* fine bank: 3 legs, as the band search sets it
vf1 fine1 0 {vdd}
vf2 fine2 0 {vdd}
vf3 fine3 0 {vdd}
vf4 fine4 0 0
vf5 fine5 0 0
vf6 fine6 0 0
vf7 fine7 0 0
vpe pump_en 0 0
vvc vctrl 0 0.75
.tran 30p {8*tseg} 0 30p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata char.txt v(clk_out)
.endc
.end
