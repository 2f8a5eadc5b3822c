startup: whole bgr, supply ramp 0 -> {vdd} in {tramp}, en riding the supply, clk running
.param tr={tramp} tclkd=0
.include startup_run.sp
.end
