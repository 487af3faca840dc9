* ------------------------------------------------------------------------------------------------
* cross_lpf.spice: the filter's R, C1 and C2 at the crossings
* ------------------------------------------------------------------------------------------------

* one copy driven at vctrl (c1 held), one at c1 (vctrl held)
va va 0 dc 0.75 ac 1
vca ca 0 0.75
xa va ca 0 lpf
vb vb 0 0.75
vcb cb 0 dc 0.75 ac 1
xb vb cb 0 lpf

.control
set num_threads=1
ac lin 1 100k 100k
let ya = -i(va)
let yb = -i(vcb)
let r = 1/real(ya)/1e3
let c2 = imag(ya)/(2*pi*1e5)*1e12
let c1 = imag(yb)/(2*pi*1e5)*1e12
let dr = 100*(r/28 - 1)
let dc1 = 100*(c1/48 - 1)
let dc2 = 100*(c2/2 - 1)
let fz = 1e6/(2*pi*r*c1)
echo "lpf_r_kohm = $&r"
echo "lpf_c1_pf = $&c1"
echo "lpf_c2_pf = $&c2"
echo "lpf_r_dev_pct = $&dr"
echo "lpf_c1_dev_pct = $&dc1"
echo "lpf_c2_dev_pct = $&dc2"
echo "lpf_zero_khz = $&fz"
.endc
.end
