startup_held: whole bgr, supply ramp in {tramp} with clk held low, clk starting 60 us later
.param tr={tramp} tclkd=60u
.include startup_run.sp
.end
