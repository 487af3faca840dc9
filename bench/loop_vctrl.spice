* chargetileclock: ring characterisation for the closed-loop bench (loop), control sweep
* As loop_char.spice, at one band (b0, b1, b2 from the loop command) and fine 3, with vctrl stepped
* 0.45, 0.55, ... 1.05 V, one step each tseg (7 windows). Data file vctrl.txt.
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbgs vbgp 0 {vbg}
rbg vbgp vbg 5k
vrefin refin 0 {vdd}
xdrv refin 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
.include loop_codes.spice
vpe pump_en 0 0
vvc vctrl 0 pwl(0 0.45 {tseg} 0.45 {tseg+1n} 0.55 {2*tseg} 0.55 {2*tseg+1n} 0.65 {3*tseg} 0.65
+ {3*tseg+1n} 0.75 {4*tseg} 0.75 {4*tseg+1n} 0.85 {5*tseg} 0.85 {5*tseg+1n} 0.95 {6*tseg} 0.95
+ {6*tseg+1n} 1.05 {7*tseg} 1.05)
xpll ref vbg band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ n24 n32 trim0 trim1 pump_en preset en byp ss0 ss1 rst_n ratio0 ratio1
+ clk_out lw vhi vlo vctrl vreg fb div8 vdd 0 chargetileclock
.ic v(xpll.op1)=1.2 v(xpll.on1)=0.2
.options method=trap
.tran 10p {7*tseg}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vctrl.txt v(clk_out)
.endc
.end
