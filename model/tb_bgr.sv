// bgr model testbench

`timescale 1ns / 1ps

module tb_bgr;
  real vdd = 3.3, temp = 27.0, vref, vref_chop;
  logic en = 1'b0, clk = 1'b0;
  logic [5:0] lvl = 6'd32;
  logic [3:0] slp = 4'd8;
  integer failures = 0;
  real high, low, settled;

  bgr dut (.vdd(vdd), .temp(temp), .en(en), .clk(clk), .lvl(lvl), .slp(slp), .vref(vref));
  bgr #(.VOS_RAW(2e-3)) chopped (.vdd(vdd), .temp(temp), .en(en), .clk(clk), .lvl(lvl), .slp(slp),
                                 .vref(vref_chop));

  always #500 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("tb_bgr: FAIL %s (vref %g V at %0t ns)", what, vref, $time);
    end
  endtask

  // flag an unknown output at every step: a NaN compares unequal to itself
  always #10 begin
    check(vref == vref && vref_chop == vref_chop, "vref is a number");
    check($isunknown(dut.phase) == 0, "chopper phase known");
  end

  initial begin
    // hold en low from time zero
    $display("tb_bgr: en low from time zero");
    #20000;
    check(vref == 0.0 && vref_chop == 0.0, "vref at 0 V with en low");

    // enable and settle
    $display("tb_bgr: en rises");
    en = 1'b1;
    #100000;
    settled = dut.v_mean(temp, vdd, lvl, slp);
    check(settled > 0.59 && settled < 0.61, "untrimmed output within 10 mV of 0.600 V");
    check(vref > 0.99 * settled && vref < 1.01 * settled, "within 1 % of final 100 us after en");

    // ripple of a 2 mV raw offset over two clock periods
    high = vref_chop;
    low = vref_chop;
    repeat (200) begin
      #10;
      if (vref_chop > high) high = vref_chop;
      if (vref_chop < low) low = vref_chop;
    end
    $display("tb_bgr: ripple %.4f mV p-p with a 2 mV raw offset", (high - low) * 1e3);
    check(high - low > 1e-6 && high - low < 1e-3, "ripple between 1 uV and 1 mV");
    check(vref - low > -1e-4 && high - vref > -1e-4, "chopped output centred on the mean");

    // codes move the output the right way
    check(dut.v_mean(temp, vdd, 33, 8) > dut.v_mean(temp, vdd, 32, 8), "level code raises the output");
    check(dut.v_mean(105.0, vdd, 32, 15) - dut.v_mean(-40.0, vdd, 32, 15)
          > dut.v_mean(105.0, vdd, 32, 0) - dut.v_mean(-40.0, vdd, 32, 0), "slope code raises the PTAT part");

    // disable: decay through the filter
    $display("tb_bgr: en falls");
    en = 1'b0;
    #60000;
    check(vref < 0.01 * settled, "decayed below 1 % 60 us after en fell");

    if (failures == 0) $display("tb_bgr: PASS");
    else $display("tb_bgr: %0d failures", failures);
    $finish;
  end
endmodule
