clkgen_at: divide-by-two two-phase clock generator at {vdd}, clk duty {duty} %, loaded by the chopper switch gates
.param dutypc={duty}
.param clkduty={dutypc/100}
.include clkgen_run.sp
.end
