* ------------------------------------------------------------------------------------------------
* cp_trim.spice: pump current for each trim code
* ------------------------------------------------------------------------------------------------
* out at 0.75 V, N = 32; last column: pump_en low with UP on
vdd vdd 0 {vdd}
vreg vreg 0 1.45
vbgs vbgsrc 0 {vbg}
rbg vbgsrc vbg 5k
vmids vmidsrc 0 0.75
rmid vmidsrc vmid 5k
vsa sa 0 0
vsab sab 0 1.8
vsi si 0 1.8
vsib sib 0 0
xiu sa 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiub sab 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xid si 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xidb sib 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
vn24 n24 0 0
vn32 n32 0 1.8
vt0 trim0 0 0
vt1 trim1 0 0
ven pump_en 0 1.8
vpre preset 0 0
vout out 0 0.75
xcp up upb dn dnb n24 n32 trim0 trim1 pump_en preset vmid vbg out c1 vreg 0 cp
xf out c1 0 lpf
.control
set num_threads=1
op
let icp_trim00_ua = i(vout)*1e6
echo "icp_trim00_ua = $&icp_trim00_ua"
alter vt0 dc=1.8
op
let icp_trim01_ua = i(vout)*1e6
echo "icp_trim01_ua = $&icp_trim01_ua"
alter vt0 dc=0
alter vt1 dc=1.8
op
let icp_trim10_ua = i(vout)*1e6
echo "icp_trim10_ua = $&icp_trim10_ua"
alter vt0 dc=1.8
op
let icp_trim11_ua = i(vout)*1e6
echo "icp_trim11_ua = $&icp_trim11_ua"
alter vt0 dc=0
alter vt1 dc=0
alter ven dc=0
op
let i_out_pump_off_na = abs(i(vout))*1e9
echo "i_out_pump_off_na = $&i_out_pump_off_na"
.endc
.end
