chop_at: whole bgr chopped at 1 MHz, slope code {slope}, clk duty {duty} %, 2 pF on vref
.param lcode=32 scode={slope} dutypc={duty}
.param clkduty={dutypc/100}
.include chop_run.sp
.end
