* ==================================================================================================
* bench/top15.sp
* Whole circuit from enable at code 15
* ==================================================================================================
.param code=15 code_to=15 tstep=1
.include $ROOT/bench/top.inc
.include $ROOT/bench/top_run.inc
.control
echo "code = 15"
.endc
.end
