* chargetileclock: behavioural closed loop (development deck, never a row of the specification)
* Checks the loop's numbers of the architecture ("Budgets", Loop) before the transistor blocks:
* Icp = 0.4 uA x N, R 28 kOhm, C1 48 pF, C2 2 pF, Kvco 500 MHz/V, N = 32, reference 1 ns late.
* The oscillator is its phase: d(phi)/dt = f0 + Kvco (vctrl - v0), in cycles; the divider is
* phi / N. PFD: two XSPICE flip-flops with an AND reset and 300 ps of reset delay.
.param fref=25e6 ndiv=32 kvco=500e6 v0=0.75 f0=800e6 icp='0.4e-6*ndiv'
.param rz=28k c1=48p c2=2p tlate=1n vinit=0.75

* reference, 1 ns late against the oscillator's start
vref ref 0 pulse(0 1 {tlate+ndiv/2/f0} 20p 20p {1/fref/2} {1/fref})

* oscillator phase in cycles, integrated on a 1 F capacitor
bphi 0 phi i = {f0} + {kvco}*(v(vctrl)-{v0})
cphi phi 0 1 ic={-ndiv/2}
* feedback: rising edge each time phi/N passes an integer
bfb fb 0 v = (sin(2*pi*v(phi)/{ndiv}) > 0) ? 1 : 0

aref [ref fb] [refd fbd] adc1
.model adc1 adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
aup one refd zero rst_d up_d nc1 dff1
adn one fbd zero rst_d dn_d nc2 dff1
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aone one pull1
.model pull1 d_pullup
azero zero pull0
.model pull0 d_pulldown
aand [up_d dn_d] rst_d and1
.model and1 d_and(rise_delay=300p fall_delay=10p)
ada [up_d dn_d] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pump and filter
bcp 0 vctrl i = {icp}*(v(up)-v(dn))
rz vctrl c1 {rz}
cc1 c1 0 {c1} ic={vinit}
cc2 vctrl 0 {c2} ic={vinit}

.tran 20p 6u uic
.control
set num_threads=1
run
let k = 2
while k < 150
  meas tran tref when v(ref)=0.5 rise=$&k
  let k1 = k
  meas tran tfb when v(fb)=0.5 rise=$&k1
  let err_ps = (tfb - tref)*1e12
  echo "cycle $&k err_ps = $&err_ps"
  let k = k + 5
end
set wr_singlescale
set wr_vecnames
wrdata beh.txt v(vctrl) v(up) v(dn)
.endc
.end
