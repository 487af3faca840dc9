* ------------------------------------------------------------------------------------------------
* cross_ldo_op.spice: regulator operating point and device margins
* ------------------------------------------------------------------------------------------------
.param iring = 2.4m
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
let ivdd = -i(vsup)*1e6
echo "vreg $&v(vreg) gp $&v(xdut.gp) o1 $&v(xdut.o1) x $&v(xdut.x) f1 $&v(xdut.f1) f2 $&v(xdut.f2)"
echo "tail $&v(xdut.tail) pb $&v(xdut.pb) pb0 $&v(xdut.pb0) nb $&v(xdut.nb) fb $&v(xdut.fb) vbgf $&v(xdut.vbgf) ivdd_ua $&ivdd"
echo "m10 vds $&@m.xdut.xm10.msky130_fd_pr__pfet_01v8[vds] vdsat $&@m.xdut.xm10.msky130_fd_pr__pfet_01v8[vdsat] id $&@m.xdut.xm10.msky130_fd_pr__pfet_01v8[id]"
echo "m9 vds $&@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds] vdsat $&@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat] id $&@m.xdut.xm9.msky130_fd_pr__nfet_01v8[id]"
echo "m3 vds $&@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds] vdsat $&@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat] id $&@m.xdut.xm3.msky130_fd_pr__pfet_01v8[id]"
echo "m5 vds $&@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds] vdsat $&@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat] id $&@m.xdut.xm5.msky130_fd_pr__pfet_01v8[id]"
echo "m6 vds $&@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] vdsat $&@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat] id $&@m.xdut.xm6.msky130_fd_pr__pfet_01v8[id]"
echo "m1 vds $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] vdsat $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] id $&@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]"
echo "m0 vds $&@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vds] vdsat $&@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vdsat] id $&@m.xdut.xm0.msky130_fd_pr__nfet_01v8[id]"
echo "m7 vds $&@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds] vdsat $&@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat] id $&@m.xdut.xm7.msky130_fd_pr__nfet_01v8[id]"
echo "m8 vds $&@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds] vdsat $&@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat] id $&@m.xdut.xm8.msky130_fd_pr__nfet_01v8[id]"
echo "mb1 id $&@m.xdut.xmb1.msky130_fd_pr__pfet_01v8[id] vgs $&@m.xdut.xmb1.msky130_fd_pr__pfet_01v8[vgs] vth $&@m.xdut.xmb1.msky130_fd_pr__pfet_01v8[vth] mb2 id $&@m.xdut.xmb2.msky130_fd_pr__pfet_01v8[id] m4 id $&@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id] m5 vth $&@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vth] vgs $&@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vgs]"
echo "mn vgs $&@m.xdut.xmn.msky130_fd_pr__nfet_03v3_nvt[vgs] vth $&@m.xdut.xmn.msky130_fd_pr__nfet_03v3_nvt[vth] vds $&@m.xdut.xmn.msky130_fd_pr__nfet_03v3_nvt[vds] vdsat $&@m.xdut.xmn.msky130_fd_pr__nfet_03v3_nvt[vdsat]"

* en = 0, no load
alter ven dc = {vdd}
alter iload_ring dc = 0
op
let ioff = -i(vsup)*1e6
echo "en0 vreg $&v(vreg) ivdd_ua $&ioff gp $&v(xdut.gp) pb $&v(xdut.pb) nb $&v(xdut.nb) fb $&v(xdut.fb) act $&v(xdut.act) byp_b $&v(xdut.byp_b)"
.endc
.end
