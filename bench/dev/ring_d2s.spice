* ------------------------------------------------------------------------------------------------
* ring_d2s.spice: ring at band 7 into d2s, spine and div2
* ------------------------------------------------------------------------------------------------
* band 7, 3 legs, vctrl 0.75 V on an ideal 1.45 V rail; duty cycle and swing along the path
vsup vdd 0 dc {vdd}
vreg vreg 0 1.45
vc vctrl 0 0.75
xr vctrl vdd vdd vdd vdd vdd vdd 0 0 0 0 op1 op2 op3 on1 on2 on3 vreg 0 ring_core
cwop op3 0 20f
cwon on3 0 20f
xd2s op3 on3 ck clk vreg vdd 0 d2s
cwck ck 0 20f
cwclk clk 0 20f
xdiv ck q qb vdd 0 div2
cwq q 0 20f
xsp clk clk_end vdd 0 spine
.include ../../spice/spine.spice
.ic v(xr.op1)=1.45 v(xr.on1)=0
.option method=trap
.control
set num_threads=1
tran 10p 60n 0 10p
let vth = v(vdd)[0]/2
meas tran ta when v(clk_end)=$&vth rise=10
meas tran tf when v(clk_end)=$&vth fall=1 from=ta
meas tran tb when v(clk_end)=$&vth rise=15
let duty_end = 100*(tf-ta)/((tb-ta)/5)
let f = 5/(tb-ta)/1e6
meas tran ca when v(clk)=$&vth rise=10
meas tran cf when v(clk)=$&vth fall=1 from=ca
meas tran cb when v(clk)=$&vth rise=15
let duty_clk = 100*(cf-ca)/((cb-ca)/5)
meas tran pa when v(xd2s.c)=$&vth rise=10
meas tran pf when v(xd2s.c)=$&vth fall=1 from=pa
meas tran pb when v(xd2s.c)=$&vth rise=15
let duty_c = 100*(pf-pa)/((pb-pa)/5)
meas tran aa when v(xd2s.a)=0.725 rise=10
meas tran af when v(xd2s.a)=0.725 fall=1 from=aa
meas tran ab when v(xd2s.a)=0.725 rise=15
let duty_a = 100*(af-aa)/((ab-aa)/5)
meas tran s3max max v(xsp.s3) from=30n to=60n
meas tran s3min min v(xsp.s3) from=30n to=60n
meas tran clkmax max v(clk) from=30n to=60n
meas tran clkmin min v(clk) from=30n to=60n
meas tran isup avg i(vsup) from=30n to=60n
let p = -isup*v(vdd)[0]*1000
echo "f $&f duty_a $&duty_a duty_c $&duty_c duty_clk $&duty_clk duty_end $&duty_end p_vdd_mw $&p"
echo "swing clk $&clkmin $&clkmax s3 $&s3min $&s3max"
.endc
.end
