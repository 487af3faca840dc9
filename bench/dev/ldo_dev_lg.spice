* ------------------------------------------------------------------------------------------------
* ldo_dev_lg.spice: regulator loop gain by voltage injection
* ------------------------------------------------------------------------------------------------
* Injection between vreg and the divider top (7.4 kOhm, CFF across RT) against a follower output of
* a few ohms, so one injection reads the loop. build/dev/ldo_lg.spice is the schematic's netlist
* with RT's top opened to a pin.
* Make it from the project root:  sed -e 's/^\*\*\.subckt ldo /.subckt ldo_lg /' -e 's/^\*\*\.ends/.ends/' -e 's/^XRT fb vreg /XRT fb vregfb /'
*   -e 's/^XCFF vreg fb /XCFF vregfb fb /' -e 's/^\(\.subckt ldo_lg .*\)$/\1 vregfb/' build/xschem/ldo.spice | grep -v '^\.end$' > build/dev/ldo_lg.spice
.include build/dev/ldo_lg.spice
.param iring = 5m
.param cring = 5p
vsup vdd 0 dc {vdd}
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k
ven  en_n  0 dc 0
vbyp byp_n 0 dc {vdd}
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
xi1 en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xi2 byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
xi3 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xi4 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xdut vdd 0 vbg vreg en byp ss0 ss1 vregfb ldo_lg
vinj vregfb vreg dc 0 ac 1
iload_ring vreg 0 dc {iring}
cload_ring vreg 0 {cring}
.control
set num_threads=1
let ilist = vector(2)
let ilist[0] = 0.5m
let ilist[1] = 8m
let k = 0
while k < 2
  alter iload_ring dc = ilist[k]
  ac dec 20 1e3 1e9
  let t = -v(vreg)/v(vregfb)
  let tm = db(t)
  let tp = 180*cph(t)/pi
  print tm tp > /dev/null
  meas ac fu when tm=0
  meas ac pm find tp when tm=0
  meas ac t10k find tm at=1e4
  meas ac t100k find tm at=1e5
  meas ac t1m find tm at=1e6
  meas ac t10m find tm at=1e7
  let pmd = pm + 180
  let il = ilist[k]*1e3
  echo "iload_ma = $&il  fu_hz = $&fu  pm_deg = $&pmd  t10k_db = $&t10k  t100k_db = $&t100k  t1m_db = $&t1m  t10m_db = $&t10m"
  let k = k + 1
end
.endc
.end
