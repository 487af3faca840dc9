* ------------------------------------------------------------------------------------------------
* ldo_dev_step.spice: load step 0.5 -> 8 -> 0.5 mA, 1 ns edges
* ------------------------------------------------------------------------------------------------
vsup vdd 0 dc {vdd}
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k
ven  en_n  0 dc 0
vbyp byp_n 0 dc {vdd}
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
xi1 en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xi2 byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
xi3 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xi4 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xdut vdd 0 vbg vreg en byp ss0 ss1 ldo
* load: 0.5 mA, 8 mA from 1 us, 0.5 mA from 3 us
iload vreg 0 pwl 0 0.5m 1u 0.5m 1.001u 8m 3u 8m 3.001u 0.5m
cload vreg 0 5p
.tran 0.2n 5u
.control
set num_threads=1
run
meas tran v_lo find v(vreg) at=0.99u
meas tran v_hi find v(vreg) at=2.99u
meas tran v_end find v(vreg) at=4.99u
meas tran v_dip min v(vreg) from=1u to=3u
meas tran v_peak max v(vreg) from=3u to=5u
let dip_mv = (v_lo - v_dip)*1000
let peak_mv = (v_peak - v_hi)*1000
let step_mv = (v_lo - v_hi)*1000
echo "dip_mv = $&dip_mv"
echo "peak_mv = $&peak_mv"
echo "load_reg_mv = $&step_mv"
* recovery from the dip: last rise through 2 mV under the loaded level
meas tran t_set when v(vreg)=v_hi-2m rise=last from=1u to=3u
let settle_ns = (t_set - 1u)*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
