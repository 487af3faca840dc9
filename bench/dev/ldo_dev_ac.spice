* ------------------------------------------------------------------------------------------------
* ldo_dev_ac.spice: regulator rejection sweep, operating point and noise
* ------------------------------------------------------------------------------------------------
.param iring = 5m
.param cring = 5p
vsup vdd 0 dc {vdd} ac 1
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
xdut vdd 0 vbg vreg en byp ss0 ss1 ldo
iload_ring vreg 0 dc {iring}
cload_ring vreg 0 {cring}
.control
set num_threads=1
op
print v(vreg) v(xdut.gp) v(xdut.o1) v(xdut.x) v(xdut.f1) v(xdut.f2) v(xdut.tail) v(xdut.pb) v(xdut.pb0) v(xdut.nbr) v(xdut.pc1) v(xdut.pc) v(xdut.nb) v(xdut.fb) v(xdut.vbgf) v(xdut.act) v(xdut.act_b)
let ivdd = -i(vsup)
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm7.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm9.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmn.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xmn.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xmn.msky130_fd_pr__nfet_03v3_nvt[gmbs]
print ivdd
ac dec 5 1e4 1e8
let r = -db(v(vreg))
print r
noise v(vreg) vsup lin 5 0.98e6 1.02e6 1
print all

.endc
.end
