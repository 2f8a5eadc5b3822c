// model bench driver

`timescale 1ns / 1ps

module model_points;
  real vdd = 3.3, temp = 27.0, vref;
  logic en = 1'b0, clk = 1'b0;
  logic [5:0] lvl = 6'd32;
  logic [3:0] slp = 4'd8;
  bgr dut (.vdd(vdd), .temp(temp), .en(en), .clk(clk), .lvl(lvl), .slp(slp), .vref(vref));

  string points, values;
  integer fin, fout, level, slope;
  real t, v;

  initial begin
    #1;

    // static values at each point: mean, phase 0, phase 1
    if (!$value$plusargs("points=%s", points) || !$value$plusargs("values=%s", values))
      $fatal(1, "give +points=FILE and +values=FILE");
    fin = $fopen(points, "r");
    fout = $fopen(values, "w");
    if (fin == 0 || fout == 0) $fatal(1, "cannot open %s or %s", points, values);
    while ($fscanf(fin, "%f %f %d %d\n", t, v, level, slope) == 4)
      $fdisplay(fout, "%.9e %.9e %.9e", dut.v_mean(t, v, level, slope),
                dut.v_phase(t, v, level, slope, dut.VOS_RAW), dut.v_phase(t, v, level, slope, -dut.VOS_RAW));
    $fclose(fin);
    $fclose(fout);

    $finish;
  end
endmodule
