* ------------------------------------------------------------------------------------------------
* cp.spice: pump currents, matching, leakage and reset-pulse charge
* ------------------------------------------------------------------------------------------------
.options method=trap

* supplies and references; vreg at its nominal 1.45 V, the ldo benched on its own
vdd vdd 0 {vdd}
vreg vreg 0 1.45
vbgs vbgsrc 0 {vbg}
rbg vbgsrc vbg 5k
vmids vmidsrc 0 0.75
rmid vmidsrc vmid 5k

* codes (static 1.8 V levels): N = 32, trim 00, pump on, no preset
vn24 n24 0 0
vn32 n32 0 1.8
vt0 trim0 0 0
vt1 trim1 0 0
ven pump_en 0 1.8
vpre preset 0 0

* DC part: out held by one source, swept 0.35-1.15 V (the window plus margin); pump A with UP on, B
* with DN on, I idle, each through a 0 V probe, so that one sweep gives both currents on the same
* points. Each has its own lpf (c1 follows out through R) and its own 5 kOhm to vmid.
vout vo 0 0.75
vpa vo outa 0
vpb vo outb 0
vpi vo outi 0
* up/upb and dn/dnb from 1.8 V sources through kit inverters, as the PFD drives them (source = inverse)
vsa sa 0 0
vsab sab 0 1.8
vsi si 0 1.8
vsib sib 0 0
xiua sa 0 0 vdd vdd upa sky130_fd_sc_hd__inv_2
xiuba sab 0 0 vdd vdd upba sky130_fd_sc_hd__inv_2
xidna si 0 0 vdd vdd dna sky130_fd_sc_hd__inv_2
xidnba sib 0 0 vdd vdd dnba sky130_fd_sc_hd__inv_2
xiub si 0 0 vdd vdd upb_b sky130_fd_sc_hd__inv_2
xiubb sib 0 0 vdd vdd upbb sky130_fd_sc_hd__inv_2
xidnb sa 0 0 vdd vdd dnb_b sky130_fd_sc_hd__inv_2
xidnbb sab 0 0 vdd vdd dnbb sky130_fd_sc_hd__inv_2
xiui si 0 0 vdd vdd upi sky130_fd_sc_hd__inv_2
xiubi sib 0 0 vdd vdd upbi sky130_fd_sc_hd__inv_2
xidni si 0 0 vdd vdd dni sky130_fd_sc_hd__inv_2
xidnbi sib 0 0 vdd vdd dnbi sky130_fd_sc_hd__inv_2
xcpa upa upba dna dnba n24 n32 trim0 trim1 pump_en preset vmid vbg outa c1a vreg 0 cp
xcpb upb_b upbb dnb_b dnbb n24 n32 trim0 trim1 pump_en preset vmidb vbg outb c1b vreg 0 cp
* the idle pump has a supply of its own, for the pump's power
vregi vregi 0 1.45
xcpi upi upbi dni dnbi n24 n32 trim0 trim1 pump_en preset vmidi vbg outi c1i vregi 0 cp
xfa outa c1a 0 lpf
xfb outb c1b 0 lpf
xfi outi c1i 0 lpf
rmidb vmidsrc vmidb 5k
rmidi vmidsrc vmidi 5k
* wire loads
cwoa outa 0 20f
cwob outb 0 20f
cwoi outi 0 20f
cwm vmid 0 20f

* dynamic part: pumps into the real lpf, each through a 0 V current probe. preset holds each filter at
* vmid for the operating point and lets go at 5 ns; UP and DN pulses together at 20, 60 and 100 ns,
* 1 ns wide for pump 2 and 0.3 ns wide (the locked PFD's reset pulses) for pump 3.
vpre2 preset2 0 pwl(0 1.8 5n 1.8 5.1n 0)
vmids2 vmidsrc2 0 0.75
rmid2 vmidsrc2 vmid2 5k
vupx2 upx2 0 pulse(1.8 0 20n 50p 50p 1n 40n)
vupbx2 upbx2 0 pulse(0 1.8 20n 50p 50p 1n 40n)
vdnx2 dnx2 0 pulse(1.8 0 20n 50p 50p 1n 40n)
vdnbx2 dnbx2 0 pulse(0 1.8 20n 50p 50p 1n 40n)
xiu2 upx2 0 0 vdd vdd up2 sky130_fd_sc_hd__inv_2
xiub2 upbx2 0 0 vdd vdd upb2 sky130_fd_sc_hd__inv_2
xid2 dnx2 0 0 vdd vdd dn2 sky130_fd_sc_hd__inv_2
xidb2 dnbx2 0 0 vdd vdd dnb2 sky130_fd_sc_hd__inv_2
xcp2 up2 upb2 dn2 dnb2 n24 n32 trim0 trim1 pump_en preset2 vmid2 vbg out2 c12 vreg 0 cp
vam2 out2 vctrl2 0
xf2 vctrl2 c12 0 lpf
cwo2 out2 0 20f
cwc2 c12 0 20f
cwm2 vmid2 0 20f
cwu2 up2 0 20f
cwub2 upb2 0 20f
cwd2 dn2 0 20f
cwdb2 dnb2 0 20f
vmids3 vmidsrc3 0 0.75
rmid3 vmidsrc3 vmid3 5k
vupx3 upx3 0 pulse(1.8 0 20n 50p 50p 0.3n 40n)
vupbx3 upbx3 0 pulse(0 1.8 20n 50p 50p 0.3n 40n)
vdnx3 dnx3 0 pulse(1.8 0 20n 50p 50p 0.3n 40n)
vdnbx3 dnbx3 0 pulse(0 1.8 20n 50p 50p 0.3n 40n)
xiu3 upx3 0 0 vdd vdd up3 sky130_fd_sc_hd__inv_2
xiub3 upbx3 0 0 vdd vdd upb3 sky130_fd_sc_hd__inv_2
xid3 dnx3 0 0 vdd vdd dn3 sky130_fd_sc_hd__inv_2
xidb3 dnbx3 0 0 vdd vdd dnb3 sky130_fd_sc_hd__inv_2
xcp3 up3 upb3 dn3 dnb3 n24 n32 trim0 trim1 pump_en preset2 vmid3 vbg out3 c13 vreg 0 cp
vam3 out3 vctrl3 0
xf3 vctrl3 c13 0 lpf
cwo3 out3 0 20f
cwc3 c13 0 20f
cwm3 vmid3 0 20f
cwu3 up3 0 20f
cwub3 upb3 0 20f
cwd3 dn3 0 20f
cwdb3 dnb3 0 20f

.control
set num_threads=1
* --- N = 32, trim 00, out at 0.75 V
op
let icp_up_ua = -i(vpa)*1e6
let icp_dn_ua = i(vpb)*1e6
let leak_na = abs(i(vpi))*1e9
let pump_power_mw = -i(vregi)*1.45*1e3
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp32_ua = $&icp_up_ua"
echo "leak_na = $&leak_na"
echo "pump_power_mw = $&pump_power_mw"
set icpup = "$&icp_up_ua"
* --- the sweep: mismatch over the window, and the idle leakage at its worst
dc vout 0.35 1.15 0.01
let iupv = -i(vpa)
let idnv = i(vpb)
let mm = abs(iupv - idnv)/((iupv + idnv)/2)*100
let cp_mismatch_pct = vecmax(mm)
let iup_min_ua = vecmin(iupv)*1e6
let idn_min_ua = vecmin(idnv)*1e6
let leak_max_na = vecmax(abs(i(vpi)))*1e9
echo "cp_mismatch_pct = $&cp_mismatch_pct"
echo "iup_min_ua = $&iup_min_ua"
echo "idn_min_ua = $&idn_min_ua"
echo "leak_max_na = $&leak_max_na"
* --- N = 24 and N = 16
alter vn32 dc=0
alter vn24 dc=1.8
op
let icp24_ua = -i(vpa)*1e6
echo "icp24_ua = $&icp24_ua"
alter vn24 dc=0
op
let icp16_ua = -i(vpa)*1e6
echo "icp16_ua = $&icp16_ua"
alter vn32 dc=1.8
* --- locked reset pulses: net charge per cycle into the lpf (i(vam) > 0 is UP) over the cycle from 90 to
* 130 ns (the third pulse pair), as an equivalent static offset: charge / Icp. The cycle before it shows
* how far the filter had settled.
tran 5p 140n
linearize i(vam2) i(vam3)
let nq = length(i(vam2))
if nq <> 28001
  echo "error: the pulse transient has $&nq points, not 28001"
else
  let qa = mean(i(vam2)[10000,17999])*40e-9
  let qb = mean(i(vam2)[18000,25999])*40e-9
  let qc = mean(i(vam3)[18000,25999])*40e-9
  let cp_offset_1ns_ps = qb/($icpup*1e-6)*1e12
  let cp_offset_1ns_settle_ps = abs(qb - qa)/($icpup*1e-6)*1e12
  let cp_offset_300ps_ps = qc/($icpup*1e-6)*1e12
  echo "cp_offset_1ns_ps = $&cp_offset_1ns_ps"
  echo "cp_offset_1ns_settle_ps = $&cp_offset_1ns_settle_ps"
  echo "cp_offset_300ps_ps = $&cp_offset_300ps_ps"
end
.endc
.end
