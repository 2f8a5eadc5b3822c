# 313: chop_at never ran: one name for two parameters

**Seen.** Every chop_at run in the fresh-clone CI ended with "fatal error in ngspice" before
any analysis, so input_error_slope_codes and offset_slope_codes had no value.

**Cause.** The row's `at` parameter `duty` (in %) and the fixture's clock duty (a fraction)
had the same name, and chop_at set `slope={slope}` over signoff's own `.param slope`: ngspice
met `{{duty}/100}` and a circular definition.

**Fix.** The fixture's clock duty is `cduty`; chop_run takes its codes as `lcode` and `scode`,
and chop_at sets `scode={slope}` and `clkduty={dutypc/100}` from `dutypc={duty}`. At tt, slope
codes 0 and 15 then gave an input-referred error of 17.4 and 15.4 µV and an offset of 15.0 and
9.1 µV (`signoff sim signoff/bgr.toml chop_at --corner tt`, schematic).
