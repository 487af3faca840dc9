* ------------------------------------------------------------------------------------------------
* div2.spice: divide-by-8 top speed and retime's delay
* ------------------------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock: ten 40 ns segments, 1.0 to 3.4 GHz; phase in turns, segment k adds 40*f_k[GHz]
Vph ph 0 PWL(0 0 40n 40 80n 88 120n 144 160n 208 200n 280 240n 360 280n 448 320n 552 360n 672 400n 808)
* phase ramp shaped by tanh(sin), then a kit inverter as the real edge (d2s's stand-in)
Bsh cin 0 V = v(vdd)*0.5*(1+tanh(4*sin(6.2831853*v(ph))))
Xdrv cin vss vss vdd vdd ck sky130_fd_sc_hd__inv_2
Cwck ck 0 20f

* the divide-by-8
X1 ck q1 qb1 vdd vss div2
X2 q1 q2 qb2 vdd vss div2
X3 q2 q3 qb3 vdd vss div2
* wire loads between blocks (20 fF each) and next stages: fbdiv's clock input (kit cell) on q3
Cw1 q1 0 20f
Cw1b qb1 0 20f
Cw2 q2 0 20f
Cw2b qb2 0 20f
Cw3 q3 0 20f
Cw3b qb3 0 20f
Xfbl q3 vss vss vdd vdd fbl sky130_fd_sc_hd__inv_1

* retime: d from fbdiv (a kit cell's output, here a kit inverter from a pulse), clocked by q1
Vd dsrc 0 PULSE({vdd} 0 10n 100p 100p 10n 20n)
Xdd dsrc vss vss vdd vdd d sky130_fd_sc_hd__inv_2
Cwd d 0 20f
Xrt d q1 rq vdd vss retime
Cwrq rq 0 20f
* next stage of retime: the PFD's fb input (ref held low here; its outputs carry their wire loads)
Xpl vss rq vss pu pub pd pdb plw vdd vss pfd
Cpu pu 0 20f
Cpub pub 0 20f
Cpd pd 0 20f
Cpdb pdb 0 20f
Cplw plw 0 20f

.control
set num_threads=1
option method=trap
tran 2p 400n 0 4p
compose flist values 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.6 3.0 3.4
let vh = 0.5*v(vdd)[0]
let k = 0
let fmax = 0
let allok = 1
* a segment passes when q3's period, two periods from 8 ns in, is 8 input periods within 1 %
while k < 10
  let ts = k*40e-9 + 8e-9
  let fk = flist[k]
  let ta = -1
  let tb = -1
  meas tran ta when v(q3)=$&vh rise=1 td=$&ts
  meas tran tb when v(q3)=$&vh rise=3 td=$&ts
  let segok = 0
  if ta > 0
    if tb > ta
      let ratio = (tb - ta)*fk*1e9/16
      if abs(ratio - 1) < 0.01
        let segok = 1
      end
    end
  end
  if segok > 0
    echo "segment $&fk GHz: divides by 8"
    if allok > 0
      let fmax = fk
    end
  else
    echo "segment $&fk GHz: fails"
    let allok = 0
  end
  let k = k + 1
end
echo "div2_fmax_ghz = $&fmax"

* retime clk-to-q, d rising at 10 ns and falling at 20 ns (1.0 GHz clock in, q1 at 500 MHz)
let tqr = -1
let tqf = -1
meas tran tqr when v(rq)=$&vh rise=1 td=9n
meas tran tqf when v(rq)=$&vh fall=1 td=19n
let ckq = -1
if tqr > 9e-9
  if tqf > 19e-9
    let tr0 = tqr - 1e-9
    let tf0 = tqf - 1e-9
    let tcr = -1
    let tcf = -1
    meas tran tcr when v(q1)=$&vh rise=1 td=$&tr0
    meas tran tcf when v(q1)=$&vh rise=1 td=$&tf0
    if tcr > 0
      if tcf > 0
        let ckq = 1e12*max(tqr - tcr, tqf - tcf)
      end
    end
  end
end
if ckq > 0
  echo "retime_clk_q_ps = $&ckq"
else
  echo "retime clk-to-q: no edge found"
end
.endc
.end
