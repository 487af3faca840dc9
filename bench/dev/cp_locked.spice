* ------------------------------------------------------------------------------------------------
* cp_locked.spice: locked pump offset, driven by the real pfd
* ------------------------------------------------------------------------------------------------
* Two copies, fb 200 ps apart: the charge of each cycle against fb - ref gives the zero crossing.
.options method=trap
.param vc=0.742 tcq=-1.22n

vdd vdd 0 {vdd}
vreg vreg 0 1.45
vbgs vbgsrc 0 {vbg}
rbg vbgsrc vbg 5k
vms vms 0 {vc}
vn24 n24 0 0
vn32 n32 0 1.8
vt0 trim0 0 0
vt1 trim1 0 0
ven pump_en 0 1.8
vpre preset 0 pwl(0 1.8 5n 1.8 5.1n 0)

* reference through a kit inverter
vrefx refx 0 pulse(1.8 0 20n 100p 100p 19.9n 40n)
xiref refx 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
cwref ref 0 20f

* feedback from the retime flop at 400 MHz
.subckt fbpath fb vdd dly=0
vckx ckx 0 pulse(1.8 0 {20n - tcq + dly - 1.25n} 60p 60p 1.19n 2.5n)
xick ckx 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2
vdx dx 0 pulse(1.8 0 {20n - tcq + dly - 2.5n} 60p 60p 2.4n 40n)
xid dx 0 0 vdd vdd d sky130_fd_sc_hd__inv_2
xret d ck fb vdd 0 retime
cwfb fb 0 20f
.ends
.subckt pump ref fb out vdd vreg vbg n24 n32 trim0 trim1 pump_en preset vmid
xpfd ref fb 0 up upb dn dnb lw vdd 0 pfd
cwu up 0 20f
cwub upb 0 20f
cwd dn 0 20f
cwdb dnb 0 20f
cwl lw 0 20f
xcp up upb dn dnb n24 n32 trim0 trim1 pump_en preset vmid vbg out c1 vreg 0 cp
vam out vc 0
xf vc c1 0 lpf
cwo out 0 20f
cwc c1 0 20f
.ends

xfa fba vdd fbpath dly=0
xfb fbb vdd fbpath dly=0.2n
rma vms vmida 5k
rmb vms vmidb 5k
xpa ref fba outa vdd vreg vbg n24 n32 trim0 trim1 pump_en preset vmida pump
xpb ref fbb outb vdd vreg vbg n24 n32 trim0 trim1 pump_en preset vmidb pump

* pfd clear and dump node at out
* A flop left set at the operating point pulls dmp to a rail, and its buffer takes about 0.5 us
* to return from there.
.ic v(xpa.xpfd.uq)=0 v(xpa.xpfd.dq)=0 v(xpb.xpfd.uq)=0 v(xpb.xpfd.dq)=0
.ic v(xpa.xcp.dmp)={vc} v(xpb.xcp.dmp)={vc}

.control
set num_threads=1
tran 2p 340n 0 20p
let k = 4
while k < 9
  let t0 = 20e-9 + 40e-9*(k-1) - 5e-9
  let t1 = t0 + 40e-9
  meas tran tr when v(ref)=0.9 rise=$&k
  meas tran tfa when v(fba)=0.9 rise=$&k
  meas tran tfb when v(fbb)=0.9 rise=$&k
  meas tran qa integ i(v.xpa.vam) from=$&t0 to=$&t1
  meas tran qb integ i(v.xpb.vam) from=$&t0 to=$&t1
  let dta = (tfa - tr)*1e12
  let dtb = (tfb - tr)*1e12
  let slope = (qb - qa)/((dtb - dta)*1e-12)
  let zero = dta - qa/slope*1e12
  let qap = qa/12.8e-6*1e12
  echo "cycle $&k: dt $&dta $&dtb ps, charge/12.8uA $&qap ps, slope $&slope A, zero at $&zero ps"
  let k = k + 1
end
let cp_locked_dt_ps = dta
let cp_locked_q_ps = qap
let cp_locked_icp_ua = slope*1e6
let cp_locked_static_ps = zero
echo "cp_locked_dt_ps = $&cp_locked_dt_ps"
echo "cp_locked_q_ps = $&cp_locked_q_ps"
echo "cp_locked_icp_ua = $&cp_locked_icp_ua"
echo "cp_locked_static_ps = $&cp_locked_static_ps"
.endc
.end
