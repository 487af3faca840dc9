* ------------------------------------------------------------------------------------------------
* cp_pfd.spice: static phase error of pfd, pump and filter at the window's points
* ------------------------------------------------------------------------------------------------
* static_X_ps = mean(t_fb - t_ref) - Q / (20 Icp), Q the net charge into the filter over 20
* reference cycles: the phase error at which it is zero (positive: feedback late).
.options method=trap
* window points: low end, vmid, high end
.param vlo_pt=0.50 vmid_pt=0.725 vhi_pt=0.95

vdd vdd 0 {vdd}
vreg vreg 0 1.45
vbgs vbgsrc 0 {vbg}
rbg vbgsrc vbg 5k
vn24 n24 0 0
vn32 n32 0 1.8
vt0 trim0 0 0
vt1 trim1 0 0
ven pump_en 0 1.8
vpre preset 0 pwl(0 1.8 5n 1.8 5.1n 0)

* ref and fb: equal sources and drivers, aligned (locked), 25 MHz
vrefx refx 0 pulse(1.8 0 20n 100p 100p 19.9n 40n)
vfbx fbx 0 pulse(1.8 0 20n 100p 100p 19.9n 40n)
xiref refx 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xifb fbx 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
cwref ref 0 20f
cwfb fb 0 20f

.subckt pump ref fb vdd vreg vbg n24 n32 trim0 trim1 pump_en preset vp
xpfd ref fb 0 up upb dn dnb lw vdd 0 pfd
cwu up 0 20f
cwub upb 0 20f
cwd dn 0 20f
cwdb dnb 0 20f
cwl lw 0 20f
xlw lw 0 0 vdd vdd lwl sky130_fd_sc_hd__inv_1
rm vp vmid 5k
cwm vmid 0 20f
xcp up upb dn dnb n24 n32 trim0 trim1 pump_en preset vmid vbg out c1 vreg 0 cp
vam out vc 0
xf vc c1 0 lpf
cwo out 0 20f
cwc c1 0 20f
.ends

* pfd, cp and lpf at each point; preset holds the filter there until 5 ns
vplo vplo 0 {vlo_pt}
vpmid vpmid 0 {vmid_pt}
vphi vphi 0 {vhi_pt}
xlo ref fb vdd vreg vbg n24 n32 trim0 trim1 pump_en preset vplo pump
xmid ref fb vdd vreg vbg n24 n32 trim0 trim1 pump_en preset vpmid pump
xhi ref fb vdd vreg vbg n24 n32 trim0 trim1 pump_en preset vphi pump

* static pump for Icp: out held by vs, UP alone or DN alone (1.8 V levels)
vsu su 0 1.8
vsub sub 0 0
vsd sd 0 0
vsdb sdb 0 1.8
vs vs 0 {vmid_pt}
rsm vs vsmid 5k
xcps su sub sd sdb n24 n32 trim0 trim1 pump_en 0 vsmid vbg os c1s vreg 0 cp
vas vs os 0
xfs os c1s 0 lpf

* pfd clear, dump nodes at out
.ic v(xlo.xpfd.uq)=0 v(xlo.xpfd.dq)=0 v(xmid.xpfd.uq)=0 v(xmid.xpfd.dq)=0
.ic v(xhi.xpfd.uq)=0 v(xhi.xpfd.dq)=0
.ic v(xlo.xcp.dmp)={vlo_pt} v(xmid.xcp.dmp)={vmid_pt} v(xhi.xcp.dmp)={vhi_pt}

.control
set num_threads=1
* Icp at each point: the static pump at t = 0 of a short transient (the operating point with the
* pfd's .ic), UP alone, then DN alone; i(vas) > 0 is current into the pump's out
tran 10p 20p
let plo = v(vplo)[0]
let pmid = v(vpmid)[0]
let phi = v(vphi)[0]
set plo = "$&plo"
set pmid = "$&pmid"
set phi = "$&phi"
set k = 0
foreach pt $plo $pmid $phi
  alter vs dc = $pt
  alter vsu dc = 1.8
  alter vsub dc = 0
  alter vsd dc = 0
  alter vsdb dc = 1.8
  tran 10p 20p
  let iup = -i(vas)[0]
  set iup = "$&iup"
  alter vsu dc = 0
  alter vsub dc = 1.8
  alter vsd dc = 1.8
  alter vsdb dc = 0
  tran 10p 20p
  let idn = i(vas)[0]
  let icp = ($iup + idn)/2
  set icp$k = "$&icp"
  let iupu = $iup*1e6
  let idnu = idn*1e6
  echo "out $pt V: up $&iupu uA, dn $&idnu uA"
  let kk = $k + 1
  set k = "$&kk"
end
let icp_lo_ua = $icp0*1e6
let icp_mid_ua = $icp1*1e6
let icp_hi_ua = $icp2*1e6
echo "icp_lo_ua = $&icp_lo_ua"
echo "icp_mid_ua = $&icp_mid_ua"
echo "icp_hi_ua = $&icp_hi_ua"
* the transient: 3 cycles to settle, 20 measured (edges at 20 ns + 40 ns k)
alter vsu dc = 0
alter vsub dc = 1.8
alter vsd dc = 0
alter vsdb dc = 1.8
alter vs dc = $pmid
tran 2p 940n 0 20p
let t0 = 135e-9
let t1 = t0 + 800e-9
meas tran qlo integ i(v.xlo.vam) from=$&t0 to=$&t1
meas tran qmid integ i(v.xmid.vam) from=$&t0 to=$&t1
meas tran qhi integ i(v.xhi.vam) from=$&t0 to=$&t1
* dump node against out over the same cycles (the cascodes' drains jump by this at each edge)
meas tran dlo1 avg v(xlo.xcp.dmp) from=$&t0 to=$&t1
meas tran dlo2 avg v(xlo.out) from=$&t0 to=$&t1
meas tran dmid1 avg v(xmid.xcp.dmp) from=$&t0 to=$&t1
meas tran dmid2 avg v(xmid.out) from=$&t0 to=$&t1
meas tran dhi1 avg v(xhi.xcp.dmp) from=$&t0 to=$&t1
meas tran dhi2 avg v(xhi.out) from=$&t0 to=$&t1
let dlo = dlo1 - dlo2
let dmid = dmid1 - dmid2
let dhi = dhi1 - dhi2
let dmp_lo_mv = dlo*1e3
let dmp_mid_mv = dmid*1e3
let dmp_hi_mv = dhi*1e3
echo "dmp_lo_mv = $&dmp_lo_mv"
echo "dmp_mid_mv = $&dmp_mid_mv"
echo "dmp_hi_mv = $&dmp_hi_mv"
meas tran qlo0 integ i(v.xlo.vam) from=55e-9 to=95e-9
meas tran qlo1 integ i(v.xlo.vam) from=895e-9 to=935e-9
* t_fb - t_ref at the pfd's pins, cycles 4 to 23
let vh = 0.5*v(vdd)[0]
let dts = 0
let n = 0
let k = 4
while k < 24
  meas tran tr when v(ref)=$&vh rise=$&k
  meas tran tf when v(fb)=$&vh rise=$&k
  let dts = dts + (tf - tr)
  let n = n + 1
  let k = k + 1
end
let dt_ps = dts/n*1e12
echo "dt_ps = $&dt_ps"
let q_lo_fc = qlo/20*1e15
let q_mid_fc = qmid/20*1e15
let q_hi_fc = qhi/20*1e15
echo "q_lo_fc = $&q_lo_fc"
echo "q_mid_fc = $&q_mid_fc"
echo "q_hi_fc = $&q_hi_fc"
let q_lo_first_fc = qlo0*1e15
let q_lo_last_fc = qlo1*1e15
echo "q_lo_first_fc = $&q_lo_first_fc"
echo "q_lo_last_fc = $&q_lo_last_fc"
let static_lo_ps = dt_ps - qlo/20/$icp0*1e12
let static_mid_ps = dt_ps - qmid/20/$icp1*1e12
let static_hi_ps = dt_ps - qhi/20/$icp2*1e12
echo "static_lo_ps = $&static_lo_ps"
echo "static_mid_ps = $&static_mid_ps"
echo "static_hi_ps = $&static_hi_ps"
let static_max_ps = max(max(abs(static_lo_ps), abs(static_mid_ps)), abs(static_hi_ps))
echo "static_max_ps = $&static_max_ps"
.endc
.end
