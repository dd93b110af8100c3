* ==================================================================================================
* bench/noise_ota.inc
* OTA in refresh at code 15, for .noise
* ==================================================================================================
* Set the operating point through a DC-only choke from OUT to X fed with OUT - 2.4 V. The choke is
* noiseless and open above a few uHz.

xo_bias o_vdd 0 o_hi o_lo o_ibota o_ibcn o_ibcp o_ibrmp pavsc_ibias
* ramp sink, idle
xo_ramp 0     0 0    0 0 o_lo o_hi o_lo o_hi 0 o_ibrmp pavsc_rampsink
xo_ota  o_vdd 0 o_hi o_lo o_lo o_hi o_inp o_x o_out o_lo o_hi o_lo o_hi o_lo o_hi o_lo o_hi o_hi o_lo
+ 0 o_ibota o_ibcn o_ibcp pavsc_ota
xo_arr 0 0 0 0 0 o_x o_outa 0 pavsc_caparray
* s6 and s3 closed
xo_s6n  o_outa o_hi   o_out 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xo_s6p  o_outa o_lo   o_out o_vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xo_s3n  o_vref o_hi   o_out 0 sg13_hv_nmos w=0.5u l=1u ng=1 m=1
xo_s3p  o_vref o_lo   o_out o_vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
xo_cl0  o_vref 0      cap_cmim w=57.7e-6 l=57.7e-6 m=1
xo_cl1  o_vref 0      cap_cmim w=57.7e-6 l=57.7e-6 m=1
xo_cl2  o_vref 0      cap_cmim w=57.7e-6 l=57.7e-6 m=1
xo_cl3  o_vref 0      cap_cmim w=57.7e-6 l=57.7e-6 m=1
xo_cl4  o_vref 0      cap_cmim w=57.7e-6 l=57.7e-6 m=1
xo_cl5  o_vref 0      cap_cmim w=57.7e-6 l=57.7e-6 m=1
xo_cl6  o_vref 0      cap_cmim w=57.7e-6 l=57.7e-6 m=1
xo_cl7  o_vref 0      cap_cmim w=57.7e-6 l=57.7e-6 m=1
xo_cl8  o_vref 0      cap_cmim w=57.7e-6 l=57.7e-6 m=1
xo_cl9  o_vref 0      cap_cmim w=57.7e-6 l=57.7e-6 m=1
xo_gate 0      o_vref 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
vo_dd   o_vdd  0      {vdd}
ro_hi   o_vdd  o_hi   1k
vo_lo   o_lo   0      0
vo_inp  o_inp  0      DC 0 AC 1
eo_dc   o_xdc  0      o_out o_set 1
lo_dc   o_xdc  o_x    1e12
vo_set  o_set  0      2.4
