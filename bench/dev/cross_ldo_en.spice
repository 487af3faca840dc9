* ------------------------------------------------------------------------------------------------
* cross_ldo_en.spice: regulator switched off and on by en
* ------------------------------------------------------------------------------------------------

vsup vdd 0 dc {vdd}
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k

* en (inverted source): on, off from 2 us, on again from 22 us
ven  en_n  0 pwl 0 0 2u 0 2.01u {vdd} 22u {vdd} 22.01u 0
vbyp byp_n 0 dc {vdd}
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
xi1 en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xi2 byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
xi3 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xi4 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2

xdut vdd 0 vbg vreg en byp ss0 ss1 ldo

* ring stand-in: 2.4 mA at 1.45 V
rring vreg 0 604
cring vreg 0 5p

.options method=gear
.tran 5n 40u

.control
set num_threads=1
run
let t_up = -1
meas tran v_on find v(vreg) at=1.9u
meas tran i_off find i(vsup) at=21.5u
meas tran v_off find v(vreg) at=21.5u
meas tran t_up when v(vreg)=1.35 rise=1 from=22u
meas tran v_end find v(vreg) at=39.5u
meas tran v_peak max v(vreg) from=22u to=40u
let ioff = -i_off*1e6
echo "off_ua = $&ioff"
echo "vreg_off_v = $&v_off"
echo "vreg_on_v = $&v_on"
echo "vreg_end_v = $&v_end"
echo "vreg_peak_v = $&v_peak"
if t_up > 0
  let up = (t_up - 22.01u)*1e6
  echo "up_us = $&up"
else
  echo "cross_ldo_en: vreg never reached 1.35 V after en rose"
end
.endc
.end
