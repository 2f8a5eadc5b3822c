chop_at: whole bgr chopped at 1 MHz, slope code {slope}, clk duty {duty} %, 2 pF on vref
.param level=32 slope={slope} clkduty={{duty}/100}
.include chop_run.sp
.end
