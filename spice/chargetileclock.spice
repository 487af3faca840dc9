* ------------------------------------------------------------------------------------------------
* chargetileclock.spice: the PLL above its leaves
* ------------------------------------------------------------------------------------------------
.include spine.spice

.subckt chargetileclock ref vbg
+ band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ n24 n32 trim0 trim1 pump_en preset pfd_hold en byp ss0 ss1 rst_n ratio0 ratio1
+ clk_out lw vhi vlo vctrl vreg fb div8 vdd vss
* regulator: vreg feeds ring, pump, d2s input and vwin
xldo vdd vss vbg vreg en byp ss0 ss1 ldo
* phase-frequency detector on vdd; pfd_hold keeps it clear while the loop is open
xpfd ref fb pfd_hold up upb dn dnb lw vdd vss pfd
* charge pump and filter on vreg; vmid from vwin's ladder for the preset switches
xcp up upb dn dnb n24 n32 trim0 trim1 pump_en preset vmid vbg vctrl c1 vreg vss cp
xlpf vctrl c1 vss lpf
* ring core; d2s taps the third stage (op1, on1, op2, on2 stay inside the ring: they are ports for
* observation only and carry no route, so no wire load here)
xring vctrl band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ op1 op2 op3 on1 on2 on3 vreg vss ring_core
xd2s op3 on3 ck clk_drv vreg vdd vss d2s
xspine clk_drv clk_out vdd vss spine
* divide by 8 in three TSPC stages, then the counter of 2, 3 or 4
xdiv1 ck d1 d1b vdd vss div2
xdiv2 d1 d2 d2b vdd vss div2
xdiv3 d2 div8 div8b vdd vss div2
xfbdiv div8 rst_n ratio0 ratio1 fbraw vdd vss fbdiv
* fb re-timed by the first divider's output, so that one vdd-sensitive delay stays in the loop
xret fbraw d1 fb vdd vss retime
* window comparator on vctrl, and vmid
xvwin vctrl vhi vlo vmid en vreg vdd vss vwin
* wire loads between blocks: 20 fF a net, an estimate until the blocks are drawn
cw_up up vss 20f
cw_upb upb vss 20f
cw_dn dn vss 20f
cw_dnb dnb vss 20f
cw_vctrl vctrl vss 20f
cw_c1 c1 vss 20f
cw_vmid vmid vss 20f
cw_vreg vreg vss 20f
cw_op3 op3 vss 20f
cw_on3 on3 vss 20f
cw_ck ck vss 20f
cw_clk_drv clk_drv vss 20f
cw_d1 d1 vss 20f
cw_d2 d2 vss 20f
cw_div8 div8 vss 20f
cw_fbraw fbraw vss 20f
cw_fb fb vss 20f
cw_ref ref vss 20f
cw_lw lw vss 20f
cw_vhi vhi vss 20f
cw_vlo vlo vss 20f
.ends chargetileclock
