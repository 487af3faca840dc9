* ------------------------------------------------------------------------------------------------
* pfd.spice: pulse widths, reset overlap and lock window
* ------------------------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

* phase error e = t(fb) - t(ref) of reference cycle k (positive: ref early, up wider)
*   cycle k:  0   1   2      3      4    5    6    7    8    9
*   e:        0   0   +100p  -100p  +1n  -1n  +3n  -3n  -1n  +1n
*   cycle k:  10   11   12
*   e:        +1n  -1n  +1n
* hold: high from 402 ns, through cycles 10 and 11; falls 0.5 ns after cycle 11's reference edge,
* with fb still high, so that cycle 12's reference edge is the first one after the release
* sources are inverted by the kit inverters: the source falls at the edge time
Vref refs 0 PULSE({vdd} 0 10n 100p 100p 20n 40n)
Vfb fbs 0 PWL(0 {vdd}
+ 10n {vdd} 10.1n 0 20n 0 20.1n {vdd}
+ 50n {vdd} 50.1n 0 60n 0 60.1n {vdd}
+ 90.1n {vdd} 90.2n 0 100.1n 0 100.2n {vdd}
+ 129.9n {vdd} 130n 0 139.9n 0 140n {vdd}
+ 171n {vdd} 171.1n 0 181n 0 181.1n {vdd}
+ 209n {vdd} 209.1n 0 219n 0 219.1n {vdd}
+ 253n {vdd} 253.1n 0 263n 0 263.1n {vdd}
+ 287n {vdd} 287.1n 0 297n 0 297.1n {vdd}
+ 329n {vdd} 329.1n 0 339n 0 339.1n {vdd}
+ 371n {vdd} 371.1n 0 381n 0 381.1n {vdd}
+ 411n {vdd} 411.1n 0 421n 0 421.1n {vdd}
+ 449n {vdd} 449.1n 0 459n 0 459.1n {vdd}
+ 491n {vdd} 491.1n 0 501n 0 501.1n {vdd})
Xdr refs vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
Xdf fbs vss vss vdd vdd fb sky130_fd_sc_hd__inv_2
Cwr ref 0 20f
Cwf fb 0 20f
* hold from a kit cell, as pll_ctrl drives it
Vhold holds 0 PWL(0 {vdd} 402n {vdd} 402.1n 0 450.5n 0 450.6n {vdd})
Xdh holds vss vss vdd vdd hold sky130_fd_sc_hd__inv_1
Cwh hold 0 20f

Xpfd ref fb hold up upb dn dnb lw vdd vss pfd

* next stage: charge-pump switch gates (NMOS on up and dn, PMOS on upb and dnb), 20 fF wire each
XLu vss up vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=4
XLd vss dn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=4
XLub vdd upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4
XLdb vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4
Cwu up 0 20f
Cwub upb 0 20f
Cwd dn 0 20f
Cwdb dnb 0 20f
Xlwl lw vss vss vdd vdd lwl sky130_fd_sc_hd__inv_1
Cwlw lw 0 20f

.control
set num_threads=1
option method=trap
tran 1p 500n 0 4p
let vh = 0.5*v(vdd)[0]
let vfull = 0.9*v(vdd)[0]
let k = 0
let bad = 0
* Widths are read on the flops' outputs (uq, dq), because the output drivers are skewed so that
* each steering pair in the pump makes before it breaks.
while k < 10
  let t0 = 10e-9 + 40e-9*k - 5e-9
  let tlim = t0 + 25e-9
  let tlw = t0 + 35e-9
  let tur = -1
  let tuf = -1
  let tdr = -1
  let tdf = -1
  meas tran tur when v(xpfd.uq)=$&vh rise=1 td=$&t0
  meas tran tuf when v(xpfd.uq)=$&vh fall=1 td=$&t0
  meas tran tdr when v(xpfd.dq)=$&vh rise=1 td=$&t0
  meas tran tdf when v(xpfd.dq)=$&vh fall=1 td=$&t0
  let uw = 0
  let dw = 0
  if tur > 0
    if tur < tlim
      if tuf > tur
        let uw = 1e12*(tuf - tur)
      else
        let bad = 1
      end
    end
  end
  if tdr > 0
    if tdr < tlim
      if tdf > tdr
        let dw = 1e12*(tdf - tdr)
      else
        let bad = 1
      end
    end
  end
  let lwv = -1
  meas tran lwv find v(lw) at=$&tlw
  let lwb = -1
  if lwv > vfull
    let lwb = 1
  end
  if lwv < 0.1*v(vdd)[0]
    let lwb = 0
  end
  if lwb < 0
    let bad = 1
  end
  echo "cycle $&k: up $&uw ps, dn $&dw ps, lw $&lwb"
  if k = 1
    * reset overlap at zero error
    let ovl = 0
    if uw > 0
      if dw > 0
        let ovl = 1e12*(min(tuf, tdf) - max(tur, tdr))
      end
    end
    * switch gates: upb (into the filter) falls before up (dump) rises and rises after up falls;
    * dn rises before dnb falls and falls after dnb rises (50% crossings)
    let tof = -1
    let tor = -1
    let tdo = -1
    let tdc = -1
    let tsr = -1
    let tsf = -1
    let tsd = -1
    let tsu = -1
    meas tran tof when v(upb)=$&vh fall=1 td=$&t0
    meas tran tor when v(upb)=$&vh rise=1 td=$&t0
    meas tran tsr when v(up)=$&vh rise=1 td=$&t0
    meas tran tsf when v(up)=$&vh fall=1 td=$&t0
    meas tran tdo when v(dn)=$&vh rise=1 td=$&t0
    meas tran tdc when v(dn)=$&vh fall=1 td=$&t0
    meas tran tsd when v(dnb)=$&vh fall=1 td=$&t0
    meas tran tsu when v(dnb)=$&vh rise=1 td=$&t0
    let lap = -1e6
    if min(min(tof, tor), min(tsr, tsf)) > 0
      if min(min(tdo, tdc), min(tsd, tsu)) > 0
        let lap = 1e12*min(min(tsr - tof, tor - tsf), min(tsd - tdo, tdc - tsu))
      end
    end
    if lap < -1e5
      let bad = 1
    end
    let upmin = 10
    let dnmax = -1
    meas tran upmin min v(upb) from=$&tof to=$&tor
    meas tran dnmax max v(dn) from=$&tdo to=$&tdc
    * no dead zone: upb and dn both full pulses at zero error
    let dz = 1
    if upmin < 0.1*v(vdd)[0]
      if dnmax > vfull
        if ovl > 100
          let dz = 0
        end
      end
    end
  end
  if k = 2
    let up_p100 = uw
    let dn_p100 = dw
  end
  if k = 3
    let up_m100 = uw
    let dn_m100 = dw
  end
  if k = 4
    let up_p1n = uw
    let dn_p1n = dw
    let lw_a = lwb
  end
  if k = 5
    let up_m1n = uw
    let dn_m1n = dw
    let lw_b = lwb
  end
  if k = 6
    let lw_c = lwb
  end
  if k = 7
    let lw_d = lwb
  end
  if k = 8
    let lw_e = lwb
  end
  if k = 9
    let lw_f = lwb
  end
  let k = k + 1
end
if bad > 0
  echo "pfd bench: a pulse or lw level could not be read"
else
  echo "reset_ps = $&ovl"
  echo "pfd_dead_zone = $&dz"
  echo "comp_overlap_ps = $&lap"
  echo "up_p100_ps = $&up_p100"
  echo "dn_p100_ps = $&dn_p100"
  echo "up_m100_ps = $&up_m100"
  echo "dn_m100_ps = $&dn_m100"
  echo "up_p1n_ps = $&up_p1n"
  echo "dn_p1n_ps = $&dn_p1n"
  echo "up_m1n_ps = $&up_m1n"
  echo "dn_m1n_ps = $&dn_m1n"
  let net_p100 = up_p100 - dn_p100
  let net_m100 = up_m100 - dn_m100
  let net_p1n = up_p1n - dn_p1n
  let net_m1n = up_m1n - dn_m1n
  echo "net_p100_ps = $&net_p100"
  echo "net_m100_ps = $&net_m100"
  echo "net_p1n_ps = $&net_p1n"
  echo "net_m1n_ps = $&net_m1n"
  let sgn = 0
  if net_p100 > 50
    if net_m100 < -50
      if net_p1n > 500
        if net_m1n < -500
          let sgn = 1
        end
      end
    end
  end
  echo "pfd_sign_ok = $&sgn"
  * lw clear after every 1 ns cycle (cycle 8 follows a 3 ns one), set after both 3 ns cycles
  let lw1 = max(max(lw_a, lw_b), max(lw_e, lw_f))
  let lw3 = min(lw_c, lw_d)
  echo "lw_1ns = $&lw1"
  echo "lw_3ns = $&lw3"
end
* hold: up and dn low, upb and dnb high, lw low through cycles 10 and 11
let hup = 10
let hdn = 10
let hupb = -10
let hdnb = -10
let hlw = 10
meas tran hup max v(up) from=403n to=450n
meas tran hdn max v(dn) from=403n to=450n
meas tran hupb min v(upb) from=403n to=450n
meas tran hdnb min v(dnb) from=403n to=450n
meas tran hlw max v(lw) from=403n to=450n
echo "hold_up_max_v = $&hup"
echo "hold_dn_max_v = $&hdn"
echo "hold_upb_min_v = $&hupb"
echo "hold_dnb_min_v = $&hdnb"
echo "hold_lw_max_v = $&hlw"
* release: rst falls after hold; no pulse before cycle 12's reference edge, then a normal pair
let thf = -1
let trf = -1
meas tran thf when v(hold)=$&vh fall=1 td=440n
meas tran trf when v(xpfd.rst)=$&vh fall=1 td=440n
let hrel = -1
if thf > 0
  if trf > thf
    let hrel = 1e12*(trf - thf)
  end
end
echo "hold_release_ps = $&hrel"
let qup = 10
let qdn = 10
meas tran qup max v(up) from=451n to=489n
meas tran qdn max v(dn) from=451n to=489n
let qmax = max(qup, qdn)
echo "release_idle_max_v = $&qmax"
let tur = -1
let tuf = -1
let tdr = -1
let tdf = -1
meas tran tur when v(xpfd.uq)=$&vh rise=1 td=489n
meas tran tuf when v(xpfd.uq)=$&vh fall=1 td=489n
meas tran tdr when v(xpfd.dq)=$&vh rise=1 td=489n
meas tran tdf when v(xpfd.dq)=$&vh fall=1 td=489n
let rup = -1
let rdn = -1
if tur > 0
  if tuf > tur
    let rup = 1e12*(tuf - tur)
  end
end
if tdr > 0
  if tdf > tdr
    let rdn = 1e12*(tdf - tdr)
  end
end
echo "release_up_ps = $&rup"
echo "release_dn_ps = $&rdn"
let rnet = rup - rdn
echo "release_net_ps = $&rnet"
* held clear within a tenth of vdd; after the release the first pair carries the 1 ns error
let hok = 0
if max(max(hup, hdn), max(hlw, qmax)) < 0.1*v(vdd)[0]
  if min(hupb, hdnb) > 0.9*v(vdd)[0]
    if rdn > 100
      if abs(rnet - 1000) < 100
        let hok = 1
      end
    end
  end
end
echo "pfd_hold_ok = $&hok"
* the lw sampling delay: ref rising (cycle 1, zero error) to the lw flop's clock lck rising
let tr1 = -1
let tl1 = -1
meas tran tr1 when v(ref)=$&vh rise=1 td=45n
meas tran tl1 when v(xpfd.lck)=$&vh rise=1 td=45n
if tr1 > 0
  if tl1 > tr1
    let lwd = 1e9*(tl1 - tr1)
    echo "lw_delay_ns = $&lwd"
  end
end
.endc
.end
