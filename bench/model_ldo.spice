* ------------------------------------------------------------------------------------------------
* model_ldo.spice: rail, rejection, noise, soft-start taps, bypass and the window comparator
* ------------------------------------------------------------------------------------------------
* The regulator with vwin on its rail, loaded with the ring: a current iring at the rail vring
* and the ring's own slope rring (a Thevenin source and resistor). Temperatures tlo, tmid, thi
* come first, each with its ring load; the corner's own temperature (tc) last, with the taps,
* bypass, the window's thresholds and the settling of a tap step.
* Parameters: tlo tmid thi tc, iring_N rring_N (N = lo, mid, hi, c), vring.
vsup vdd 0 dc {vdd} ac 1
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k
* codes through kit inverters from their sources (1.8 V levels): en = 1, byp = 0, ss1:ss0 = 3
ven  en_n  0 dc 0
vbyp byp_n 0 dc {vdd}
* vtap steps ss0 from 0 to 1 at 0.5 us in the transient; zero in every other analysis
vss0 ss0_n tap dc 0
vtap tap 0 pwl(0 0 0.5u 0 0.501u {-vdd})
vss1 ss1_n 0 dc 0
xi1 en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xi2 byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
xi3 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xi4 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2
xldo vdd 0 vbg vreg en byp ss0 ss1 ldo
* the ring's load: i = iring + (vreg - vring) / rring
vth vth 0 dc {vring - iring_c*rring_c}
rring vreg vth {rring_c}
* the window comparator on the rail; vctrl from a source, vhi and vlo into kit cells
vvc vctrl 0 pwl(0 0.75 1 0.75)
xvwin vctrl vhi vlo vmid en vreg vdd 0 vwin
xlh vhi 0 0 vdd vdd lh sky130_fd_sc_hd__inv_1
xll vlo 0 0 vdd vdd ll sky130_fd_sc_hd__inv_1
cw_vreg vreg 0 20f
cw_vctrl vctrl 0 20f
cw_vhi vhi 0 20f
cw_vlo vlo 0 20f
cw_vmid vmid 0 20f
.csparam vsupply = {vdd}
.csparam tlo = {tlo}
.csparam tmid = {tmid}
.csparam thi = {thi}
.csparam tc = {tc}
.csparam vring = {vring}
.csparam ilo = {iring_lo}
.csparam imid = {iring_mid}
.csparam ihi = {iring_hi}
.csparam ic = {iring_c}
.csparam rlo = {rring_lo}
.csparam rmid = {rring_mid}
.csparam rhi = {rring_hi}
.csparam rc = {rring_c}
.csparam rtap = {vring/iring_c}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
* default solver: KLU breaks .noise
* temperature 0
option temp = $&tlo
let vk = vring - ilo*rlo
alter rring = $&rlo
alter vth dc = $&vk
op
let vreg_k = v(vreg)
echo "ldo_t0 = $&tlo $&vreg_k"
ac dec 10 1e4 1e8
let hm = mag(v(vreg))
let hp = cph(v(vreg))
wrdata ldo_ac_0.txt hm hp
noise v(vreg) vsup dec 10 1e3 1e8
setplot previous
wrdata ldo_noise_0.txt onoise_spectrum

* temperature 1
option temp = $&tmid
let vk = vring - imid*rmid
alter rring = $&rmid
alter vth dc = $&vk
op
let vreg_k = v(vreg)
echo "ldo_t1 = $&tmid $&vreg_k"
ac dec 10 1e4 1e8
let hm = mag(v(vreg))
let hp = cph(v(vreg))
wrdata ldo_ac_1.txt hm hp
noise v(vreg) vsup dec 10 1e3 1e8
setplot previous
wrdata ldo_noise_1.txt onoise_spectrum

* temperature 2
option temp = $&thi
let vk = vring - ihi*rhi
alter rring = $&rhi
alter vth dc = $&vk
op
let vreg_k = v(vreg)
echo "ldo_t2 = $&thi $&vreg_k"
ac dec 10 1e4 1e8
let hm = mag(v(vreg))
let hp = cph(v(vreg))
wrdata ldo_ac_2.txt hm hp
noise v(vreg) vsup dec 10 1e3 1e8
setplot previous
wrdata ldo_noise_2.txt onoise_spectrum

* the corner's own temperature
option temp = $&tc
let vk = vring - ic*rc
alter rring = $&rc
alter vth dc = $&vk
op
let vreg3 = v(vreg)
let vmid3 = v(vmid)
let iring3 = (v(vreg) - v(vth))/rc
echo "ldo_vreg3 = $&vreg3"
echo "ldo_vmid = $&vmid3"
echo "ldo_iload = $&iring3"
* soft-start taps 0, 1, 2 (ss1:ss0; the sources are the codes' complements). The ring's slope
* holds only near the rail's full level, so the taps are loaded with the ring as a plain resistor.
alter rring = $&rtap
alter vth dc = 0
alter vss0 dc = $&vsupply
alter vss1 dc = $&vsupply
op
let v0 = v(vreg)
echo "ldo_vreg0 = $&v0"
alter vss0 dc = 0
op
let v1 = v(vreg)
echo "ldo_vreg1 = $&v1"
alter vss0 dc = $&vsupply
alter vss1 dc = 0
op
let v2 = v(vreg)
echo "ldo_vreg2 = $&v2"
* window thresholds: vctrl ramps 0.2 -> 1.3 V and back, 50 us each (22 mV/us), the tap at 3 from
* 0.5 us (vtap)
alter vvc pwl = [ 0 0.2 1u 0.2 51u 1.3 52u 1.3 102u 0.2 ]
tran 20n 102u 0 50n
wrdata vwin_ramp.txt v(vctrl) v(vhi) v(vlo)
alter vvc pwl = [ 0 0.75 1 0.75 ]
* settling of a tap step, 2 to 3, under load (vtap)
let vk = vring - ic*rc
alter rring = $&rc
alter vth dc = $&vk
alter vss0 dc = $&vsupply
tran 1n 3u 0 2n
wrdata ldo_tap.txt v(vreg)
* bypass
alter vss0 dc = 0
alter vbyp dc = 0
op
let vb = v(vreg)
let vsupv = v(vdd)
echo "ldo_byp = $&vb $&vsupv"
ac dec 10 1e4 1e8
let hm = mag(v(vreg))
let hp = cph(v(vreg))
wrdata ldo_ac_byp.txt hm hp
.endc
.end
