* ------------------------------------------------------------------------------------------------
* cp_dyn.spice: locked UP and DN pulse offsets over the window
* ------------------------------------------------------------------------------------------------
* each cycle's net charge / 12.8 uA, the last cycle printed as figures
.options method=trap
.param pw=0.3n

* supplies and references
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

vpre2 preset2 0 pwl(0 1.8 5n 1.8 5.1n 0)
vupxl upxl 0 pulse(1.8 0 20n 50p 50p {pw} 40n)
vupbxl upbxl 0 pulse(0 1.8 20n 50p 50p {pw} 40n)
vdnxl dnxl 0 pulse(1.8 0 20n 50p 50p {pw} 40n)
vdnbxl dnbxl 0 pulse(0 1.8 20n 50p 50p {pw} 40n)
xiul upxl 0 0 vdd vdd upl sky130_fd_sc_hd__inv_2
xiubl upbxl 0 0 vdd vdd upbl sky130_fd_sc_hd__inv_2
xidl dnxl 0 0 vdd vdd dnl sky130_fd_sc_hd__inv_2
xidbl dnbxl 0 0 vdd vdd dnbl sky130_fd_sc_hd__inv_2
cwul upl 0 20f
cwubl upbl 0 20f
cwdl dnl 0 20f
cwdbl dnbl 0 20f
vmsl vmsl 0 0.45
rml vmsl vmidl 5k
xcpl upl upbl dnl dnbl n24 n32 trim0 trim1 pump_en preset2 vmidl vbg outl c1l vreg 0 cp
vaml outl vcl 0
xfl vcl c1l 0 lpf
cwol outl 0 20f
vupxm upxm 0 pulse(1.8 0 20n 50p 50p {pw} 40n)
vupbxm upbxm 0 pulse(0 1.8 20n 50p 50p {pw} 40n)
vdnxm dnxm 0 pulse(1.8 0 20n 50p 50p {pw} 40n)
vdnbxm dnbxm 0 pulse(0 1.8 20n 50p 50p {pw} 40n)
xium upxm 0 0 vdd vdd upm sky130_fd_sc_hd__inv_2
xiubm upbxm 0 0 vdd vdd upbm sky130_fd_sc_hd__inv_2
xidm dnxm 0 0 vdd vdd dnm sky130_fd_sc_hd__inv_2
xidbm dnbxm 0 0 vdd vdd dnbm sky130_fd_sc_hd__inv_2
cwum upm 0 20f
cwubm upbm 0 20f
cwdm dnm 0 20f
cwdbm dnbm 0 20f
vmsm vmsm 0 0.75
rmm vmsm vmidm 5k
xcpm upm upbm dnm dnbm n24 n32 trim0 trim1 pump_en preset2 vmidm vbg outm c1m vreg 0 cp
vamm outm vcm 0
xfm vcm c1m 0 lpf
cwom outm 0 20f
vupxh upxh 0 pulse(1.8 0 20n 50p 50p {pw} 40n)
vupbxh upbxh 0 pulse(0 1.8 20n 50p 50p {pw} 40n)
vdnxh dnxh 0 pulse(1.8 0 20n 50p 50p {pw} 40n)
vdnbxh dnbxh 0 pulse(0 1.8 20n 50p 50p {pw} 40n)
xiuh upxh 0 0 vdd vdd uph sky130_fd_sc_hd__inv_2
xiubh upbxh 0 0 vdd vdd upbh sky130_fd_sc_hd__inv_2
xidh dnxh 0 0 vdd vdd dnh sky130_fd_sc_hd__inv_2
xidbh dnbxh 0 0 vdd vdd dnbh sky130_fd_sc_hd__inv_2
cwuh uph 0 20f
cwubh upbh 0 20f
cwdh dnh 0 20f
cwdbh dnbh 0 20f
vmsh vmsh 0 1.1
rmh vmsh vmidh 5k
xcph uph upbh dnh dnbh n24 n32 trim0 trim1 pump_en preset2 vmidh vbg outh c1h vreg 0 cp
vamh outh vch 0
xfh vch c1h 0 lpf
cwoh outh 0 20f
.control
set num_threads=1
tran 10p 500n
linearize i(vaml) i(vamm) i(vamh)
let k = 1
while k < 12
  let i0 = 2000 + 4000*(k-1)
  let i1 = i0 + 3999
  let ql = mean(i(vaml)[i0,i1])*40e-9/12.8e-6*1e12
  let qm = mean(i(vamm)[i0,i1])*40e-9/12.8e-6*1e12
  let qh = mean(i(vamh)[i0,i1])*40e-9/12.8e-6*1e12
  echo "cycle $&k ps at 0.45 0.75 1.1 V: $&ql $&qm $&qh"
  let k = k + 1
end
let off_045_ps = ql
let off_075_ps = qm
let off_110_ps = qh
echo "off_045_ps = $&off_045_ps"
echo "off_075_ps = $&off_075_ps"
echo "off_110_ps = $&off_110_ps"
.endc
.end
