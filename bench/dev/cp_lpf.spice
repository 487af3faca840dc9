* ------------------------------------------------------------------------------------------------
* cp_lpf.spice: the filter's R, C1 and C2 at the corner
* ------------------------------------------------------------------------------------------------
va va 0 dc 0 ac 1
vca ca 0 0
xa va ca 0 lpf
vb vb 0 0
vcb cb 0 dc 0 ac 1
xb vb cb 0 lpf
.control
set num_threads=1
ac lin 1 100k 100k
let ya = -i(va)
let yb = -i(vcb)
let r = 1/real(ya)/1e3
let c2 = imag(ya)/(2*pi*1e5)*1e12
let c1 = imag(yb)/(2*pi*1e5)*1e12
echo "lpf_r_kohm = $&r"
echo "lpf_c1_pf = $&c1"
echo "lpf_c2_pf = $&c2"
.endc
.end
