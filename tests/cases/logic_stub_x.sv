// ---------------------------------------------------------------------------
// logic_stub_x.sv  Stand-in for cal_sar, for the reset test's own test
// ---------------------------------------------------------------------------
// READY and DAC unknown throughout: two counts an edge.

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
  assign ready = 1'bx;
  assign dac   = 6'bxxxx00;
endmodule
