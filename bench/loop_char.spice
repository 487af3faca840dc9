* ------------------------------------------------------------------------------------------------
* loop_char.spice: band sweep at fine 3 and vmid
* ------------------------------------------------------------------------------------------------
* band code counts 0..7 after tstart, one step each tseg
.include loop_ring.spice
vb0 band0 0 pulse(0 {vdd} {tstart+tseg} 100p 100p {tseg-100p} {2*tseg})
vb1 band1 0 pulse(0 {vdd} {tstart+2*tseg} 100p 100p {2*tseg-100p} {4*tseg})
vb2 band2 0 pulse(0 {vdd} {tstart+4*tseg} 100p 100p {4*tseg-100p} {8*tseg})
vf1 fine1 0 {vdd}
vf2 fine2 0 {vdd}
vf3 fine3 0 {vdd}
vf4 fine4 0 0
vf5 fine5 0 0
vf6 fine6 0 0
vf7 fine7 0 0
vvc vctrl 0 0.75
* 50 steps a cycle at 1 GHz
.tran 20p {tstart+8*tseg} 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata char.txt v(ck)
.endc
.end
