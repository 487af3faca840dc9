* ------------------------------------------------------------------------------------------------
* loop_pump.spice: pump current at vpre and the filter's impedance
* ------------------------------------------------------------------------------------------------
vsup vdd 0 {vdd}
vbgs vbgp 0 {vbg}
rbg vbgp vbg 5k
* codes at N = 32: trim x1, regulator on at full tap, preset off, pump on
vn24 n24 0 0
vn32 n32 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vpr preset 0 0
vpe pump_en 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0
vss0 ss0 0 {vdd}
vss1 ss1 0 {vdd}
xldo vdd 0 vbg vreg en byp ss0 ss1 ldo
iring vreg 0 {iring}
vmids vmidsrc 0 {vpre}
rmid vmidsrc vmid 5k
* static pumps, out held at vpre: A with UP on, B with DN on
vhi hi_n 0 0
vlo lo_n 0 {vdd}
xhi hi_n 0 0 vdd vdd hi sky130_fd_sc_hd__inv_2
xlo lo_n 0 0 vdd vdd lo sky130_fd_sc_hd__inv_2
vout vo 0 {vpre}
vpa vo outa 0
vpb vo outb 0
xcpa hi lo lo hi n24 n32 trim0 trim1 pump_en preset vmid vbg outa c1a vreg 0 cp
xcpb lo hi hi lo n24 n32 trim0 trim1 pump_en preset vmid vbg outb c1b vreg 0 cp
xfa outa c1a 0 lpf
xfb outb c1b 0 lpf
* filter alone, driven by a current into vctrl
iz 0 vz dc 0 ac 1
rzb vz vzb 100g
vzb vzb 0 {vpre}
xfz vz c1z 0 lpf
cw_vmid vmid 0 20f
cw_vreg vreg 0 20f
.control
set num_threads=1
op
let iu = -i(vpa)
let id = i(vpb)
echo "pump_icp = $&iu $&id"
ac lin 1 1e3 1e3
let zr = real(v(vz))
let zi = imag(v(vz))
echo "lpf_z1k = $&zr $&zi"
ac lin 1 1e7 1e7
let zr = real(v(vz))
let zi = imag(v(vz))
echo "lpf_z10m = $&zr $&zi"
.endc
.end
