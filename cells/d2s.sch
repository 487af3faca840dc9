v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d2s: the ring's differential output (op3/on3, 0 to 1.45 V) to 1.8 V CMOS.
Input stage on vreg: two inverters (inp -> a, inn -> b) with a weak cross-coupled pair that holds a and b
complementary, so both edges are set by the input crossings (duty cycle). Each input sees 0.7 + 1.3 um of gate,
the same as the dummy gate on ring stages 1 and 2.
Level stage on vdd: inverters with the NMOS twice the PMOS, so their threshold sits near the middle of the
1.45 V swing; with the input high (1.45 V) their PMOS sees only 0.35 V of gate drive and stays off.
Outputs: c -> inv_2 -> clkbuf_16 -> clk_out (the spine's 1 pF, 100 Ohm sections); d -> inv_2 -> ck (div2 clock);
both level stages see one inv_2, so a and b carry equal loads.} -900 -600 0 0 0.3 0.3 {}
C {ipin.sym} -900 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -170 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -200 0 0 {name=p3 lab=ck}
C {opin.sym} -700 -170 0 0 {name=p4 lab=clk_out}
C {iopin.sym} -700 -120 0 0 {name=p5 lab=vreg}
C {iopin.sym} -700 -90 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vreg}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {MP1/MN1, MP2/MN2: input inverters on vreg, PMOS about twice the NMOS for a threshold near vreg/2;
small so that each input loads the ring with about 2 um of gate} 80 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=vreg}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=b}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN2 W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=b}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=vreg}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=b}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l21 lab=b}
C {lab_pin.sym} 380 120 0 0 {name=l22 lab=a}
C {lab_pin.sym} 420 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=vreg}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=b}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=a}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vreg}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l29 lab=a}
C {lab_pin.sym} 380 420 0 0 {name=l30 lab=b}
C {lab_pin.sym} 420 450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l32 lab=vss}
T {MP3/MN3, MP4/MN4: minimum-size cross-coupled inverters between a and b, weaker than the input inverters,
so they only pull the two crossings together} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=a}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=c}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MN5 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l37 lab=c}
C {lab_pin.sym} 780 120 0 0 {name=l38 lab=a}
C {lab_pin.sym} 820 150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=b}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=d}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=MN6 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l45 lab=d}
C {lab_pin.sym} 780 420 0 0 {name=l46 lab=b}
C {lab_pin.sym} 820 450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 420 0 1 {name=l48 lab=vss}
T {MP5/MN5, MP6/MN6: level stages on vdd; NMOS 1.6x the PMOS puts the threshold near 0.73 V, the middle of
the 1.45 V swing, for equal rising and falling delays (1.6 rather than 2 from the duty cycle at c on ring_d2s, tt)} 880 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1240 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 0 0 0 {name=l49 lab=c}
C {lab_pin.sym} 1280 0 0 1 {name=l50 lab=e}
C {sky130_stdcells/clkbuf_16.sym} 1440 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1400 0 0 0 {name=l51 lab=e}
C {lab_pin.sym} 1480 0 0 1 {name=l52 lab=g}
C {sky130_stdcells/inv_2.sym} 1240 300 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1200 300 0 0 {name=l53 lab=d}
C {lab_pin.sym} 1280 300 0 1 {name=l54 lab=ck}
T {x1 -> x2 -> MP7/MN7: inv_2, the kit's clkbuf_16, then the spine driver (first section 100 Ohm, 1 pF);
x3: inv_2 drives ck (div2 clock, about 3 fF plus the 20 fF route)} 1200 60 0 0 0.2 0.2 {}
C {capa.sym} 1600 100 0 0 {name=CWA m=1 value=2f}
C {lab_pin.sym} 1600 70 0 1 {name=l55 lab=a}
C {lab_pin.sym} 1600 130 0 1 {name=l56 lab=vss}
C {capa.sym} 1680 100 0 0 {name=CWB m=1 value=2f}
C {lab_pin.sym} 1680 70 0 1 {name=l57 lab=b}
C {lab_pin.sym} 1680 130 0 1 {name=l58 lab=vss}
C {capa.sym} 1760 100 0 0 {name=CWC m=1 value=2f}
C {lab_pin.sym} 1760 70 0 1 {name=l59 lab=c}
C {lab_pin.sym} 1760 130 0 1 {name=l60 lab=vss}
C {capa.sym} 1840 100 0 0 {name=CWD m=1 value=2f}
C {lab_pin.sym} 1840 70 0 1 {name=l61 lab=d}
C {lab_pin.sym} 1840 130 0 1 {name=l62 lab=vss}
C {capa.sym} 1920 100 0 0 {name=CWE m=1 value=2f}
C {lab_pin.sym} 1920 70 0 1 {name=l63 lab=e}
C {lab_pin.sym} 1920 130 0 1 {name=l64 lab=vss}
T {CW*: wire load, 2 fF on each net inside the leaf} 1600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -100 0 0 {name=MP7 W=60 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -130 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 -100 0 0 {name=l66 lab=g}
C {lab_pin.sym} 1660 -70 0 1 {name=l67 lab=clk_out}
C {lab_pin.sym} 1660 -100 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 20 0 0 {name=MN7 W=24 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -10 0 1 {name=l69 lab=clk_out}
C {lab_pin.sym} 1620 20 0 0 {name=l70 lab=g}
C {lab_pin.sym} 1660 50 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1660 20 0 1 {name=l72 lab=vss}
T {MP7/MN7: spine driver, PMOS 2.5x the NMOS for equal pull-up and pull-down into the spine's 100 Ohm and 1 pF
sections (a weaker, unbalanced driver left the spine's mean off vdd/2 and the duty cycle at 35%)} 1700 -120 0 0 0.2 0.2 {}
C {capa.sym} 2000 100 0 0 {name=CWG m=1 value=2f}
C {lab_pin.sym} 2000 70 0 1 {name=l73 lab=g}
C {lab_pin.sym} 2000 130 0 1 {name=l74 lab=vss}
