chop: whole bgr chopped at 1 MHz, mid codes, 50 % clk duty, 2 pF on vref
.param lcode=32 scode=8 clkduty=0.5
.include chop_run.sp
.end
