clkgen: divide-by-two two-phase clock generator at {vdd}, 50 % clk duty, loaded by the chopper switch gates
.param clkduty=0.5
.include clkgen_run.sp
.end
