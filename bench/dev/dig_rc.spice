* ------------------------------------------------------------------------------------------------
* dig_rc.spice: the pfd's reset and lw resistors and capacitors
* ------------------------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Va a 0 0.9
XR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=0.9 mult=1 m=1
Vb b 0 0.9
XR2 b 0 0 sky130_fd_pr__res_high_po_0p35 L=4 mult=1 m=1
Vc c 0 PWL(0 0 1n 1)
XC1 c 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
Vd d 0 PWL(0 0 1n 1)
XC2 d 0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
.control
set num_threads=1
tran 10p 1n
let r1 = 0.9/(-i(va)[10])/1000
let r2 = 0.9/(-i(vb)[10])/1000
let c1 = -i(vc)[50]*1e-9*1e15
let c2 = -i(vd)[50]*1e-9*1e15
echo "rxhigh_0p9_kohm = $&r1"
echo "rhigh_4_kohm = $&r2"
echo "cmim_2x2_ff = $&c1"
echo "cmim_8x8_ff = $&c2"
.endc
.end
