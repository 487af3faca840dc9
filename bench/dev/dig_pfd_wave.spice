* ------------------------------------------------------------------------------------------------
* dig_pfd_wave.spice: pfd bench stimulus, waveforms for inspection
* ------------------------------------------------------------------------------------------------
* phase error e = t(fb) - t(ref) (positive: ref early, up must be wider):
*   cycle k:  0   1   2      3      4    5    6    7    8    9
*   e:        0   0   +100p  -100p  +1n  -1n  +3n  -3n  -1n  +1n
* Each output is loaded with its next stage: a charge-pump switch gate (kit transistor, about
* 10 fF) and 20 fF of wire; lw with a kit cell input and 20 fF.
* Printed: reset_ps (up and dn both high, 50% crossings, at zero error, cycle 1), pfd_dead_zone
* (0 when up and dn are both full pulses at zero error, 1 otherwise), up/dn widths at +-100 ps
* and +-1 ns, net_*_ps = up - dn width (must follow e in sign and size), lw after each cycle:
* lw_1ns = the largest of lw after the +-1 ns cycles (4, 5, 8, 9; must be 0, and cycle 8 follows a
* 3 ns cycle, so lw must clear), lw_3ns = the smallest after the +-3 ns cycles (6, 7; must be 1).

Vdd vdd 0 {vdd}
Vss vss 0 0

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
+ 371n {vdd} 371.1n 0 381n 0 381.1n {vdd})
Xdr refs vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
Xdf fbs vss vss vdd vdd fb sky130_fd_sc_hd__inv_2
Cwr ref 0 20f
Cwf fb 0 20f

Xpfd ref fb vss up upb dn dnb lw vdd vss pfd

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
tran 1p 130n 0 4p
wrdata pfdwave.txt v(ref) v(fb) v(up) v(dn) v(xpfd.rst) v(xpfd.rc) v(xpfd.rn) v(xpfd.lck) v(xpfd.lc) v(xpfd.lo) v(lw) v(xpfd.uq) v(xpfd.ua) v(upb) v(dnb) v(xpfd.uxb) v(xpfd.uy)
quit

set num_threads=1
option method=trap
tran 1p 410n 0 4p
let vh = 0.5*v(vdd)[0]
let vfull = 0.9*v(vdd)[0]
let k = 0
let bad = 0
while k < 10
  let t0 = 10e-9 + 40e-9*k - 5e-9
  let tlim = t0 + 25e-9
  let tlw = t0 + 35e-9
  let tur = -1
  let tuf = -1
  let tdr = -1
  let tdf = -1
  meas tran tur when v(up)=$&vh rise=1 td=$&t0
  meas tran tuf when v(up)=$&vh fall=1 td=$&t0
  meas tran tdr when v(dn)=$&vh rise=1 td=$&t0
  meas tran tdf when v(dn)=$&vh fall=1 td=$&t0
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
    let ovl = 0
    if uw > 0
      if dw > 0
        let ovl = 1e12*(min(tuf, tdf) - max(tur, tdr))
      end
    end
    let upmax = -1
    let dnmax = -1
    let ta = tur
    let tb = tdr
    meas tran upmax max v(up) from=$&ta to=$&tuf
    meas tran dnmax max v(dn) from=$&tb to=$&tdf
    let dz = 1
    if upmax > vfull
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
  let lw1 = max(max(lw_a, lw_b), max(lw_e, lw_f))
  let lw3 = min(lw_c, lw_d)
  echo "lw_1ns = $&lw1"
  echo "lw_3ns = $&lw3"
end
.endc
.end
