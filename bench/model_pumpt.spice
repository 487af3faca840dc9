* ------------------------------------------------------------------------------------------------
* model_pumpt.spice: pump current and filter impedance at one temperature
* ------------------------------------------------------------------------------------------------
* Static pumps with out held at vm, each through its own 0 V probe: A with UP on, B with DN on, as
* in model_pump.spice. Filter Z: the lpf alone, driven by a current into vctrl. Parameters: vm vrail.
vsup vdd 0 {vdd}
vreg vreg 0 {vrail}
vbgs vbgsrc 0 {vbg}
rbg vbgsrc vbg 5k
vn24 n24 0 0
vn32 n32 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
ven pump_en 0 {vdd}
vpre preset 0 0
vmids vmidsrc 0 {vm}
rmid vmidsrc vmid 5k
cw_vmid vmid 0 20f

* static pumps
vhi hi_n 0 0
vlo lo_n 0 {vdd}
xhi hi_n 0 0 vdd vdd hi sky130_fd_sc_hd__inv_2
xlo lo_n 0 0 vdd vdd lo sky130_fd_sc_hd__inv_2
vout vo 0 {vm}
vpa vo outa 0
vpb vo outb 0
xcpa hi lo lo hi n24 n32 trim0 trim1 pump_en preset vmid vbg outa c1a vreg 0 cp
xcpb lo hi hi lo n24 n32 trim0 trim1 pump_en preset vmid vbg outb c1b vreg 0 cp
xfa outa c1a 0 lpf
xfb outb c1b 0 lpf

* filter alone
iz 0 vz dc 0 ac 1
rzb vz vzb 100g
vzb vzb 0 {vm}
xfz vz c1z 0 lpf
.csparam vsupply = {vdd}
.control
set num_threads=1
* Icp at N = 16, 24, 32
alter vn32 dc = 0
op
let iu = -i(vpa)
let id = i(vpb)
echo "pump_icp16 = $&iu $&id"
alter vn24 dc = $&vsupply
op
let iu = -i(vpa)
let id = i(vpb)
echo "pump_icp24 = $&iu $&id"
alter vn24 dc = 0
alter vn32 dc = $&vsupply
op
let iu = -i(vpa)
let id = i(vpb)
echo "pump_icp32 = $&iu $&id"
* filter impedance at 1 kHz and 10 MHz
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
