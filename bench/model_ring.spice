* ------------------------------------------------------------------------------------------------
* model_ring.spice: ring frequency against band, fine, vctrl and rail
* ------------------------------------------------------------------------------------------------
* The ring core on a rail source with its loads as in the level: d2s, the spine, two div2 on ck.
* model_ring_codes.spice, written by the bench into its run folder, steps band, fine, vctrl and
* the rail (vrail), one window a point, and sets tstop. vpin carries the ring's own vctrl current.
.include model_ring_codes.spice
vsup vdd 0 {vdd}
vpin vctrl vcring 0
xring vcring band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ op1 op2 op3 on1 on2 on3 vrail 0 ring_core
xd2s op3 on3 ck clk_drv vrail vdd 0 d2s
xspine clk_drv clk_out vdd 0 spine
xdiv1 ck d1 d1b vdd 0 div2
xdiv2 d1 d2 d2b vdd 0 div2
* wire loads, as in the level
cw_vctrl vctrl 0 20f
cw_op3 op3 0 20f
cw_on3 on3 0 20f
cw_ck ck 0 20f
cw_clk_drv clk_drv 0 20f
cw_d1 d1 0 20f
cw_d2 d2 0 20f
* start: one 100 uA, 200 ps kick on op1 (the balanced operating point is slow to leave when cold);
* the first window allows 30 ns for the ring's bias to settle
ikick op1 0 pulse(0 100u 0.2n 50p 50p 200p 1)
.options method=trap klu
* 50 steps a cycle at 1 GHz
.tran 20p {tstop} 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata ring.txt v(op3) v(on3) i(vr) i(vpin)
.endc
.end
