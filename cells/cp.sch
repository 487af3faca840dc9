v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=up}
C {ipin.sym} -600 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -600 160 0 0 {name=p5 lab=n24}
C {ipin.sym} -600 200 0 0 {name=p6 lab=n32}
C {ipin.sym} -600 240 0 0 {name=p7 lab=trim0}
C {ipin.sym} -600 280 0 0 {name=p8 lab=trim1}
C {ipin.sym} -600 320 0 0 {name=p9 lab=pump_en}
C {ipin.sym} -600 360 0 0 {name=p10 lab=preset}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vmid}
C {ipin.sym} -600 440 0 0 {name=p12 lab=vbg}
C {iopin.sym} -600 480 0 0 {name=p13 lab=out}
C {iopin.sym} -600 520 0 0 {name=p14 lab=c1}
C {iopin.sym} -600 560 0 0 {name=p15 lab=vreg}
C {iopin.sym} -600 600 0 0 {name=p16 lab=vss}
T {Charge pump on vreg (1.45 V). Icp = vbg/R0 x 4.54 x (N/32) x trim: 12.8 uA at N = 32, trim 00, tt.} 0 0 0 0 0.3 0.3 {}
T {vbg -> op-amp V-to-I (M1-M4, M0, R0) -> trim legs (MA3-MA5 into MAD) -> N legs (MB2-MB4 into the up reference MPSR/MPCR) -> x4 cascode sources MPS/MPC, MNS/MNC.} 0 40 0 0 0.3 0.3 {}
T {Current steering at the cascodes' drains: up/upb steer the up source to out or to dmp, dn/dnb the down source; dmp is held at out by the two-stage buffer MBT-MBS, so the drains never jump.} 0 80 0 0 0.3 0.3 {}
T {pump_en low: op-amp tail, vg0, vbp, vbpc to vreg and na, vbn, vbnc, vtail to vss: every source off. preset high: out and c1 tied to vmid.} 0 120 0 0 0.3 0.3 {}
T {Standard pfet_01v8 needs about 1.0 V of |Vgs| at 0.1 uA/sq (tt), too much for a 1.45 V rail: every PMOS is pfet_01v8_lvt.} 0 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MI1 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=lMI1s lab=vreg}
C {lab_pin.sym} -20 300 0 0 {name=lMI1g lab=pump_en}
C {lab_pin.sym} 20 330 0 1 {name=lMI1d lab=enb}
C {lab_pin.sym} 20 300 0 1 {name=lMI1b lab=vreg}
T {MI1/MI2: enable inverter on vreg; pump_en at 1.8 V holds MI1 off} 60 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=lMI2d lab=enb}
C {lab_pin.sym} 380 300 0 0 {name=lMI2g lab=pump_en}
C {lab_pin.sym} 420 330 0 1 {name=lMI2s lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=lMI2b lab=vss}
T {MI2: minimum size, it drives gates only} 460 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MTR W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=lMTRs lab=vreg}
C {lab_pin.sym} 780 300 0 0 {name=lMTRg lab=enb}
C {lab_pin.sym} 820 330 0 1 {name=lMTRd lab=vtail}
C {lab_pin.sym} 820 300 0 1 {name=lMTRb lab=vreg}
T {MTR: long PMOS, on with enb low: about 1 uA for the op-amp tail; L = 20 sets the current, no start-up state} 860 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MTD W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=lMTDd lab=vtail}
C {lab_pin.sym} 1180 300 0 0 {name=lMTDg lab=vtail}
C {lab_pin.sym} 1220 330 0 1 {name=lMTDs lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=lMTDb lab=vss}
T {MTD: tail mirror diode, L = 2 like MT} 1260 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MTOFF W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=lMTOFFd lab=vtail}
C {lab_pin.sym} 1580 300 0 0 {name=lMTOFFg lab=enb}
C {lab_pin.sym} 1620 330 0 1 {name=lMTOFFs lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=lMTOFFb lab=vss}
T {MTOFF: tail off with pump_en low} 1660 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MT W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=lMTd lab=ts}
C {lab_pin.sym} 1980 300 0 0 {name=lMTg lab=vtail}
C {lab_pin.sym} 2020 330 0 1 {name=lMTs lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=lMTb lab=vss}
T {MT: op-amp tail, 1:1 with MTD} 2060 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=lM1d lab=o1}
C {lab_pin.sym} 2380 300 0 0 {name=lM1g lab=vr}
C {lab_pin.sym} 2420 330 0 1 {name=lM1s lab=ts}
C {lab_pin.sym} 2420 300 0 1 {name=lM1b lab=vss}
T {M1/M2: NMOS pair, input common mode 1.2 V on a 1.45 V rail; L = 1 for offset; M1 (diode side) senses vr} 2460 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=lM2d lab=vg0}
C {lab_pin.sym} 2780 300 0 0 {name=lM2g lab=vbg}
C {lab_pin.sym} 2820 330 0 1 {name=lM2s lab=ts}
C {lab_pin.sym} 2820 300 0 1 {name=lM2b lab=vss}
T {M2: vbg only meets a gate, so it draws no DC} 2860 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 550 0 0 {name=M3 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=lM3s lab=vreg}
C {lab_pin.sym} -20 550 0 0 {name=lM3g lab=o1}
C {lab_pin.sym} 20 580 0 1 {name=lM3d lab=o1}
C {lab_pin.sym} 20 550 0 1 {name=lM3b lab=vreg}
T {M3/M4: PMOS mirror load; the output (vg0) sits one Vsg below vreg, as M0 needs} 60 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 550 0 0 {name=M4 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=lM4s lab=vreg}
C {lab_pin.sym} 380 550 0 0 {name=lM4g lab=o1}
C {lab_pin.sym} 420 580 0 1 {name=lM4d lab=vg0}
C {lab_pin.sym} 420 550 0 1 {name=lM4b lab=vreg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 550 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 520 0 1 {name=lCCa lab=vg0}
C {lab_pin.sym} 800 580 0 1 {name=lCCb lab=vr}
T {CC: Miller capacitor across M0, about 0.2 pF: the op-amp output is the dominant pole} 840 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 550 0 0 {name=M0 W=8 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=lM0s lab=vreg}
C {lab_pin.sym} 1180 550 0 0 {name=lM0g lab=vg0}
C {lab_pin.sym} 1220 580 0 1 {name=lM0d lab=vr}
C {lab_pin.sym} 1220 550 0 1 {name=lM0b lab=vreg}
T {M0: pass device of the V-to-I, 4 units of 8/2 (the trim legs' unit); 2.8 uA at only 0.25 V Vsd, so weak inversion} 1260 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 550 0 0 {name=R0
L=422.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 520 0 1 {name=lR0p lab=vr}
C {lab_pin.sym} 1600 580 0 1 {name=lR0m lab=vss}
C {lab_pin.sym} 1580 550 0 0 {name=lR0b lab=vss}
T {R0: unit resistor, res_high_po 0.35 um like the filter's R; 421 kOhm at tt sets Icp = 12.8 uA at N = 32} 1640 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 550 0 0 {name=MOFF0 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 520 0 1 {name=lMOFF0s lab=vreg}
C {lab_pin.sym} 1980 550 0 0 {name=lMOFF0g lab=pump_en}
C {lab_pin.sym} 2020 580 0 1 {name=lMOFF0d lab=vg0}
C {lab_pin.sym} 2020 550 0 1 {name=lMOFF0b lab=vreg}
T {MOFF0: vg0 to vreg with pump_en low} 2060 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 550 0 0 {name=MA3 W=8 L=2 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 520 0 1 {name=lMA3s lab=vreg}
C {lab_pin.sym} 2380 550 0 0 {name=lMA3g lab=vg0}
C {lab_pin.sym} 2420 580 0 1 {name=lMA3d lab=na}
C {lab_pin.sym} 2420 550 0 1 {name=lMA3b lab=vreg}
T {MA3: three trim units always on (x0.75)} 2460 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 550 0 0 {name=MA4 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 520 0 1 {name=lMA4s lab=vreg}
C {lab_pin.sym} 2780 550 0 0 {name=lMA4g lab=vg0}
C {lab_pin.sym} 2820 580 0 1 {name=lMA4d lab=a4}
C {lab_pin.sym} 2820 550 0 1 {name=lMA4b lab=vreg}
T {MA4: fourth unit, on unless trim0 (00 and 11: x1)} 2860 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=SA4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lSA4s lab=a4}
C {lab_pin.sym} -20 800 0 0 {name=lSA4g lab=trim0}
C {lab_pin.sym} 20 830 0 1 {name=lSA4d lab=na}
C {lab_pin.sym} 20 800 0 1 {name=lSA4b lab=vreg}
T {SA4: PMOS switch, on with trim0 low; 50 mV or less in series with a current source} 60 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MA5 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=lMA5s lab=vreg}
C {lab_pin.sym} 380 800 0 0 {name=lMA5g lab=vg0}
C {lab_pin.sym} 420 830 0 1 {name=lMA5d lab=a5}
C {lab_pin.sym} 420 800 0 1 {name=lMA5b lab=vreg}
T {MA5: fifth unit, on with trim1 (10: x1.25)} 460 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=SA5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=lSA5d lab=a5}
C {lab_pin.sym} 780 800 0 0 {name=lSA5g lab=trim1}
C {lab_pin.sym} 820 830 0 1 {name=lSA5s lab=na}
C {lab_pin.sym} 820 800 0 1 {name=lSA5b lab=vss}
T {SA5: NMOS switch, on with trim1 high (source near 0.6 V)} 860 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MAD W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=lMADd lab=na}
C {lab_pin.sym} 1180 800 0 0 {name=lMADg lab=na}
C {lab_pin.sym} 1220 830 0 1 {name=lMADs lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=lMADb lab=vss}
T {MAD: diode of the trimmed current, 4 units of 4/2 (the N legs' unit)} 1260 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MOFFA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=lMOFFAd lab=na}
C {lab_pin.sym} 1580 800 0 0 {name=lMOFFAg lab=enb}
C {lab_pin.sym} 1620 830 0 1 {name=lMOFFAs lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=lMOFFAb lab=vss}
T {MOFFA: na to vss with pump_en low} 1660 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MB2 W=4 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=lMB2d lab=vbp}
C {lab_pin.sym} 1980 800 0 0 {name=lMB2g lab=na}
C {lab_pin.sym} 2020 830 0 1 {name=lMB2s lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=lMB2b lab=vss}
T {MB2: two N units always on (N = 16)} 2060 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MB3 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=lMB3d lab=b3}
C {lab_pin.sym} 2380 800 0 0 {name=lMB3g lab=na}
C {lab_pin.sym} 2420 830 0 1 {name=lMB3s lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=lMB3b lab=vss}
T {MB3: third unit, on with n24 or n32} 2460 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=SB3A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=lSB3Ad lab=vbp}
C {lab_pin.sym} 2780 800 0 0 {name=lSB3Ag lab=n24}
C {lab_pin.sym} 2820 830 0 1 {name=lSB3As lab=b3}
C {lab_pin.sym} 2820 800 0 1 {name=lSB3Ab lab=vss}
T {SB3A/SB3B: two switches in parallel make the OR of n24 and n32} 2860 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=SB3B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=lSB3Bd lab=vbp}
C {lab_pin.sym} -20 1050 0 0 {name=lSB3Bg lab=n32}
C {lab_pin.sym} 20 1080 0 1 {name=lSB3Bs lab=b3}
C {lab_pin.sym} 20 1050 0 1 {name=lSB3Bb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1050 0 0 {name=MB4 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=lMB4d lab=b4}
C {lab_pin.sym} 380 1050 0 0 {name=lMB4g lab=na}
C {lab_pin.sym} 420 1080 0 1 {name=lMB4s lab=vss}
C {lab_pin.sym} 420 1050 0 1 {name=lMB4b lab=vss}
T {MB4: fourth unit, on with n32 (N = 32)} 460 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1050 0 0 {name=SB4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1020 0 1 {name=lSB4d lab=vbp}
C {lab_pin.sym} 780 1050 0 0 {name=lSB4g lab=n32}
C {lab_pin.sym} 820 1080 0 1 {name=lSB4s lab=b4}
C {lab_pin.sym} 820 1050 0 1 {name=lSB4b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1050 0 0 {name=MPSR W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=lMPSRs lab=vreg}
C {lab_pin.sym} 1180 1050 0 0 {name=lMPSRg lab=vbp}
C {lab_pin.sym} 1220 1080 0 1 {name=lMPSRd lab=spr}
C {lab_pin.sym} 1220 1050 0 1 {name=lMPSRb lab=vreg}
T {MPSR/MPCR: up reference, one quarter of the output source; wide so that 4 uA stays in weak inversion (Vsd about 0.15 V)} 1260 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1050 0 0 {name=MPCR W=80 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 1 {name=lMPCRs lab=spr}
C {lab_pin.sym} 1580 1050 0 0 {name=lMPCRg lab=vbpc}
C {lab_pin.sym} 1620 1080 0 1 {name=lMPCRd lab=vbp}
C {lab_pin.sym} 1620 1050 0 1 {name=lMPCRb lab=vreg}
T {MPCR: cascode of the reference; vbp taken below it (wide-swing diode)} 1660 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1050 0 0 {name=MOFFP W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1020 0 1 {name=lMOFFPs lab=vreg}
C {lab_pin.sym} 1980 1050 0 0 {name=lMOFFPg lab=pump_en}
C {lab_pin.sym} 2020 1080 0 1 {name=lMOFFPd lab=vbp}
C {lab_pin.sym} 2020 1050 0 1 {name=lMOFFPb lab=vreg}
T {MOFFP: vbp to vreg with pump_en low} 2060 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1050 0 0 {name=MPCB W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1020 0 1 {name=lMPCBs lab=vreg}
C {lab_pin.sym} 2380 1050 0 0 {name=lMPCBg lab=vbpc}
C {lab_pin.sym} 2420 1080 0 1 {name=lMPCBd lab=vbpc}
C {lab_pin.sym} 2420 1050 0 1 {name=lMPCBb lab=vreg}
T {MPCB: cascode bias diode, W/L 1 at 0.7 uA: puts the up sources at Vsd 0.15-0.2 V} 2460 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1050 0 0 {name=MCBN W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1020 0 1 {name=lMCBNd lab=vbpc}
C {lab_pin.sym} 2780 1050 0 0 {name=lMCBNg lab=na}
C {lab_pin.sym} 2820 1080 0 1 {name=lMCBNs lab=vss}
C {lab_pin.sym} 2820 1050 0 1 {name=lMCBNb lab=vss}
T {MCBN: one N unit feeds MPCB} 2860 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MOFFPC W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=lMOFFPCs lab=vreg}
C {lab_pin.sym} -20 1300 0 0 {name=lMOFFPCg lab=pump_en}
C {lab_pin.sym} 20 1330 0 1 {name=lMOFFPCd lab=vbpc}
C {lab_pin.sym} 20 1300 0 1 {name=lMOFFPCb lab=vreg}
T {MOFFPC: vbpc to vreg with pump_en low} 60 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=MPSD W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=lMPSDs lab=vreg}
C {lab_pin.sym} 380 1300 0 0 {name=lMPSDg lab=vbp}
C {lab_pin.sym} 420 1330 0 1 {name=lMPSDd lab=spd}
C {lab_pin.sym} 420 1300 0 1 {name=lMPSDb lab=vreg}
T {MPSD/MPCD: copy of the up reference, cascoded like it, feeds the down reference: up and down share one current} 460 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1300 0 0 {name=MPCD W=80 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=lMPCDs lab=spd}
C {lab_pin.sym} 780 1300 0 0 {name=lMPCDg lab=vbpc}
C {lab_pin.sym} 820 1330 0 1 {name=lMPCDd lab=vbn}
C {lab_pin.sym} 820 1300 0 1 {name=lMPCDb lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MNCR W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=lMNCRd lab=vbn}
C {lab_pin.sym} 1180 1300 0 0 {name=lMNCRg lab=vbnc}
C {lab_pin.sym} 1220 1330 0 1 {name=lMNCRs lab=snr}
C {lab_pin.sym} 1220 1300 0 1 {name=lMNCRb lab=vss}
T {MNCR/MNSR: down reference, one quarter of the output sink; vbn taken above the cascode (wide-swing diode)} 1260 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MNSR W=16 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=lMNSRd lab=snr}
C {lab_pin.sym} 1580 1300 0 0 {name=lMNSRg lab=vbn}
C {lab_pin.sym} 1620 1330 0 1 {name=lMNSRs lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=lMNSRb lab=vss}
T {MNSR: W/L 8 keeps 4 uA near weak inversion, Vds about 0.12-0.15 V} 1660 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MOFFN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=lMOFFNd lab=vbn}
C {lab_pin.sym} 1980 1300 0 0 {name=lMOFFNg lab=enb}
C {lab_pin.sym} 2020 1330 0 1 {name=lMOFFNs lab=vss}
C {lab_pin.sym} 2020 1300 0 1 {name=lMOFFNb lab=vss}
T {MOFFN: vbn to vss with pump_en low} 2060 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MNCB W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=lMNCBd lab=vbnc}
C {lab_pin.sym} 2380 1300 0 0 {name=lMNCBg lab=vbnc}
C {lab_pin.sym} 2420 1330 0 1 {name=lMNCBs lab=vss}
C {lab_pin.sym} 2420 1300 0 1 {name=lMNCBb lab=vss}
T {MNCB: NMOS cascode bias diode, W/L 1/4 at 0.7 uA: vbnc about 0.72 V} 2460 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1300 0 0 {name=MCBP W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=lMCBPs lab=vreg}
C {lab_pin.sym} 2780 1300 0 0 {name=lMCBPg lab=vg0}
C {lab_pin.sym} 2820 1330 0 1 {name=lMCBPd lab=vbnc}
C {lab_pin.sym} 2820 1300 0 1 {name=lMCBPb lab=vreg}
T {MCBP: one trim unit feeds MNCB} 2860 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=MOFFNC W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=lMOFFNCd lab=vbnc}
C {lab_pin.sym} -20 1550 0 0 {name=lMOFFNCg lab=enb}
C {lab_pin.sym} 20 1580 0 1 {name=lMOFFNCs lab=vss}
C {lab_pin.sym} 20 1550 0 1 {name=lMOFFNCb lab=vss}
T {MOFFNC: vbnc to vss with pump_en low} 60 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1550 0 0 {name=MPS W=80 L=2 nf=8 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1520 0 1 {name=lMPSs lab=vreg}
C {lab_pin.sym} 380 1550 0 0 {name=lMPSg lab=vbp}
C {lab_pin.sym} 420 1580 0 1 {name=lMPSd lab=sp}
C {lab_pin.sym} 420 1550 0 1 {name=lMPSb lab=vreg}
T {MPS: up source, 4 x MPSR; L = 2 for output resistance} 460 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1550 0 0 {name=MPC W=80 L=1 nf=8 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1520 0 1 {name=lMPCs lab=sp}
C {lab_pin.sym} 780 1550 0 0 {name=lMPCg lab=vbpc}
C {lab_pin.sym} 820 1580 0 1 {name=lMPCd lab=cu}
C {lab_pin.sym} 820 1550 0 1 {name=lMPCb lab=vreg}
T {MPC: up cascode, 4 x MPCR; keeps Iup within 1.5% up to out = 1.15 V} 860 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1550 0 0 {name=SUO W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1520 0 1 {name=lSUOs lab=cu}
C {lab_pin.sym} 1180 1550 0 0 {name=lSUOg lab=upb}
C {lab_pin.sym} 1220 1580 0 1 {name=lSUOd lab=out}
C {lab_pin.sym} 1220 1550 0 1 {name=lSUOb lab=vreg}
T {SUO/SUD: up steering pair at the cascode's drain; W = 6 keeps the drop near 15 mV and the drain node's time constant short against 0.3 ns pulses; upb low sends the current to out, up low to dmp} 1260 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1550 0 0 {name=SUD W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1520 0 1 {name=lSUDs lab=cu}
C {lab_pin.sym} 1580 1550 0 0 {name=lSUDg lab=up}
C {lab_pin.sym} 1620 1580 0 1 {name=lSUDd lab=dmp}
C {lab_pin.sym} 1620 1550 0 1 {name=lSUDb lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1550 0 0 {name=MNS W=16 L=2 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1520 0 1 {name=lMNSd lab=sn}
C {lab_pin.sym} 1980 1550 0 0 {name=lMNSg lab=vbn}
C {lab_pin.sym} 2020 1580 0 1 {name=lMNSs lab=vss}
C {lab_pin.sym} 2020 1550 0 1 {name=lMNSb lab=vss}
T {MNS: down sink, 4 x MNSR} 2060 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1550 0 0 {name=MNC W=16 L=1 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1520 0 1 {name=lMNCd lab=cd}
C {lab_pin.sym} 2380 1550 0 0 {name=lMNCg lab=vbnc}
C {lab_pin.sym} 2420 1580 0 1 {name=lMNCs lab=sn}
C {lab_pin.sym} 2420 1550 0 1 {name=lMNCb lab=vss}
T {MNC: down cascode, 4 x MNCR} 2460 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1550 0 0 {name=SDO W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1520 0 1 {name=lSDOd lab=out}
C {lab_pin.sym} 2780 1550 0 0 {name=lSDOg lab=dn}
C {lab_pin.sym} 2820 1580 0 1 {name=lSDOs lab=cd}
C {lab_pin.sym} 2820 1550 0 1 {name=lSDOb lab=vss}
T {SDO/SDD: down steering pair at the cascode's drain; lvt for overdrive when out is high (source near 0.95 V at out = 1.1 V)} 2860 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=SDD W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=lSDDd lab=dmp}
C {lab_pin.sym} -20 1800 0 0 {name=lSDDg lab=dnb}
C {lab_pin.sym} 20 1830 0 1 {name=lSDDs lab=cd}
C {lab_pin.sym} 20 1800 0 1 {name=lSDDb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=PO W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=lPOd lab=out}
C {lab_pin.sym} 380 1800 0 0 {name=lPOg lab=preset}
C {lab_pin.sym} 420 1830 0 1 {name=lPOs lab=vmid}
C {lab_pin.sym} 420 1800 0 1 {name=lPOb lab=vss}
T {PO/PC: NMOS halves of the preset switches to vmid, about 0.5 kOhm against vmid's 5 kOhm; L = 0.3 for low leakage at 125 C} 460 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=PC W=4 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=lPCd lab=c1}
C {lab_pin.sym} 780 1800 0 0 {name=lPCg lab=preset}
C {lab_pin.sym} 820 1830 0 1 {name=lPCs lab=vmid}
C {lab_pin.sym} 820 1800 0 1 {name=lPCb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MBT W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=lMBTd lab=tsb}
C {lab_pin.sym} 1180 1800 0 0 {name=lMBTg lab=vtail}
C {lab_pin.sym} 1220 1830 0 1 {name=lMBTs lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=lMBTb lab=vss}
T {MBT: tail of the dump buffer's first stage, 1:1 with MTD (about 1 uA)} 1260 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1800 0 0 {name=MBP W=20 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=lMBPd lab=ob1}
C {lab_pin.sym} 1580 1800 0 0 {name=lMBPg lab=dmp}
C {lab_pin.sym} 1620 1830 0 1 {name=lMBPs lab=tsb}
C {lab_pin.sym} 1620 1800 0 1 {name=lMBPb lab=vss}
T {MBP/MBN: lvt NMOS pair in weak inversion (Vgs about 0.3 V), so the buffer works for out from about 0.45 to 1.15 V; MBN senses out, MBP the fed-back dmp} 1660 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1800 0 0 {name=MBN W=20 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=lMBNd lab=ob2}
C {lab_pin.sym} 1980 1800 0 0 {name=lMBNg lab=out}
C {lab_pin.sym} 2020 1830 0 1 {name=lMBNs lab=tsb}
C {lab_pin.sym} 2020 1800 0 1 {name=lMBNb lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1800 0 0 {name=MBL1 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=lMBL1s lab=vreg}
C {lab_pin.sym} 2380 1800 0 0 {name=lMBL1g lab=ob1}
C {lab_pin.sym} 2420 1830 0 1 {name=lMBL1d lab=ob1}
C {lab_pin.sym} 2420 1800 0 1 {name=lMBL1b lab=vreg}
T {MBL1/MBL2: first-stage mirror load, same current density as MBO so that ob2 rests where MBO needs it (no systematic offset)} 2460 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1800 0 0 {name=MBL2 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=lMBL2s lab=vreg}
C {lab_pin.sym} 2780 1800 0 0 {name=lMBL2g lab=ob1}
C {lab_pin.sym} 2820 1830 0 1 {name=lMBL2d lab=ob2}
C {lab_pin.sym} 2820 1800 0 1 {name=lMBL2b lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2000 0 0 {name=MBO W=56 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=lMBOs lab=vreg}
C {lab_pin.sym} 2380 2000 0 0 {name=lMBOg lab=ob2}
C {lab_pin.sym} 2420 2030 0 1 {name=lMBOd lab=dmp}
C {lab_pin.sym} 2420 2000 0 1 {name=lMBOb lab=vreg}
T {MBO: second stage; W set on the dynamic bench so that dmp sits within 0.3 mV of out at tt (each mV costs about 10 ps of offset)} 2460 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2000 0 0 {name=MBS W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 1 {name=lMBSd lab=dmp}
C {lab_pin.sym} 2780 2000 0 0 {name=lMBSg lab=vtail}
C {lab_pin.sym} 2820 2030 0 1 {name=lMBSs lab=vss}
C {lab_pin.sym} 2820 2000 0 1 {name=lMBSb lab=vss}
T {MBS: second-stage sink, 4 x MTD (about 4 uA): dmp can take that much up/down imbalance} 2860 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 2000 0 0 {name=CCB model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1970 0 1 {name=lCCBa lab=ob2}
C {lab_pin.sym} 3200 2030 0 1 {name=lCCBb lab=dmp}
T {CCB: Miller capacitor of the buffer, about 0.46 pF} 3240 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1800 0 0 {name=CD model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1770 0 1 {name=lCDa lab=dmp}
C {lab_pin.sym} 3200 1830 0 1 {name=lCDb lab=vss}
T {CD: 1 pF on dmp: the buffer's dominant pole, and it holds dmp through up/down edge skew} 3240 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2050 0 0 {name=MIP1 W=0.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2020 0 1 {name=lMIP1s lab=vreg}
C {lab_pin.sym} -20 2050 0 0 {name=lMIP1g lab=preset}
C {lab_pin.sym} 20 2080 0 1 {name=lMIP1d lab=presetb}
C {lab_pin.sym} 20 2050 0 1 {name=lMIP1b lab=vreg}
T {MIP1/MIP2: presetb on vreg for the PMOS halves} 60 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2050 0 0 {name=MIP2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2020 0 1 {name=lMIP2d lab=presetb}
C {lab_pin.sym} 380 2050 0 0 {name=lMIP2g lab=preset}
C {lab_pin.sym} 420 2080 0 1 {name=lMIP2s lab=vss}
C {lab_pin.sym} 420 2050 0 1 {name=lMIP2b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2050 0 0 {name=PPO W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2020 0 1 {name=lPPOs lab=vmid}
C {lab_pin.sym} 780 2050 0 0 {name=lPPOg lab=presetb}
C {lab_pin.sym} 820 2080 0 1 {name=lPPOd lab=out}
C {lab_pin.sym} 820 2050 0 1 {name=lPPOb lab=vreg}
T {PPO/PPC: PMOS halves of the preset switches: they conduct when vmid is pulled up by a filter held high, where the NMOS halves starve} 860 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2050 0 0 {name=PPC W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2020 0 1 {name=lPPCs lab=vmid}
C {lab_pin.sym} 1180 2050 0 0 {name=lPPCg lab=presetb}
C {lab_pin.sym} 1220 2080 0 1 {name=lPPCd lab=c1}
C {lab_pin.sym} 1220 2050 0 1 {name=lPPCb lab=vreg}
T {Wire loads: 2 fF on each net inside the leaf (chargetileclock: design rules, "Leaves")} 0 2000 0 0 0.2 0.2 {}
C {capa.sym} 0 2100 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 2070 0 1 {name=lCW1p lab=enb}
C {lab_pin.sym} 0 2130 0 1 {name=lCW1m lab=vss}
C {capa.sym} 200 2100 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 200 2070 0 1 {name=lCW2p lab=vtail}
C {lab_pin.sym} 200 2130 0 1 {name=lCW2m lab=vss}
C {capa.sym} 400 2100 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 400 2070 0 1 {name=lCW3p lab=ts}
C {lab_pin.sym} 400 2130 0 1 {name=lCW3m lab=vss}
C {capa.sym} 600 2100 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 600 2070 0 1 {name=lCW4p lab=o1}
C {lab_pin.sym} 600 2130 0 1 {name=lCW4m lab=vss}
C {capa.sym} 800 2100 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 800 2070 0 1 {name=lCW5p lab=vg0}
C {lab_pin.sym} 800 2130 0 1 {name=lCW5m lab=vss}
C {capa.sym} 1000 2100 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 1000 2070 0 1 {name=lCW6p lab=vr}
C {lab_pin.sym} 1000 2130 0 1 {name=lCW6m lab=vss}
C {capa.sym} 1200 2100 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1200 2070 0 1 {name=lCW7p lab=na}
C {lab_pin.sym} 1200 2130 0 1 {name=lCW7m lab=vss}
C {capa.sym} 1400 2100 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1400 2070 0 1 {name=lCW8p lab=a4}
C {lab_pin.sym} 1400 2130 0 1 {name=lCW8m lab=vss}
C {capa.sym} 1600 2100 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 1600 2070 0 1 {name=lCW9p lab=a5}
C {lab_pin.sym} 1600 2130 0 1 {name=lCW9m lab=vss}
C {capa.sym} 1800 2100 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 1800 2070 0 1 {name=lCW10p lab=b3}
C {lab_pin.sym} 1800 2130 0 1 {name=lCW10m lab=vss}
C {capa.sym} 2000 2100 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 2000 2070 0 1 {name=lCW11p lab=b4}
C {lab_pin.sym} 2000 2130 0 1 {name=lCW11m lab=vss}
C {capa.sym} 0 2300 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 0 2270 0 1 {name=lCW12p lab=vbp}
C {lab_pin.sym} 0 2330 0 1 {name=lCW12m lab=vss}
C {capa.sym} 200 2300 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 200 2270 0 1 {name=lCW13p lab=spr}
C {lab_pin.sym} 200 2330 0 1 {name=lCW13m lab=vss}
C {capa.sym} 400 2300 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 400 2270 0 1 {name=lCW14p lab=vbpc}
C {lab_pin.sym} 400 2330 0 1 {name=lCW14m lab=vss}
C {capa.sym} 600 2300 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 600 2270 0 1 {name=lCW15p lab=spd}
C {lab_pin.sym} 600 2330 0 1 {name=lCW15m lab=vss}
C {capa.sym} 800 2300 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 800 2270 0 1 {name=lCW16p lab=vbn}
C {lab_pin.sym} 800 2330 0 1 {name=lCW16m lab=vss}
C {capa.sym} 1000 2300 0 0 {name=CW17 m=1 value=2f}
C {lab_pin.sym} 1000 2270 0 1 {name=lCW17p lab=snr}
C {lab_pin.sym} 1000 2330 0 1 {name=lCW17m lab=vss}
C {capa.sym} 1200 2300 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 1200 2270 0 1 {name=lCW18p lab=vbnc}
C {lab_pin.sym} 1200 2330 0 1 {name=lCW18m lab=vss}
C {capa.sym} 1400 2300 0 0 {name=CW19 m=1 value=2f}
C {lab_pin.sym} 1400 2270 0 1 {name=lCW19p lab=sp}
C {lab_pin.sym} 1400 2330 0 1 {name=lCW19m lab=vss}
C {capa.sym} 1600 2300 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 1600 2270 0 1 {name=lCW20p lab=cu}
C {lab_pin.sym} 1600 2330 0 1 {name=lCW20m lab=vss}
C {capa.sym} 1800 2300 0 0 {name=CW21 m=1 value=2f}
C {lab_pin.sym} 1800 2270 0 1 {name=lCW21p lab=sn}
C {lab_pin.sym} 1800 2330 0 1 {name=lCW21m lab=vss}
C {capa.sym} 2000 2300 0 0 {name=CW22 m=1 value=2f}
C {lab_pin.sym} 2000 2270 0 1 {name=lCW22p lab=cd}
C {lab_pin.sym} 2000 2330 0 1 {name=lCW22m lab=vss}
C {capa.sym} 2200 2300 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 2200 2270 0 1 {name=lCW23p lab=tsb}
C {lab_pin.sym} 2200 2330 0 1 {name=lCW23m lab=vss}
C {capa.sym} 2400 2300 0 0 {name=CW24 m=1 value=2f}
C {lab_pin.sym} 2400 2270 0 1 {name=lCW24p lab=ob1}
C {lab_pin.sym} 2400 2330 0 1 {name=lCW24m lab=vss}
C {capa.sym} 2600 2300 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 2600 2270 0 1 {name=lCW25p lab=dmp}
C {lab_pin.sym} 2600 2330 0 1 {name=lCW25m lab=vss}
C {capa.sym} 2800 2300 0 0 {name=CW26 m=1 value=2f}
C {lab_pin.sym} 2800 2270 0 1 {name=lCW26p lab=ob2}
C {lab_pin.sym} 2800 2330 0 1 {name=lCW26m lab=vss}
C {capa.sym} 3000 2300 0 0 {name=CW27 m=1 value=2f}
C {lab_pin.sym} 3000 2270 0 1 {name=lCW27p lab=presetb}
C {lab_pin.sym} 3000 2330 0 1 {name=lCW27m lab=vss}
T {CW1-CW27: wire load} 2100 2200 0 0 0.2 0.2 {}
