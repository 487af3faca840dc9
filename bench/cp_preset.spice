* ------------------------------------------------------------------------------------------------
* cp_preset.spice: preset settling of the filter to vmid
* ------------------------------------------------------------------------------------------------
.options method=trap

* vreg at its nominal 1.45 V, the ldo benched on its own
vdd vdd 0 {vdd}
vreg vreg 0 1.45
vbgs vbgsrc 0 {vbg}
rbg vbgsrc vbg 5k

* logic inputs through kit inverters (source = inverse): up, dn idle; preset rises at 10 ns
vlo lo 0 0
vhi hi 0 1.8
vprx prx 0 pwl(0 1.8 10n 1.8 10.1n 0)
xiu hi 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiub lo 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xid hi 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xidb lo 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xip prx 0 0 vdd vdd preset sky130_fd_sc_hd__inv_2

* codes: N = 32, trim 00, pump off
vn24 n24 0 0
vn32 n32 0 1.8
vt0 trim0 0 0
vt1 trim1 0 0
ven pump_en 0 0

* vmid 0.725 V through 5 kOhm, the most that vwin may have
* pump A: filter from 0.2 V
vmsa vmsa 0 0.725
rma vmsa vmida 5k
xcpa up upb dn dnb n24 n32 trim0 trim1 pump_en preset vmida vbg vctrla c1a vreg 0 cp
xfa vctrla c1a 0 lpf
* pump B: filter from 1.3 V
vmsb vmsb 0 0.725
rmb vmsb vmidb 5k
xcpb up upb dn dnb n24 n32 trim0 trim1 pump_en preset vmidb vbg vctrlb c1b vreg 0 cp
xfb vctrlb c1b 0 lpf
* wire loads
cwva vctrla 0 20f
cwca c1a 0 20f
cwma vmida 0 20f
cwvb vctrlb 0 20f
cwcb c1b 0 20f
cwmb vmidb 0 20f
cwp preset 0 20f
.ic v(vctrla)=0.2 v(c1a)=0.2 v(vctrlb)=1.3 v(c1b)=1.3

.control
set num_threads=1
* settled: vctrl and c1 both within 5 mV of vmid from the preset edge on, the worse of A and B;
* a crossing not found leaves the value 1
let tset_vctrl_lo = 1
let tset_c1_lo = 1
let tset_vctrl_hi = 1
let tset_c1_hi = 1
tran 0.5n 4u
meas tran tset_vctrl_lo when v(vctrla)=0.720 cross=last
meas tran tset_c1_lo when v(c1a)=0.720 cross=last
meas tran tset_vctrl_hi when v(vctrlb)=0.730 cross=last
meas tran tset_c1_hi when v(c1b)=0.730 cross=last
let nt = length(time)
let ea1 = abs(v(vctrla)[nt-1]-0.725)
let ea2 = abs(v(c1a)[nt-1]-0.725)
let eb1 = abs(v(vctrlb)[nt-1]-0.725)
let eb2 = abs(v(c1b)[nt-1]-0.725)
let va0 = v(vctrla)[0]
let vb0 = v(vctrlb)[0]
if tset_vctrl_lo >= 1 or tset_c1_lo >= 1 or tset_vctrl_hi >= 1 or tset_c1_hi >= 1
  echo "error: a settling crossing was not found"
else
  if ea1 > 0.005 or ea2 > 0.005 or eb1 > 0.005 or eb2 > 0.005 or abs(va0-0.2) > 0.01 or abs(vb0-1.3) > 0.01
    echo "error: the filter did not start at 0.2/1.3 V or did not settle within 5 mV by 4 us"
  else
    let tlo = tset_vctrl_lo
    if tset_c1_lo > tlo
      let tlo = tset_c1_lo
    end
    let thi = tset_vctrl_hi
    if tset_c1_hi > thi
      let thi = tset_c1_hi
    end
    let preset_settle_lo_ns = (tlo - 10.05e-9)*1e9
    let preset_settle_hi_ns = (thi - 10.05e-9)*1e9
    let preset_settle_ns = preset_settle_lo_ns
    if preset_settle_hi_ns > preset_settle_ns
      let preset_settle_ns = preset_settle_hi_ns
    end
    echo "preset_settle_lo_ns = $&preset_settle_lo_ns"
    echo "preset_settle_hi_ns = $&preset_settle_hi_ns"
    echo "preset_settle_ns = $&preset_settle_ns"
  end
end
.endc
.end
