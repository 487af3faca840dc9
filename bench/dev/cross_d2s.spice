* ------------------------------------------------------------------------------------------------
* cross_d2s.spice: d2s into the spine and div2 at the crossings
* ------------------------------------------------------------------------------------------------

vsup vdd 0 dc {vdd}
* the regulated rail as the regulator sets it from vbg
vrail vreg 0 dc {1.45*vbg/1.2}

* ring stand-in: op3 and on3 swing 0 to vreg in antiphase at 800 MHz, edges of about 150 ps
* (tanh of a sine; shape 1.5 gives about 300 ps), each through 1 kOhm, about a stage output's resistance
.param fin = 800e6
.param shape = 3
bsp sp 0 V = v(vreg)*0.5*(1+tanh(shape*sin(6.2831853*fin*time)))
bsn sn 0 V = v(vreg)*0.5*(1-tanh(shape*sin(6.2831853*fin*time)))
rsp sp op3 1k
rsn sn on3 1k
cwop op3 0 20f
cwon on3 0 20f

xd2s op3 on3 ck clk vreg vdd 0 d2s

* next stages: div2 on ck, the spine on clk, each net with its wire load
cwck ck 0 20f
cwclk clk 0 20f
xdiv ck q qb vdd 0 div2
cwq q 0 20f
cwqb qb 0 20f
xsp clk clk_end vdd 0 spine
.include ../../spice/spine.spice

.option method=trap
.control
set num_threads=1
* 5 ps steps: 250 a cycle at 800 MHz
tran 5p 30n 0 5p
let vth = v(vdd)[0]/2

* edges counted from the 10th input period (12.5 ns), clear of the start
let ia = -1
let ib = -1
let ca = -1
let cf = -1
let cb = -1
let ea = -1
let ef = -1
let eb = -1
let ifall = -1
let cfd = -1
meas tran ia when v(op3)=v(on3) rise=10
meas tran ib when v(op3)=v(on3) rise=20
meas tran ifall when v(op3)=v(on3) fall=1 from=ia
meas tran ca when v(clk)=vth rise=1 from=ia
meas tran cf when v(clk)=vth fall=1 from=ca
meas tran cb when v(clk)=vth rise=11 from=ia
meas tran ea when v(clk_end)=vth rise=1 from=ia
meas tran ef when v(clk_end)=vth fall=1 from=ea
meas tran eb when v(clk_end)=vth rise=11 from=ia
meas tran cfd when v(clk)=vth fall=1 from=ifall
meas tran endmin min v(clk_end) from=15n to=30n
meas tran endmax max v(clk_end) from=15n to=30n
meas tran isup avg i(vsup) from=ia to=ib
let tin = (ib - ia)/10
let fin_mhz = 1e-6/tin
echo "f_in_mhz = $&fin_mhz"
let ok = (ca gt 0) and (cf gt ca) and (cb gt cf) and (cfd gt 0)
if ok
  let tclk = (cb - ca)/10
  let duty_clk = 100*(cf - ca)/tclk
  let dr = 1e12*(ca - ia)
  let df = 1e12*(cfd - ifall)
  echo "d2s_duty_clk_pct = $&duty_clk"
  echo "d2s_delay_rise_ps = $&dr"
  echo "d2s_delay_fall_ps = $&df"
else
  echo "cross_d2s: no clean edges at clk"
end
let oke = (ea gt 0) and (ef gt ea) and (eb gt ef)
if oke
  let tend = (eb - ea)/10
  let duty_end = 100*(ef - ea)/tend
  let de = 1e12*(ea - ia)
  echo "d2s_duty_end_pct = $&duty_end"
  echo "d2s_delay_end_ps = $&de"
else
  echo "cross_d2s: no clean edges at the spine end"
end
let pw = -isup*v(vdd)[0]*1000
echo "spine_end_min_v = $&endmin"
echo "spine_end_max_v = $&endmax"
echo "d2s_vdd_mw = $&pw"
.endc
.end
