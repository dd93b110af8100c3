* ==================================================================================================
* bench/noise_alpha.inc
* Charge kick on VREF and the hold's reads
* ==================================================================================================

* ---- Kick ----------------------------------------------------------------------------------------
* Take 250 fC from C_L in the first steady sleep, about -4.9 mV on 50.5 pF. The kick is a
* transconductor driven by a PWL voltage so that the table records when it ran, and its edges sit
* a quarter clock away from the clock's edges to keep them off the controller's events.
vkick kick 0    pwl(0 0 167.25u 0 167.26u 1 171.25u 1 171.26u 0)
gkick vref 0    kick 0 62.5n

* ---- Run and records -----------------------------------------------------------------------------
* Stop at 414 us, 1 us past the read after the fifth refresh that follows the kick (s3 opens at
* 412.5 us).
.control
save v(vref) v(s3) v(en) v(kick) v(vddl)
tran 100n 414u
let vref = v(vref)
let s3 = v(s3)
let en = v(en)
let kick = v(kick)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata alpha.txt vref s3 en kick
let vddl_v = v(vddl)[length(v(vddl)) - 1]
echo "vddl = $&vddl_v"
.endc
