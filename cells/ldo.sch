v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: 1.45 V regulator for the ring core and charge pump.
vreg = vbgf x (1 + RT/RBOT) = 1.2 V x 1.2083 = 1.45 V. Native nfet_03v3_nvt follower MN behind the header MH; two-stage
op-amp (folded-cascode NMOS-input first stage, NMOS common-source second stage driving the pass gate gp), biased by a
constant-gm cell (MB1, MB2, MB3, MBK, RS) so that the input pair's gm and the loop's crossing hold over corners.
Modes: act = en & !byp runs the regulator. en = 0: bias, op-amp, divider and soft-start injection off, MH opens the
follower's drain and MPDR holds vreg at vss. byp = 1 (with en = 1): op-amp off, pass gate at vss, MP ties vreg to vdd.
Soft start ss1:ss0 (1.8 V codes): 3 = 1.45 V; 2, 1, 0 = 1.22, 0.99, 0.75 V (tt, 1.8 V, 5 mA), made by injecting
current from vdd into the divider tap fb through RI1..RI3 (thermometer: code 2 RI1, code 1 RI1+RI2, code 0 all three).
The op-amp keeps fb at vbgf, so the input common mode stays 1.2 V at every code and vbg draws no DC.
The soft-start levels follow vdd (they only pace the ramp); code 3 alone is the regulated 1.45 V.} -200 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1060 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1020 0 0 {name=p3 lab=vbg}
C {iopin.sym} -400 -980 0 0 {name=p4 lab=vreg}
C {ipin.sym} -400 -940 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -900 0 0 {name=p6 lab=byp}
C {ipin.sym} -400 -860 0 0 {name=p7 lab=ss0}
C {ipin.sym} -400 -820 0 0 {name=p8 lab=ss1}
T {Mode and soft-start decode, kit cells on vdd/vss} -100 -900 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 0 -800 0 0 {name=XU1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -800 0 0 {name=lU1a lab=en}
C {lab_pin.sym} 40 -800 0 1 {name=lU1y lab=en_b}
C {sky130_stdcells/nor2_2.sym} 300 -800 0 0 {name=XU2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 -820 0 0 {name=lU2a lab=en_b}
C {lab_pin.sym} 240 -780 0 0 {name=lU2b lab=byp}
C {lab_pin.sym} 360 -800 0 1 {name=lU2y lab=act}
T {XU1: x4 drive for the header MH and MPDR gates (about 2 pF)} -20 -860 0 0 0.15 0.15 {}
T {XU2: act = en & !byp; drives the bias, divider and pull-up gates (about 0.1 pF)} 280 -860 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 600 -800 0 0 {name=XU3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -800 0 0 {name=lU3a lab=act}
C {lab_pin.sym} 640 -800 0 1 {name=lU3y lab=act_b}
C {sky130_stdcells/nand2_4.sym} 900 -800 0 0 {name=XU4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 -820 0 0 {name=lU4a lab=en}
C {lab_pin.sym} 840 -780 0 0 {name=lU4b lab=byp}
C {lab_pin.sym} 960 -800 0 1 {name=lU4y lab=byp_b}
T {XU4: x4 drive for the bypass switch gate (about 1.5 pF)} 880 -860 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 1200 -800 0 0 {name=XU5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -820 0 0 {name=lU5a lab=ss1}
C {lab_pin.sym} 1140 -780 0 0 {name=lU5b lab=ss0}
C {lab_pin.sym} 1260 -800 0 1 {name=lU5y lab=c3_b}
C {sky130_stdcells/nand2_1.sym} 0 -600 0 0 {name=XU6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -620 0 0 {name=lU6a lab=act}
C {lab_pin.sym} -60 -580 0 0 {name=lU6b lab=c3_b}
C {lab_pin.sym} 60 -600 0 1 {name=lU6y lab=sw1_b}
T {XU6: MS1 on at codes 0-2} -20 -660 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 300 -600 0 0 {name=XU7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 -600 0 0 {name=lU7a lab=ss1}
C {lab_pin.sym} 340 -600 0 1 {name=lU7y lab=ss1_b}
C {sky130_stdcells/nand2_1.sym} 600 -600 0 0 {name=XU8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 -620 0 0 {name=lU8a lab=act}
C {lab_pin.sym} 540 -580 0 0 {name=lU8b lab=ss1_b}
C {lab_pin.sym} 660 -600 0 1 {name=lU8y lab=sw2_b}
T {XU8: MS2 on at codes 0-1} 580 -660 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 900 -600 0 0 {name=XU9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 -620 0 0 {name=lU9a lab=ss1}
C {lab_pin.sym} 840 -580 0 0 {name=lU9b lab=ss0}
C {lab_pin.sym} 960 -600 0 1 {name=lU9y lab=c0}
C {sky130_stdcells/nand2_1.sym} 1200 -600 0 0 {name=XU10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -620 0 0 {name=lU10a lab=act}
C {lab_pin.sym} 1140 -580 0 0 {name=lU10b lab=c0}
C {lab_pin.sym} 1260 -600 0 1 {name=lU10y lab=sw3_b}
T {XU10: MS3 on at code 0} 1180 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMB1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lMB1g lab=pb0}
C {lab_pin.sym} 20 30 0 1 {name=lMB1d lab=pb0}
C {lab_pin.sym} 20 0 0 1 {name=lMB1b lab=vdd}
T {MB1: PMOS diode of the constant-gm cell; 8/2, the unit of M3/M4 at their length} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RS L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=lRSp lab=sk}
C {lab_pin.sym} 0 280 0 0 {name=lRSm lab=nbr}
C {lab_pin.sym} -20 250 0 0 {name=lRSb lab=vss}
T {RS: 10.9 kOhm at tt in MBK's source (MBK = 8 x MB3): the cell's current, 11.3 uA at tt, 11.9 at ss, 10.8 at ff,
8.3 at ss -40 C; it follows neither vdd nor Vth, so the pair's gm stays within 1.09-1.44 mS} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MBE W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=lMBEd lab=nbr}
C {lab_pin.sym} -20 500 0 0 {name=lMBEg lab=act}
C {lab_pin.sym} 20 530 0 1 {name=lMBEs lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=lMBEb lab=vss}
T {MBE: bias enable, a few ohms against RS} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 250 0 0 {name=RPF L=26 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 0 {name=lRPFp lab=pb0}
C {lab_pin.sym} 300 280 0 0 {name=lRPFm lab=pb}
C {lab_pin.sym} 280 250 0 0 {name=lRPFb lab=vss}
T {RPF, CPF: about 190 kOhm at tt and 1.7 pF from pb to vdd, with M3/M4's 2 pF of gate (about 230 kHz): the PMOS bias
gate follows vdd above it, so the folded currents of M3 and M4 hold still. 258 kOhm with the 60/2 sources left the rail
at 0.1 V for 2.5 us after bypass; 90 kOhm let the sources start before the tail and the rail overshot to 1.79 V at ff} 330 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CPF W=20 L=20 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=lCPFa lab=vdd}
C {lab_pin.sym} 300 1030 0 0 {name=lCPFb lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=lMPUs lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=lMPUg lab=act}
C {lab_pin.sym} 320 30 0 1 {name=lMPUd lab=pb}
C {lab_pin.sym} 320 0 0 1 {name=lMPUb lab=vdd}
T {MPU: pb to vdd when off} 340 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB2 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lMB2s lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=lMB2g lab=pb0}
C {lab_pin.sym} 620 30 0 1 {name=lMB2d lab=nb}
C {lab_pin.sym} 620 0 0 1 {name=lMB2b lab=vdd}
T {MB2: mirror of MB1 into MB3 (the cell's second branch)} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MB3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=lMB3d lab=nb}
C {lab_pin.sym} 580 500 0 0 {name=lMB3g lab=nb}
C {lab_pin.sym} 620 530 0 1 {name=lMB3s lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=lMB3b lab=vss}
T {MB3: NMOS diode of the constant-gm cell} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=lMNBd lab=nb}
C {lab_pin.sym} 280 500 0 0 {name=lMNBg lab=act_b}
C {lab_pin.sym} 320 530 0 1 {name=lMNBs lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=lMNBb lab=vss}
T {MNB: nb to vss when off} 340 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 W=60 L=2 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lM3s lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=lM3g lab=pb}
C {lab_pin.sym} 1220 30 0 1 {name=lM3d lab=f1}
C {lab_pin.sym} 1220 0 0 1 {name=lM3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 W=60 L=2 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=lM4s lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=lM4g lab=pb}
C {lab_pin.sym} 1520 30 0 1 {name=lM4d lab=f2}
C {lab_pin.sym} 1520 0 0 1 {name=lM4b lab=vdd}
T {M3, M4: folding sources, 7.5 x MB1: 78 uA each at tt, 65 uA to the pair and 13 uA folded (8-23 uA over corners);
60/2 um: four times the former 30/1 area at the same W/L, so their flicker at vreg fell from 6.2 to 3.4 nV/rtHz at 100 kHz, ss} 1240 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M5 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=lM5s lab=f1}
C {lab_pin.sym} 1180 250 0 0 {name=lM5g lab=vss}
C {lab_pin.sym} 1220 280 0 1 {name=lM5d lab=x}
C {lab_pin.sym} 1220 250 0 1 {name=lM5b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M6 W=10 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=lM6s lab=f2}
C {lab_pin.sym} 1480 250 0 0 {name=lM6g lab=vss}
C {lab_pin.sym} 1520 280 0 1 {name=lM6d lab=o1}
C {lab_pin.sym} 1520 250 0 1 {name=lM6b lab=vdd}
T {M5, M6: folded cascodes, gates at vss: the PMOS Vsg (about 1.1-1.2 V) leaves M3/M4 about 0.6 V} 1240 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=M1 W=200 L=2 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=lM1d lab=f1}
C {lab_pin.sym} 1180 500 0 0 {name=lM1g lab=fb}
C {lab_pin.sym} 1220 530 0 1 {name=lM1s lab=tail}
C {lab_pin.sym} 1220 500 0 1 {name=lM1b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 500 0 0 {name=M2 W=200 L=2 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=lM2d lab=f2}
C {lab_pin.sym} 1480 500 0 0 {name=lM2g lab=vbgf}
C {lab_pin.sym} 1520 530 0 1 {name=lM2s lab=tail}
C {lab_pin.sym} 1520 500 0 1 {name=lM2b lab=vss}
T {M1, M2: input pair, 65 uA each at tt in weak inversion for gm (thermal noise); nfet_01v8_lvt, whose flicker is about an eighth of
nfet_01v8's at the same 400 um2 (1.1 against 8.8 nV/rtHz each at vreg, 100 kHz, ss); 400/2 nfet_01v8 cost 13 degrees at ff.
fb on M1 (diode side): fb up, x down, o1 up, gp down, vreg down} 1240 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 750 0 0 {name=M0 W=24 L=1 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 720 0 1 {name=lM0d lab=tail}
C {lab_pin.sym} 1330 750 0 0 {name=lM0g lab=nbt}
C {lab_pin.sym} 1370 780 0 1 {name=lM0s lab=vss}
C {lab_pin.sym} 1370 750 0 1 {name=lM0b lab=vss}
T {M0: tail, 12 x MB3 = 130 uA at tt, as twelve 2 um fingers like MB3, gate through RNF/CNF. With 6 um fingers (another model bin) the
ratio rose to 13.4 at ss, -40 C and took the whole folded current (bench/dev/cross_ldo_op.spice)} 1390 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M7 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=lM7d lab=x}
C {lab_pin.sym} 1180 1000 0 0 {name=lM7g lab=x}
C {lab_pin.sym} 1220 1030 0 1 {name=lM7s lab=s7}
C {lab_pin.sym} 1220 1000 0 1 {name=lM7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M8 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=lM8d lab=o1}
C {lab_pin.sym} 1480 1000 0 0 {name=lM8g lab=x}
C {lab_pin.sym} 1520 1030 0 1 {name=lM8s lab=s8}
C {lab_pin.sym} 1520 1000 0 1 {name=lM8b lab=vss}
T {M7, M8: vss-referenced mirror load, degenerated by RS7/RS8 (11.9 kOhm at tt): the pair's noise current is set by the
resistors; 8/2 so that at 23 uA (ss, low resistors) x sits under f1 by M5's saturation voltage (4/2 left M5 80 mV)} 1240 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M9 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=lM9d lab=gp}
C {lab_pin.sym} 1780 500 0 0 {name=lM9g lab=o1}
C {lab_pin.sym} 1820 530 0 1 {name=lM9s lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=lM9b lab=vss}
T {M9: second stage, common source on vss; with CC it holds the pass gate to vss at high frequency} 1840 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M10 W=120 L=1 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=lM10s lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=lM10g lab=pb10}
C {lab_pin.sym} 1820 30 0 1 {name=lM10d lab=gp}
C {lab_pin.sym} 1820 0 0 1 {name=lM10b lab=vdd}
T {M10: second-stage load, 7.5 x MB5 (63 uA at ss), on its own gate line at a quarter of MB1's current density, so it
stays saturated with gp at vdd - 0.13 V at ss, -40 C, 1.71 V; in triode its gds put vdd ripple on the pass gate} 1840 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 250 0 0 {name=RZ L=1.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 220 0 0 {name=lRZp lab=gp}
C {lab_pin.sym} 2100 280 0 0 {name=lRZm lab=cz}
C {lab_pin.sym} 2080 250 0 0 {name=lRZb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1000 0 0 {name=CC W=37 L=37 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=lCCa lab=cz}
C {lab_pin.sym} 2100 1030 0 0 {name=lCCb lab=o1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=CX W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=lCXa lab=o1}
C {lab_pin.sym} 1800 1030 0 0 {name=lCXb lab=vdd}
T {CX: supply injection into o1, 0.53 pF, about a fifth of CC. Above the dominant pole the Miller stage turns its current
into gp = -(CX/CC) x vdd, which cancels the follower's drain feedthrough gds/gm (1/5.5 to 1/8 over corners); both MIMs, so
the ratio holds at every corner. 10 MHz rejection at 8 mA rose from 27-28 dB to 33-37 dB at ss. Top plate on o1} 1830 1060 0 0 0.15 0.15 {}
T {CC, RZ: Miller compensation, 2.74 pF and 2.06 kOhm (RZ > 1/gm9: a left-half-plane zero adds phase at the crossing; larger RZ pushes the crossing at ff, -40 C past the output pole)} 2130 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=lMPDd lab=gp}
C {lab_pin.sym} 2080 500 0 0 {name=lMPDg lab=act_b}
C {lab_pin.sym} 2120 530 0 1 {name=lMPDs lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=lMPDb lab=vss}
T {MPD: pass gate to vss when off or in bypass} 2140 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 500 0 0 {name=MN W=1500 L=0.5 nf=150 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=lMNd lab=dn}
C {lab_pin.sym} 2380 500 0 0 {name=lMNg lab=gp}
C {lab_pin.sym} 2420 530 0 1 {name=lMNs lab=vreg}
C {lab_pin.sym} 2420 500 0 1 {name=lMNb lab=vss}
T {MN: native follower pass device, 150 fingers of 10 x 0.5 um (the kit's largest native bin): Vgs about 0.15 V at 8 mA,
ss, -40 C, which leaves M10 saturated; 100 fingers put it in triode there} 2440 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP W=1200 L=0.15 nf=240 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lMPs lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=lMPg lab=byp_b}
C {lab_pin.sym} 2420 30 0 1 {name=lMPd lab=vreg}
C {lab_pin.sym} 2420 0 0 1 {name=lMPb lab=vdd}
T {MP: bypass switch, 1200 um so vdd - vreg < 50 mV at 8 mA, ss, 125 C; off (gate at vdd) it adds only its
drain junction to vreg} 2440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 500 0 0 {name=RT L=5.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 470 0 0 {name=lRTp lab=vreg}
C {lab_pin.sym} 2700 530 0 0 {name=lRTm lab=fb}
C {lab_pin.sym} 2680 500 0 0 {name=lRTb lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 1000 0 0 {name=RBOT L=30.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 970 0 0 {name=lRBOTp lab=fb}
C {lab_pin.sym} 2700 1030 0 0 {name=lRBOTm lab=dbot}
C {lab_pin.sym} 2680 1000 0 0 {name=lRBOTb lab=vss}
T {RT, RBOT: feedback divider 1.57 k / 7.36 k (1.41 um wide for matching), 163 uA: low enough that
RT's thermal noise (about 6 nV/rtHz at vreg, hot) fits the 16 nV/rtHz output budget} 2730 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=MFT W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=lMFTd lab=dbot}
C {lab_pin.sym} 2980 1000 0 0 {name=lMFTg lab=act}
C {lab_pin.sym} 3020 1030 0 1 {name=lMFTs lab=vss}
C {lab_pin.sym} 3020 1000 0 1 {name=lMFTb lab=vss}
T {MFT: divider foot, about 10 Ohm against 6.14 k; opens the divider when off or in bypass} 3040 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MS1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=lMS1s lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=lMS1g lab=sw1_b}
C {lab_pin.sym} 2720 30 0 1 {name=lMS1d lab=i1}
C {lab_pin.sym} 2720 0 0 1 {name=lMS1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MS2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=lMS2s lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=lMS2g lab=sw2_b}
C {lab_pin.sym} 3020 30 0 1 {name=lMS2d lab=i2}
C {lab_pin.sym} 3020 0 0 1 {name=lMS2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MS3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=lMS3s lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=lMS3g lab=sw3_b}
C {lab_pin.sym} 3320 30 0 1 {name=lMS3d lab=i3}
C {lab_pin.sym} 3320 0 0 1 {name=lMS3b lab=vdd}
T {MS1-MS3: soft-start switches, about 100 Ohm on, small beside RI} 2720 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 500 0 0 {name=RI1 L=2.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 470 0 0 {name=lRI1p lab=i1}
C {lab_pin.sym} 3300 530 0 0 {name=lRI1m lab=fb}
C {lab_pin.sym} 3280 500 0 0 {name=lRI1b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 500 0 0 {name=RI2 L=2.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 470 0 0 {name=lRI2p lab=i2}
C {lab_pin.sym} 3600 530 0 0 {name=lRI2m lab=fb}
C {lab_pin.sym} 3580 500 0 0 {name=lRI2b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3900 500 0 0 {name=RI3 L=2.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3900 470 0 0 {name=lRI3p lab=i3}
C {lab_pin.sym} 3900 530 0 0 {name=lRI3m lab=fb}
C {lab_pin.sym} 3880 500 0 0 {name=lRI3b lab=vss}
T {RI1-RI3: about 2.5 kOhm each, in step with RT; with the tap held at 1.2 V each step injects current from vdd that
lowers vreg by 0.23 V at tt, 1.8 V (1.219 / 0.986 / 0.754 V at codes 2 / 1 / 0; into the ring's load, during soft start only)} 3330 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1000 0 0 {name=RF1 L=540 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 0 {name=lRF1p lab=vbg}
C {lab_pin.sym} 600 1030 0 0 {name=lRF1m lab=vbgf}
C {lab_pin.sym} 580 1000 0 0 {name=lRF1b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1250 0 0 {name=CF1 W=30 L=30 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=lCF1a lab=vbgf}
C {lab_pin.sym} 600 1280 0 0 {name=lCF1b lab=vss}
T {RF1, CF1: vbg low-pass, 3.09 MOhm (res_xhigh_po) and 29.1 pF at tt, corner about 1.8 kHz (<= 50 kHz): RF1's noise above the corner
falls as 1/(sqrt(R) C), 2 nV/rtHz at vreg at 100 kHz, ss (8.3 with 1 MOhm); the op-amp gate draws no DC from vbg} 630 950 0 0 0.15 0.15 {}
T {Wire loads: 2 fF on each internal net} 0 1400 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 1470 0 0 {name=lCW1p lab=en_b}
C {lab_pin.sym} 0 1530 0 0 {name=lCW1m lab=vss}
C {capa.sym} 100 1500 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 100 1470 0 0 {name=lCW2p lab=act}
C {lab_pin.sym} 100 1530 0 0 {name=lCW2m lab=vss}
C {capa.sym} 200 1500 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 200 1470 0 0 {name=lCW3p lab=act_b}
C {lab_pin.sym} 200 1530 0 0 {name=lCW3m lab=vss}
C {capa.sym} 300 1500 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 300 1470 0 0 {name=lCW4p lab=byp_b}
C {lab_pin.sym} 300 1530 0 0 {name=lCW4m lab=vss}
C {capa.sym} 400 1500 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 400 1470 0 0 {name=lCW5p lab=c3_b}
C {lab_pin.sym} 400 1530 0 0 {name=lCW5m lab=vss}
C {capa.sym} 500 1500 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 500 1470 0 0 {name=lCW6p lab=sw1_b}
C {lab_pin.sym} 500 1530 0 0 {name=lCW6m lab=vss}
C {capa.sym} 600 1500 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 600 1470 0 0 {name=lCW7p lab=ss1_b}
C {lab_pin.sym} 600 1530 0 0 {name=lCW7m lab=vss}
C {capa.sym} 700 1500 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 700 1470 0 0 {name=lCW8p lab=sw2_b}
C {lab_pin.sym} 700 1530 0 0 {name=lCW8m lab=vss}
C {capa.sym} 800 1500 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 800 1470 0 0 {name=lCW9p lab=c0}
C {lab_pin.sym} 800 1530 0 0 {name=lCW9m lab=vss}
C {capa.sym} 900 1500 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 900 1470 0 0 {name=lCW10p lab=sw3_b}
C {lab_pin.sym} 900 1530 0 0 {name=lCW10m lab=vss}
C {capa.sym} 1000 1500 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 1000 1470 0 0 {name=lCW11p lab=vbgf}
C {lab_pin.sym} 1000 1530 0 0 {name=lCW11m lab=vss}
C {capa.sym} 1100 1500 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 1100 1470 0 0 {name=lCW12p lab=pb0}
C {lab_pin.sym} 1100 1530 0 0 {name=lCW12m lab=vss}
C {capa.sym} 1200 1500 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 1200 1470 0 0 {name=lCW13p lab=nbr}
C {lab_pin.sym} 1200 1530 0 0 {name=lCW13m lab=vss}
C {capa.sym} 1300 1500 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 1300 1470 0 0 {name=lCW14p lab=pb}
C {lab_pin.sym} 1300 1530 0 0 {name=lCW14m lab=vss}
C {capa.sym} 1400 1500 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 1400 1470 0 0 {name=lCW15p lab=nb}
C {lab_pin.sym} 1400 1530 0 0 {name=lCW15m lab=vss}
C {capa.sym} 1700 1500 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 1700 1470 0 0 {name=lCW18p lab=tail}
C {lab_pin.sym} 1700 1530 0 0 {name=lCW18m lab=vss}
C {capa.sym} 1800 1500 0 0 {name=CW19 m=1 value=2f}
C {lab_pin.sym} 1800 1470 0 0 {name=lCW19p lab=f1}
C {lab_pin.sym} 1800 1530 0 0 {name=lCW19m lab=vss}
C {capa.sym} 1900 1500 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 1900 1470 0 0 {name=lCW20p lab=f2}
C {lab_pin.sym} 1900 1530 0 0 {name=lCW20m lab=vss}
C {capa.sym} 2000 1500 0 0 {name=CW21 m=1 value=2f}
C {lab_pin.sym} 2000 1470 0 0 {name=lCW21p lab=x}
C {lab_pin.sym} 2000 1530 0 0 {name=lCW21m lab=vss}
C {capa.sym} 2100 1500 0 0 {name=CW22 m=1 value=2f}
C {lab_pin.sym} 2100 1470 0 0 {name=lCW22p lab=o1}
C {lab_pin.sym} 2100 1530 0 0 {name=lCW22m lab=vss}
C {capa.sym} 2200 1500 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 2200 1470 0 0 {name=lCW23p lab=gp}
C {lab_pin.sym} 2200 1530 0 0 {name=lCW23m lab=vss}
C {capa.sym} 2300 1500 0 0 {name=CW24 m=1 value=2f}
C {lab_pin.sym} 2300 1470 0 0 {name=lCW24p lab=cz}
C {lab_pin.sym} 2300 1530 0 0 {name=lCW24m lab=vss}
C {capa.sym} 2400 1500 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 2400 1470 0 0 {name=lCW25p lab=fb}
C {lab_pin.sym} 2400 1530 0 0 {name=lCW25m lab=vss}
C {capa.sym} 2500 1500 0 0 {name=CW26 m=1 value=2f}
C {lab_pin.sym} 2500 1470 0 0 {name=lCW26p lab=dbot}
C {lab_pin.sym} 2500 1530 0 0 {name=lCW26m lab=vss}
C {capa.sym} 2600 1500 0 0 {name=CW27 m=1 value=2f}
C {lab_pin.sym} 2600 1470 0 0 {name=lCW27p lab=i1}
C {lab_pin.sym} 2600 1530 0 0 {name=lCW27m lab=vss}
C {capa.sym} 2700 1500 0 0 {name=CW28 m=1 value=2f}
C {lab_pin.sym} 2700 1470 0 0 {name=lCW28p lab=i2}
C {lab_pin.sym} 2700 1530 0 0 {name=lCW28m lab=vss}
C {capa.sym} 2800 1500 0 0 {name=CW29 m=1 value=2f}
C {lab_pin.sym} 2800 1470 0 0 {name=lCW29p lab=i3}
C {lab_pin.sym} 2800 1530 0 0 {name=lCW29m lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1250 0 0 {name=RS7 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1220 0 0 {name=lRS7p lab=s7}
C {lab_pin.sym} 1200 1280 0 0 {name=lRS7m lab=vss}
C {lab_pin.sym} 1180 1250 0 0 {name=lRS7b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1250 0 0 {name=RS8 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1220 0 0 {name=lRS8p lab=s8}
C {lab_pin.sym} 1500 1280 0 0 {name=lRS8m lab=vss}
C {lab_pin.sym} 1480 1250 0 0 {name=lRS8b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 500 0 0 {name=CFF W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2900 470 0 0 {name=lCFFa lab=vreg}
C {lab_pin.sym} 2900 530 0 0 {name=lCFFb lab=fb}
T {CFF: 5 pF across RT: the tap follows vreg above 12 MHz, so the input pair's 2 pF gate load on fb
(2.1 kOhm) adds no pole in the loop, and RT's own noise is shunted there} 2930 560 0 0 0.15 0.15 {}
C {capa.sym} 2900 1500 0 0 {name=CW30 m=1 value=2f}
C {lab_pin.sym} 2900 1470 0 0 {name=lCW30p lab=s7}
C {lab_pin.sym} 2900 1530 0 0 {name=lCW30m lab=vss}
C {capa.sym} 3000 1500 0 0 {name=CW31 m=1 value=2f}
C {lab_pin.sym} 3000 1470 0 0 {name=lCW31p lab=s8}
C {lab_pin.sym} 3000 1530 0 0 {name=lCW31m lab=vss}
T {Constant-gm bias, start-up and the M10 gate line} 0 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MBK W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=lMBKd lab=pb0}
C {lab_pin.sym} -20 2100 0 0 {name=lMBKg lab=nb}
C {lab_pin.sym} 20 2130 0 1 {name=lMBKs lab=sk}
C {lab_pin.sym} 20 2100 0 1 {name=lMBKb lab=vss}
T {MBK: 8 x MB3 with RS in its source (the cell's K = 8)} 40 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=MST W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=lMSTd lab=pb0}
C {lab_pin.sym} 280 2100 0 0 {name=lMSTg lab=su}
C {lab_pin.sym} 320 2130 0 1 {name=lMSTs lab=vss}
C {lab_pin.sym} 320 2100 0 1 {name=lMSTb lab=vss}
T {MST: start-up, pulls pb0 down while nb is low} 340 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MSN W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=lMSNd lab=su}
C {lab_pin.sym} 580 2100 0 0 {name=lMSNg lab=nb}
C {lab_pin.sym} 620 2130 0 1 {name=lMSNs lab=vss}
C {lab_pin.sym} 620 2100 0 1 {name=lMSNb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MSP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=lMSPs lab=vdd}
C {lab_pin.sym} 580 2400 0 0 {name=lMSPg lab=act_b}
C {lab_pin.sym} 620 2430 0 1 {name=lMSPd lab=su}
C {lab_pin.sym} 620 2400 0 1 {name=lMSPb lab=vdd}
T {MSN, MSP: su = !nb; MSP a weak 0.42/8 pull-up, off when off} 640 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=MSD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 1 {name=lMSDd lab=su}
C {lab_pin.sym} 880 2100 0 0 {name=lMSDg lab=act_b}
C {lab_pin.sym} 920 2130 0 1 {name=lMSDs lab=vss}
C {lab_pin.sym} 920 2100 0 1 {name=lMSDb lab=vss}
T {MSD: su to vss when off} 940 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MB6 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=lMB6d lab=pb10d}
C {lab_pin.sym} 1180 2100 0 0 {name=lMB6g lab=nb}
C {lab_pin.sym} 1220 2130 0 1 {name=lMB6s lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=lMB6b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MB5 W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=lMB5s lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=lMB5g lab=pb10d}
C {lab_pin.sym} 1220 2430 0 1 {name=lMB5d lab=pb10d}
C {lab_pin.sym} 1220 2400 0 1 {name=lMB5b lab=vdd}
T {MB6, MB5: MB3's current into a 16/1 PMOS diode, M10's gate line at a quarter of MB1's density} 1240 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 2100 0 0 {name=RP10 L=18 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2070 0 0 {name=lRP10p lab=pb10d}
C {lab_pin.sym} 1500 2130 0 0 {name=lRP10m lab=pb10}
C {lab_pin.sym} 1480 2100 0 0 {name=lRP10b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2400 0 0 {name=CP10 W=20 L=20 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=lCP10a lab=vdd}
C {lab_pin.sym} 1500 2430 0 0 {name=lCP10b lab=pb10}
T {RP10, CP10: 133 kOhm and about 3.4 pF to vdd (about 350 kHz): pb10 follows vdd above it; 1.6 us here held M10 off
through start-up and the rail overshot to 1.8 V at ff} 1530 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=MPU5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=lMPU5s lab=vdd}
C {lab_pin.sym} 1780 2100 0 0 {name=lMPU5g lab=act}
C {lab_pin.sym} 1820 2130 0 1 {name=lMPU5d lab=pb10}
C {lab_pin.sym} 1820 2100 0 1 {name=lMPU5b lab=vdd}
T {MPU5: pb10 to vdd when off} 1840 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 2100 0 0 {name=RNF L=18 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2070 0 0 {name=lRNFp lab=nb}
C {lab_pin.sym} 2100 2130 0 0 {name=lRNFm lab=nbt}
C {lab_pin.sym} 2080 2100 0 0 {name=lRNFb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2400 0 0 {name=CNF W=20 L=20 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=lCNFa lab=nbt}
C {lab_pin.sym} 2100 2430 0 0 {name=lCNFb lab=vss}
T {RNF, CNF: tail gate filter, 133 kOhm and about 3.4 pF (about 350 kHz): nb carries the cell's noise, which the tail
turned into output noise at ss (21 nV/rtHz at 1 MHz without it, 15.1 with it)} 2130 2040 0 0 0.15 0.15 {}
T {Header and off clamp} 0 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MH W=1000 L=0.15 nf=200 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=lMHs lab=vdd}
C {lab_pin.sym} -20 2900 0 0 {name=lMHg lab=en_b}
C {lab_pin.sym} 20 2930 0 1 {name=lMHd lab=dn}
C {lab_pin.sym} 20 2900 0 1 {name=lMHb lab=vdd}
T {MH: header in MN's drain, off with en = 0 (the native conducts with its gate at vss); 29 mV at 8 mA, ss, 125 C,
which leaves MN 0.25 V of drain-source voltage} 40 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2900 0 0 {name=MPDR W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2870 0 1 {name=lMPDRd lab=vreg}
C {lab_pin.sym} 580 2900 0 0 {name=lMPDRg lab=en_b}
C {lab_pin.sym} 620 2930 0 1 {name=lMPDRs lab=vss}
C {lab_pin.sym} 620 2900 0 1 {name=lMPDRb lab=vss}
T {MPDR: vreg to vss with en = 0; sinks MH's and MP's leakage (about 0.17 mA at ff, 125 C)} 640 2840 0 0 0.15 0.15 {}
C {capa.sym} 3100 1500 0 0 {name=CW32 m=1 value=2f}
C {lab_pin.sym} 3100 1470 0 0 {name=lCW32p lab=dn}
C {lab_pin.sym} 3100 1530 0 0 {name=lCW32m lab=vss}
C {capa.sym} 3200 1500 0 0 {name=CW33 m=1 value=2f}
C {lab_pin.sym} 3200 1470 0 0 {name=lCW33p lab=sk}
C {lab_pin.sym} 3200 1530 0 0 {name=lCW33m lab=vss}
C {capa.sym} 3300 1500 0 0 {name=CW34 m=1 value=2f}
C {lab_pin.sym} 3300 1470 0 0 {name=lCW34p lab=su}
C {lab_pin.sym} 3300 1530 0 0 {name=lCW34m lab=vss}
C {capa.sym} 3400 1500 0 0 {name=CW35 m=1 value=2f}
C {lab_pin.sym} 3400 1470 0 0 {name=lCW35p lab=pb10}
C {lab_pin.sym} 3400 1530 0 0 {name=lCW35m lab=vss}
C {capa.sym} 3500 1500 0 0 {name=CW36 m=1 value=2f}
C {lab_pin.sym} 3500 1470 0 0 {name=lCW36p lab=pb10d}
C {lab_pin.sym} 3500 1530 0 0 {name=lCW36m lab=vss}
C {capa.sym} 3600 1500 0 0 {name=CW37 m=1 value=2f}
C {lab_pin.sym} 3600 1470 0 0 {name=lCW37p lab=nbt}
C {lab_pin.sym} 3600 1530 0 0 {name=lCW37m lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2900 0 0 {name=MTU W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2870 0 1 {name=lMTUs lab=vdd}
C {lab_pin.sym} 880 2900 0 0 {name=lMTUg lab=act}
C {lab_pin.sym} 920 2930 0 1 {name=lMTUd lab=tail}
C {lab_pin.sym} 920 2900 0 1 {name=lMTUb lab=vdd}
T {MTU: tail to vdd when off or in bypass, so the pair's channels are off rather than inverted at 0 V:
otherwise M2's channel charge moved vbgf by 55 mV at each en edge, which RF1 x CF1 (90 us at tt) took long to restore} 940 2840 0 0 0.15 0.15 {}
