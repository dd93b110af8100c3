* pavsc top0: the whole circuit from enable at code 0 (V_REF = 0.6 V nominal)
* Figures (pavsc.top, post script): vref_v err_mv vref_step_mv startup_err_mv settle_us idd_ua
* x_min_v residual_mv bp_at_s4_mv trim
.param code=0 code_to=0 tstep=1
.include $ROOT/bench/top.inc
.include $ROOT/bench/top_run.inc
.control
echo "code = 0"
.endc
.end
