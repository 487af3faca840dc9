* ------------------------------------------------------------------------------------------------
* loop_char.spice: band sweep at fine 3 and vmid
* ------------------------------------------------------------------------------------------------
.include loop_ring.spice
* band code k from tw_k to tw_(k+1), tw0 = tstart
vb0 band0 0 pwl(0 0 {tw1} 0 {tw1+100p} {vdd} {tw2} {vdd} {tw2+100p} 0 {tw3} 0 {tw3+100p} {vdd}
+ {tw4} {vdd} {tw4+100p} 0 {tw5} 0 {tw5+100p} {vdd} {tw6} {vdd} {tw6+100p} 0 {tw7} 0 {tw7+100p} {vdd})
vb1 band1 0 pwl(0 0 {tw2} 0 {tw2+100p} {vdd} {tw4} {vdd} {tw4+100p} 0 {tw6} 0 {tw6+100p} {vdd})
vb2 band2 0 pwl(0 0 {tw4} 0 {tw4+100p} {vdd})
vf1 fine1 0 {vdd}
vf2 fine2 0 {vdd}
vf3 fine3 0 {vdd}
vf4 fine4 0 0
vf5 fine5 0 0
vf6 fine6 0 0
vf7 fine7 0 0
vvc vctrl 0 0.75
.save v(ck)
* 50 steps a cycle at 1 GHz
.tran 20p {tw8} 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata char.txt v(ck)
.endc
.end
