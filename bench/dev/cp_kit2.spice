* ------------------------------------------------------------------------------------------------
* cp_kit2.spice: gate-source voltages of kit devices at set currents
* ------------------------------------------------------------------------------------------------
vs s 0 1.45
ip1 d1 0 1u
xp1 d1 d1 s s sky130_fd_pr__pfet_01v8 W=10 L=1
ip2 d2 0 10u
xp2 d2 d2 s s sky130_fd_pr__pfet_01v8 W=10 L=1
ip3 d3 0 1u
xp3 d3 d3 s s sky130_fd_pr__pfet_01v8_lvt W=10 L=1
ip4 d4 0 10u
xp4 d4 d4 s s sky130_fd_pr__pfet_01v8_lvt W=10 L=1
in1 s e1 1u
xn1 e1 e1 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1
in2 s e2 10u
xn2 e2 e2 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1
in3 s e3 1u
xn3 e3 e3 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1
in4 s e4 10u
xn4 e4 e4 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1
in6 s e6 0.3u
xn6 e6 e6 0 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=1
ip7 d7 0 0.3u
xp7 d7 d7 s s sky130_fd_pr__pfet_01v8_lvt W=20 L=1
.control
set num_threads=1
op
let a=1.45-v(d1)
let b=1.45-v(d2)
let c=1.45-v(d3)
let d=1.45-v(d4)
let e=v(e1)
let f=v(e2)
let g=v(e3)
let h=v(e4)
echo "vsg_p_1u = $&a"
echo "vsg_p_10u = $&b"
echo "vsg_plvt_1u = $&c"
echo "vsg_plvt_10u = $&d"
echo "vgs_n_1u = $&e"
echo "vgs_n_10u = $&f"
echo "vgs_nlvt_1u = $&g"
echo "vgs_nlvt_10u = $&h"
let i6=v(e6)
let i7=1.45-v(d7)
echo "vgs_nlvt_03u_w20 = $&i6"
echo "vsg_plvt_03u_w20 = $&i7"
.endc
.end
