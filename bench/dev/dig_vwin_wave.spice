* ------------------------------------------------------------------------------------------------
* dig_vwin_wave.spice: vwin bench stimulus, comparator nodes for inspection
* ------------------------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0
Vreg vreg 0 1.45
Vctl vctrl 0 PWL(0 0.2 5u 0.2 105u 1.3 110u 1.3 210u 0.2)
Vens ens 0 PWL(0 0 220u 0 220.01u {vdd})
Xen ens vss vss vdd vdd en sky130_fd_sc_hd__inv_2
Iprb vmid 0 PWL(0 0 216u 0 216.01u 20u 219u 20u 219.01u 0)

Xvw vctrl vhi vlo vmid en vreg vdd vss vwin

Cwh vhi 0 20f
Cwl vlo 0 20f
Cwm vmid 0 20f
Xlh vhi vss vss vdd vdd lh sky130_fd_sc_hd__inv_1
Xll vlo vss vss vdd vdd ll sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option method=trap
tran 2n 110u 0 20n
wrdata vwinwave.txt v(vctrl) v(xvw.rh) v(xvw.ho) v(xvw.ha) v(xvw.hs) v(xvw.hy) v(xvw.ht) v(xvw.t110) v(xvw.t108) v(xvw.nb)
quit
let vh = 0.5*v(vdd)[0]
let hr = -1
let hf = -1
let lf = -1
let lr = -1
meas tran hr find v(vctrl) when v(vhi)=$&vh rise=1
meas tran hf find v(vctrl) when v(vhi)=$&vh fall=1
meas tran lf find v(vctrl) when v(vlo)=$&vh fall=1
meas tran lr find v(vctrl) when v(vlo)=$&vh rise=1
let vm = -1
let vm2 = -1
meas tran vm find v(vmid) at=214u
meas tran vm2 find v(vmid) at=218.9u
let ir = 0
meas tran ir find i(vreg) at=214u
let ioff = 0
meas tran ioff find i(vreg) at=224u
let vhoff = -1
let vloff = -1
meas tran vhoff find v(vhi) at=224u
meas tran vloff find v(vlo) at=224u
let lo0 = -1
meas tran lo0 find v(vlo) at=214u
if hr > 0
  if hf > 0
    if lf > 0
      if lr > 0
        echo "vhi_rise_v = $&hr"
        echo "vhi_fall_v = $&hf"
        echo "vlo_fall_v = $&lf"
        echo "vlo_rise_v = $&lr"
        let hy = 1000*min(hr - hf, lf - lr)
        echo "hyst_mv = $&hy"
      else
        echo "vwin bench: vlo never rose"
      end
    else
      echo "vwin bench: vlo never fell"
    end
  else
    echo "vwin bench: vhi never fell"
  end
else
  echo "vwin bench: vhi never rose"
end
if vm > 0
  let rout = (vm - vm2)/20e-6
  echo "vmid_v = $&vm"
  echo "vmid_rout_ohm = $&rout"
end
let iua = -1e6*ir
let ioffua = -1e6*ioff
echo "ivreg_ua = $&iua"
echo "ivreg_off_ua = $&ioffua"
let offok = 0
if lo0 > 0.9*v(vdd)[0]
  if vloff < 0.1*v(vdd)[0]
    if vhoff < 0.1*v(vdd)[0]
      if ioffua < 1
        let offok = 1
      end
    end
  end
end
echo "en_off_ok = $&offok"
.endc
.end
