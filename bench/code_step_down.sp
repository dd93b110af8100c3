* ==================================================================================================
* bench/code_step_down.sp
* Code 15 to 0 in sleep
* ==================================================================================================
.param code=15 code_to=0 tstep=165u
.include $ROOT/bench/top.inc
.include $ROOT/bench/code_step.inc
.control
echo "code = 15"
echo "code_to = 0"
echo "tstep = 165e-6"
.endc
.end
