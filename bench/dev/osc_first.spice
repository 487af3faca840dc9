* ------------------------------------------------------------------------------------------------
* osc_first.spice: the first vmid read's settling after a band change
* ------------------------------------------------------------------------------------------------
.param tr = 100p
.param vlw = 0.50
.param vmd = 0.725
* smp = 1: as in a mismatch sample, vmid throughout and legs 1-7 on before each change
.param smp = 0
.param vpre = {smp > 0 ? vmd : vlw}
.param v4 = {smp > 0 ? 0 : vdd}
* each case: 30 ns at band k-1, the low threshold and legs 1-3 (as after a corner block's low read),
* then 110 ns at band k, vmid and no leg (as at the next block's first vmid read); k = 2, 4, 7
.param ta = 40n
.param tb = {ta + 30n}
.param tc = {tb + 110n}
.param td = {tc + 30n}
.param te = {td + 110n}
.param tf = {te + 30n}
.param tg = {tf + 110n}
vsup vdd 0 dc {vdd}
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k
ven  en_n  0 dc 0
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
vbyp byp_n 0 dc {vdd}
xien  en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xiss0 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xiss1 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xibyp byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
* bands: 1 then 2; 3 then 4; 6 then 7
vb0 b0_n 0 pwl(0 0 {tb} 0 {tb+tr} {vdd} {tc} {vdd} {tc+tr} 0 {td} 0 {td+tr} {vdd} {te} {vdd} {te+tr} {vdd}
+ {tf} {vdd} {tf+tr} 0)
vb1 b1_n 0 pwl(0 {vdd} {tb} {vdd} {tb+tr} 0 {tc} 0 {tc+tr} 0 {td} 0 {td+tr} {vdd} {te} {vdd} {te+tr} 0)
vb2 b2_n 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} {vdd} {td} {vdd} {td+tr} 0)
xib0 b0_n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_2
xib1 b1_n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_2
xib2 b2_n 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_2
* legs 1-3 (1-7 in a sample) on before each change, off after it
vf1 f1_n 0 pwl(0 0 {tb} 0 {tb+tr} {vdd} {tc} {vdd} {tc+tr} 0 {td} 0 {td+tr} {vdd} {te} {vdd} {te+tr} 0
+ {tf} 0 {tf+tr} {vdd})
vf4 f4_n 0 pwl(0 {v4} {tb} {v4} {tb+tr} {vdd} {tc} {vdd} {tc+tr} {v4} {td} {v4} {td+tr} {vdd}
+ {te} {vdd} {te+tr} {v4} {tf} {v4} {tf+tr} {vdd})
xif1 f1_n 0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_2
xif2 f1_n 0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_2
xif3 f1_n 0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_2
xif4 f4_n 0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_2
xif5 f4_n 0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_2
xif6 f4_n 0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_2
xif7 f4_n 0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_2
vvc vctrl 0 pwl(0 {vpre} {tb} {vpre} {tb+tr} {vmd} {tc} {vmd} {tc+tr} {vpre} {td} {vpre} {td+tr} {vmd}
+ {te} {vmd} {te+tr} {vpre} {tf} {vpre} {tf+tr} {vmd})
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
.csparam rtb = {tb}
.csparam rtd = {td}
.csparam rtf = {tf}
.ic v(op1)=1.4 v(on1)=0
.tran 20p {tg} 0 20p
.control
set num_threads=1
save clk vdd
run
let vth = v(vdd)[0]/2
* frequency over 8 ns windows from each delay after the change, least squares on rising edges
let tsv = vector(3)*0
let tsv[0] = rtb
let tsv[1] = rtd
let tsv[2] = rtf
let c = 0
while c < 3
  let dl = 2n
  while dl < 102n
    let a = tsv[c] + dl
    let e = a + 8n
    let ta = -1
    meas tran ta when v(clk)=$&vth rise=1 from=$&a to=$&e
    let n = 1
    let tl = ta
    let sx = 0
    let sy = 0
    let sxt = 0
    let sx2 = 0
    let more = 1
    while more = 1
      let m = n + 1
      let tb = -1
      meas tran tb when v(clk)=$&vth rise=$&m from=$&a to=$&e
      if tb > tl & tb <= e
        let y = tb - ta
        let sx = sx + n
        let sy = sy + y
        let sxt = sxt + n*y
        let sx2 = sx2 + n*n
        let n = m
        let tl = tb
      else
        let more = 0
      end
    end
    if n >= 3
      let fr = (sx2 - sx*sx/n)/(sxt - sx*sy/n)/1e6
      let dn = dl*1e9
      echo "case $&c delay $&dn ns f $&fr"
    end
    let dl = dl + 4n
  end
  let c = c + 1
end
.endc
.end
