// ---------------------------------------------------------------------------
// cal_sar_cosim.sv  Calibration logic in ngspice's d_cosim vectors
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim with Verilator reorders ports, so the logic meets ngspice as one
// input vector and one output vector, most significant bit first.
module cal_sar_cosim (
    input  logic [3:0] in_v,   // {clk, cal_en, hit, en}
    output logic [8:0] out_v   // {rst, pwr, ready, dac[5:0]}
);

  logic       rst, pwr, ready;
  logic [5:0] dac;

  cal_sar u_cal_sar (
      .clk   (in_v[3]),
      .cal_en(in_v[2]),
      .hit   (in_v[1]),
      .en    (in_v[0]),
      .rst   (rst),
      .pwr   (pwr),
      .ready (ready),
      .dac   (dac)
  );

  assign out_v = {rst, pwr, ready, dac};

endmodule
