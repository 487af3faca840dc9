* ------------------------------------------------------------------------------------------------
* model_pump.spice: pump current, leakage, noise and preset path; filter; locked pfd and pump
* ------------------------------------------------------------------------------------------------
* Static pumps with out held at vm by vout, each through its own 0 V probe: A with UP on, B with
* DN on, I idle, C with both on (its noise; its c1 pin held, so that no filter resistor adds to
* it). Pump P: pump off, preset on, vmid from the window comparator, 1 uA into c1 (the preset
* path's resistance). Filter Z: the lpf alone, driven by a current into vctrl (its admittance and
* the noise of its resistor with the pump open). Locked copy L: pfd, pump and filter with ref and
* fb from equal kit inverters on equal sources (zero phase error), the filter preset to vm and let
* go at 5 ns. The rail is a source at vrail. Parameters: vm vrail.
.options method=trap
vsup vdd 0 {vdd}
vreg vreg 0 {vrail}
vbgs vbgsrc 0 {vbg}
rbg vbgsrc vbg 5k
vn24 n24 0 0
vn32 n32 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
ven pump_en 0 {vdd}
voff pump_off 0 0
vpre preset 0 0
vpron preset_on 0 {vdd}
vmids vmidsrc 0 {vm}
rmid vmidsrc vmid 5k
cw_vmid vmid 0 20f

* static pumps: up/upb and dn/dnb through kit inverters (a source is its code's complement)
vhi hi_n 0 0
vlo lo_n 0 {vdd}
xhi hi_n 0 0 vdd vdd hi sky130_fd_sc_hd__inv_2
xlo lo_n 0 0 vdd vdd lo sky130_fd_sc_hd__inv_2
vout vo 0 {vm} ac 1
vpa vo outa 0
vpb vo outb 0
vpi vo outi 0
vpc vo outc 0
hsense hs 0 vpc 1
xcpa hi lo lo hi n24 n32 trim0 trim1 pump_en preset vmid vbg outa c1a vreg 0 cp
xcpb lo hi hi lo n24 n32 trim0 trim1 pump_en preset vmid vbg outb c1b vreg 0 cp
xcpi lo hi lo hi n24 n32 trim0 trim1 pump_en preset vmid vbg outi c1i vreg 0 cp
xcpc hi lo hi lo n24 n32 trim0 trim1 pump_en preset vmid vbg outc c1c vreg 0 cp
xfa outa c1a 0 lpf
xfb outb c1b 0 lpf
xfi outi c1i 0 lpf
vc1c c1c 0 {vm}

* preset path
xvwin vctrl_p vhp vlp vmid_p pump_en vreg vdd 0 vwin
xcpp lo hi lo hi n24 n32 trim0 trim1 pump_off preset_on vmid_p vbg vctrl_p c1p vreg 0 cp
xfp vctrl_p c1p 0 lpf
ip 0 c1p dc 0
cw_vmidp vmid_p 0 20f
cw_vhp vhp 0 20f
cw_vlp vlp 0 20f

* filter alone
iz 0 vz dc 0 ac 1
rzb vz vzb 100g
vzb vzb 0 {vm}
xfz vz c1z 0 lpf

* locked copy
vrefx refx 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
vfbx fbx 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
xiref refx 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xifb fbx 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
vprel prel 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vmidl vmidl_s 0 {vm}
rmidl vmidl_s vmidl 5k
xpfd ref fb 0 up upb dn dnb lw vdd 0 pfd
xcpl up upb dn dnb n24 n32 trim0 trim1 pump_en prel vmidl vbg outl c1l vreg 0 cp
vaml outl vctrl_l 0
xfl vctrl_l c1l 0 lpf
cw_ref ref 0 20f
cw_fb fb 0 20f
cw_up up 0 20f
cw_upb upb 0 20f
cw_dn dn 0 20f
cw_dnb dnb 0 20f
cw_lw lw 0 20f
cw_outl outl 0 20f
cw_c1l c1l 0 20f
cw_vmidl vmidl 0 20f
.ic v(xpfd.uq)=0 v(xpfd.dq)=0 v(xcpl.dmp)={vm}
.csparam vsupply = {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
* Icp at N = 16, 24, 32 (n24, n32); up: into out; down: out of it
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
let leak = -i(vpi)
let vp = v(c1p)
echo "pump_icp32 = $&iu $&id"
echo "pump_leak = $&leak"
echo "pump_preset0 = $&vp"
alter ip dc = 1u
op
let vp = v(c1p)
echo "pump_preset1 = $&vp"
alter ip dc = 0
* pump noise, both currents on, N = 32
noise v(hs) vout dec 10 1e3 1e8
setplot previous
wrdata pump_noise.txt onoise_spectrum
* filter admittance at 1 kHz and 10 MHz, and its noise with the pump open
ac lin 1 1e3 1e3
let zr = real(v(vz))
let zi = imag(v(vz))
echo "lpf_z1k = $&zr $&zi"
ac lin 1 1e7 1e7
let zr = real(v(vz))
let zi = imag(v(vz))
echo "lpf_z10m = $&zr $&zi"
noise v(vz) iz dec 10 1e3 1e8
setplot previous
wrdata lpf_noise.txt onoise_spectrum
* locked copy: five reference cycles at most 30 ps a step
tran 2p 180n 0 30p
wrdata pump_lock.txt v(ref) v(fb) v(up) v(dn) v(xpfd.lck) i(vaml)
.endc
.end
