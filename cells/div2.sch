v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: TSPC divide-by-2 (true single-phase clock, no reset), on vdd.
Stage 1 (MP1 MP2 MN1) is transparent while clk is low: n1 = not o.
Stage 2 (MP3 MN2 MN3) precharges n2 while clk is low and evaluates n2 = not n1 on the rising edge.
Stage 3 (MP4 MN4 MN5) drives o = not n2 while clk is high and holds o while clk is low.
o feeds stage 1, so o toggles on every rising edge of clk. INV1 gives qb, INV2 gives q (drives the
next div2's clock, retime's clock or fbdiv). All L = 0.15 um (speed); widths set for 1.2 x the ring's
fastest bypass frequency at ss, 125 C, 1.71 V with each output loaded by the next stage and 20 fF.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=clk}
C {opin.sym} 200 -200 0 0 {name=p2 lab=q}
C {opin.sym} 200 -160 0 0 {name=p3 lab=qb}
C {iopin.sym} 0 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMP1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lMP1g lab=o}
C {lab_pin.sym} 20 30 0 1 {name=lMP1d lab=a1}
C {lab_pin.sym} 20 0 0 1 {name=lMP1b lab=vdd}
T {MP1: stage-1 data PMOS, in series with MP2: 1.2 um so the series pair charges n1 within half a period} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lMP2s lab=a1}
C {lab_pin.sym} -20 200 0 0 {name=lMP2g lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=lMP2d lab=n1}
C {lab_pin.sym} 20 200 0 1 {name=lMP2b lab=vdd}
T {MP2: stage-1 clock PMOS, same as MP1 (series stack)} 60 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lMN1d lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=lMN1g lab=o}
C {lab_pin.sym} 20 430 0 1 {name=lMN1s lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=lMN1b lab=vss}
T {MN1: stage-1 pull-down, single device: half the series PMOS width} 60 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lMP3s lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=lMP3g lab=clk}
C {lab_pin.sym} 620 30 0 1 {name=lMP3d lab=n2}
C {lab_pin.sym} 620 0 0 1 {name=lMP3b lab=vdd}
T {MP3: n2 precharge while clk is low; single PMOS, 1 um} 660 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=lMN2d lab=n2}
C {lab_pin.sym} 580 200 0 0 {name=lMN2g lab=n1}
C {lab_pin.sym} 620 230 0 1 {name=lMN2s lab=y2}
C {lab_pin.sym} 620 200 0 1 {name=lMN2b lab=vss}
T {MN2, MN3: stage-2 evaluate stack; 1 um each discharges n2 in the first part of clk high} 660 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=lMN3d lab=y2}
C {lab_pin.sym} 580 400 0 0 {name=lMN3g lab=clk}
C {lab_pin.sym} 620 430 0 1 {name=lMN3s lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=lMN3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMP4s lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=lMP4g lab=n2}
C {lab_pin.sym} 1220 30 0 1 {name=lMP4d lab=o}
C {lab_pin.sym} 1220 0 0 1 {name=lMP4b lab=vdd}
T {MP4: stage-3 pull-up of o (loads: MP1, MN1, INV1 and the wire)} 1260 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=lMN4d lab=o}
C {lab_pin.sym} 1180 200 0 0 {name=lMN4g lab=clk}
C {lab_pin.sym} 1220 230 0 1 {name=lMN4s lab=z3}
C {lab_pin.sym} 1220 200 0 1 {name=lMN4b lab=vss}
T {MN4, MN5: stage-3 pull-down stack, 1 um each} 1260 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN5 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=lMN5d lab=z3}
C {lab_pin.sym} 1180 400 0 0 {name=lMN5g lab=n2}
C {lab_pin.sym} 1220 430 0 1 {name=lMN5s lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=lMN5b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP5 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=lMP5s lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=lMP5g lab=o}
C {lab_pin.sym} 1820 30 0 1 {name=lMP5d lab=qb}
C {lab_pin.sym} 1820 0 0 1 {name=lMP5b lab=vdd}
T {INV1 (MP5, MN6): o to qb; 1.0/0.5 um, drives INV2 and qb's next stage} 1860 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=lMN6d lab=qb}
C {lab_pin.sym} 1780 200 0 0 {name=lMN6g lab=o}
C {lab_pin.sym} 1820 230 0 1 {name=lMN6s lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=lMN6b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP6 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lMP6s lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=lMP6g lab=qb}
C {lab_pin.sym} 2420 30 0 1 {name=lMP6d lab=q}
C {lab_pin.sym} 2420 0 0 1 {name=lMP6b lab=vdd}
T {INV2 (MP6, MN7): qb to q; 2.0/1.0 um for 40-60 ps edges into the next div2's clock (4 gates, 20 fF wire)} 2460 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MN7 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=lMN7d lab=q}
C {lab_pin.sym} 2380 200 0 0 {name=lMN7g lab=qb}
C {lab_pin.sym} 2420 230 0 1 {name=lMN7s lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=lMN7b lab=vss}
C {capa.sym} 0 700 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 0 670 0 1 {name=lC1p lab=a1}
C {lab_pin.sym} 0 730 0 1 {name=lC1m lab=vss}
C {capa.sym} 300 700 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 300 670 0 1 {name=lC2p lab=n1}
C {lab_pin.sym} 300 730 0 1 {name=lC2m lab=vss}
C {capa.sym} 600 700 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 600 670 0 1 {name=lC3p lab=n2}
C {lab_pin.sym} 600 730 0 1 {name=lC3m lab=vss}
C {capa.sym} 900 700 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 900 670 0 1 {name=lC4p lab=y2}
C {lab_pin.sym} 900 730 0 1 {name=lC4m lab=vss}
C {capa.sym} 1200 700 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 1200 670 0 1 {name=lC5p lab=o}
C {lab_pin.sym} 1200 730 0 1 {name=lC5m lab=vss}
C {capa.sym} 1500 700 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1500 670 0 1 {name=lC6p lab=z3}
C {lab_pin.sym} 1500 730 0 1 {name=lC6m lab=vss}
T {C1-C6: wire load, 2 fF on each net inside the leaf (a1 n1 n2 y2 o z3)} 0 780 0 0 0.2 0.2 {}
