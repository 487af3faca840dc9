* ------------------------------------------------------------------------------------------------
* fbdiv.spice: the counter's gate netlist at div8 = 100 MHz
* ------------------------------------------------------------------------------------------------
* inputs through kit inverters: the sources are inverted levels
vsup vdd 0 {vdd}

* div8: 100 MHz, 100 ps source edges, through a kit inverter (rises at 5 ns + k * 10 ns)
vck ckb 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xick ckb 0 0 vdd vdd div8 sky130_fd_sc_hd__inv_2
* rst_n: low (source high) until 32 ns, between div8 edges
vrst rstb 0 pwl(0 {vdd} 32n {vdd} 32.1n 0)
xirst rstb 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_2
* ratio: 2 (10) until 500 ns, 1 (01) until 900 ns, then 0 (00); changes between div8 edges
vr1 r1b 0 pwl(0 0 500n 0 500.1n {vdd})
xir1 r1b 0 0 vdd vdd ratio1 sky130_fd_sc_hd__inv_2
vr0 r0b 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 900n 0 900.1n {vdd})
xir0 r0b 0 0 vdd vdd ratio0 sky130_fd_sc_hd__inv_2

xfbdiv div8 rst_n ratio0 ratio1 fb vdd 0 fbdiv

* next stage: the re-timing flop's input (a kit flop as its stand-in), clocked by div8
xret div8 fb 0 0 vdd vdd fbq sky130_fd_sc_hd__dfxtp_1
* wire loads between blocks
cw1 div8 0 20f
cw2 rst_n 0 20f
cw3 ratio0 0 20f
cw4 ratio1 0 20f
cw5 fb 0 20f

.options method=trap
* 10 ns div8 period: at most 100 ps a step (100 steps a cycle)
.tran 20p 1300n 0 100p

.control
set num_threads=1
run
let vth = v(vdd)[0]/2
* the sentinel -1 stays where a measure fails, and the figures are then not printed
* (gt, and: the control language reads > as a redirect)
let t4a = -1
let t4b = -1
let t3a = -1
let t3b = -1
let t2a = -1
let t2b = -1
let th0 = -1
let th1 = -1
* periods: mean of four in each code's window (40, 30, 20 ns at /4, /3, /2)
* ratio 2 (/4): five rises from 200 ns (the first rises at about 45 ns)
meas tran t4a when v(fb)=vth rise=1 td=200n
meas tran t4b when v(fb)=vth rise=5 td=200n
* ratio 1 (/3): from 700 ns (the change at 500 ns is taken by about 560 ns)
meas tran t3a when v(fb)=vth rise=1 td=700n
meas tran t3b when v(fb)=vth rise=5 td=700n
* ratio 0 (/2): from 1100 ns (the change at 900 ns is taken by about 950 ns)
meas tran t2a when v(fb)=vth rise=1 td=1100n
meas tran t2b when v(fb)=vth rise=5 td=1100n
* fb high: its first rise after 200 ns to the next fall
meas tran th0 when v(fb)=vth rise=1 td=200n
meas tran th1 when v(fb)=vth fall=1 td=th0
let ok = (t4a gt 0) and (t4b gt t4a) and (t3a gt 0) and (t3b gt t3a) and (t2a gt 0) and (t2b gt t2a) and (th0 gt 0) and (th1 gt th0)
if ok
  let p4 = (t4b - t4a) / 4 * 1e9
  let p3 = (t3b - t3a) / 4 * 1e9
  let p2 = (t2b - t2a) / 4 * 1e9
  let ph = (th1 - th0) * 1e9
  echo "fb_period_n4_ns = $&p4"
  echo "fb_period_n3_ns = $&p3"
  echo "fb_period_n2_ns = $&p2"
  echo "fb_high_ns = $&ph"
else
  echo "fbdiv bench: a measure failed (fb does not toggle as expected); no figures printed"
end
.endc
.end
