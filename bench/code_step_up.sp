* ==================================================================================================
* bench/code_step_up.sp
* Code 0 to 15 in sleep
* ==================================================================================================
.param code=0 code_to=15 tstep=165u
.include $ROOT/bench/top.inc
.include $ROOT/bench/code_step.inc
.control
echo "code = 0"
echo "code_to = 15"
echo "tstep = 165e-6"
.endc
.end
