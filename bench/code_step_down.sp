* pavsc code_step_down: enabled at code 15, the code changed to 0 in sleep (design review R2, H5)
* Figures (pavsc.codestep, post script): settle_us vref_min_v vref_v vref_step_mv err_mv
.param code=15 code_to=0 tstep=165u
.include $ROOT/bench/top.inc
.include $ROOT/bench/code_step.inc
.control
echo "code = 15"
echo "code_to = 0"
echo "tstep = 165e-6"
.endc
.end
