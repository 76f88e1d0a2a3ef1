`timescale 1fs/1fs
module model_points;
  real vdd, vss = 0.0, vctrl, iref = 50e-6;
  logic en = 1'b0, b1 = 1'b0, b0 = 1'b0;
  logic clk_p, clk_n;
  logic pd = 1'b0;

  alyon_vco #(
`include "params.svh"
  ) dut (.*);

  // one point a line: band vctrl supply; prints band vctrl f_hz over
  // +cycles=N periods of clk_p
  integer fd, n, band, k, cycles;
  real v, s, t0;
  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 64;
    vdd = 1.8;
    vctrl = 0.8;
    fd = $fopen("points.txt", "r");
    if (fd == 0) begin
      $display("model_points: no points.txt");
      $finish;
    end
    en = 1'b1;
    @(posedge clk_p);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%d %f %f\n", band, v, s);
      if (n == 3) begin
        {b1, b0} = band[1:0];
        vctrl = v;
        vdd = s;
        // the change takes effect from the next half period
        repeat (2) @(posedge clk_p);
        t0 = $realtime;
        for (k = 0; k < cycles; k = k + 1) @(posedge clk_p);
        $display("point %0d %.6f %.12e", band, v, cycles * 1.0e15 / ($realtime - t0));
      end
    end
    $fclose(fd);
    $finish;
  end
endmodule
