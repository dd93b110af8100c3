* ==================================================================================================
* bench/array_ratio.sp
* C_S(15)/C_A of the drawn array
* ==================================================================================================
* Hold every bottom plate at 0 V with its own source, so that each source's current counts only
* that plate's coupling to X.
vx   x    0   dc  0 ac 1
vb0  bp0  0   0
vb1  bp1  0   0
vb2  bp2  0   0
vb3  bp3  0   0
vb4  bp4  0   0
voa  outa 0   0
xarr bp0  bp1 bp2 bp3 bp4 x outa 0 pavsc_caparray

.control
ac lin 1 100k 100k
let w = 2*pi*100e3
let cs = (abs(imag(i(vb0))) + abs(imag(i(vb1))) + abs(imag(i(vb2))) + abs(imag(i(vb3))) + abs(imag(i(vb4))))/w
let ca = abs(imag(i(voa)))/w
let cs_pf = cs*1e12
let ca_pf = ca*1e12
let ratio_err_pct = abs(cs/ca/2 - 1)*100
echo "cs_pf = $&cs_pf"
echo "ca_pf = $&ca_pf"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
