// ---------------------------------------------------------------------------
// logic_stub_known.sv  Stand-in for cal_sar, for the reset test's own test
// ---------------------------------------------------------------------------
// Outputs all known: the reset test must count none.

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
  assign rst   = ~en;
  assign pwr   = en;
  assign ready = en;
  assign dac   = en ? 6'd5 : 6'd32;
endmodule
