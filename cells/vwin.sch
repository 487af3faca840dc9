v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vwin: window comparator on vctrl. Analog side on vreg, outputs at 1.8 V (vdd).
Ladder R1-R6 (res_high_po) from vreg, switched to vss by MNL when en = 1: taps t095 (0.95 V), t093, vmid (0.725 V),
t052, t050 (at 1.45 V). vmid sees about 4 kOhm (the ladder's Thevenin resistance, about 90 uA).
High comparator: NMOS pair (input near 0.95 V), PMOS mirror, PMOS common-source second stage, inverter, level
shifter to vdd: hy = vctrl above rh. rh = t095 while hy = 0 and t093 while hy = 1 (PMOS pass devices): vhi rises at
0.95 V and falls at 0.93 V (20 mV hysteresis set by the ladder, not by device ratios).
Low comparator: lvt PMOS pair (input near 0.5 V), NMOS mirror, NMOS common-source second stage, inverter, level
shifter: ly = vctrl below rl; rl = t050 while ly = 0 and t052 while ly = 1 (NMOS pass devices): vlo rises at 0.50 V,
falls at 0.52 V. vhi = hy and en, vlo = ly and en (NAND and inverter on vdd).
Bias: MPB (long PMOS, on while en = 1) into the diode MNB, about 1.5 uA; mirrored to the tails and second stages.
vctrl drives two gates only (no DC path from the filter).
en = 0: ladder switch, bias and PMOS bias off, second-stage outputs pulled low, vhi = vlo = 0.} 0 -760 0 0 0.25 0.25 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=vctrl}
C {opin.sym} 300 -300 0 0 {name=p2 lab=vhi}
C {opin.sym} 300 -260 0 0 {name=p3 lab=vlo}
C {opin.sym} 300 -220 0 0 {name=p4 lab=vmid}
C {ipin.sym} 0 -260 0 0 {name=p5 lab=en}
C {iopin.sym} 0 -220 0 0 {name=p6 lab=vreg}
C {iopin.sym} 0 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -140 0 0 {name=p8 lab=vss}
T {enable and bias} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMPEs lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lMPEg lab=en}
C {lab_pin.sym} 20 30 0 1 {name=lMPEd lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=lMPEb lab=vdd}
T {INV (MPE, MNE): enb = not en, on vdd} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNE W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMNEd lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=lMNEg lab=en}
C {lab_pin.sym} 420 30 0 1 {name=lMNEs lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=lMNEb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lMPBs lab=vreg}
C {lab_pin.sym} 780 0 0 0 {name=lMPBg lab=enb}
C {lab_pin.sym} 820 30 0 1 {name=lMPBd lab=nb}
C {lab_pin.sym} 820 0 0 1 {name=lMPBb lab=vreg}
T {MPB: 0.42/8 um PMOS with its gate at 0 (en = 1): about 1.5 uA into MNB; off when enb = vdd (above vreg)} 860 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB W=1.0 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMNBd lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=lMNBg lab=nb}
C {lab_pin.sym} 1220 30 0 1 {name=lMNBs lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=lMNBb lab=vss}
T {MNB: bias diode, 1/2 um (long L for mirror accuracy); reference of all NMOS current sources} 1260 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNBO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMNBOd lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=lMNBOg lab=enb}
C {lab_pin.sym} 1620 30 0 1 {name=lMNBOs lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=lMNBOb lab=vss}
T {MNBO: holds nb at 0 while en = 0} 1660 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNPB W=1.0 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=lMNPBd lab=pb}
C {lab_pin.sym} 1980 0 0 0 {name=lMNPBg lab=nb}
C {lab_pin.sym} 2020 30 0 1 {name=lMNPBs lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=lMNPBb lab=vss}
T {MNPB, MPPB: the same current into a PMOS diode (2/2 um), reference of the PMOS current sources} 2060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPPB W=2.0 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lMPPBs lab=vreg}
C {lab_pin.sym} 2380 0 0 0 {name=lMPPBg lab=pb}
C {lab_pin.sym} 2420 30 0 1 {name=lMPPBd lab=pb}
C {lab_pin.sym} 2420 0 0 1 {name=lMPPBb lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPPO W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lMPPOs lab=vreg}
C {lab_pin.sym} 2780 0 0 0 {name=lMPPOg lab=en}
C {lab_pin.sym} 2820 30 0 1 {name=lMPPOd lab=pb}
C {lab_pin.sym} 2820 0 0 1 {name=lMPPOb lab=vreg}
T {MPPO: holds pb at vreg while en = 0 (off while en = vdd, above vreg)} 2860 -20 0 0 0.15 0.15 {}
T {high comparator (vctrl against rh near 0.95 V)} 0 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNH1 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lMNH1d lab=ha}
C {lab_pin.sym} -20 400 0 0 {name=lMNH1g lab=vctrl}
C {lab_pin.sym} 20 430 0 1 {name=lMNH1s lab=ht}
C {lab_pin.sym} 20 400 0 1 {name=lMNH1b lab=vss}
T {MNH1, MNH2: input pair, 2/0.5 um (offset a few mV; gate only on vctrl)} 60 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNH2 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=lMNH2d lab=ho}
C {lab_pin.sym} 380 400 0 0 {name=lMNH2g lab=rh}
C {lab_pin.sym} 420 430 0 1 {name=lMNH2s lab=ht}
C {lab_pin.sym} 420 400 0 1 {name=lMNH2b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MPH1 W=2.0 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=lMPH1s lab=vreg}
C {lab_pin.sym} 780 400 0 0 {name=lMPH1g lab=ha}
C {lab_pin.sym} 820 430 0 1 {name=lMPH1d lab=ha}
C {lab_pin.sym} 820 400 0 1 {name=lMPH1b lab=vreg}
T {MPH1, MPH2: mirror load, low-threshold PMOS 2/0.5 um: its small source-gate drop keeps the input pair saturated with the input at 0.95 V on a 1.45 V rail at ff, -40 C} 860 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MPH2 W=2.0 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=lMPH2s lab=vreg}
C {lab_pin.sym} 1180 400 0 0 {name=lMPH2g lab=ha}
C {lab_pin.sym} 1220 430 0 1 {name=lMPH2d lab=ho}
C {lab_pin.sym} 1220 400 0 1 {name=lMPH2b lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNHT W=1.0 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=lMNHTd lab=ht}
C {lab_pin.sym} 1580 400 0 0 {name=lMNHTg lab=nb}
C {lab_pin.sym} 1620 430 0 1 {name=lMNHTs lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=lMNHTb lab=vss}
T {MNHT: tail, the bias current (same size as MNB)} 1660 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=MPH3 W=4.0 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=lMPH3s lab=vreg}
C {lab_pin.sym} 1980 400 0 0 {name=lMPH3g lab=ho}
C {lab_pin.sym} 2020 430 0 1 {name=lMPH3d lab=hs}
C {lab_pin.sym} 2020 400 0 1 {name=lMPH3b lab=vreg}
T {MPH3 (lvt, 2x MPH1) against MNH3 (1x bias): second stage, balanced at the trip point; hs low when vctrl above rh} 2060 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNH3 W=1.0 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=lMNH3d lab=hs}
C {lab_pin.sym} 2380 400 0 0 {name=lMNH3g lab=nb}
C {lab_pin.sym} 2420 430 0 1 {name=lMNH3s lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=lMNH3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MNH4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=lMNH4d lab=hs}
C {lab_pin.sym} 2780 400 0 0 {name=lMNH4g lab=enb}
C {lab_pin.sym} 2820 430 0 1 {name=lMNH4s lab=vss}
C {lab_pin.sym} 2820 400 0 1 {name=lMNH4b lab=vss}
T {MNH4: hs low while en = 0 (a defined level into the level shifter); MPHD holds ho at vreg while en = 0 so that MPH3 is off and draws no current through MNH4} 2860 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MPHD W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=lMPHDs lab=vreg}
C {lab_pin.sym} 2780 600 0 0 {name=lMPHDg lab=en}
C {lab_pin.sym} 2820 630 0 1 {name=lMPHDd lab=ho}
C {lab_pin.sym} 2820 600 0 1 {name=lMPHDb lab=vreg}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=MPH5 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=lMPH5s lab=vreg}
C {lab_pin.sym} 3180 400 0 0 {name=lMPH5g lab=hs}
C {lab_pin.sym} 3220 430 0 1 {name=lMPH5d lab=hsb}
C {lab_pin.sym} 3220 400 0 1 {name=lMPH5b lab=vreg}
T {INV on vreg (MPH5, MNH5): hsb high when vctrl above rh} 3260 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MNH5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=lMNH5d lab=hsb}
C {lab_pin.sym} 3580 400 0 0 {name=lMNH5g lab=hs}
C {lab_pin.sym} 3620 430 0 1 {name=lMNH5s lab=vss}
C {lab_pin.sym} 3620 400 0 1 {name=lMNH5b lab=vss}
T {high output: level shifter (MNHA MNHB 1 um, weak cross-coupled MPHA MPHB 0.42/0.3 um), NAND with en, inverter; rh select} 0 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNHA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lMNHAd lab=hyb}
C {lab_pin.sym} -20 800 0 0 {name=lMNHAg lab=hsb}
C {lab_pin.sym} 20 830 0 1 {name=lMNHAs lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=lMNHAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNHB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=lMNHBd lab=hy}
C {lab_pin.sym} 380 800 0 0 {name=lMNHBg lab=hs}
C {lab_pin.sym} 420 830 0 1 {name=lMNHBs lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=lMNHBb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPHA W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=lMPHAs lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=lMPHAg lab=hy}
C {lab_pin.sym} 820 830 0 1 {name=lMPHAd lab=hyb}
C {lab_pin.sym} 820 800 0 1 {name=lMPHAb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPHB W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=lMPHBs lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=lMPHBg lab=hyb}
C {lab_pin.sym} 1220 830 0 1 {name=lMPHBd lab=hy}
C {lab_pin.sym} 1220 800 0 1 {name=lMPHBb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MPHN1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=lMPHN1s lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=lMPHN1g lab=hy}
C {lab_pin.sym} 1620 830 0 1 {name=lMPHN1d lab=vhn}
C {lab_pin.sym} 1620 800 0 1 {name=lMPHN1b lab=vdd}
T {NAND (MPHN1 MPHN2 MNHN1 MNHN2) and INV (MPHO MNHO, 1.0/0.5 um): vhi into the logic} 1660 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPHN2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=lMPHN2s lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=lMPHN2g lab=en}
C {lab_pin.sym} 2020 830 0 1 {name=lMPHN2d lab=vhn}
C {lab_pin.sym} 2020 800 0 1 {name=lMPHN2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MNHN1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=lMNHN1d lab=vhn}
C {lab_pin.sym} 2380 800 0 0 {name=lMNHN1g lab=hy}
C {lab_pin.sym} 2420 830 0 1 {name=lMNHN1s lab=vhm}
C {lab_pin.sym} 2420 800 0 1 {name=lMNHN1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MNHN2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=lMNHN2d lab=vhm}
C {lab_pin.sym} 2780 800 0 0 {name=lMNHN2g lab=en}
C {lab_pin.sym} 2820 830 0 1 {name=lMNHN2s lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=lMNHN2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=MPHO W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=lMPHOs lab=vdd}
C {lab_pin.sym} 3180 800 0 0 {name=lMPHOg lab=vhn}
C {lab_pin.sym} 3220 830 0 1 {name=lMPHOd lab=vhi}
C {lab_pin.sym} 3220 800 0 1 {name=lMPHOb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=MNHO W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=lMNHOd lab=vhi}
C {lab_pin.sym} 3580 800 0 0 {name=lMNHOg lab=vhn}
C {lab_pin.sym} 3620 830 0 1 {name=lMNHOs lab=vss}
C {lab_pin.sym} 3620 800 0 1 {name=lMNHOb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 800 0 0 {name=MPHS1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 770 0 1 {name=lMPHS1s lab=t095}
C {lab_pin.sym} 3980 800 0 0 {name=lMPHS1g lab=hy}
C {lab_pin.sym} 4020 830 0 1 {name=lMPHS1d lab=rh}
C {lab_pin.sym} 4020 800 0 1 {name=lMPHS1b lab=vdd}
T {MPHS1 (on while hy = 0): rh = t095; MPHS2 (on while hy = 1): rh = t093. PMOS passes 0.95 V with its gate at 0; no DC current} 4060 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 800 0 0 {name=MPHS2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 770 0 1 {name=lMPHS2s lab=t093}
C {lab_pin.sym} 4380 800 0 0 {name=lMPHS2g lab=hyb}
C {lab_pin.sym} 4420 830 0 1 {name=lMPHS2d lab=rh}
C {lab_pin.sym} 4420 800 0 1 {name=lMPHS2b lab=vdd}
T {low comparator (vctrl against rl near 0.5 V)} 0 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MPL1 W=4.0 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=lMPL1s lab=lt}
C {lab_pin.sym} -20 1200 0 0 {name=lMPL1g lab=vctrl}
C {lab_pin.sym} 20 1230 0 1 {name=lMPL1d lab=la}
C {lab_pin.sym} 20 1200 0 1 {name=lMPL1b lab=lt}
T {MPL1, MPL2: low-threshold PMOS input pair 4/0.5 um, bulk to the common source: the tail keeps its headroom with the input at 0.5 V on 1.45 V when cold (a regular pair squeezed it and the trips spread to 0.486 / 0.537 V at ss, -40 C)} 60 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MPL2 W=4.0 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=lMPL2s lab=lt}
C {lab_pin.sym} 380 1200 0 0 {name=lMPL2g lab=rl}
C {lab_pin.sym} 420 1230 0 1 {name=lMPL2d lab=lo2}
C {lab_pin.sym} 420 1200 0 1 {name=lMPL2b lab=lt}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNL1 W=1.0 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=lMNL1d lab=la}
C {lab_pin.sym} 780 1200 0 0 {name=lMNL1g lab=la}
C {lab_pin.sym} 820 1230 0 1 {name=lMNL1s lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=lMNL1b lab=vss}
T {MNL1, MNL2: NMOS mirror load, 1/1 um} 860 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNL2 W=1.0 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=lMNL2d lab=lo2}
C {lab_pin.sym} 1180 1200 0 0 {name=lMNL2g lab=la}
C {lab_pin.sym} 1220 1230 0 1 {name=lMNL2s lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=lMNL2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPLT W=2.0 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=lMPLTs lab=vreg}
C {lab_pin.sym} 1580 1200 0 0 {name=lMPLTg lab=pb}
C {lab_pin.sym} 1620 1230 0 1 {name=lMPLTd lab=lt}
C {lab_pin.sym} 1620 1200 0 1 {name=lMPLTb lab=vreg}
T {MPLT: tail, the bias current (same size as MPPB)} 1660 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNL3 W=2.0 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=lMNL3d lab=ls}
C {lab_pin.sym} 1980 1200 0 0 {name=lMNL3g lab=lo2}
C {lab_pin.sym} 2020 1230 0 1 {name=lMNL3s lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=lMNL3b lab=vss}
T {MNL3 (2x MNL1) against MPL3 (1x bias): second stage, balanced at the trip point; ls high when vctrl below rl} 2060 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MPL3 W=2.0 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=lMPL3s lab=vreg}
C {lab_pin.sym} 2380 1200 0 0 {name=lMPL3g lab=pb}
C {lab_pin.sym} 2420 1230 0 1 {name=lMPL3d lab=ls}
C {lab_pin.sym} 2420 1200 0 1 {name=lMPL3b lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MNL4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=lMNL4d lab=ls}
C {lab_pin.sym} 2780 1200 0 0 {name=lMNL4g lab=enb}
C {lab_pin.sym} 2820 1230 0 1 {name=lMNL4s lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=lMNL4b lab=vss}
T {MNL4: ls low while en = 0} 2860 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=MPL5 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=lMPL5s lab=vreg}
C {lab_pin.sym} 3180 1200 0 0 {name=lMPL5g lab=ls}
C {lab_pin.sym} 3220 1230 0 1 {name=lMPL5d lab=lsb}
C {lab_pin.sym} 3220 1200 0 1 {name=lMPL5b lab=vreg}
T {INV on vreg (MPL5, MNL5): lsb} 3260 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=MNL5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=lMNL5d lab=lsb}
C {lab_pin.sym} 3580 1200 0 0 {name=lMNL5g lab=ls}
C {lab_pin.sym} 3620 1230 0 1 {name=lMNL5s lab=vss}
C {lab_pin.sym} 3620 1200 0 1 {name=lMNL5b lab=vss}
T {low output: level shifter, NAND with en, inverter; rl select} 0 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNLA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=lMNLAd lab=lyb}
C {lab_pin.sym} -20 1600 0 0 {name=lMNLAg lab=ls}
C {lab_pin.sym} 20 1630 0 1 {name=lMNLAs lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=lMNLAb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNLB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=lMNLBd lab=ly}
C {lab_pin.sym} 380 1600 0 0 {name=lMNLBg lab=lsb}
C {lab_pin.sym} 420 1630 0 1 {name=lMNLBs lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=lMNLBb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPLA W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=lMPLAs lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=lMPLAg lab=ly}
C {lab_pin.sym} 820 1630 0 1 {name=lMPLAd lab=lyb}
C {lab_pin.sym} 820 1600 0 1 {name=lMPLAb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MPLB W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=lMPLBs lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=lMPLBg lab=lyb}
C {lab_pin.sym} 1220 1630 0 1 {name=lMPLBd lab=ly}
C {lab_pin.sym} 1220 1600 0 1 {name=lMPLBb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MPLN1 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=lMPLN1s lab=vdd}
C {lab_pin.sym} 1580 1600 0 0 {name=lMPLN1g lab=ly}
C {lab_pin.sym} 1620 1630 0 1 {name=lMPLN1d lab=vln}
C {lab_pin.sym} 1620 1600 0 1 {name=lMPLN1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MPLN2 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=lMPLN2s lab=vdd}
C {lab_pin.sym} 1980 1600 0 0 {name=lMPLN2g lab=en}
C {lab_pin.sym} 2020 1630 0 1 {name=lMPLN2d lab=vln}
C {lab_pin.sym} 2020 1600 0 1 {name=lMPLN2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=MNLN1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=lMNLN1d lab=vln}
C {lab_pin.sym} 2380 1600 0 0 {name=lMNLN1g lab=ly}
C {lab_pin.sym} 2420 1630 0 1 {name=lMNLN1s lab=vlm}
C {lab_pin.sym} 2420 1600 0 1 {name=lMNLN1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MNLN2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=lMNLN2d lab=vlm}
C {lab_pin.sym} 2780 1600 0 0 {name=lMNLN2g lab=en}
C {lab_pin.sym} 2820 1630 0 1 {name=lMNLN2s lab=vss}
C {lab_pin.sym} 2820 1600 0 1 {name=lMNLN2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1600 0 0 {name=MPLO W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=lMPLOs lab=vdd}
C {lab_pin.sym} 3180 1600 0 0 {name=lMPLOg lab=vln}
C {lab_pin.sym} 3220 1630 0 1 {name=lMPLOd lab=vlo}
C {lab_pin.sym} 3220 1600 0 1 {name=lMPLOb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1600 0 0 {name=MNLO W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 1 {name=lMNLOd lab=vlo}
C {lab_pin.sym} 3580 1600 0 0 {name=lMNLOg lab=vln}
C {lab_pin.sym} 3620 1630 0 1 {name=lMNLOs lab=vss}
C {lab_pin.sym} 3620 1600 0 1 {name=lMNLOb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1600 0 0 {name=MNLS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1570 0 1 {name=lMNLS1d lab=t050}
C {lab_pin.sym} 3980 1600 0 0 {name=lMNLS1g lab=lyb}
C {lab_pin.sym} 4020 1630 0 1 {name=lMNLS1s lab=rl}
C {lab_pin.sym} 4020 1600 0 1 {name=lMNLS1b lab=vss}
T {MNLS1 (on while ly = 0): rl = t050; MNLS2 (on while ly = 1): rl = t052. NMOS passes 0.5 V with its gate at vdd} 4060 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1600 0 0 {name=MNLS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1570 0 1 {name=lMNLS2d lab=t052}
C {lab_pin.sym} 4380 1600 0 0 {name=lMNLS2g lab=ly}
C {lab_pin.sym} 4420 1630 0 1 {name=lMNLS2s lab=rl}
C {lab_pin.sym} 4420 1600 0 1 {name=lMNLS2b lab=vss}
T {ladder on vreg (res_high_po; 1.41 um wide for the long segments, 5.73 um for the 20 mV steps); lengths trimmed on the bench for the taps at tt} 0 1940 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2000 0 0 {name=R1 L=22.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 1 {name=lR1p lab=vreg}
C {lab_pin.sym} 0 2030 0 1 {name=lR1m lab=t095}
C {lab_pin.sym} -20 2000 0 0 {name=lR1b lab=vss}
T {R1: vreg to t095, 0.50 V, about 5.5 kOhm} 40 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 2000 0 0 {name=R2 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1970 0 1 {name=lR2p lab=t095}
C {lab_pin.sym} 400 2030 0 1 {name=lR2m lab=t093}
C {lab_pin.sym} 380 2000 0 0 {name=lR2b lab=vss}
T {R2: 20 mV step, about 220 Ohm} 440 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 2000 0 0 {name=R3 L=8.57 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1970 0 1 {name=lR3p lab=t093}
C {lab_pin.sym} 800 2030 0 1 {name=lR3m lab=vmid}
C {lab_pin.sym} 780 2000 0 0 {name=lR3b lab=vss}
T {R3: t093 to vmid, 0.205 V} 840 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2000 0 0 {name=R4 L=8.57 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1970 0 1 {name=lR4p lab=vmid}
C {lab_pin.sym} 1200 2030 0 1 {name=lR4m lab=t052}
C {lab_pin.sym} 1180 2000 0 0 {name=lR4b lab=vss}
T {R4: vmid to t052, 0.205 V} 1240 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 2000 0 0 {name=R5 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1970 0 1 {name=lR5p lab=t052}
C {lab_pin.sym} 1600 2030 0 1 {name=lR5m lab=t050}
C {lab_pin.sym} 1580 2000 0 0 {name=lR5b lab=vss}
T {R5: 20 mV step} 1640 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 2000 0 0 {name=R6 L=22.39 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1970 0 1 {name=lR6p lab=t050}
C {lab_pin.sym} 2000 2030 0 1 {name=lR6m lab=lb}
C {lab_pin.sym} 1980 2000 0 0 {name=lR6b lab=vss}
T {R6: t050 to the switch, 0.50 V} 2040 1980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2000 0 0 {name=MNLD W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=lMNLDd lab=lb}
C {lab_pin.sym} 2380 2000 0 0 {name=lMNLDg lab=en}
C {lab_pin.sym} 2420 2030 0 1 {name=lMNLDs lab=vss}
C {lab_pin.sym} 2420 2000 0 1 {name=lMNLDb lab=vss}
T {MNLD: ladder switch, 10 um: about 60 Ohm, small beside R6} 2460 1980 0 0 0.15 0.15 {}
T {wire load: 2 fF on each net inside the leaf} 0 2340 0 0 0.25 0.25 {}
C {capa.sym} 0 2400 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 0 2370 0 1 {name=lCW1p lab=enb}
C {lab_pin.sym} 0 2430 0 1 {name=lCW1m lab=vss}
C {capa.sym} 200 2400 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 200 2370 0 1 {name=lCW2p lab=nb}
C {lab_pin.sym} 200 2430 0 1 {name=lCW2m lab=vss}
C {capa.sym} 400 2400 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 400 2370 0 1 {name=lCW3p lab=pb}
C {lab_pin.sym} 400 2430 0 1 {name=lCW3m lab=vss}
C {capa.sym} 600 2400 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 600 2370 0 1 {name=lCW4p lab=ha}
C {lab_pin.sym} 600 2430 0 1 {name=lCW4m lab=vss}
C {capa.sym} 800 2400 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 800 2370 0 1 {name=lCW5p lab=ho}
C {lab_pin.sym} 800 2430 0 1 {name=lCW5m lab=vss}
C {capa.sym} 1000 2400 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 1000 2370 0 1 {name=lCW6p lab=ht}
C {lab_pin.sym} 1000 2430 0 1 {name=lCW6m lab=vss}
C {capa.sym} 1200 2400 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1200 2370 0 1 {name=lCW7p lab=hs}
C {lab_pin.sym} 1200 2430 0 1 {name=lCW7m lab=vss}
C {capa.sym} 1400 2400 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 1400 2370 0 1 {name=lCW8p lab=hsb}
C {lab_pin.sym} 1400 2430 0 1 {name=lCW8m lab=vss}
C {capa.sym} 1600 2400 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 1600 2370 0 1 {name=lCW9p lab=hy}
C {lab_pin.sym} 1600 2430 0 1 {name=lCW9m lab=vss}
C {capa.sym} 1800 2400 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 1800 2370 0 1 {name=lCW10p lab=hyb}
C {lab_pin.sym} 1800 2430 0 1 {name=lCW10m lab=vss}
C {capa.sym} 2000 2400 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 2000 2370 0 1 {name=lCW11p lab=vhn}
C {lab_pin.sym} 2000 2430 0 1 {name=lCW11m lab=vss}
C {capa.sym} 2200 2400 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 2200 2370 0 1 {name=lCW12p lab=vhm}
C {lab_pin.sym} 2200 2430 0 1 {name=lCW12m lab=vss}
C {capa.sym} 2400 2400 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 2400 2370 0 1 {name=lCW13p lab=rh}
C {lab_pin.sym} 2400 2430 0 1 {name=lCW13m lab=vss}
C {capa.sym} 2600 2400 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 2600 2370 0 1 {name=lCW14p lab=la}
C {lab_pin.sym} 2600 2430 0 1 {name=lCW14m lab=vss}
C {capa.sym} 2800 2400 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 2800 2370 0 1 {name=lCW15p lab=lo2}
C {lab_pin.sym} 2800 2430 0 1 {name=lCW15m lab=vss}
C {capa.sym} 3000 2400 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 3000 2370 0 1 {name=lCW16p lab=lt}
C {lab_pin.sym} 3000 2430 0 1 {name=lCW16m lab=vss}
C {capa.sym} 3200 2400 0 0 {name=CW17 m=1 value=2f}
C {lab_pin.sym} 3200 2370 0 1 {name=lCW17p lab=ls}
C {lab_pin.sym} 3200 2430 0 1 {name=lCW17m lab=vss}
C {capa.sym} 3400 2400 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 3400 2370 0 1 {name=lCW18p lab=lsb}
C {lab_pin.sym} 3400 2430 0 1 {name=lCW18m lab=vss}
C {capa.sym} 3600 2400 0 0 {name=CW19 m=1 value=2f}
C {lab_pin.sym} 3600 2370 0 1 {name=lCW19p lab=ly}
C {lab_pin.sym} 3600 2430 0 1 {name=lCW19m lab=vss}
C {capa.sym} 3800 2400 0 0 {name=CW20 m=1 value=2f}
C {lab_pin.sym} 3800 2370 0 1 {name=lCW20p lab=lyb}
C {lab_pin.sym} 3800 2430 0 1 {name=lCW20m lab=vss}
C {capa.sym} 4000 2400 0 0 {name=CW21 m=1 value=2f}
C {lab_pin.sym} 4000 2370 0 1 {name=lCW21p lab=vln}
C {lab_pin.sym} 4000 2430 0 1 {name=lCW21m lab=vss}
C {capa.sym} 4200 2400 0 0 {name=CW22 m=1 value=2f}
C {lab_pin.sym} 4200 2370 0 1 {name=lCW22p lab=vlm}
C {lab_pin.sym} 4200 2430 0 1 {name=lCW22m lab=vss}
C {capa.sym} 4400 2400 0 0 {name=CW23 m=1 value=2f}
C {lab_pin.sym} 4400 2370 0 1 {name=lCW23p lab=rl}
C {lab_pin.sym} 4400 2430 0 1 {name=lCW23m lab=vss}
C {capa.sym} 4600 2400 0 0 {name=CW24 m=1 value=2f}
C {lab_pin.sym} 4600 2370 0 1 {name=lCW24p lab=t095}
C {lab_pin.sym} 4600 2430 0 1 {name=lCW24m lab=vss}
C {capa.sym} 4800 2400 0 0 {name=CW25 m=1 value=2f}
C {lab_pin.sym} 4800 2370 0 1 {name=lCW25p lab=t093}
C {lab_pin.sym} 4800 2430 0 1 {name=lCW25m lab=vss}
C {capa.sym} 5000 2400 0 0 {name=CW26 m=1 value=2f}
C {lab_pin.sym} 5000 2370 0 1 {name=lCW26p lab=t052}
C {lab_pin.sym} 5000 2430 0 1 {name=lCW26m lab=vss}
C {capa.sym} 5200 2400 0 0 {name=CW27 m=1 value=2f}
C {lab_pin.sym} 5200 2370 0 1 {name=lCW27p lab=t050}
C {lab_pin.sym} 5200 2430 0 1 {name=lCW27m lab=vss}
C {capa.sym} 5400 2400 0 0 {name=CW28 m=1 value=2f}
C {lab_pin.sym} 5400 2370 0 1 {name=lCW28p lab=lb}
C {lab_pin.sym} 5400 2430 0 1 {name=lCW28m lab=vss}
