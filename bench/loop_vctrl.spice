* ------------------------------------------------------------------------------------------------
* loop_vctrl.spice: control sweep at one band and fine code
* ------------------------------------------------------------------------------------------------
* vctrl v0 + k dv in window k = 0..4 after tstart (1 ns ramps)
.include loop_ring.spice
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vf1 fine1 0 {nfine >= 1 ? vdd : 0}
vf2 fine2 0 {nfine >= 2 ? vdd : 0}
vf3 fine3 0 {nfine >= 3 ? vdd : 0}
vf4 fine4 0 {nfine >= 4 ? vdd : 0}
vf5 fine5 0 {nfine >= 5 ? vdd : 0}
vf6 fine6 0 {nfine >= 6 ? vdd : 0}
vf7 fine7 0 {nfine >= 7 ? vdd : 0}
vvc vctrl 0 pwl(0 {v0} {tstart+tseg} {v0} {tstart+tseg+1n} {v0+dv} {tstart+2*tseg} {v0+dv}
+ {tstart+2*tseg+1n} {v0+2*dv} {tstart+3*tseg} {v0+2*dv} {tstart+3*tseg+1n} {v0+3*dv}
+ {tstart+4*tseg} {v0+3*dv} {tstart+4*tseg+1n} {v0+4*dv})
.save v(ck) i(vim)
.tran 20p {tstart+5*tseg} 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vctrl.txt v(ck) i(vim)
.endc
.end
