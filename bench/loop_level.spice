* chargetileclock: the whole level as every deck of the loop bench sees it (loop_char, loop_fine,
* loop_vctrl, loop_op, loop_run): the IP's supply vsup (its power), a supply of its own for the
* reference's kit driver, vbg through 5 kOhm, the codes the band search leaves at N = 32 (pump trim
* x1, regulator on at full tap, not bypassed, preset off, counter out of reset with ratio 2, divide
* by 4) and the instance. Each deck adds the reference source (refin), band, fine, pump_en and, where
* it holds it, vctrl.
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbgs vbgp 0 {vbg}
rbg vbgp vbg 5k
* the reference's kit driver (the source refin is the deck's, inverted)
xdrv refin 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
vn24 n24 0 0
vn32 n32 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vpr preset 0 0
ven en 0 {vdd}
vbyp byp 0 0
vss0 ss0 0 {vdd}
vss1 ss1 0 {vdd}
vr0 ratio0 0 0
vr1 ratio1 0 {vdd}
* the counter's reset is released after 20 ns
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
xpll ref vbg band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ n24 n32 trim0 trim1 pump_en preset en byp ss0 ss1 rst_n ratio0 ratio1
+ clk_out lw vhi vlo vctrl vreg fb div8 vdd 0 chargetileclock
* trap and KLU; no device bypass: with it, gmin stepping ended on a false operating point and
* slowly moving gates leaked charge in the transient (doc/failures.md)
.options method=trap klu
