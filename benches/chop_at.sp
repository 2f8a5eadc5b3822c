chop_at: whole bgr, clk at 1 MHz and {duty} % duty chopping at 500 kHz, slope code {slope}, 2 pF on vref
.param lcode=32 scode={slope} dutypc={duty}
.param clkduty={dutypc/100}
.include chop_run.sp
.end
