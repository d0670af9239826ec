// ---------------------------------------------------------------------------
// tb_dispersion.sv  Calibrated threshold of many model channels
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_dispersion;

  logic       clk, en, cal_en;
  logic       hit, rst, pwr, ready;
  logic [5:0] dac;

  nuthatch u_channel (.*);

  localparam real T_CLK  = 10.0;
  localparam int  WAKE_N = 400;   // cycles allowed for a wake-up
  localparam int  SLEEP_N = 30;   // cycles in sleep between channels

  initial clk = 1'b0;
  always #(T_CLK / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Channels: raw offset drawn from the transistor samples' mean and sigma
  // ---------------------------------------------------------------------------
  // +n=N +mean_uv=M +sigma_uv=S +seed=K +out=PATH; one line a channel: index, raw trip point
  // (mV), final code, calibrated trip point (mV), cycles to READY (0: no READY).
  int    n, seed, draw_seed, fd, k, cycles;
  int    mean_uv, sigma_uv;
  real   raw, cal;
  string out_path;

  initial begin
    en = 1'b0;
    cal_en = 1'b1;
    if (!$value$plusargs("n=%d", n) || !$value$plusargs("mean_uv=%d", mean_uv) ||
        !$value$plusargs("sigma_uv=%d", sigma_uv) || !$value$plusargs("seed=%d", seed) ||
        !$value$plusargs("out=%s", out_path))
      $fatal(1, "tb_dispersion: needs +n +mean_uv +sigma_uv +seed +out");
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "tb_dispersion: cannot write %s", out_path);
    $fdisplay(fd, "channel raw_mv code cal_mv cycles");
    draw_seed = seed;
    for (k = 0; k < n; k++) begin
      raw = real'($dist_normal(draw_seed, mean_uv, sigma_uv)) * 1e-6;
      u_channel.offset = raw;
      u_channel.seed   = seed + 1 + k;
      u_channel.seed_q = 0;
      repeat (SLEEP_N) @(posedge clk);
      #2 en = 1'b1;
      for (cycles = 0; cycles < WAKE_N && ready !== 1'b1; cycles++) @(posedge clk);
      // trip point in dVth: AOUT + offset + trim = VTH + dVth
      cal = raw + u_channel.trim(dac);
      $fdisplay(fd, "%0d %.5f %0d %.5f %0d", k, raw * 1e3, dac, cal * 1e3,
                (ready === 1'b1) ? cycles : 0);
      en = 1'b0;
    end
    $fclose(fd);
    $finish;
  end

endmodule
