// ---------------------------------------------------------------------------
// tb_reset.sv  Unknown outputs of the calibration logic, Icarus
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The kit's clock gate is in cal_sar; its registers start as X, as Icarus leaves them.
module tb_reset;

  logic       clk, en, cal_en, hit;
  logic       rst, pwr, ready;
  logic [5:0] dac;

  cal_sar u_logic (.*);

  localparam real T_CLK   = 10.0;
  localparam int  SLEEP_N = 12;     // cycles in sleep between wake-ups
  localparam int  WAKE_N  = 300;    // cycles awake, READY included
  localparam int  CUT_N   = 70;     // cycles awake when EN drops mid-sequence
  localparam int  THR     = 40;     // comparator: HIT when the code is above this

  initial clk = 1'b0;
  always #(T_CLK / 2) clk = ~clk;

  // comparator stand-in: CLK rising while PWR, held at 0 otherwise
  initial hit = 1'b0;
  always @(posedge clk or negedge pwr)
    if (pwr !== 1'b1) hit <= 1'b0;
    else              hit <= (dac > THR);

  // ---------------------------------------------------------------------------
  // Unknowns: every output, half a ns after each CLK edge
  // ---------------------------------------------------------------------------
  int    unknowns = 0;
  int    edges    = 0;
  string where    = "sleep from time 0";

  function automatic void count(input string name, input logic [5:0] v);
    if ($isunknown(v)) begin
      unknowns++;
      if (unknowns <= 20)
        $display("UNKNOWN at %0.1f ns, %s: %s %b", $realtime, where, name, v);
    end
  endfunction

  always @(clk) begin
    #0.5;
    edges++;
    count("rst", 6'(rst));
    count("pwr", 6'(pwr));
    count("ready", 6'(ready));
    count("dac", dac);
  end

  // ---------------------------------------------------------------------------
  // Wake-ups
  // ---------------------------------------------------------------------------
  // EN's rise, then its drop, in ns after a CLK rise; CLK rises at 5 ns + k 10 ns.
  real rise_ph[8] = '{0.0, 0.5, 2.5, 4.9, 5.0, 5.5, 7.5, 9.9};
  real drop_ph[8] = '{3.0, 0.0, 5.0, 8.0, 1.0, 9.9, 5.5, 2.5};
  int  readies = 0;
  int  i, k;
  bit  seen;

  initial begin
    en     = 1'b0;
    cal_en = 1'b1;
    repeat (SLEEP_N) @(posedge clk);
    for (k = 0; k < 2 * $size(rise_ph); k++) begin
      cal_en = (k < $size(rise_ph));
      i      = k % $size(rise_ph);
      @(posedge clk);
      #(rise_ph[i]) en = 1'b1;
      where = $sformatf("awake, cal_en %b, EN rose %.1f ns after CLK", cal_en, rise_ph[i]);
      // odd runs: EN drops mid-sequence; even: after READY
      seen = 0;
      repeat ((k % 2) ? CUT_N : WAKE_N) begin
        @(posedge clk);
        if (ready === 1'b1) seen = 1;
      end
      if (k % 2 == 0) begin
        if (seen) readies++;
        else $display("NO READY: %s", where);
      end
      #(drop_ph[i]) en = 1'b0;
      where = $sformatf("sleep, EN dropped %.1f ns after CLK", drop_ph[i]);
      repeat (SLEEP_N) @(posedge clk);
    end
    $display("tb_reset: %0d edges, %0d of %0d wake-ups to READY", edges, readies, $size(rise_ph));
    $display("edges = %0d", edges);
    $display("readies = %0d", readies);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
