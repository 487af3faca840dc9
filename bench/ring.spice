* ------------------------------------------------------------------------------------------------
* ring.spice: the ring core alone at its fastest code
* ------------------------------------------------------------------------------------------------
.options method=trap

* rail and code supply
vrail vreg 0 {vdd}
vio vio 0 {vdd_io}

* band 7 and seven fine legs, from a kit inverter on vdd_io
vcode code_n 0 0
xicode code_n 0 0 vio vio code sky130_fd_sc_hd__inv_2

* control at the window's high threshold (0.95 V)
vctl vctrl 0 0.95

xring vctrl code code code code code code code code code code
+ op1 op2 op3 on1 on2 on3 vreg 0 ring_core

* next stage: the output buffer's input and the 20 fF route
cw3p op3 0 20f
cw3n on3 0 20f
xd2s op3 on3 ck clk vreg vio 0 d2s
cwck ck 0 20f
cwclk clk 0 20f

* start from one side of the first stage
.ic v(op1)={vdd} v(on1)=0

.control
set num_threads=1
tran 5p 80n 0 10p
let vd = v(op3) - v(on3)
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=10
meas tran t2 when vd=0 rise=30
if t1 > 0
  if t2 > t1
    let fmax_mhz = 20/(t2 - t1)/1e6
    echo "fmax_mhz = $&fmax_mhz"
  else
    echo "ring: fewer than 30 rising crossings of op3 - on3"
  end
else
  echo "ring: fewer than 10 rising crossings of op3 - on3"
end
.endc
.end
