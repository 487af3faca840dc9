* ------------------------------------------------------------------------------------------------
* loop_fine.spice: fine sweep at one band and vmid
* ------------------------------------------------------------------------------------------------
* leg k on from tstart + k tseg
.include loop_ring.spice
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vf1 fine1 0 pwl(0 0 {tstart+1*tseg} 0 {tstart+1*tseg+100p} {vdd})
vf2 fine2 0 pwl(0 0 {tstart+2*tseg} 0 {tstart+2*tseg+100p} {vdd})
vf3 fine3 0 pwl(0 0 {tstart+3*tseg} 0 {tstart+3*tseg+100p} {vdd})
vf4 fine4 0 pwl(0 0 {tstart+4*tseg} 0 {tstart+4*tseg+100p} {vdd})
vf5 fine5 0 pwl(0 0 {tstart+5*tseg} 0 {tstart+5*tseg+100p} {vdd})
vf6 fine6 0 pwl(0 0 {tstart+6*tseg} 0 {tstart+6*tseg+100p} {vdd})
vf7 fine7 0 pwl(0 0 {tstart+7*tseg} 0 {tstart+7*tseg+100p} {vdd})
vvc vctrl 0 0.75
.save v(ck)
.tran 20p {tstart+8*tseg} 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata fine.txt v(ck)
.endc
.end
