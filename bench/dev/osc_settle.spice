* ------------------------------------------------------------------------------------------------
* osc_settle.spice: settling of the ring after each kind of code step
* ------------------------------------------------------------------------------------------------
.param tr = 100p
vsup vdd 0 dc {vdd}
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k
ven  en_n  0 dc 0
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
vbyp byp_n 0 pwl(0 {vdd} 580n {vdd} {580n+tr} 0)
xien  en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xiss0 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xiss1 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xibyp byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
* band 6, band 7 at 150 ns, 6 at 350 ns, 7 at 400 ns, 6 at 540 ns
vb0 b0_n 0 pwl(0 {vdd} 150n {vdd} {150n+tr} 0 350n 0 {350n+tr} {vdd} 400n {vdd} {400n+tr} 0 540n 0 {540n+tr} {vdd})
vb1 b1_n 0 dc 0
vb2 b2_n 0 dc 0
xib0 b0_n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_2
xib1 b1_n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_2
xib2 b2_n 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_2
* legs 1-3 on; leg 4 on from 210 ns
vf1 f1_n 0 dc 0
vf2 f2_n 0 dc 0
vf3 f3_n 0 dc 0
vf4 f4_n 0 pwl(0 {vdd} 210n {vdd} {210n+tr} 0)
vf5 f5_n 0 dc {vdd}
vf6 f6_n 0 dc {vdd}
vf7 f7_n 0 dc {vdd}
xif1 f1_n 0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_2
xif2 f2_n 0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_2
xif3 f3_n 0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_2
xif4 f4_n 0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_2
xif5 f5_n 0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_2
xif6 f6_n 0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_2
xif7 f7_n 0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_2
* vmid, 0.95 V at 250 ns, 0.50 V at 480 ns, vmid at 540 ns
vvc vctrl 0 pwl(0 0.725 250n 0.725 {250n+tr} 0.95 480n 0.95 {480n+tr} 0.50 540n 0.50 {540n+tr} 0.725)
cwvc vctrl 0 20f
xldo vdd 0 vbg vreg en byp ss0 ss1 ldo
vim vreg vreg_ring dc 0
xring vctrl band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7 op1 op2 op3 on1 on2 on3
+ vreg_ring 0 ring_core
cwop op3 0 20f
cwon on3 0 20f
xd2s op3 on3 ck clk vreg vdd 0 d2s
cwck ck 0 20f
cwclk clk 0 20f
xdiv ck q qb vdd 0 div2
cwq q 0 20f
xsp clk clk_end vdd 0 spine
.include ../../spice/spine.spice
.option method=trap
.ic v(op1)=1.4 v(on1)=0
.tran 20p 640n 0 20p
.control
set num_threads=1
save clk vreg vim#branch vdd xring.vb0 xring.vb1 xring.vb2
run
let vth = v(vdd)[0]/2
* steps: band 6 to 7 at vmid, leg 4 on, vctrl to 0.95 V, band 7 to 6 and back at 0.95 V,
* vctrl to 0.50 V, vmid with band 6, bypass on
let ts = vector(8)*0
let ts[0] = 150n
let ts[1] = 210n
let ts[2] = 250n
let ts[3] = 350n
let ts[4] = 400n
let ts[5] = 480n
let ts[6] = 540n
let ts[7] = 580n
let te = vector(8)*0
let te[0] = 210n
let te[1] = 250n
let te[2] = 350n
let te[3] = 400n
let te[4] = 480n
let te[5] = 540n
let te[6] = 580n
let te[7] = 640n
* frequency over 8 ns from each delay after the step, as a share of the last 8 ns before the next
let dl = vector(10)*0
let dl[0] = 2n
let dl[1] = 4n
let dl[2] = 6n
let dl[3] = 10n
let dl[4] = 16n
let dl[5] = 22n
let dl[6] = 30n
let dl[7] = 45n
let dl[8] = 60n
let dl[9] = 80n
let k = 0
while k < 8
  let a = te[k] - 8n
  let e = te[k]
  let ta = -1
  meas tran ta when v(clk)=$&vth rise=1 from=$&a to=$&e
  let fe = 0
  let m = 1
  let tl = ta
  let more = 1
  while more = 1
    let m = m + 1
    let tc = -1
    meas tran tc when v(clk)=$&vth rise=$&m from=$&a to=$&e
    if tc > tl & tc <= e
      let tl = tc
    else
      let more = 0
      let fe = (m - 2)/(tl - ta)
    end
  end
  let fm = fe/1e6
  echo "step $&k end: $&fm MHz"
  let j = 0
  while j < 10
    let a = ts[k] + dl[j]
    let e = a + 8n
    if e <= te[k]
      let ta = -1
      meas tran ta when v(clk)=$&vth rise=1 from=$&a to=$&e
      let m = 1
      let tl = ta
      let more = 1
      while more = 1
        let m = m + 1
        let tc = -1
        meas tran tc when v(clk)=$&vth rise=$&m from=$&a to=$&e
        if tc > tl & tc <= e
          let tl = tc
        else
          let more = 0
        end
      end
      let d = 100*((m - 2)/(tl - ta)/fe - 1)
      let dn = dl[j]*1e9
      let v0 = 0
      let v1 = 0
      let v2 = 0
      meas tran v0 find v(xring.vb0) at=$&e
      meas tran v1 find v(xring.vb1) at=$&e
      meas tran v2 find v(xring.vb2) at=$&e
      echo "step $&k +$&dn ns: $&d % vb $&v0 $&v1 $&v2"
    end
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
