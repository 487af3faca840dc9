* ------------------------------------------------------------------------------------------------
* loop_level.spice: the whole level and its codes at N = 32
* ------------------------------------------------------------------------------------------------
* vsup feeds the IP alone (its power); the reference's kit driver has a supply of its own
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbgs vbgp 0 {vbg}
rbg vbgp vbg 5k
xdrv refin 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2

* band search's codes: trim x1, regulator on at full tap, preset off, pfd_hold low, ratio 2
vn24 n24 0 0
vn32 n32 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vpr preset 0 0
vhold pfd_hold 0 0
ven en 0 {vdd}
vbyp byp 0 0
vss0 ss0 0 {vdd}
vss1 ss1 0 {vdd}
vr0 ratio0 0 0
vr1 ratio1 0 {vdd}

* counter in reset until trst: no feedback edge before it
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})

xpll ref vbg band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ n24 n32 trim0 trim1 pump_en preset pfd_hold en byp ss0 ss1 rst_n ratio0 ratio1
+ clk_out lw vhi vlo vctrl vreg fb div8 vdd 0 chargetileclock

* No device bypass: with it, gmin stepping ended on a false operating point and slowly moving
* gates leaked charge in the transient.
.options method=trap klu
