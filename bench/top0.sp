* ==================================================================================================
* bench/top0.sp
* Whole circuit from enable at code 0
* ==================================================================================================
.param code=0 code_to=0 tstep=1
.include $ROOT/bench/top.inc
.include $ROOT/bench/top_run.inc
.control
echo "code = 0"
.endc
.end
