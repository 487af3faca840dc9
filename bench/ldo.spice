* ------------------------------------------------------------------------------------------------
* ldo.spice: regulated rail at full load; rejection, level, noise, bypass
* ------------------------------------------------------------------------------------------------
* rail load: 8 mA; the ring draws 7.5 mA at tt and 9.1 mA at ff at 800 MHz, which --at iring=9.5m
* covers; cring an estimate
.param iring = 8m
.param cring = 5p

vsup vdd 0 dc {vdd} ac 1
* the chip's bandgap pin: {vbg} behind 5 kOhm
vbgs vbgsrc 0 dc {vbg}
rbgs vbgsrc vbg 5k

* codes through kit inverters from their sources (1.8 V levels): en = 1, byp = 0, ss1:ss0 = 3
ven  en_n  0 dc 0
vbyp byp_n 0 dc {vdd}
vss0 ss0_n 0 dc 0
vss1 ss1_n 0 dc 0
xi1 en_n  0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
xi2 byp_n 0 0 vdd vdd byp sky130_fd_sc_hd__inv_2
xi3 ss0_n 0 0 vdd vdd ss0 sky130_fd_sc_hd__inv_2
xi4 ss1_n 0 0 vdd vdd ss1 sky130_fd_sc_hd__inv_2

xdut vdd 0 vbg vreg en byp ss0 ss1 ldo

* the ring's mean current and capacitance on vreg
iload_ring vreg 0 dc {iring}
cload_ring vreg 0 {cring}

.control
set num_threads=1
op
let vreg_dc = v(vreg)
echo "vreg_v = $&vreg_dc"
* own supply current beside the load, and its power at the corner's vdd
let own = (-i(vsup) - @iload_ring[dc])*1e6
let pown = own*v(vdd)*1e-3
echo "own_ua = $&own"
echo "power_mw = $&pown"
* supply rejection, one frequency an analysis, so each value comes from its own run
ac lin 1 1e5 1e5
let r100k = -db(v(vreg))
echo "psrr_100k_db = $&r100k"
ac lin 1 1e6 1e6
let r1m = -db(v(vreg))
echo "psrr_1m_db = $&r1m"
ac lin 1 1e7 1e7
let r10m = -db(v(vreg))
echo "psrr_10m_db = $&r10m"
* output noise at 1 MHz (default solver: KLU breaks .noise)
noise v(vreg) vsup lin 1 1e6 1e6
let n1m = onoise_spectrum*1e9
echo "noise_1m_nv = $&n1m"
* output noise from 100 kHz to 10 MHz, ten points a decade: its value at 100 kHz and its largest
noise v(vreg) vsup dec 10 1e5 1e7
setplot previous
let nsp = onoise_spectrum*1e9
let n100k = nsp[0]
let nmax = vecmax(nsp)
echo "noise_100k_nv = $&n100k"
echo "noise_max_nv = $&nmax"
* bypass: byp = 1 at 8 mA
alter vbyp dc = 0
op
let drop = (v(vdd) - v(vreg))*1000
echo "byp_drop_mv = $&drop"
.endc
.end
