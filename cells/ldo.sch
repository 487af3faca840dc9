v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: 1.45 V regulator for the ring core and charge pump (architecture, "Blocks and budgets", ldo row).
vreg = vbgf x (1 + RT/RBOT) = 1.2 V x 1.2083 = 1.45 V. Two-stage op-amp: folded-cascode NMOS-input first stage
(input common mode 1.2 V leaves no room for a PMOS pair at 1.71 V), NMOS common-source second stage whose output
is the pass gate, so that gate is held to vss, not to vdd, above the loop's dominant pole.
Pass device: native nfet_03v3_nvt follower. On the ldo bench at ss, 1.71 V, 125 C, 8 mA its gate sits about
0.1-0.15 V above vreg, under the 1.71 V supply with room for the PMOS load M10; a follower rejects vdd by itself
(gm/gds of the native) and the loop adds its gain; a PMOS pass device would pass vdd ripple at 10 MHz nearly whole.
Modes: act = en & !byp runs the regulator. en = 0: bias, op-amp, pass gate, divider and soft-start injection off,
no current. byp = 1 (with en = 1): op-amp off, pass gate at vss, MP ties vreg to vdd.
Soft start ss1:ss0 (1.8 V codes): 3 = 1.45 V; 2, 1, 0 = 1.22, 0.99, 0.75 V (about 0.84, 0.68, 0.52 of it; tt, 1.8 V,
5 mA), made by injecting current from vdd into the divider tap fb through RI1..RI3 (thermometer: code 2 RI1,
code 1 RI1+RI2, code 0 all three). The op-amp keeps fb at vbgf, so the input common mode stays 1.2 V at every code and vbg draws
no DC. The soft-start levels follow vdd (they only pace the ramp); code 3 alone is the regulated 1.45 V.} -200 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1060 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1020 0 0 {name=p3 lab=vbg}
C {iopin.sym} -400 -980 0 0 {name=p4 lab=vreg}
C {ipin.sym} -400 -940 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -900 0 0 {name=p6 lab=byp}
C {ipin.sym} -400 -860 0 0 {name=p7 lab=ss0}
C {ipin.sym} -400 -820 0 0 {name=p8 lab=ss1}
T {Mode and soft-start decode, kit cells on vdd/vss} -100 -900 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 0 -800 0 0 {name=XU1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -800 0 0 {name=lU1a lab=en}
C {lab_pin.sym} 40 -800 0 1 {name=lU1y lab=en_b}
C {sky130_stdcells/nor2_2.sym} 300 -800 0 0 {name=XU2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 -820 0 0 {name=lU2a lab=en_b}
C {lab_pin.sym} 240 -780 0 0 {name=lU2b lab=byp}
C {lab_pin.sym} 360 -800 0 1 {name=lU2y lab=act}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMB1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lMB1g lab=pb0}
C {lab_pin.sym} 20 30 0 1 {name=lMB1d lab=pb0}
C {lab_pin.sym} 20 0 0 1 {name=lMB1b lab=vdd}
T {MB1: master bias diode, 10 uA set by RB1; L = 1 for mirror accuracy} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 250 0 0 {name=RB1 L=10.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=lRB1p lab=pb0}
C {lab_pin.sym} 0 280 0 0 {name=lRB1m lab=nbr}
C {lab_pin.sym} -20 250 0 0 {name=lRB1b lab=vss}
T {RB1: 60 kOhm, I = (vdd - Vsg)/R, about 10 uA (Vsg of MB1 about 1.15 V)} 30 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MBE W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=lMBEd lab=nbr}
C {lab_pin.sym} -20 500 0 0 {name=lMBEg lab=act}
C {lab_pin.sym} 20 530 0 1 {name=lMBEs lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=lMBEb lab=vss}
T {MBE: bias enable, a few ohms against 60 k} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 250 0 0 {name=RPF L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 0 {name=lRPFp lab=pb0}
C {lab_pin.sym} 300 280 0 0 {name=lRPFm lab=pb}
C {lab_pin.sym} 280 250 0 0 {name=lRPFb lab=vss}
T {RPF, CPF: 200 kOhm and 1.6 pF from pb to vdd (500 kHz): the PMOS bias
gate follows vdd above it, so M10's current into the pass gate holds still} 330 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CPF W=20 L=20 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=lCPFa lab=vdd}
C {lab_pin.sym} 300 1030 0 0 {name=lCPFb lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=lMPUs lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=lMPUg lab=act}
C {lab_pin.sym} 320 30 0 1 {name=lMPUd lab=pb}
C {lab_pin.sym} 320 0 0 1 {name=lMPUb lab=vdd}
T {MPU: pb to vdd when off} 340 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB2 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lMB2s lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=lMB2g lab=pb}
C {lab_pin.sym} 620 30 0 1 {name=lMB2d lab=nb}
C {lab_pin.sym} 620 0 0 1 {name=lMB2b lab=vdd}
T {MB2: 10 uA into MB3} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MB3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=lMB3d lab=nb}
C {lab_pin.sym} 580 500 0 0 {name=lMB3g lab=nb}
C {lab_pin.sym} 620 530 0 1 {name=lMB3s lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=lMB3b lab=vss}
T {MB3: NMOS bias diode (tail, cascode bias)} 640 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=lMNBd lab=nb}
C {lab_pin.sym} 280 500 0 0 {name=lMNBg lab=act_b}
C {lab_pin.sym} 320 530 0 1 {name=lMNBs lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=lMNBb lab=vss}
T {MNB: nb to vss when off} 340 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 W=30 L=1 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lM3s lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=lM3g lab=pb}
C {lab_pin.sym} 1220 30 0 1 {name=lM3d lab=f1}
C {lab_pin.sym} 1220 0 0 1 {name=lM3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 W=30 L=1 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=lM4s lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=lM4g lab=pb}
C {lab_pin.sym} 1520 30 0 1 {name=lM4d lab=f2}
C {lab_pin.sym} 1520 0 0 1 {name=lM4b lab=vdd}
T {M3, M4: folding sources, 7.5 x MB1 = 75 uA each (60 uA to the pair, 15 uA folded) at 10 uA; at tt MB1 gives 7.5 uA
and 8 uA is folded, 3.4 uA at ss, -40 C. More folded current costs rejection below 1 MHz (the bias follows vdd)} 1240 -60 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M1 W=200 L=2 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=lM1d lab=f1}
C {lab_pin.sym} 1180 500 0 0 {name=lM1g lab=fb}
C {lab_pin.sym} 1220 530 0 1 {name=lM1s lab=tail}
C {lab_pin.sym} 1220 500 0 1 {name=lM1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M2 W=200 L=2 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=lM2d lab=f2}
C {lab_pin.sym} 1480 500 0 0 {name=lM2g lab=vbgf}
C {lab_pin.sym} 1520 530 0 1 {name=lM2s lab=tail}
C {lab_pin.sym} 1520 500 0 1 {name=lM2b lab=vss}
T {M1, M2: input pair, 60 uA each in weak inversion for gm (thermal noise); W x L = 400 um2 for flicker (dominant at 1 MHz) and offset.
fb on M1 (diode side): fb up, x down, o1 up, gp down, vreg down} 1240 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 750 0 0 {name=M0 W=24 L=1 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 720 0 1 {name=lM0d lab=tail}
C {lab_pin.sym} 1330 750 0 0 {name=lM0g lab=nb}
C {lab_pin.sym} 1370 780 0 1 {name=lM0s lab=vss}
C {lab_pin.sym} 1370 750 0 1 {name=lM0b lab=vss}
T {M0: tail, 12 x MB3 = 120 uA, as twelve 2 um fingers like MB3. With 6 um fingers (another model bin) the
ratio rose to 13.4 at ss, -40 C and took the whole folded current (bench/dev/cross_ldo_op.spice)} 1390 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M7 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=lM7d lab=x}
C {lab_pin.sym} 1180 1000 0 0 {name=lM7g lab=x}
C {lab_pin.sym} 1220 1030 0 1 {name=lM7s lab=s7}
C {lab_pin.sym} 1220 1000 0 1 {name=lM7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M8 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=lM8d lab=o1}
C {lab_pin.sym} 1480 1000 0 0 {name=lM8g lab=x}
C {lab_pin.sym} 1520 1030 0 1 {name=lM8s lab=s8}
C {lab_pin.sym} 1520 1000 0 1 {name=lM8b lab=vss}
T {M7, M8: vss-referenced mirror load, degenerated by RS7/RS8 (20 kOhm, 0.3 V at 15 uA): the pair's noise current
is set by the resistors (about 4kT/20k), while M7 stays wide and short so the mirror pole sits far above the loop's crossing} 1240 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M9 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=lM9d lab=gp}
C {lab_pin.sym} 1780 500 0 0 {name=lM9g lab=o1}
C {lab_pin.sym} 1820 530 0 1 {name=lM9s lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=lM9b lab=vss}
T {M9: second stage, common source on vss; with CC it holds the pass gate to vss at high frequency} 1840 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M10 W=60 L=1 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=lM10s lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=lM10g lab=pb}
C {lab_pin.sym} 1820 30 0 1 {name=lM10d lab=gp}
C {lab_pin.sym} 1820 0 0 1 {name=lM10b lab=vdd}
T {M10: second-stage load, 15 x MB1 = 150 uA (gm9 sets the pass-gate pole); wide for a small Vdsat so gp reaches vdd - 0.1 V at ss} 1840 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 250 0 0 {name=RZ L=1.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 220 0 0 {name=lRZp lab=gp}
C {lab_pin.sym} 2100 280 0 0 {name=lRZm lab=cz}
C {lab_pin.sym} 2080 250 0 0 {name=lRZb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1000 0 0 {name=CC W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=lCCa lab=cz}
C {lab_pin.sym} 2100 1030 0 0 {name=lCCb lab=o1}
T {CC, RZ: Miller compensation, 1.8 pF and 2 kOhm (RZ > 1/gm9: a left-half-plane zero adds phase at the crossing; larger RZ pushes the crossing at ff, -40 C past the output pole)} 2130 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=lMPDd lab=gp}
C {lab_pin.sym} 2080 500 0 0 {name=lMPDg lab=act_b}
C {lab_pin.sym} 2120 530 0 1 {name=lMPDs lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=lMPDb lab=vss}
T {MPD: pass gate to vss when off or in bypass} 2140 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 500 0 0 {name=MN W=1000 L=0.5 nf=100 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=lMNd lab=vdd}
C {lab_pin.sym} 2380 500 0 0 {name=lMNg lab=gp}
C {lab_pin.sym} 2420 530 0 1 {name=lMNs lab=vreg}
C {lab_pin.sym} 2420 500 0 1 {name=lMNb lab=vss}
T {MN: native follower pass device, 100 fingers of 10 x 0.5 um (the kit's largest native bin):
Vgs about 0.1-0.2 V at 8 mA, so gp stays under vdd at ss, 1.71 V} 2440 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP W=1200 L=0.15 nf=240 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lMPs lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=lMPg lab=byp_b}
C {lab_pin.sym} 2420 30 0 1 {name=lMPd lab=vreg}
C {lab_pin.sym} 2420 0 0 1 {name=lMPb lab=vdd}
T {MP: bypass switch, 1200 um so vdd - vreg < 50 mV at 8 mA, ss, 125 C; off (gate at vdd) it adds only its
drain junction to vreg} 2440 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 500 0 0 {name=RT L=4.44 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 470 0 0 {name=lRTp lab=vreg}
C {lab_pin.sym} 2700 530 0 0 {name=lRTm lab=fb}
C {lab_pin.sym} 2680 500 0 0 {name=lRTb lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2700 1000 0 0 {name=RBOT L=25.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 970 0 0 {name=lRBOTp lab=fb}
C {lab_pin.sym} 2700 1030 0 0 {name=lRBOTm lab=dbot}
C {lab_pin.sym} 2680 1000 0 0 {name=lRBOTb lab=vss}
T {RT, RBOT: feedback divider 1.28 k / 6.14 k (1.41 um wide for matching), 200 uA: low enough that
RT's thermal noise (about 5 nV/rtHz at vreg, hot) fits the 16 nV/rtHz output budget} 2730 440 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 500 0 0 {name=RI1 L=1.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 470 0 0 {name=lRI1p lab=i1}
C {lab_pin.sym} 3300 530 0 0 {name=lRI1m lab=fb}
C {lab_pin.sym} 3280 500 0 0 {name=lRI1b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 500 0 0 {name=RI2 L=1.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 470 0 0 {name=lRI2p lab=i2}
C {lab_pin.sym} 3600 530 0 0 {name=lRI2m lab=fb}
C {lab_pin.sym} 3580 500 0 0 {name=lRI2b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3900 500 0 0 {name=RI3 L=1.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3900 470 0 0 {name=lRI3p lab=i3}
C {lab_pin.sym} 3900 530 0 0 {name=lRI3m lab=fb}
C {lab_pin.sym} 3880 500 0 0 {name=lRI3b lab=vss}
T {RI1-RI3: 2.07 kOhm each; with the tap held at 1.2 V each step injects (vdd - 1.2 V)/2.07 k = 290 uA and
lowers vreg by RT x 290 uA = 0.36 V at vdd = 1.8 V (into the ring's load, during soft start only)} 3330 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1000 0 0 {name=RF1 L=906 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 0 {name=lRF1p lab=vbg}
C {lab_pin.sym} 600 1030 0 0 {name=lRF1m lab=vbgf}
C {lab_pin.sym} 580 1000 0 0 {name=lRF1b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1250 0 0 {name=CF1 W=30 L=30 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=lCF1a lab=vbgf}
C {lab_pin.sym} 600 1280 0 0 {name=lCF1b lab=vss}
T {RF1, CF1: vbg low-pass, 1 MOhm and 29 pF, corner about 5 kHz (<= 50 kHz): above 100 kHz the 5 kOhm source and
RF1 itself give under 7 nV/rtHz at vbgf; the op-amp gate draws no DC from vbg} 630 950 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1250 0 0 {name=RS7 L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1220 0 0 {name=lRS7p lab=s7}
C {lab_pin.sym} 1200 1280 0 0 {name=lRS7m lab=vss}
C {lab_pin.sym} 1180 1250 0 0 {name=lRS7b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1250 0 0 {name=RS8 L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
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
