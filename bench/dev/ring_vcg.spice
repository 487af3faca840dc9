* ------------------------------------------------------------------------------------------------
* ring_vcg.spice: control gate vcg after a vctrl step, band 7
* ------------------------------------------------------------------------------------------------
.param vrail = {1.45*vbg/1.2}
.param tu = 30n
.param td = 60n
.param tr = 100p

vrail vreg 0 {vrail}
vc vctrl 0 pwl(0 0.5 {tu} 0.5 {tu+tr} 0.725 {td} 0.725 {td+tr} 0.5)
vb0 band0 0 {vdd}
vb1 band1 0 {vdd}
vb2 band2 0 {vdd}
vf1 fine1 0 {vdd}
vf2 fine2 0 {vdd}
vf3 fine3 0 {vdd}
vf4 fine4 0 0
vf5 fine5 0 0
vf6 fine6 0 0
vf7 fine7 0 0

xring vctrl band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ op1 op2 op3 on1 on2 on3 vreg 0 ring_core

* next stage: d2s and the 20 fF route
cw3p op3 0 20f
cw3n on3 0 20f
xd2s op3 on3 ck clk vreg vsup 0 d2s
vsup vsup 0 {vdd}
cwck ck 0 20f
cwclk clk 0 20f

.ic v(op1)={vrail} v(on1)=0
.options method=trap
.control
set num_threads=1
tran 10p 90n 0 10p
let vg = v(xring.vcg)
let vd = v(op3) - v(on3)
* levels before each step, at its end
meas tran g0 avg vg from=26n to=29.9n
meas tran g1 avg vg from=56n to=59.9n
meas tran g2 avg vg from=86n to=89.9n
* time constant: 63 % of the step
let gu = g0 + 0.632*(g1 - g0)
let gd = g1 + 0.632*(g2 - g1)
meas tran tcu when vg=$&gu rise=1 td=30n
meas tran tcd when vg=$&gd fall=1 td=60n
let tau_up = (tcu - 30n)*1e9
let tau_dn = (tcd - 60n)*1e9
* ripple at the ring's frequency, settled, at vmid
meas tran rmax max vg from=52n to=59.9n
meas tran rmin min vg from=52n to=59.9n
let ripple = (rmax - rmin)*1e3
* band 7, fine 3: vmid and low threshold
meas tran ta when vd=0 rise=1 td=48n
meas tran tb when vd=0 rise=9 td=48n
meas tran tc when vd=0 rise=1 td=78n
meas tran te when vd=0 rise=7 td=78n
let f_mid = 8/(tb - ta)/1e6
let f_low = 6/(te - tc)/1e6
meas tran iav avg i(vrail) from=50n to=59.9n
let i_ma = -iav*1e3
let vcg_low = g0
let vcg_mid = g1
echo "vcg_tau_up_ns = $&tau_up"
echo "vcg_tau_dn_ns = $&tau_dn"
echo "vcg_ripple_mv = $&ripple"
echo "vcg_low_v = $&vcg_low"
echo "vcg_mid_v = $&vcg_mid"
echo "b7_mid_mhz = $&f_mid"
echo "b7_low_mhz = $&f_low"
echo "ring_ma = $&i_ma"
.endc
.end
