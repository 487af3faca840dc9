v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 0 40 0 0 {name=p2 lab=c1}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vss}
T {Passive second-order loop filter: R 43.7 kOhm, C1 39 pF, C2 2 pF.} 0 -120 0 0 0.3 0.3 {}
T {Values at tt from the kit's models (bench/dev/cp_lpf.spice); they move with the res and cap corners.} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R1
L=43.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 300 30 0 1 {name=l2 lab=c1}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=vss}
T {R1: the zero's resistor, 43.7 kOhm (995 Ohm/um and 0.96 kOhm of heads): with Kvco 100-470 MHz/V over the window, the ratios and -40..125 C and the control lag, the sampled loop stays within 0.6-2.5 MHz and 2 dB at tt with the kit's R and C spread; res_high_po 0.35 um wide like the pump's unit resistor, so Icp x R holds over process} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C1 model=cap_mim_m3_1 W=29.66 L=29.66 MF=22 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l4 lab=c1}
C {lab_pin.sym} 300 230 0 1 {name=l5 lab=vss}
T {C1: 39 pF, 22 plates of 29.65 x 29.65 um (about 1.78 pF each at 2.0 fF/um2): the zero near 93 kHz, peaking under 1.7 dB; with 28 plates the real-number model at ss no longer locked N = 16 in the ramp nor relocked within 60 us (slower pull-in); C1 / C2 near 20; bottom plate (c1 pin) on vss} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l6 lab=vctrl}
C {lab_pin.sym} 300 430 0 1 {name=l7 lab=vss}
T {C2: 2 pF ripple capacitor, 2 plates of 22.2 x 22.2 um; bottom plate on vss} 340 380 0 0 0.2 0.2 {}
