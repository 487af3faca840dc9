v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_core: three differential stages with no tail current (stage family of "An 80 MHz PLL with 72.7 ps peak-to-peak jitter", section 2.3).
Each side of a stage: a cross-coupled PMOS pull-up, and NMOS pull-down legs driven by the stage input:
a base leg (always on), a control leg in series with an lvt NMOS driven by vctrl (one per side, shared by all bands,
so Kvco does not change with the band code), and three binary band legs (band0 = LSB, 1x 2x 4x) each through an NMOS
switch driven by a 1.8 V code. Fine legs are PMOS varactors on each output, gate = fineK: code high turns the channel
off and removes capacitance, so one more leg raises frequency by about 1.5%.
Stage 1 takes stage 3 crossed (on3 -> on1 side, op3 -> op1 side): the one inversion of the ring.
Stages 1 and 2 carry the same load that d2s and its 20 fF route put on stage 3 (MIM dummy and a dummy gate).} -1400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -1400 -300 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -1400 -270 0 0 {name=p2 lab=band0}
C {ipin.sym} -1400 -240 0 0 {name=p3 lab=band1}
C {ipin.sym} -1400 -210 0 0 {name=p4 lab=band2}
C {ipin.sym} -1400 -180 0 0 {name=p5 lab=fine1}
C {ipin.sym} -1400 -150 0 0 {name=p6 lab=fine2}
C {ipin.sym} -1400 -120 0 0 {name=p7 lab=fine3}
C {ipin.sym} -1400 -90 0 0 {name=p8 lab=fine4}
C {ipin.sym} -1400 -60 0 0 {name=p9 lab=fine5}
C {ipin.sym} -1400 -30 0 0 {name=p10 lab=fine6}
C {ipin.sym} -1400 0 0 0 {name=p11 lab=fine7}
C {opin.sym} -1200 -300 0 0 {name=p12 lab=op1}
C {opin.sym} -1200 -270 0 0 {name=p13 lab=op2}
C {opin.sym} -1200 -240 0 0 {name=p14 lab=op3}
C {opin.sym} -1200 -210 0 0 {name=p15 lab=on1}
C {opin.sym} -1200 -180 0 0 {name=p16 lab=on2}
C {opin.sym} -1200 -150 0 0 {name=p17 lab=on3}
C {iopin.sym} -1200 -100 0 0 {name=p18 lab=vreg}
C {iopin.sym} -1200 -70 0 0 {name=p19 lab=vss}
T {Sizes (same on all six sides):
MP: 18/0.15 nf=6, pull-up latch; its strength against the base leg sets the lowest code's onset; minimum length for speed.
MB: 9/0.15 nf=3, base leg: always on, keeps the latch flipping at band 0 with vctrl low.
MCI: 24/0.15 nf=8, input device of the control leg; wide enough that the control device sets its current.
MCC: lvt 54/0.3 nf=18, control device: lvt so that it still conducts near vctrl = 0.40 V; its width sets Kvco
(about 450-520 MHz/V at 800 MHz, tt); twice minimum length for flicker.
MI0/MI1/MI2: 2.7/0.15 x1, x2, x4, band leg inputs; MS0/MS1/MS2: 6.75/0.15 x1, x2, x4, band switches (1.8 V codes),
2.5x the input so they add little resistance.
MF1-MF7: PMOS varactors 2.5/0.4, one fine leg each (about 1% a leg); their area sets the step.
Input devices stay at minimum length: at twice minimum the ring does not reach 800 MHz with its loads.
The ring is wide (about 2.5 mA from vreg) so that the fixed 20 fF route and d2s load slow it less.} -1400 100 0 0 0.25 0.25 {}
T {side 1a: out on1, latch gate op1, input on3} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1A W=18 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1a1 lab=vreg}
C {lab_pin.sym} -20 0 0 0 {name=l1a2 lab=op1}
C {lab_pin.sym} 20 30 0 1 {name=l1a3 lab=on1}
C {lab_pin.sym} 20 0 0 1 {name=l1a4 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MB1A W=9 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l1a5 lab=on1}
C {lab_pin.sym} 140 0 0 0 {name=l1a6 lab=on3}
C {lab_pin.sym} 180 30 0 1 {name=l1a7 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l1a8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MCI1A W=24 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l1a9 lab=on1}
C {lab_pin.sym} 300 0 0 0 {name=l1a10 lab=on3}
C {lab_pin.sym} 340 30 0 1 {name=l1a11 lab=sc1a}
C {lab_pin.sym} 340 0 0 1 {name=l1a12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MCC1A W=54 L=0.3 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l1a13 lab=sc1a}
C {lab_pin.sym} 460 0 0 0 {name=l1a14 lab=vctrl}
C {lab_pin.sym} 500 30 0 1 {name=l1a15 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l1a16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MI01A W=2.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l1a17 lab=on1}
C {lab_pin.sym} 620 0 0 0 {name=l1a18 lab=on3}
C {lab_pin.sym} 660 30 0 1 {name=l1a19 lab=s01a}
C {lab_pin.sym} 660 0 0 1 {name=l1a20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MS01A W=6.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l1a21 lab=s01a}
C {lab_pin.sym} 780 0 0 0 {name=l1a22 lab=band0}
C {lab_pin.sym} 820 30 0 1 {name=l1a23 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l1a24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MI11A W=2.7 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l1a25 lab=on1}
C {lab_pin.sym} 940 0 0 0 {name=l1a26 lab=on3}
C {lab_pin.sym} 980 30 0 1 {name=l1a27 lab=s11a}
C {lab_pin.sym} 980 0 0 1 {name=l1a28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MS11A W=6.75 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l1a29 lab=s11a}
C {lab_pin.sym} 1100 0 0 0 {name=l1a30 lab=band1}
C {lab_pin.sym} 1140 30 0 1 {name=l1a31 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l1a32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MI21A W=2.7 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l1a33 lab=on1}
C {lab_pin.sym} 1260 0 0 0 {name=l1a34 lab=on3}
C {lab_pin.sym} 1300 30 0 1 {name=l1a35 lab=s21a}
C {lab_pin.sym} 1300 0 0 1 {name=l1a36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MS21A W=6.75 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l1a37 lab=s21a}
C {lab_pin.sym} 1420 0 0 0 {name=l1a38 lab=band2}
C {lab_pin.sym} 1460 30 0 1 {name=l1a39 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l1a40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MF11A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l1a41 lab=on1}
C {lab_pin.sym} 1580 0 0 0 {name=l1a42 lab=fine1}
C {lab_pin.sym} 1620 30 0 1 {name=l1a43 lab=on1}
C {lab_pin.sym} 1620 0 0 1 {name=l1a44 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MF21A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l1a45 lab=on1}
C {lab_pin.sym} 1740 0 0 0 {name=l1a46 lab=fine2}
C {lab_pin.sym} 1780 30 0 1 {name=l1a47 lab=on1}
C {lab_pin.sym} 1780 0 0 1 {name=l1a48 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MF31A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l1a49 lab=on1}
C {lab_pin.sym} 1900 0 0 0 {name=l1a50 lab=fine3}
C {lab_pin.sym} 1940 30 0 1 {name=l1a51 lab=on1}
C {lab_pin.sym} 1940 0 0 1 {name=l1a52 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MF41A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l1a53 lab=on1}
C {lab_pin.sym} 2060 0 0 0 {name=l1a54 lab=fine4}
C {lab_pin.sym} 2100 30 0 1 {name=l1a55 lab=on1}
C {lab_pin.sym} 2100 0 0 1 {name=l1a56 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MF51A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l1a57 lab=on1}
C {lab_pin.sym} 2220 0 0 0 {name=l1a58 lab=fine5}
C {lab_pin.sym} 2260 30 0 1 {name=l1a59 lab=on1}
C {lab_pin.sym} 2260 0 0 1 {name=l1a60 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MF61A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l1a61 lab=on1}
C {lab_pin.sym} 2380 0 0 0 {name=l1a62 lab=fine6}
C {lab_pin.sym} 2420 30 0 1 {name=l1a63 lab=on1}
C {lab_pin.sym} 2420 0 0 1 {name=l1a64 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=MF71A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l1a65 lab=on1}
C {lab_pin.sym} 2540 0 0 0 {name=l1a66 lab=fine7}
C {lab_pin.sym} 2580 30 0 1 {name=l1a67 lab=on1}
C {lab_pin.sym} 2580 0 0 1 {name=l1a68 lab=vreg}
C {capa.sym} 2720 0 0 0 {name=CW1A m=1 value=2f}
C {lab_pin.sym} 2720 -30 0 1 {name=l1a69 lab=on1}
C {lab_pin.sym} 2720 30 0 1 {name=l1a70 lab=vss}
C {capa.sym} 2800 0 0 0 {name=CWC1A m=1 value=2f}
C {lab_pin.sym} 2800 -30 0 1 {name=l1a71 lab=sc1a}
C {lab_pin.sym} 2800 30 0 1 {name=l1a72 lab=vss}
C {capa.sym} 2880 0 0 0 {name=CW01A m=1 value=2f}
C {lab_pin.sym} 2880 -30 0 1 {name=l1a73 lab=s01a}
C {lab_pin.sym} 2880 30 0 1 {name=l1a74 lab=vss}
C {capa.sym} 2960 0 0 0 {name=CW11A m=1 value=2f}
C {lab_pin.sym} 2960 -30 0 1 {name=l1a75 lab=s11a}
C {lab_pin.sym} 2960 30 0 1 {name=l1a76 lab=vss}
C {capa.sym} 3040 0 0 0 {name=CW21A m=1 value=2f}
C {lab_pin.sym} 3040 -30 0 1 {name=l1a77 lab=s21a}
C {lab_pin.sym} 3040 30 0 1 {name=l1a78 lab=vss}
T {CW*: wire load, 2 fF on each net inside the leaf} 2720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 0 0 0 {name=CD1A model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l1a79 lab=on1}
C {lab_pin.sym} 3120 30 0 1 {name=l1a80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 0 0 0 {name=MD1A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 1 {name=l1a81 lab=vss}
C {lab_pin.sym} 3260 0 0 0 {name=l1a82 lab=on1}
C {lab_pin.sym} 3300 30 0 1 {name=l1a83 lab=vss}
C {lab_pin.sym} 3300 0 0 1 {name=l1a84 lab=vss}
T {CD: MIM 3x3 (about 20 fF), the same load as the 20 fF route from op3/on3 to d2s; MD: a dummy of the d2s input device} 3120 50 0 0 0.2 0.2 {}
T {side 1b: out op1, latch gate on1, input op3} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1B W=18 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1b1 lab=vreg}
C {lab_pin.sym} -20 400 0 0 {name=l1b2 lab=on1}
C {lab_pin.sym} 20 430 0 1 {name=l1b3 lab=op1}
C {lab_pin.sym} 20 400 0 1 {name=l1b4 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 160 400 0 0 {name=MB1B W=9 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 370 0 1 {name=l1b5 lab=op1}
C {lab_pin.sym} 140 400 0 0 {name=l1b6 lab=op3}
C {lab_pin.sym} 180 430 0 1 {name=l1b7 lab=vss}
C {lab_pin.sym} 180 400 0 1 {name=l1b8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MCI1B W=24 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l1b9 lab=op1}
C {lab_pin.sym} 300 400 0 0 {name=l1b10 lab=op3}
C {lab_pin.sym} 340 430 0 1 {name=l1b11 lab=sc1b}
C {lab_pin.sym} 340 400 0 1 {name=l1b12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=MCC1B W=54 L=0.3 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l1b13 lab=sc1b}
C {lab_pin.sym} 460 400 0 0 {name=l1b14 lab=vctrl}
C {lab_pin.sym} 500 430 0 1 {name=l1b15 lab=vss}
C {lab_pin.sym} 500 400 0 1 {name=l1b16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MI01B W=2.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l1b17 lab=op1}
C {lab_pin.sym} 620 400 0 0 {name=l1b18 lab=op3}
C {lab_pin.sym} 660 430 0 1 {name=l1b19 lab=s01b}
C {lab_pin.sym} 660 400 0 1 {name=l1b20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MS01B W=6.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l1b21 lab=s01b}
C {lab_pin.sym} 780 400 0 0 {name=l1b22 lab=band0}
C {lab_pin.sym} 820 430 0 1 {name=l1b23 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l1b24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MI11B W=2.7 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l1b25 lab=op1}
C {lab_pin.sym} 940 400 0 0 {name=l1b26 lab=op3}
C {lab_pin.sym} 980 430 0 1 {name=l1b27 lab=s11b}
C {lab_pin.sym} 980 400 0 1 {name=l1b28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 400 0 0 {name=MS11B W=6.75 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l1b29 lab=s11b}
C {lab_pin.sym} 1100 400 0 0 {name=l1b30 lab=band1}
C {lab_pin.sym} 1140 430 0 1 {name=l1b31 lab=vss}
C {lab_pin.sym} 1140 400 0 1 {name=l1b32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MI21B W=2.7 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l1b33 lab=op1}
C {lab_pin.sym} 1260 400 0 0 {name=l1b34 lab=op3}
C {lab_pin.sym} 1300 430 0 1 {name=l1b35 lab=s21b}
C {lab_pin.sym} 1300 400 0 1 {name=l1b36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=MS21B W=6.75 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l1b37 lab=s21b}
C {lab_pin.sym} 1420 400 0 0 {name=l1b38 lab=band2}
C {lab_pin.sym} 1460 430 0 1 {name=l1b39 lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l1b40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MF11B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l1b41 lab=op1}
C {lab_pin.sym} 1580 400 0 0 {name=l1b42 lab=fine1}
C {lab_pin.sym} 1620 430 0 1 {name=l1b43 lab=op1}
C {lab_pin.sym} 1620 400 0 1 {name=l1b44 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=MF21B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 370 0 1 {name=l1b45 lab=op1}
C {lab_pin.sym} 1740 400 0 0 {name=l1b46 lab=fine2}
C {lab_pin.sym} 1780 430 0 1 {name=l1b47 lab=op1}
C {lab_pin.sym} 1780 400 0 1 {name=l1b48 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=MF31B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l1b49 lab=op1}
C {lab_pin.sym} 1900 400 0 0 {name=l1b50 lab=fine3}
C {lab_pin.sym} 1940 430 0 1 {name=l1b51 lab=op1}
C {lab_pin.sym} 1940 400 0 1 {name=l1b52 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2080 400 0 0 {name=MF41B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l1b53 lab=op1}
C {lab_pin.sym} 2060 400 0 0 {name=l1b54 lab=fine4}
C {lab_pin.sym} 2100 430 0 1 {name=l1b55 lab=op1}
C {lab_pin.sym} 2100 400 0 1 {name=l1b56 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2240 400 0 0 {name=MF51B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 370 0 1 {name=l1b57 lab=op1}
C {lab_pin.sym} 2220 400 0 0 {name=l1b58 lab=fine5}
C {lab_pin.sym} 2260 430 0 1 {name=l1b59 lab=op1}
C {lab_pin.sym} 2260 400 0 1 {name=l1b60 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MF61B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l1b61 lab=op1}
C {lab_pin.sym} 2380 400 0 0 {name=l1b62 lab=fine6}
C {lab_pin.sym} 2420 430 0 1 {name=l1b63 lab=op1}
C {lab_pin.sym} 2420 400 0 1 {name=l1b64 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2560 400 0 0 {name=MF71B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 370 0 1 {name=l1b65 lab=op1}
C {lab_pin.sym} 2540 400 0 0 {name=l1b66 lab=fine7}
C {lab_pin.sym} 2580 430 0 1 {name=l1b67 lab=op1}
C {lab_pin.sym} 2580 400 0 1 {name=l1b68 lab=vreg}
C {capa.sym} 2720 400 0 0 {name=CW1B m=1 value=2f}
C {lab_pin.sym} 2720 370 0 1 {name=l1b69 lab=op1}
C {lab_pin.sym} 2720 430 0 1 {name=l1b70 lab=vss}
C {capa.sym} 2800 400 0 0 {name=CWC1B m=1 value=2f}
C {lab_pin.sym} 2800 370 0 1 {name=l1b71 lab=sc1b}
C {lab_pin.sym} 2800 430 0 1 {name=l1b72 lab=vss}
C {capa.sym} 2880 400 0 0 {name=CW01B m=1 value=2f}
C {lab_pin.sym} 2880 370 0 1 {name=l1b73 lab=s01b}
C {lab_pin.sym} 2880 430 0 1 {name=l1b74 lab=vss}
C {capa.sym} 2960 400 0 0 {name=CW11B m=1 value=2f}
C {lab_pin.sym} 2960 370 0 1 {name=l1b75 lab=s11b}
C {lab_pin.sym} 2960 430 0 1 {name=l1b76 lab=vss}
C {capa.sym} 3040 400 0 0 {name=CW21B m=1 value=2f}
C {lab_pin.sym} 3040 370 0 1 {name=l1b77 lab=s21b}
C {lab_pin.sym} 3040 430 0 1 {name=l1b78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 400 0 0 {name=CD1B model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l1b79 lab=op1}
C {lab_pin.sym} 3120 430 0 1 {name=l1b80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 400 0 0 {name=MD1B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 370 0 1 {name=l1b81 lab=vss}
C {lab_pin.sym} 3260 400 0 0 {name=l1b82 lab=op1}
C {lab_pin.sym} 3300 430 0 1 {name=l1b83 lab=vss}
C {lab_pin.sym} 3300 400 0 1 {name=l1b84 lab=vss}
T {side 2a: out on2, latch gate op2, input op1 (devices sized as side 1a)} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP2A W=18 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l2a1 lab=vreg}
C {lab_pin.sym} -20 800 0 0 {name=l2a2 lab=op2}
C {lab_pin.sym} 20 830 0 1 {name=l2a3 lab=on2}
C {lab_pin.sym} 20 800 0 1 {name=l2a4 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 160 800 0 0 {name=MB2A W=9 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 770 0 1 {name=l2a5 lab=on2}
C {lab_pin.sym} 140 800 0 0 {name=l2a6 lab=op1}
C {lab_pin.sym} 180 830 0 1 {name=l2a7 lab=vss}
C {lab_pin.sym} 180 800 0 1 {name=l2a8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 800 0 0 {name=MCI2A W=24 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l2a9 lab=on2}
C {lab_pin.sym} 300 800 0 0 {name=l2a10 lab=op1}
C {lab_pin.sym} 340 830 0 1 {name=l2a11 lab=sc2a}
C {lab_pin.sym} 340 800 0 1 {name=l2a12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 800 0 0 {name=MCC2A W=54 L=0.3 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l2a13 lab=sc2a}
C {lab_pin.sym} 460 800 0 0 {name=l2a14 lab=vctrl}
C {lab_pin.sym} 500 830 0 1 {name=l2a15 lab=vss}
C {lab_pin.sym} 500 800 0 1 {name=l2a16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=MI02A W=2.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l2a17 lab=on2}
C {lab_pin.sym} 620 800 0 0 {name=l2a18 lab=op1}
C {lab_pin.sym} 660 830 0 1 {name=l2a19 lab=s02a}
C {lab_pin.sym} 660 800 0 1 {name=l2a20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MS02A W=6.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l2a21 lab=s02a}
C {lab_pin.sym} 780 800 0 0 {name=l2a22 lab=band0}
C {lab_pin.sym} 820 830 0 1 {name=l2a23 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l2a24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=MI12A W=2.7 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l2a25 lab=on2}
C {lab_pin.sym} 940 800 0 0 {name=l2a26 lab=op1}
C {lab_pin.sym} 980 830 0 1 {name=l2a27 lab=s12a}
C {lab_pin.sym} 980 800 0 1 {name=l2a28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=MS12A W=6.75 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 770 0 1 {name=l2a29 lab=s12a}
C {lab_pin.sym} 1100 800 0 0 {name=l2a30 lab=band1}
C {lab_pin.sym} 1140 830 0 1 {name=l2a31 lab=vss}
C {lab_pin.sym} 1140 800 0 1 {name=l2a32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=MI22A W=2.7 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l2a33 lab=on2}
C {lab_pin.sym} 1260 800 0 0 {name=l2a34 lab=op1}
C {lab_pin.sym} 1300 830 0 1 {name=l2a35 lab=s22a}
C {lab_pin.sym} 1300 800 0 1 {name=l2a36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=MS22A W=6.75 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l2a37 lab=s22a}
C {lab_pin.sym} 1420 800 0 0 {name=l2a38 lab=band2}
C {lab_pin.sym} 1460 830 0 1 {name=l2a39 lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l2a40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MF12A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l2a41 lab=on2}
C {lab_pin.sym} 1580 800 0 0 {name=l2a42 lab=fine1}
C {lab_pin.sym} 1620 830 0 1 {name=l2a43 lab=on2}
C {lab_pin.sym} 1620 800 0 1 {name=l2a44 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1760 800 0 0 {name=MF22A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 770 0 1 {name=l2a45 lab=on2}
C {lab_pin.sym} 1740 800 0 0 {name=l2a46 lab=fine2}
C {lab_pin.sym} 1780 830 0 1 {name=l2a47 lab=on2}
C {lab_pin.sym} 1780 800 0 1 {name=l2a48 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1920 800 0 0 {name=MF32A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l2a49 lab=on2}
C {lab_pin.sym} 1900 800 0 0 {name=l2a50 lab=fine3}
C {lab_pin.sym} 1940 830 0 1 {name=l2a51 lab=on2}
C {lab_pin.sym} 1940 800 0 1 {name=l2a52 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2080 800 0 0 {name=MF42A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l2a53 lab=on2}
C {lab_pin.sym} 2060 800 0 0 {name=l2a54 lab=fine4}
C {lab_pin.sym} 2100 830 0 1 {name=l2a55 lab=on2}
C {lab_pin.sym} 2100 800 0 1 {name=l2a56 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2240 800 0 0 {name=MF52A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 770 0 1 {name=l2a57 lab=on2}
C {lab_pin.sym} 2220 800 0 0 {name=l2a58 lab=fine5}
C {lab_pin.sym} 2260 830 0 1 {name=l2a59 lab=on2}
C {lab_pin.sym} 2260 800 0 1 {name=l2a60 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MF62A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l2a61 lab=on2}
C {lab_pin.sym} 2380 800 0 0 {name=l2a62 lab=fine6}
C {lab_pin.sym} 2420 830 0 1 {name=l2a63 lab=on2}
C {lab_pin.sym} 2420 800 0 1 {name=l2a64 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2560 800 0 0 {name=MF72A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 770 0 1 {name=l2a65 lab=on2}
C {lab_pin.sym} 2540 800 0 0 {name=l2a66 lab=fine7}
C {lab_pin.sym} 2580 830 0 1 {name=l2a67 lab=on2}
C {lab_pin.sym} 2580 800 0 1 {name=l2a68 lab=vreg}
C {capa.sym} 2720 800 0 0 {name=CW2A m=1 value=2f}
C {lab_pin.sym} 2720 770 0 1 {name=l2a69 lab=on2}
C {lab_pin.sym} 2720 830 0 1 {name=l2a70 lab=vss}
C {capa.sym} 2800 800 0 0 {name=CWC2A m=1 value=2f}
C {lab_pin.sym} 2800 770 0 1 {name=l2a71 lab=sc2a}
C {lab_pin.sym} 2800 830 0 1 {name=l2a72 lab=vss}
C {capa.sym} 2880 800 0 0 {name=CW02A m=1 value=2f}
C {lab_pin.sym} 2880 770 0 1 {name=l2a73 lab=s02a}
C {lab_pin.sym} 2880 830 0 1 {name=l2a74 lab=vss}
C {capa.sym} 2960 800 0 0 {name=CW12A m=1 value=2f}
C {lab_pin.sym} 2960 770 0 1 {name=l2a75 lab=s12a}
C {lab_pin.sym} 2960 830 0 1 {name=l2a76 lab=vss}
C {capa.sym} 3040 800 0 0 {name=CW22A m=1 value=2f}
C {lab_pin.sym} 3040 770 0 1 {name=l2a77 lab=s22a}
C {lab_pin.sym} 3040 830 0 1 {name=l2a78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 800 0 0 {name=CD2A model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3120 770 0 1 {name=l2a79 lab=on2}
C {lab_pin.sym} 3120 830 0 1 {name=l2a80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 800 0 0 {name=MD2A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 770 0 1 {name=l2a81 lab=vss}
C {lab_pin.sym} 3260 800 0 0 {name=l2a82 lab=on2}
C {lab_pin.sym} 3300 830 0 1 {name=l2a83 lab=vss}
C {lab_pin.sym} 3300 800 0 1 {name=l2a84 lab=vss}
T {side 2b: out op2, latch gate on2, input on1 (devices sized as side 1a)} 0 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP2B W=18 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l2b1 lab=vreg}
C {lab_pin.sym} -20 1200 0 0 {name=l2b2 lab=on2}
C {lab_pin.sym} 20 1230 0 1 {name=l2b3 lab=op2}
C {lab_pin.sym} 20 1200 0 1 {name=l2b4 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 160 1200 0 0 {name=MB2B W=9 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1170 0 1 {name=l2b5 lab=op2}
C {lab_pin.sym} 140 1200 0 0 {name=l2b6 lab=on1}
C {lab_pin.sym} 180 1230 0 1 {name=l2b7 lab=vss}
C {lab_pin.sym} 180 1200 0 1 {name=l2b8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=MCI2B W=24 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l2b9 lab=op2}
C {lab_pin.sym} 300 1200 0 0 {name=l2b10 lab=on1}
C {lab_pin.sym} 340 1230 0 1 {name=l2b11 lab=sc2b}
C {lab_pin.sym} 340 1200 0 1 {name=l2b12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1200 0 0 {name=MCC2B W=54 L=0.3 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l2b13 lab=sc2b}
C {lab_pin.sym} 460 1200 0 0 {name=l2b14 lab=vctrl}
C {lab_pin.sym} 500 1230 0 1 {name=l2b15 lab=vss}
C {lab_pin.sym} 500 1200 0 1 {name=l2b16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MI02B W=2.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l2b17 lab=op2}
C {lab_pin.sym} 620 1200 0 0 {name=l2b18 lab=on1}
C {lab_pin.sym} 660 1230 0 1 {name=l2b19 lab=s02b}
C {lab_pin.sym} 660 1200 0 1 {name=l2b20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MS02B W=6.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l2b21 lab=s02b}
C {lab_pin.sym} 780 1200 0 0 {name=l2b22 lab=band0}
C {lab_pin.sym} 820 1230 0 1 {name=l2b23 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l2b24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=MI12B W=2.7 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l2b25 lab=op2}
C {lab_pin.sym} 940 1200 0 0 {name=l2b26 lab=on1}
C {lab_pin.sym} 980 1230 0 1 {name=l2b27 lab=s12b}
C {lab_pin.sym} 980 1200 0 1 {name=l2b28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=MS12B W=6.75 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 1 {name=l2b29 lab=s12b}
C {lab_pin.sym} 1100 1200 0 0 {name=l2b30 lab=band1}
C {lab_pin.sym} 1140 1230 0 1 {name=l2b31 lab=vss}
C {lab_pin.sym} 1140 1200 0 1 {name=l2b32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=MI22B W=2.7 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l2b33 lab=op2}
C {lab_pin.sym} 1260 1200 0 0 {name=l2b34 lab=on1}
C {lab_pin.sym} 1300 1230 0 1 {name=l2b35 lab=s22b}
C {lab_pin.sym} 1300 1200 0 1 {name=l2b36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=MS22B W=6.75 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l2b37 lab=s22b}
C {lab_pin.sym} 1420 1200 0 0 {name=l2b38 lab=band2}
C {lab_pin.sym} 1460 1230 0 1 {name=l2b39 lab=vss}
C {lab_pin.sym} 1460 1200 0 1 {name=l2b40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MF12B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l2b41 lab=op2}
C {lab_pin.sym} 1580 1200 0 0 {name=l2b42 lab=fine1}
C {lab_pin.sym} 1620 1230 0 1 {name=l2b43 lab=op2}
C {lab_pin.sym} 1620 1200 0 1 {name=l2b44 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1200 0 0 {name=MF22B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 1 {name=l2b45 lab=op2}
C {lab_pin.sym} 1740 1200 0 0 {name=l2b46 lab=fine2}
C {lab_pin.sym} 1780 1230 0 1 {name=l2b47 lab=op2}
C {lab_pin.sym} 1780 1200 0 1 {name=l2b48 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1200 0 0 {name=MF32B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 1 {name=l2b49 lab=op2}
C {lab_pin.sym} 1900 1200 0 0 {name=l2b50 lab=fine3}
C {lab_pin.sym} 1940 1230 0 1 {name=l2b51 lab=op2}
C {lab_pin.sym} 1940 1200 0 1 {name=l2b52 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1200 0 0 {name=MF42B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l2b53 lab=op2}
C {lab_pin.sym} 2060 1200 0 0 {name=l2b54 lab=fine4}
C {lab_pin.sym} 2100 1230 0 1 {name=l2b55 lab=op2}
C {lab_pin.sym} 2100 1200 0 1 {name=l2b56 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1200 0 0 {name=MF52B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1170 0 1 {name=l2b57 lab=op2}
C {lab_pin.sym} 2220 1200 0 0 {name=l2b58 lab=fine5}
C {lab_pin.sym} 2260 1230 0 1 {name=l2b59 lab=op2}
C {lab_pin.sym} 2260 1200 0 1 {name=l2b60 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MF62B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l2b61 lab=op2}
C {lab_pin.sym} 2380 1200 0 0 {name=l2b62 lab=fine6}
C {lab_pin.sym} 2420 1230 0 1 {name=l2b63 lab=op2}
C {lab_pin.sym} 2420 1200 0 1 {name=l2b64 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1200 0 0 {name=MF72B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1170 0 1 {name=l2b65 lab=op2}
C {lab_pin.sym} 2540 1200 0 0 {name=l2b66 lab=fine7}
C {lab_pin.sym} 2580 1230 0 1 {name=l2b67 lab=op2}
C {lab_pin.sym} 2580 1200 0 1 {name=l2b68 lab=vreg}
C {capa.sym} 2720 1200 0 0 {name=CW2B m=1 value=2f}
C {lab_pin.sym} 2720 1170 0 1 {name=l2b69 lab=op2}
C {lab_pin.sym} 2720 1230 0 1 {name=l2b70 lab=vss}
C {capa.sym} 2800 1200 0 0 {name=CWC2B m=1 value=2f}
C {lab_pin.sym} 2800 1170 0 1 {name=l2b71 lab=sc2b}
C {lab_pin.sym} 2800 1230 0 1 {name=l2b72 lab=vss}
C {capa.sym} 2880 1200 0 0 {name=CW02B m=1 value=2f}
C {lab_pin.sym} 2880 1170 0 1 {name=l2b73 lab=s02b}
C {lab_pin.sym} 2880 1230 0 1 {name=l2b74 lab=vss}
C {capa.sym} 2960 1200 0 0 {name=CW12B m=1 value=2f}
C {lab_pin.sym} 2960 1170 0 1 {name=l2b75 lab=s12b}
C {lab_pin.sym} 2960 1230 0 1 {name=l2b76 lab=vss}
C {capa.sym} 3040 1200 0 0 {name=CW22B m=1 value=2f}
C {lab_pin.sym} 3040 1170 0 1 {name=l2b77 lab=s22b}
C {lab_pin.sym} 3040 1230 0 1 {name=l2b78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 1200 0 0 {name=CD2B model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3120 1170 0 1 {name=l2b79 lab=op2}
C {lab_pin.sym} 3120 1230 0 1 {name=l2b80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1200 0 0 {name=MD2B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 1170 0 1 {name=l2b81 lab=vss}
C {lab_pin.sym} 3260 1200 0 0 {name=l2b82 lab=op2}
C {lab_pin.sym} 3300 1230 0 1 {name=l2b83 lab=vss}
C {lab_pin.sym} 3300 1200 0 1 {name=l2b84 lab=vss}
T {side 3a: out on3, latch gate op3, input op2 (devices sized as side 1a; its load is d2s and the route)} 0 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP3A W=18 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l3a1 lab=vreg}
C {lab_pin.sym} -20 1600 0 0 {name=l3a2 lab=op3}
C {lab_pin.sym} 20 1630 0 1 {name=l3a3 lab=on3}
C {lab_pin.sym} 20 1600 0 1 {name=l3a4 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 160 1600 0 0 {name=MB3A W=9 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1570 0 1 {name=l3a5 lab=on3}
C {lab_pin.sym} 140 1600 0 0 {name=l3a6 lab=op2}
C {lab_pin.sym} 180 1630 0 1 {name=l3a7 lab=vss}
C {lab_pin.sym} 180 1600 0 1 {name=l3a8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1600 0 0 {name=MCI3A W=24 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l3a9 lab=on3}
C {lab_pin.sym} 300 1600 0 0 {name=l3a10 lab=op2}
C {lab_pin.sym} 340 1630 0 1 {name=l3a11 lab=sc3a}
C {lab_pin.sym} 340 1600 0 1 {name=l3a12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1600 0 0 {name=MCC3A W=54 L=0.3 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l3a13 lab=sc3a}
C {lab_pin.sym} 460 1600 0 0 {name=l3a14 lab=vctrl}
C {lab_pin.sym} 500 1630 0 1 {name=l3a15 lab=vss}
C {lab_pin.sym} 500 1600 0 1 {name=l3a16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1600 0 0 {name=MI03A W=2.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l3a17 lab=on3}
C {lab_pin.sym} 620 1600 0 0 {name=l3a18 lab=op2}
C {lab_pin.sym} 660 1630 0 1 {name=l3a19 lab=s03a}
C {lab_pin.sym} 660 1600 0 1 {name=l3a20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MS03A W=6.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l3a21 lab=s03a}
C {lab_pin.sym} 780 1600 0 0 {name=l3a22 lab=band0}
C {lab_pin.sym} 820 1630 0 1 {name=l3a23 lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l3a24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=MI13A W=2.7 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l3a25 lab=on3}
C {lab_pin.sym} 940 1600 0 0 {name=l3a26 lab=op2}
C {lab_pin.sym} 980 1630 0 1 {name=l3a27 lab=s13a}
C {lab_pin.sym} 980 1600 0 1 {name=l3a28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1600 0 0 {name=MS13A W=6.75 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 1 {name=l3a29 lab=s13a}
C {lab_pin.sym} 1100 1600 0 0 {name=l3a30 lab=band1}
C {lab_pin.sym} 1140 1630 0 1 {name=l3a31 lab=vss}
C {lab_pin.sym} 1140 1600 0 1 {name=l3a32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=MI23A W=2.7 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l3a33 lab=on3}
C {lab_pin.sym} 1260 1600 0 0 {name=l3a34 lab=op2}
C {lab_pin.sym} 1300 1630 0 1 {name=l3a35 lab=s23a}
C {lab_pin.sym} 1300 1600 0 1 {name=l3a36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1600 0 0 {name=MS23A W=6.75 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l3a37 lab=s23a}
C {lab_pin.sym} 1420 1600 0 0 {name=l3a38 lab=band2}
C {lab_pin.sym} 1460 1630 0 1 {name=l3a39 lab=vss}
C {lab_pin.sym} 1460 1600 0 1 {name=l3a40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MF13A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l3a41 lab=on3}
C {lab_pin.sym} 1580 1600 0 0 {name=l3a42 lab=fine1}
C {lab_pin.sym} 1620 1630 0 1 {name=l3a43 lab=on3}
C {lab_pin.sym} 1620 1600 0 1 {name=l3a44 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1600 0 0 {name=MF23A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1570 0 1 {name=l3a45 lab=on3}
C {lab_pin.sym} 1740 1600 0 0 {name=l3a46 lab=fine2}
C {lab_pin.sym} 1780 1630 0 1 {name=l3a47 lab=on3}
C {lab_pin.sym} 1780 1600 0 1 {name=l3a48 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1600 0 0 {name=MF33A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l3a49 lab=on3}
C {lab_pin.sym} 1900 1600 0 0 {name=l3a50 lab=fine3}
C {lab_pin.sym} 1940 1630 0 1 {name=l3a51 lab=on3}
C {lab_pin.sym} 1940 1600 0 1 {name=l3a52 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1600 0 0 {name=MF43A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l3a53 lab=on3}
C {lab_pin.sym} 2060 1600 0 0 {name=l3a54 lab=fine4}
C {lab_pin.sym} 2100 1630 0 1 {name=l3a55 lab=on3}
C {lab_pin.sym} 2100 1600 0 1 {name=l3a56 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1600 0 0 {name=MF53A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1570 0 1 {name=l3a57 lab=on3}
C {lab_pin.sym} 2220 1600 0 0 {name=l3a58 lab=fine5}
C {lab_pin.sym} 2260 1630 0 1 {name=l3a59 lab=on3}
C {lab_pin.sym} 2260 1600 0 1 {name=l3a60 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MF63A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l3a61 lab=on3}
C {lab_pin.sym} 2380 1600 0 0 {name=l3a62 lab=fine6}
C {lab_pin.sym} 2420 1630 0 1 {name=l3a63 lab=on3}
C {lab_pin.sym} 2420 1600 0 1 {name=l3a64 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1600 0 0 {name=MF73A W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1570 0 1 {name=l3a65 lab=on3}
C {lab_pin.sym} 2540 1600 0 0 {name=l3a66 lab=fine7}
C {lab_pin.sym} 2580 1630 0 1 {name=l3a67 lab=on3}
C {lab_pin.sym} 2580 1600 0 1 {name=l3a68 lab=vreg}
C {capa.sym} 2720 1600 0 0 {name=CW3A m=1 value=2f}
C {lab_pin.sym} 2720 1570 0 1 {name=l3a69 lab=on3}
C {lab_pin.sym} 2720 1630 0 1 {name=l3a70 lab=vss}
C {capa.sym} 2800 1600 0 0 {name=CWC3A m=1 value=2f}
C {lab_pin.sym} 2800 1570 0 1 {name=l3a71 lab=sc3a}
C {lab_pin.sym} 2800 1630 0 1 {name=l3a72 lab=vss}
C {capa.sym} 2880 1600 0 0 {name=CW03A m=1 value=2f}
C {lab_pin.sym} 2880 1570 0 1 {name=l3a73 lab=s03a}
C {lab_pin.sym} 2880 1630 0 1 {name=l3a74 lab=vss}
C {capa.sym} 2960 1600 0 0 {name=CW13A m=1 value=2f}
C {lab_pin.sym} 2960 1570 0 1 {name=l3a75 lab=s13a}
C {lab_pin.sym} 2960 1630 0 1 {name=l3a76 lab=vss}
C {capa.sym} 3040 1600 0 0 {name=CW23A m=1 value=2f}
C {lab_pin.sym} 3040 1570 0 1 {name=l3a77 lab=s23a}
C {lab_pin.sym} 3040 1630 0 1 {name=l3a78 lab=vss}
T {side 3b: out op3, latch gate on3, input on2 (devices sized as side 1a; its load is d2s and the route)} 0 1920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP3B W=18 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l3b1 lab=vreg}
C {lab_pin.sym} -20 2000 0 0 {name=l3b2 lab=on3}
C {lab_pin.sym} 20 2030 0 1 {name=l3b3 lab=op3}
C {lab_pin.sym} 20 2000 0 1 {name=l3b4 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 160 2000 0 0 {name=MB3B W=9 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1970 0 1 {name=l3b5 lab=op3}
C {lab_pin.sym} 140 2000 0 0 {name=l3b6 lab=on2}
C {lab_pin.sym} 180 2030 0 1 {name=l3b7 lab=vss}
C {lab_pin.sym} 180 2000 0 1 {name=l3b8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 2000 0 0 {name=MCI3B W=24 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1970 0 1 {name=l3b9 lab=op3}
C {lab_pin.sym} 300 2000 0 0 {name=l3b10 lab=on2}
C {lab_pin.sym} 340 2030 0 1 {name=l3b11 lab=sc3b}
C {lab_pin.sym} 340 2000 0 1 {name=l3b12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2000 0 0 {name=MCC3B W=54 L=0.3 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1970 0 1 {name=l3b13 lab=sc3b}
C {lab_pin.sym} 460 2000 0 0 {name=l3b14 lab=vctrl}
C {lab_pin.sym} 500 2030 0 1 {name=l3b15 lab=vss}
C {lab_pin.sym} 500 2000 0 1 {name=l3b16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 2000 0 0 {name=MI03B W=2.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1970 0 1 {name=l3b17 lab=op3}
C {lab_pin.sym} 620 2000 0 0 {name=l3b18 lab=on2}
C {lab_pin.sym} 660 2030 0 1 {name=l3b19 lab=s03b}
C {lab_pin.sym} 660 2000 0 1 {name=l3b20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MS03B W=6.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l3b21 lab=s03b}
C {lab_pin.sym} 780 2000 0 0 {name=l3b22 lab=band0}
C {lab_pin.sym} 820 2030 0 1 {name=l3b23 lab=vss}
C {lab_pin.sym} 820 2000 0 1 {name=l3b24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 2000 0 0 {name=MI13B W=2.7 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l3b25 lab=op3}
C {lab_pin.sym} 940 2000 0 0 {name=l3b26 lab=on2}
C {lab_pin.sym} 980 2030 0 1 {name=l3b27 lab=s13b}
C {lab_pin.sym} 980 2000 0 1 {name=l3b28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2000 0 0 {name=MS13B W=6.75 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1970 0 1 {name=l3b29 lab=s13b}
C {lab_pin.sym} 1100 2000 0 0 {name=l3b30 lab=band1}
C {lab_pin.sym} 1140 2030 0 1 {name=l3b31 lab=vss}
C {lab_pin.sym} 1140 2000 0 1 {name=l3b32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2000 0 0 {name=MI23B W=2.7 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 1 {name=l3b33 lab=op3}
C {lab_pin.sym} 1260 2000 0 0 {name=l3b34 lab=on2}
C {lab_pin.sym} 1300 2030 0 1 {name=l3b35 lab=s23b}
C {lab_pin.sym} 1300 2000 0 1 {name=l3b36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2000 0 0 {name=MS23B W=6.75 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 1 {name=l3b37 lab=s23b}
C {lab_pin.sym} 1420 2000 0 0 {name=l3b38 lab=band2}
C {lab_pin.sym} 1460 2030 0 1 {name=l3b39 lab=vss}
C {lab_pin.sym} 1460 2000 0 1 {name=l3b40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=MF13B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l3b41 lab=op3}
C {lab_pin.sym} 1580 2000 0 0 {name=l3b42 lab=fine1}
C {lab_pin.sym} 1620 2030 0 1 {name=l3b43 lab=op3}
C {lab_pin.sym} 1620 2000 0 1 {name=l3b44 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2000 0 0 {name=MF23B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1970 0 1 {name=l3b45 lab=op3}
C {lab_pin.sym} 1740 2000 0 0 {name=l3b46 lab=fine2}
C {lab_pin.sym} 1780 2030 0 1 {name=l3b47 lab=op3}
C {lab_pin.sym} 1780 2000 0 1 {name=l3b48 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2000 0 0 {name=MF33B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1970 0 1 {name=l3b49 lab=op3}
C {lab_pin.sym} 1900 2000 0 0 {name=l3b50 lab=fine3}
C {lab_pin.sym} 1940 2030 0 1 {name=l3b51 lab=op3}
C {lab_pin.sym} 1940 2000 0 1 {name=l3b52 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2000 0 0 {name=MF43B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 1 {name=l3b53 lab=op3}
C {lab_pin.sym} 2060 2000 0 0 {name=l3b54 lab=fine4}
C {lab_pin.sym} 2100 2030 0 1 {name=l3b55 lab=op3}
C {lab_pin.sym} 2100 2000 0 1 {name=l3b56 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2000 0 0 {name=MF53B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1970 0 1 {name=l3b57 lab=op3}
C {lab_pin.sym} 2220 2000 0 0 {name=l3b58 lab=fine5}
C {lab_pin.sym} 2260 2030 0 1 {name=l3b59 lab=op3}
C {lab_pin.sym} 2260 2000 0 1 {name=l3b60 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2000 0 0 {name=MF63B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l3b61 lab=op3}
C {lab_pin.sym} 2380 2000 0 0 {name=l3b62 lab=fine6}
C {lab_pin.sym} 2420 2030 0 1 {name=l3b63 lab=op3}
C {lab_pin.sym} 2420 2000 0 1 {name=l3b64 lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2560 2000 0 0 {name=MF73B W=2.5 L=0.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1970 0 1 {name=l3b65 lab=op3}
C {lab_pin.sym} 2540 2000 0 0 {name=l3b66 lab=fine7}
C {lab_pin.sym} 2580 2030 0 1 {name=l3b67 lab=op3}
C {lab_pin.sym} 2580 2000 0 1 {name=l3b68 lab=vreg}
C {capa.sym} 2720 2000 0 0 {name=CW3B m=1 value=2f}
C {lab_pin.sym} 2720 1970 0 1 {name=l3b69 lab=op3}
C {lab_pin.sym} 2720 2030 0 1 {name=l3b70 lab=vss}
C {capa.sym} 2800 2000 0 0 {name=CWC3B m=1 value=2f}
C {lab_pin.sym} 2800 1970 0 1 {name=l3b71 lab=sc3b}
C {lab_pin.sym} 2800 2030 0 1 {name=l3b72 lab=vss}
C {capa.sym} 2880 2000 0 0 {name=CW03B m=1 value=2f}
C {lab_pin.sym} 2880 1970 0 1 {name=l3b73 lab=s03b}
C {lab_pin.sym} 2880 2030 0 1 {name=l3b74 lab=vss}
C {capa.sym} 2960 2000 0 0 {name=CW13B m=1 value=2f}
C {lab_pin.sym} 2960 1970 0 1 {name=l3b75 lab=s13b}
C {lab_pin.sym} 2960 2030 0 1 {name=l3b76 lab=vss}
C {capa.sym} 3040 2000 0 0 {name=CW23B m=1 value=2f}
C {lab_pin.sym} 3040 1970 0 1 {name=l3b77 lab=s23b}
C {lab_pin.sym} 3040 2030 0 1 {name=l3b78 lab=vss}
