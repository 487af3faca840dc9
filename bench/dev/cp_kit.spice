* ------------------------------------------------------------------------------------------------
* cp_kit.spice: kit res_high_po and cap_mim_m3_1 at the corner
* ------------------------------------------------------------------------------------------------
vb b 0 0
ir1 0 r1 1u
xr1 r1 0 b sky130_fd_pr__res_high_po_0p35 L=100 mult=1
ir2 0 r2 1u
xr2 r2 0 b sky130_fd_pr__res_high_po_0p69 L=50 mult=1
vc c 0 dc 0 ac 1
xc1 c 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xc2 c2 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
vc2 c2 0 dc 0 ac 1
.control
set num_threads=1
op
let r035 = v(r1)/1e-6/1e3
echo "r035_l100_kohm = $&r035"
let r069 = v(r2)/1e-6/1e3
echo "r069_l50_kohm = $&r069"
ac lin 1 1e6 1e6
let cc = abs(i(vc))/(2*3.14159265*1e6)*1e15
let cc2 = abs(i(vc2))/(2*3.14159265*1e6)*1e15
echo "c30x30_ff = $&cc"
echo "c10x10_ff = $&cc2"
.endc
.end
