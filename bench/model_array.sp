* ==================================================================================================
* bench/model_array.sp
* Array capacitances for the model
* ==================================================================================================
* Hold every bottom plate at 0 V with its own source, so that each source's current counts only
* that plate's coupling to X. cpx_f is the rest of X's capacitance.
vx   x    0   dc  0 ac 1
vb0  bp0  0   0
vb1  bp1  0   0
vb2  bp2  0   0
vb3  bp3  0   0
vb4  bp4  0   0
voa  outa 0   0
xarr bp0  bp1 bp2 bp3 bp4 x outa 0 pavsc_caparray

.control
set num_threads=1
ac lin 1 100k 100k
let w = 2*pi*100e3
let cs0_f = abs(imag(i(vb0)))/w
let cs1_f = abs(imag(i(vb1)))/w
let cs2_f = abs(imag(i(vb2)))/w
let cs3_f = abs(imag(i(vb3)))/w
let cs4_f = abs(imag(i(vb4)))/w
let ca_f = abs(imag(i(voa)))/w
let cx_f = abs(imag(i(vx)))/w
let cpx_f = cx_f - cs0_f - cs1_f - cs2_f - cs3_f - cs4_f - ca_f
echo "cs0_f = $&cs0_f"
echo "cs1_f = $&cs1_f"
echo "cs2_f = $&cs2_f"
echo "cs3_f = $&cs3_f"
echo "cs4_f = $&cs4_f"
echo "ca_f = $&ca_f"
echo "cpx_f = $&cpx_f"
.endc
.end
