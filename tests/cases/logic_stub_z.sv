// ---------------------------------------------------------------------------
// logic_stub_z.sv  Stand-in for cal_sar, for the reset test's own test
// ---------------------------------------------------------------------------
// RST floating while CLK is high: one count a rising edge, none a falling one.

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       cal_en,
    input  logic       hit,
    output logic       rst,
    output logic       pwr,
    output logic       ready,
    output logic [5:0] dac
);
  assign rst   = clk ? 1'bz : ~en;
  assign pwr   = en;
  assign ready = en;
  assign dac   = en ? 6'd5 : 6'd32;
endmodule
