v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector on vdd. Sense: ref before fb gives up.
Two edge flops with data tied high (U clocked by ref, D clocked by fb). In each, node a is armed
(charged high) while the clock is low and reset is low; the rising clock edge with a high pulls xb low,
so q = NOR(xb, rst) rises. rst clears q at once (the NOR) and pulls a low, which pulls xb high
through MPx3; a stays low while the clock stays high, so a flop fires once per rising edge.
xb is held by a weak inverter. Reset: NAND(uq, dq) with hold as a third, parallel pull-down (an AOI21), a res_xhigh_po / nfet-gate RC, one inverter: rst.
The loop NAND, RC, INVR, NOR sets the overlap of up and dn (no dead zone), aimed at 250-400 ps.
The RC carries most of it: the resistor alone moves with the corner (1.35x, no temperature
coefficient) and the gate capacitor not at all; lvt NAND, INVR and NOR pull-downs keep the gates'
part, which spreads about 2x, small. Outputs: up = uq through two inverters, upb = not uq through a
transmission gate (always on) and one inverter, so up and upb cross together (same for dn, dnb);
each drives a charge pump switch gate (10 fF) and 20 fF of wire.
lw (lock window): clock lck = OR(ref, fb) delayed about 2 ns by an inverter, a res_high_po / cap_mim_m3_1
RC and two inverters, so it rises 2 ns after the first of the two edges; a TSPC flop samples
OR(uq, dq) there. lw = 1 when up or dn is still high 2 ns after the first edge (phase error over
about 2 ns, either sign), held until the next cycle by a weak keeper.} 0 -700 0 0 0.25 0.25 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 -200 0 0 {name=p2 lab=fb}
C {ipin.sym} -200 -240 0 0 {name=p10 lab=hold}
C {opin.sym} 300 -240 0 0 {name=p3 lab=up}
C {opin.sym} 300 -200 0 0 {name=p4 lab=upb}
C {opin.sym} 300 -160 0 0 {name=p5 lab=dn}
C {opin.sym} 300 -120 0 0 {name=p6 lab=dnb}
C {opin.sym} 300 -80 0 0 {name=p7 lab=lw}
C {iopin.sym} 0 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p9 lab=vss}
T {flop U (ref)} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPU1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMPU1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lMPU1g lab=rst}
C {lab_pin.sym} 20 30 0 1 {name=lMPU1d lab=ua1}
C {lab_pin.sym} 20 0 0 1 {name=lMPU1b lab=vdd}
T {MPU1: blocks arming while rst is high (no fight with MNU1)} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPU2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMPU2s lab=ua1}
C {lab_pin.sym} 380 0 0 0 {name=lMPU2g lab=ref}
C {lab_pin.sym} 420 30 0 1 {name=lMPU2d lab=ua}
C {lab_pin.sym} 420 0 0 1 {name=lMPU2b lab=vdd}
T {MPU2: arms ua while ref is low (20 ns at 25 MHz: small device)} 460 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNU1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lMNU1d lab=ua}
C {lab_pin.sym} 780 0 0 0 {name=lMNU1g lab=rst}
C {lab_pin.sym} 820 30 0 1 {name=lMNU1s lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=lMNU1b lab=vss}
T {MNU1: reset pulls ua low (0.6 um; the NOR clears uq first, the flop only has to reset within the rst pulse)} 860 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNU2 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMNU2d lab=uxb}
C {lab_pin.sym} 1180 0 0 0 {name=lMNU2g lab=ref}
C {lab_pin.sym} 1220 30 0 1 {name=lMNU2s lab=uy}
C {lab_pin.sym} 1220 0 0 1 {name=lMNU2b lab=vss}
T {MNU2, MNU3: series pull-down of uxb on the edge; 0.7 um each: they overcome the weak keeper, and MPU3 overcomes them quickly on reset} 1260 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNU3 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMNU3d lab=uy}
C {lab_pin.sym} 1580 0 0 0 {name=lMNU3g lab=ua}
C {lab_pin.sym} 1620 30 0 1 {name=lMNU3s lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=lMNU3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPU3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=lMPU3s lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=lMPU3g lab=ua}
C {lab_pin.sym} 2020 30 0 1 {name=lMPU3d lab=uxb}
C {lab_pin.sym} 2020 0 0 1 {name=lMPU3b lab=vdd}
T {MPU3: reset pull-up of uxb once ua falls (2 um; done within the rst pulse)} 2060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPU4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lMPU4s lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=lMPU4g lab=uq}
C {lab_pin.sym} 2420 30 0 1 {name=lMPU4d lab=uxb}
C {lab_pin.sym} 2420 0 0 1 {name=lMPU4b lab=vdd}
T {MPU4, MNU5: weak keeper inverter (0.42/0.5 um) holds uxb between edges; short L keeps the load on uq small} 2460 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNU5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lMNU5d lab=uxb}
C {lab_pin.sym} 2780 0 0 0 {name=lMNU5g lab=uq}
C {lab_pin.sym} 2820 30 0 1 {name=lMNU5s lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=lMNU5b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MPU5 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=lMPU5s lab=uqp}
C {lab_pin.sym} 3180 0 0 0 {name=lMPU5g lab=uxb}
C {lab_pin.sym} 3220 30 0 1 {name=lMPU5d lab=uq}
C {lab_pin.sym} 3220 0 0 1 {name=lMPU5b lab=vdd}
T {NOR (MPU7 1.5 um, MPU5 3 um in series; MNU6 1.5 um, MNU7 lvt 3 um: rst clears uq fast at the slow corner): uq = not (uxb or rst). rst clears uq in one gate while the flop resets behind it (short reset loop: less gate delay against the RC). uq drives the NAND, the lw NOR, the keeper and the output buffers} 3260 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MNU6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=lMNU6d lab=uq}
C {lab_pin.sym} 3580 0 0 0 {name=lMNU6g lab=uxb}
C {lab_pin.sym} 3620 30 0 1 {name=lMNU6s lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=lMNU6b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MPU7 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=lMPU7s lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=lMPU7g lab=rst}
C {lab_pin.sym} 4020 30 0 1 {name=lMPU7d lab=uqp}
C {lab_pin.sym} 4020 0 0 1 {name=lMPU7b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 0 0 0 {name=MNU7 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=lMNU7d lab=uq}
C {lab_pin.sym} 4380 0 0 0 {name=lMNU7g lab=rst}
C {lab_pin.sym} 4420 30 0 1 {name=lMNU7s lab=vss}
C {lab_pin.sym} 4420 0 0 1 {name=lMNU7b lab=vss}
T {flop D (fb): the same as flop U} 0 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPD1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lMPD1s lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=lMPD1g lab=rst}
C {lab_pin.sym} 20 430 0 1 {name=lMPD1d lab=da1}
C {lab_pin.sym} 20 400 0 1 {name=lMPD1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPD2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=lMPD2s lab=da1}
C {lab_pin.sym} 380 400 0 0 {name=lMPD2g lab=fb}
C {lab_pin.sym} 420 430 0 1 {name=lMPD2d lab=da}
C {lab_pin.sym} 420 400 0 1 {name=lMPD2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MND1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=lMND1d lab=da}
C {lab_pin.sym} 780 400 0 0 {name=lMND1g lab=rst}
C {lab_pin.sym} 820 430 0 1 {name=lMND1s lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=lMND1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MND2 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=lMND2d lab=dxb}
C {lab_pin.sym} 1180 400 0 0 {name=lMND2g lab=fb}
C {lab_pin.sym} 1220 430 0 1 {name=lMND2s lab=dy}
C {lab_pin.sym} 1220 400 0 1 {name=lMND2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MND3 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=lMND3d lab=dy}
C {lab_pin.sym} 1580 400 0 0 {name=lMND3g lab=da}
C {lab_pin.sym} 1620 430 0 1 {name=lMND3s lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=lMND3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MPD3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=lMPD3s lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=lMPD3g lab=da}
C {lab_pin.sym} 2020 430 0 1 {name=lMPD3d lab=dxb}
C {lab_pin.sym} 2020 400 0 1 {name=lMPD3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MPD4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=lMPD4s lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=lMPD4g lab=dq}
C {lab_pin.sym} 2420 430 0 1 {name=lMPD4d lab=dxb}
C {lab_pin.sym} 2420 400 0 1 {name=lMPD4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MND5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=lMND5d lab=dxb}
C {lab_pin.sym} 2780 400 0 0 {name=lMND5g lab=dq}
C {lab_pin.sym} 2820 430 0 1 {name=lMND5s lab=vss}
C {lab_pin.sym} 2820 400 0 1 {name=lMND5b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=MPD5 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=lMPD5s lab=dqp}
C {lab_pin.sym} 3180 400 0 0 {name=lMPD5g lab=dxb}
C {lab_pin.sym} 3220 430 0 1 {name=lMPD5d lab=dq}
C {lab_pin.sym} 3220 400 0 1 {name=lMPD5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MND6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=lMND6d lab=dq}
C {lab_pin.sym} 3580 400 0 0 {name=lMND6g lab=dxb}
C {lab_pin.sym} 3620 430 0 1 {name=lMND6s lab=vss}
C {lab_pin.sym} 3620 400 0 1 {name=lMND6b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MPD7 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=lMPD7s lab=vdd}
C {lab_pin.sym} 3980 400 0 0 {name=lMPD7g lab=rst}
C {lab_pin.sym} 4020 430 0 1 {name=lMPD7d lab=dqp}
C {lab_pin.sym} 4020 400 0 1 {name=lMPD7b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 400 0 0 {name=MND7 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 370 0 1 {name=lMND7d lab=dq}
C {lab_pin.sym} 4380 400 0 0 {name=lMND7g lab=rst}
C {lab_pin.sym} 4420 430 0 1 {name=lMND7s lab=vss}
C {lab_pin.sym} 4420 400 0 1 {name=lMND7b lab=vss}
T {up / upb drivers: uq -> INVa -> ub1 -> INVb -> up; uq -> TG (on) -> ut -> INVc -> upb} 0 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPUA W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lMPUAs lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=lMPUAg lab=uq}
C {lab_pin.sym} 20 830 0 1 {name=lMPUAd lab=ub1}
C {lab_pin.sym} 20 800 0 1 {name=lMPUAb lab=vdd}
T {INVa (1.0/0.5): its delay matches the TG's} 60 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNUA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=lMNUAd lab=ub1}
C {lab_pin.sym} 380 800 0 0 {name=lMNUAg lab=uq}
C {lab_pin.sym} 420 830 0 1 {name=lMNUAs lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=lMNUAb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPUB W=1.25 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=lMPUBs lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=lMPUBg lab=ub1}
C {lab_pin.sym} 820 830 0 1 {name=lMPUBd lab=up}
C {lab_pin.sym} 820 800 0 1 {name=lMPUBb lab=vdd}
T {INVb (1.25/2.0): fast fall, slow rise, so the PMOS steering pair makes before it breaks; 1.0 um left up short of mid-rail within a 380 ps pulse at ss, -40 C, and 1.5 um left 35-39 ps of static phase error at tt} 860 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNUB W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=lMNUBd lab=up}
C {lab_pin.sym} 1180 800 0 0 {name=lMNUBg lab=ub1}
C {lab_pin.sym} 1220 830 0 1 {name=lMNUBs lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=lMNUBb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MNUT W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=lMNUTd lab=uq}
C {lab_pin.sym} 1580 800 0 0 {name=lMNUTg lab=vdd}
C {lab_pin.sym} 1620 830 0 1 {name=lMNUTs lab=ut}
C {lab_pin.sym} 1620 800 0 1 {name=lMNUTb lab=vss}
T {TG (MNUT 0.5 um, MPUT 1.0 um, always on): a delay equal to INVa without inverting; the wider PMOS passes the rising edge so that upb falls with up rising} 1660 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPUT W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=lMPUTs lab=uq}
C {lab_pin.sym} 1980 800 0 0 {name=lMPUTg lab=vss}
C {lab_pin.sym} 2020 830 0 1 {name=lMPUTd lab=ut}
C {lab_pin.sym} 2020 800 0 1 {name=lMPUTb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MPUC W=1.25 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=lMPUCs lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=lMPUCg lab=ut}
C {lab_pin.sym} 2420 830 0 1 {name=lMPUCd lab=upb}
C {lab_pin.sym} 2420 800 0 1 {name=lMPUCb lab=vdd}
T {INVc (1.25/2.0): upb, sized as up} 2460 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MNUC W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=lMNUCd lab=upb}
C {lab_pin.sym} 2780 800 0 0 {name=lMNUCg lab=ut}
C {lab_pin.sym} 2820 830 0 1 {name=lMNUCs lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=lMNUCb lab=vss}
T {dn / dnb drivers (3.0/0.75): fast rise, slow fall, so the NMOS steering pair makes before it breaks; 0.6 um left dnb short of mid-rail at ss, -40 C; sized with INVb for the least static phase error at tt} 0 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPDA W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=lMPDAs lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=lMPDAg lab=dq}
C {lab_pin.sym} 20 1230 0 1 {name=lMPDAd lab=db1}
C {lab_pin.sym} 20 1200 0 1 {name=lMPDAb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNDA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=lMNDAd lab=db1}
C {lab_pin.sym} 380 1200 0 0 {name=lMNDAg lab=dq}
C {lab_pin.sym} 420 1230 0 1 {name=lMNDAs lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=lMNDAb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPDB W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=lMPDBs lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=lMPDBg lab=db1}
C {lab_pin.sym} 820 1230 0 1 {name=lMPDBd lab=dn}
C {lab_pin.sym} 820 1200 0 1 {name=lMPDBb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNDB W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=lMNDBd lab=dn}
C {lab_pin.sym} 1180 1200 0 0 {name=lMNDBg lab=db1}
C {lab_pin.sym} 1220 1230 0 1 {name=lMNDBs lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=lMNDBb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNDT W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=lMNDTd lab=dq}
C {lab_pin.sym} 1580 1200 0 0 {name=lMNDTg lab=vdd}
C {lab_pin.sym} 1620 1230 0 1 {name=lMNDTs lab=dt}
C {lab_pin.sym} 1620 1200 0 1 {name=lMNDTb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPDT W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=lMPDTs lab=dq}
C {lab_pin.sym} 1980 1200 0 0 {name=lMPDTg lab=vss}
C {lab_pin.sym} 2020 1230 0 1 {name=lMPDTd lab=dt}
C {lab_pin.sym} 2020 1200 0 1 {name=lMPDTb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MPDC W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=lMPDCs lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=lMPDCg lab=dt}
C {lab_pin.sym} 2420 1230 0 1 {name=lMPDCd lab=dnb}
C {lab_pin.sym} 2420 1200 0 1 {name=lMPDCb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MNDC W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=lMNDCd lab=dnb}
C {lab_pin.sym} 2780 1200 0 0 {name=lMNDCg lab=dt}
C {lab_pin.sym} 2820 1230 0 1 {name=lMNDCs lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=lMNDCb lab=vss}
T {reset: AOI21 (uq and dq, or hold) -> rn; RD / CD -> rc; INVR -> rst} 0 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPR1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=lMPR1s lab=rp}
C {lab_pin.sym} -20 1600 0 0 {name=lMPR1g lab=uq}
C {lab_pin.sym} 20 1630 0 1 {name=lMPR1d lab=rn}
C {lab_pin.sym} 20 1600 0 1 {name=lMPR1b lab=vdd}
T {NAND (MPR1 MPR2 1 um; MNR1 MNR2 lvt 4 um in series, so that rn falls early on a slow uq or dq edge): drives the RC directly} 60 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MPR2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=lMPR2s lab=rp}
C {lab_pin.sym} 380 1600 0 0 {name=lMPR2g lab=dq}
C {lab_pin.sym} 420 1630 0 1 {name=lMPR2d lab=rn}
C {lab_pin.sym} 420 1600 0 1 {name=lMPR2b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=MNR1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=lMNR1d lab=rn}
C {lab_pin.sym} 780 1600 0 0 {name=lMNR1g lab=uq}
C {lab_pin.sym} 820 1630 0 1 {name=lMNR1s lab=rm}
C {lab_pin.sym} 820 1600 0 1 {name=lMNR1b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=MNR2 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=lMNR2d lab=rm}
C {lab_pin.sym} 1180 1600 0 0 {name=lMNR2g lab=dq}
C {lab_pin.sym} 1220 1630 0 1 {name=lMNR2s lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=lMNR2b lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 1600 0 0 {name=RD L=1.49 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1570 0 1 {name=lRDp lab=rn}
C {lab_pin.sym} 2400 1630 0 1 {name=lRDm lab=rc}
C {lab_pin.sym} 2380 1600 0 0 {name=lRDb lab=vss}
T {RD: res_xhigh_po 0.35 x 1.49 um, about 10.7 kOhm: with MCD about 140-195 ps of the loop (ff-ss); no temperature coefficient, where res_high_po adds 8% at 125 C; 1.49, not 1.5 um: takes back the 1.5 ps that MNRH and MPRH add to the loop at tt} 2440 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MCD W=1.2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=lMCDd lab=vss}
C {lab_pin.sym} 2780 1600 0 0 {name=lMCDg lab=rc}
C {lab_pin.sym} 2820 1630 0 1 {name=lMCDs lab=vss}
C {lab_pin.sym} 2820 1600 0 1 {name=lMCDb lab=vss}
T {MCD: nfet gate 1.2 x 1 um as the delay capacitor, inverted while rc falls from vdd to the trip: within 2% over the corners, where a 2 x 2 um MIM moves by +22/-19%} 2840 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1600 0 0 {name=MPR4 W=4.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=lMPR4s lab=vdd}
C {lab_pin.sym} 3180 1600 0 0 {name=lMPR4g lab=rc}
C {lab_pin.sym} 3220 1630 0 1 {name=lMPR4d lab=rst}
C {lab_pin.sym} 3220 1600 0 1 {name=lMPR4b lab=vdd}
T {INVR (lvt 4.0/0.35, 2.0): trips on the RC node and drives rst (two output NORs, two flops) directly; low thresholds, so that a slow, cold corner does not move the trip far down the RC tail} 3260 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1600 0 0 {name=MNR4 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 1 {name=lMNR4d lab=rst}
C {lab_pin.sym} 3580 1600 0 0 {name=lMNR4g lab=rc}
C {lab_pin.sym} 3620 1630 0 1 {name=lMNR4s lab=vss}
C {lab_pin.sym} 3620 1600 0 1 {name=lMNR4b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1600 0 0 {name=MPRH W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1570 0 1 {name=lMPRHs lab=vdd}
C {lab_pin.sym} 3980 1600 0 0 {name=lMPRHg lab=hold}
C {lab_pin.sym} 4020 1630 0 1 {name=lMPRHd lab=rp}
C {lab_pin.sym} 4020 1600 0 1 {name=lMPRHb lab=vdd}
T {MPRH: hold's series pull-up, on the vdd side so that its drain is off rn; 4 um, so that rn's rise at the end of reset slows little (2 um: 0.5 ps more overlap at tt); with it no current flows while held} 4060 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1600 0 0 {name=MNRH W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1570 0 1 {name=lMNRHd lab=rn}
C {lab_pin.sym} 4380 1600 0 0 {name=lMNRHg lab=hold}
C {lab_pin.sym} 4420 1630 0 1 {name=lMNRHs lab=vss}
C {lab_pin.sym} 4420 1600 0 1 {name=lMNRHb lab=vss}
T {MNRH: hold pulls rn low beside the NAND's stack, so rst stays high and both flops clear; the least width (0.42 um, standard Vt): one small drain on rn, no speed needed, least leakage} 4460 1580 0 0 0.15 0.15 {}
T {lw clock: NOR(ref, fb) -> lor; INVL1 -> le; RL / CL -> lc; INVL2 -> lcb; INVL3 -> lck} 0 1940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPL1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=lMPL1s lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=lMPL1g lab=ref}
C {lab_pin.sym} 20 2030 0 1 {name=lMPL1d lab=lo1}
C {lab_pin.sym} 20 2000 0 1 {name=lMPL1b lab=vdd}
T {NOR (MPL1 MPL2 MNL1 MNL2): small, one more gate load on ref and fb} 60 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MPL2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=lMPL2s lab=lo1}
C {lab_pin.sym} 380 2000 0 0 {name=lMPL2g lab=fb}
C {lab_pin.sym} 420 2030 0 1 {name=lMPL2d lab=lor}
C {lab_pin.sym} 420 2000 0 1 {name=lMPL2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MNL1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=lMNL1d lab=lor}
C {lab_pin.sym} 780 2000 0 0 {name=lMNL1g lab=ref}
C {lab_pin.sym} 820 2030 0 1 {name=lMNL1s lab=vss}
C {lab_pin.sym} 820 2000 0 1 {name=lMNL1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MNL2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=lMNL2d lab=lor}
C {lab_pin.sym} 1180 2000 0 0 {name=lMNL2g lab=fb}
C {lab_pin.sym} 1220 2030 0 1 {name=lMNL2s lab=vss}
C {lab_pin.sym} 1220 2000 0 1 {name=lMNL2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=MPL3 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=lMPL3s lab=vdd}
C {lab_pin.sym} 1580 2000 0 0 {name=lMPL3g lab=lor}
C {lab_pin.sym} 1620 2030 0 1 {name=lMPL3d lab=le}
C {lab_pin.sym} 1620 2000 0 1 {name=lMPL3b lab=vdd}
T {INVL1 (1.0/0.5): drives the 2 ns RC} 1660 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2000 0 0 {name=MNL3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=lMNL3d lab=le}
C {lab_pin.sym} 1980 2000 0 0 {name=lMNL3g lab=lor}
C {lab_pin.sym} 2020 2030 0 1 {name=lMNL3s lab=vss}
C {lab_pin.sym} 2020 2000 0 1 {name=lMNL3b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 2000 0 0 {name=RL L=13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1970 0 1 {name=lRLp lab=le}
C {lab_pin.sym} 2400 2030 0 1 {name=lRLm lab=lc}
C {lab_pin.sym} 2380 2000 0 0 {name=lRLb lab=vss}
T {RL: res_high_po 0.35 x 13 um, about 14 kOhm (with its head)} 2440 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2000 0 0 {name=CL W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 1970 0 1 {name=lCLp lab=lc}
C {lab_pin.sym} 2800 2030 0 1 {name=lCLm lab=vss}
T {CL: cap_mim_m3_1 8 x 8 um, about 130 fF: lck rises 2.2 ns after the first edge at tt, 1.55 ns at ff, 3.1 ns at ss (bench pfd, lw_delay_ns); lw must read 0 at 1 ns and 1 at 3 ns of error} 2840 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2000 0 0 {name=MPL4 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1970 0 1 {name=lMPL4s lab=vdd}
C {lab_pin.sym} 3180 2000 0 0 {name=lMPL4g lab=lc}
C {lab_pin.sym} 3220 2030 0 1 {name=lMPL4d lab=lcb}
C {lab_pin.sym} 3220 2000 0 1 {name=lMPL4b lab=vdd}
T {INVL2 (1.0/0.5): trips on the RC node; INVL3 squares the edge into lck} 3260 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2000 0 0 {name=MNL4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1970 0 1 {name=lMNL4d lab=lcb}
C {lab_pin.sym} 3580 2000 0 0 {name=lMNL4g lab=lc}
C {lab_pin.sym} 3620 2030 0 1 {name=lMNL4s lab=vss}
C {lab_pin.sym} 3620 2000 0 1 {name=lMNL4b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 2000 0 0 {name=MPL5 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1970 0 1 {name=lMPL5s lab=vdd}
C {lab_pin.sym} 3980 2000 0 0 {name=lMPL5g lab=lcb}
C {lab_pin.sym} 4020 2030 0 1 {name=lMPL5d lab=lck}
C {lab_pin.sym} 4020 2000 0 1 {name=lMPL5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2000 0 0 {name=MNL5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1970 0 1 {name=lMNL5d lab=lck}
C {lab_pin.sym} 4380 2000 0 0 {name=lMNL5g lab=lcb}
C {lab_pin.sym} 4420 2030 0 1 {name=lMNL5s lab=vss}
C {lab_pin.sym} 4420 2000 0 1 {name=lMNL5b lab=vss}
T {lw flop: NOR(uq, dq) -> nord; TSPC flop clocked by lck gives lo = OR(uq, dq) at the sample; INVO1 -> lob, weak INVK -> lo, INVO2 -> lw} 0 2340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPL7 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=lMPL7s lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=lMPL7g lab=uq}
C {lab_pin.sym} 20 2430 0 1 {name=lMPL7d lab=lo2}
C {lab_pin.sym} 20 2400 0 1 {name=lMPL7b lab=vdd}
T {NOR (MPL7 MPL8 MNL7 MNL8): nord = not (uq or dq)} 60 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MPL8 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=lMPL8s lab=lo2}
C {lab_pin.sym} 380 2400 0 0 {name=lMPL8g lab=dq}
C {lab_pin.sym} 420 2430 0 1 {name=lMPL8d lab=nord}
C {lab_pin.sym} 420 2400 0 1 {name=lMPL8b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MNL7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=lMNL7d lab=nord}
C {lab_pin.sym} 780 2400 0 0 {name=lMNL7g lab=uq}
C {lab_pin.sym} 820 2430 0 1 {name=lMNL7s lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=lMNL7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MNL8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=lMNL8d lab=nord}
C {lab_pin.sym} 1180 2400 0 0 {name=lMNL8g lab=dq}
C {lab_pin.sym} 1220 2430 0 1 {name=lMNL8s lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=lMNL8b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MPL9 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=lMPL9s lab=vdd}
C {lab_pin.sym} 1580 2400 0 0 {name=lMPL9g lab=nord}
C {lab_pin.sym} 1620 2430 0 1 {name=lMPL9d lab=la1}
C {lab_pin.sym} 1620 2400 0 1 {name=lMPL9b lab=vdd}
T {TSPC stage 1 (MPL9 MPL10 MNL9), stage 2 (MPL11 MNL10 MNL11), stage 3 (MPL12 MNL12 MNL13); speed is not needed here: small devices} 1660 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MPL10 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=lMPL10s lab=la1}
C {lab_pin.sym} 1980 2400 0 0 {name=lMPL10g lab=lck}
C {lab_pin.sym} 2020 2430 0 1 {name=lMPL10d lab=ln1}
C {lab_pin.sym} 2020 2400 0 1 {name=lMPL10b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=MNL9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=lMNL9d lab=ln1}
C {lab_pin.sym} 2380 2400 0 0 {name=lMNL9g lab=nord}
C {lab_pin.sym} 2420 2430 0 1 {name=lMNL9s lab=vss}
C {lab_pin.sym} 2420 2400 0 1 {name=lMNL9b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2400 0 0 {name=MPL11 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 1 {name=lMPL11s lab=vdd}
C {lab_pin.sym} 2780 2400 0 0 {name=lMPL11g lab=lck}
C {lab_pin.sym} 2820 2430 0 1 {name=lMPL11d lab=ln2}
C {lab_pin.sym} 2820 2400 0 1 {name=lMPL11b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2400 0 0 {name=MNL10 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2370 0 1 {name=lMNL10d lab=ln2}
C {lab_pin.sym} 3180 2400 0 0 {name=lMNL10g lab=ln1}
C {lab_pin.sym} 3220 2430 0 1 {name=lMNL10s lab=ly2}
C {lab_pin.sym} 3220 2400 0 1 {name=lMNL10b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2400 0 0 {name=MNL11 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2370 0 1 {name=lMNL11d lab=ly2}
C {lab_pin.sym} 3580 2400 0 0 {name=lMNL11g lab=lck}
C {lab_pin.sym} 3620 2430 0 1 {name=lMNL11s lab=vss}
C {lab_pin.sym} 3620 2400 0 1 {name=lMNL11b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 2400 0 0 {name=MPL12 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 2370 0 1 {name=lMPL12s lab=vdd}
C {lab_pin.sym} 3980 2400 0 0 {name=lMPL12g lab=ln2}
C {lab_pin.sym} 4020 2430 0 1 {name=lMPL12d lab=lo}
C {lab_pin.sym} 4020 2400 0 1 {name=lMPL12b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2400 0 0 {name=MNL12 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2370 0 1 {name=lMNL12d lab=lo}
C {lab_pin.sym} 4380 2400 0 0 {name=lMNL12g lab=lck}
C {lab_pin.sym} 4420 2430 0 1 {name=lMNL12s lab=lz3}
C {lab_pin.sym} 4420 2400 0 1 {name=lMNL12b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 2400 0 0 {name=MNL13 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 2370 0 1 {name=lMNL13d lab=lz3}
C {lab_pin.sym} 4780 2400 0 0 {name=lMNL13g lab=ln2}
C {lab_pin.sym} 4820 2430 0 1 {name=lMNL13s lab=vss}
C {lab_pin.sym} 4820 2400 0 1 {name=lMNL13b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MPO1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=lMPO1s lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=lMPO1g lab=lo}
C {lab_pin.sym} 20 2830 0 1 {name=lMPO1d lab=lob}
C {lab_pin.sym} 20 2800 0 1 {name=lMPO1b lab=vdd}
T {INVO1 (0.6/0.42): lob = not lo} 60 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2800 0 0 {name=MNO1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=lMNO1d lab=lob}
C {lab_pin.sym} 380 2800 0 0 {name=lMNO1g lab=lo}
C {lab_pin.sym} 420 2830 0 1 {name=lMNO1s lab=vss}
C {lab_pin.sym} 420 2800 0 1 {name=lMNO1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2800 0 0 {name=MPOK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2770 0 1 {name=lMPOKs lab=vdd}
C {lab_pin.sym} 780 2800 0 0 {name=lMPOKg lab=lob}
C {lab_pin.sym} 820 2830 0 1 {name=lMPOKd lab=lo}
C {lab_pin.sym} 820 2800 0 1 {name=lMPOKb lab=vdd}
T {INVK (MPOK, MNOK; L = 1 um): weak keeper, holds lo for the cycle while lck is low; stage 3 overrides it} 860 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MNOK W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=lMNOKd lab=lo}
C {lab_pin.sym} 1180 2800 0 0 {name=lMNOKg lab=lob}
C {lab_pin.sym} 1220 2830 0 1 {name=lMNOKs lab=vss}
C {lab_pin.sym} 1220 2800 0 1 {name=lMNOKb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2800 0 0 {name=MPO2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 1 {name=lMPO2s lab=vdd}
C {lab_pin.sym} 1580 2800 0 0 {name=lMPO2g lab=lob}
C {lab_pin.sym} 1620 2830 0 1 {name=lMPO2d lab=lw}
C {lab_pin.sym} 1620 2800 0 1 {name=lMPO2b lab=vdd}
T {INVO2 (1.0/0.5): lw to the logic (a kit cell input and 20 fF of wire)} 1660 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2800 0 0 {name=MNO2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 1 {name=lMNO2d lab=lw}
C {lab_pin.sym} 1980 2800 0 0 {name=lMNO2g lab=lob}
C {lab_pin.sym} 2020 2830 0 1 {name=lMNO2s lab=vss}
C {lab_pin.sym} 2020 2800 0 1 {name=lMNO2b lab=vss}
T {wire load: 2 fF on each net inside the leaf} 0 3140 0 0 0.25 0.25 {}
C {capa.sym} 0 3200 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 3170 0 1 {name=lCW1p lab=ua1}
C {lab_pin.sym} 0 3230 0 1 {name=lCW1m lab=vss}
C {capa.sym} 200 3200 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 200 3170 0 1 {name=lCW2p lab=ua}
C {lab_pin.sym} 200 3230 0 1 {name=lCW2m lab=vss}
C {capa.sym} 400 3200 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 400 3170 0 1 {name=lCW3p lab=uxb}
C {lab_pin.sym} 400 3230 0 1 {name=lCW3m lab=vss}
C {capa.sym} 600 3200 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 600 3170 0 1 {name=lCW4p lab=uy}
C {lab_pin.sym} 600 3230 0 1 {name=lCW4m lab=vss}
C {capa.sym} 800 3200 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 800 3170 0 1 {name=lCW5p lab=uq}
C {lab_pin.sym} 800 3230 0 1 {name=lCW5m lab=vss}
C {capa.sym} 1000 3200 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 1000 3170 0 1 {name=lCW6p lab=ub1}
C {lab_pin.sym} 1000 3230 0 1 {name=lCW6m lab=vss}
C {capa.sym} 1200 3200 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1200 3170 0 1 {name=lCW7p lab=ut}
C {lab_pin.sym} 1200 3230 0 1 {name=lCW7m lab=vss}
C {capa.sym} 1400 3200 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1400 3170 0 1 {name=lCW8p lab=da1}
C {lab_pin.sym} 1400 3230 0 1 {name=lCW8m lab=vss}
C {capa.sym} 1600 3200 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 1600 3170 0 1 {name=lCW9p lab=da}
C {lab_pin.sym} 1600 3230 0 1 {name=lCW9m lab=vss}
C {capa.sym} 1800 3200 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 1800 3170 0 1 {name=lCW10p lab=dxb}
C {lab_pin.sym} 1800 3230 0 1 {name=lCW10m lab=vss}
C {capa.sym} 2000 3200 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 2000 3170 0 1 {name=lCW11p lab=dy}
C {lab_pin.sym} 2000 3230 0 1 {name=lCW11m lab=vss}
C {capa.sym} 2200 3200 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 2200 3170 0 1 {name=lCW12p lab=dq}
C {lab_pin.sym} 2200 3230 0 1 {name=lCW12m lab=vss}
C {capa.sym} 2400 3200 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 2400 3170 0 1 {name=lCW13p lab=db1}
C {lab_pin.sym} 2400 3230 0 1 {name=lCW13m lab=vss}
C {capa.sym} 2600 3200 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 2600 3170 0 1 {name=lCW14p lab=dt}
C {lab_pin.sym} 2600 3230 0 1 {name=lCW14m lab=vss}
C {capa.sym} 2800 3200 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 2800 3170 0 1 {name=lCW15p lab=rn}
C {lab_pin.sym} 2800 3230 0 1 {name=lCW15m lab=vss}
C {capa.sym} 3000 3200 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 3000 3170 0 1 {name=lCW16p lab=rm}
C {lab_pin.sym} 3000 3230 0 1 {name=lCW16m lab=vss}
C {capa.sym} 3400 3200 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 3400 3170 0 1 {name=lCW18p lab=rc}
C {lab_pin.sym} 3400 3230 0 1 {name=lCW18m lab=vss}
C {capa.sym} 3800 3200 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 3800 3170 0 1 {name=lCW20p lab=rst}
C {lab_pin.sym} 3800 3230 0 1 {name=lCW20m lab=vss}
C {capa.sym} 0 3400 0 0 {name=CW21 m=1 value=2f}
C {lab_pin.sym} 0 3370 0 1 {name=lCW21p lab=lo1}
C {lab_pin.sym} 0 3430 0 1 {name=lCW21m lab=vss}
C {capa.sym} 200 3400 0 0 {name=CW22 m=1 value=2f}
C {lab_pin.sym} 200 3370 0 1 {name=lCW22p lab=lor}
C {lab_pin.sym} 200 3430 0 1 {name=lCW22m lab=vss}
C {capa.sym} 400 3400 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 400 3370 0 1 {name=lCW23p lab=le}
C {lab_pin.sym} 400 3430 0 1 {name=lCW23m lab=vss}
C {capa.sym} 600 3400 0 0 {name=CW24 m=1 value=2f}
C {lab_pin.sym} 600 3370 0 1 {name=lCW24p lab=lc}
C {lab_pin.sym} 600 3430 0 1 {name=lCW24m lab=vss}
C {capa.sym} 800 3400 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 800 3370 0 1 {name=lCW25p lab=lcb}
C {lab_pin.sym} 800 3430 0 1 {name=lCW25m lab=vss}
C {capa.sym} 1200 3400 0 0 {name=CW27 m=1 value=2f}
C {lab_pin.sym} 1200 3370 0 1 {name=lCW27p lab=lck}
C {lab_pin.sym} 1200 3430 0 1 {name=lCW27m lab=vss}
C {capa.sym} 1400 3400 0 0 {name=CW28 m=1 value=2f}
C {lab_pin.sym} 1400 3370 0 1 {name=lCW28p lab=lo2}
C {lab_pin.sym} 1400 3430 0 1 {name=lCW28m lab=vss}
C {capa.sym} 1600 3400 0 0 {name=CW29 m=1 value=2f}
C {lab_pin.sym} 1600 3370 0 1 {name=lCW29p lab=nord}
C {lab_pin.sym} 1600 3430 0 1 {name=lCW29m lab=vss}
C {capa.sym} 1800 3400 0 0 {name=CW30 m=1 value=2f}
C {lab_pin.sym} 1800 3370 0 1 {name=lCW30p lab=la1}
C {lab_pin.sym} 1800 3430 0 1 {name=lCW30m lab=vss}
C {capa.sym} 2000 3400 0 0 {name=CW31 m=1 value=2f}
C {lab_pin.sym} 2000 3370 0 1 {name=lCW31p lab=ln1}
C {lab_pin.sym} 2000 3430 0 1 {name=lCW31m lab=vss}
C {capa.sym} 2200 3400 0 0 {name=CW32 m=1 value=2f}
C {lab_pin.sym} 2200 3370 0 1 {name=lCW32p lab=ln2}
C {lab_pin.sym} 2200 3430 0 1 {name=lCW32m lab=vss}
C {capa.sym} 2400 3400 0 0 {name=CW33 m=1 value=2f}
C {lab_pin.sym} 2400 3370 0 1 {name=lCW33p lab=ly2}
C {lab_pin.sym} 2400 3430 0 1 {name=lCW33m lab=vss}
C {capa.sym} 2600 3400 0 0 {name=CW34 m=1 value=2f}
C {lab_pin.sym} 2600 3370 0 1 {name=lCW34p lab=lo}
C {lab_pin.sym} 2600 3430 0 1 {name=lCW34m lab=vss}
C {capa.sym} 2800 3400 0 0 {name=CW35 m=1 value=2f}
C {lab_pin.sym} 2800 3370 0 1 {name=lCW35p lab=lz3}
C {lab_pin.sym} 2800 3430 0 1 {name=lCW35m lab=vss}
C {capa.sym} 3000 3400 0 0 {name=CW36 m=1 value=2f}
C {lab_pin.sym} 3000 3370 0 1 {name=lCW36p lab=lob}
C {lab_pin.sym} 3000 3430 0 1 {name=lCW36m lab=vss}
C {capa.sym} 3200 3400 0 0 {name=CW37 m=1 value=2f}
C {lab_pin.sym} 3200 3370 0 1 {name=lCW37p lab=uqp}
C {lab_pin.sym} 3200 3430 0 1 {name=lCW37m lab=vss}
C {capa.sym} 3400 3400 0 0 {name=CW38 m=1 value=2f}
C {lab_pin.sym} 3400 3370 0 1 {name=lCW38p lab=dqp}
C {lab_pin.sym} 3400 3430 0 1 {name=lCW38m lab=vss}
C {capa.sym} 3600 3400 0 0 {name=CW39 m=1 value=2f}
C {lab_pin.sym} 3600 3370 0 1 {name=lCW39p lab=rp}
C {lab_pin.sym} 3600 3430 0 1 {name=lCW39m lab=vss}
