// ---------------------------------------------------------------------------
// tb_rise.sv  The model's AOUT step for 15k electrons
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_rise;

  logic clk = 1'b0, en = 1'b0, cal_en = 1'b0;
  logic hit, rst, pwr, ready;
  logic [5:0] dac;

  nuthatch u_channel (.*);

  // Step of 15k electrons at 20 ns; AOUT's small-signal part every 5 ps to 100 ns
  string out_path;
  int    fd;
  initial begin
    if (!$value$plusargs("out=%s", out_path)) out_path = "model_rise.dat";
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "tb_rise: cannot write %s", out_path);
    $fdisplay(fd, "time va");
    fork
      #20 u_channel.inject(15000.0);
      repeat (20001) begin
        $fdisplay(fd, "%.4e %.6e", $realtime * 1e-9, u_channel.va);
        #0.005;
      end
    join
    $fclose(fd);
    $finish;
  end

endmodule
