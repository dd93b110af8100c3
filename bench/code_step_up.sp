* pavsc code_step_up: enabled at code 0, the code changed to 15 in sleep (design review R2, H5)
* Figures (pavsc.codestep, post script): settle_us vref_min_v vref_v vref_step_mv err_mv
.param code=0 code_to=15 tstep=165u
.include $ROOT/bench/top.inc
.include $ROOT/bench/code_step.inc
.control
echo "code = 0"
echo "code_to = 15"
echo "tstep = 165e-6"
.endc
.end
