chop: whole bgr, clk at 1 MHz and 50 % duty chopping at 500 kHz, mid codes, 2 pF on vref
.param lcode=32 scode=8 clkduty=0.5
.include chop_run.sp
.end
