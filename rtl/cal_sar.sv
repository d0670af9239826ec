// ---------------------------------------------------------------------------
// cal_sar.sv  Wake-up sequencer and threshold calibration search
// ---------------------------------------------------------------------------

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

  // ---------------------------------------------------------------------------
  // Always-on part
  // ---------------------------------------------------------------------------
  // Only this part stays on VDD in sleep: the clock gate, the EN synchroniser and
  // the output clamps. The sequencer (cal_sar_core) sits behind the supply switch
  // (blocks/logic_switch.spice), which EN opens; its rail comes up while the
  // synchroniser still holds its reset.

  // ---------------------------------------------------------------------------
  // Clock gate
  // ---------------------------------------------------------------------------
  // The kit's latch-based gate passes CLK only while EN is high, so in sleep no
  // register of this block sees a clock edge.
  logic gclk;
  sg13g2_lgcp_1 u_clock_gate (.GCLK(gclk), .CLK(clk), .GATE(en));

  // ---------------------------------------------------------------------------
  // Reset: asserted at once when EN falls, released on the second falling edge
  // ---------------------------------------------------------------------------
  logic [1:0] en_sync;
  always_ff @(negedge gclk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  end

  // ---------------------------------------------------------------------------
  // Sequencer, switched supply
  // ---------------------------------------------------------------------------
  logic       rst_q, ready_q;
  logic [5:0] dac_q;
  cal_sar_core u_core (
      .gclk   (gclk),
      .arst_n (en_sync[1]),
      .cal_en (cal_en),
      .hit    (hit),
      .rst_q  (rst_q),
      .ready_q(ready_q),
      .dac_q  (dac_q)
  );

  // ---------------------------------------------------------------------------
  // Output clamps
  // ---------------------------------------------------------------------------
  // While EN is low the outputs are the sleep values by EN alone, whatever the
  // switched rail holds. Each clamp's input from the sequencer meets a device in
  // series that EN holds off, so a sagging input draws no current through it.
  logic en_n;
  sg13g2_inv_1 u_en_n   (.Y(en_n),   .A(en));
  sg13g2_or2_1  u_rst   (.X(rst),    .A(rst_q),    .B(en_n));
  sg13g2_and2_1 u_ready (.X(ready),  .A(ready_q),  .B(en));
  sg13g2_or2_1  u_dac5  (.X(dac[5]), .A(dac_q[5]), .B(en_n));
  sg13g2_and2_1 u_dac4  (.X(dac[4]), .A(dac_q[4]), .B(en));
  sg13g2_and2_1 u_dac3  (.X(dac[3]), .A(dac_q[3]), .B(en));
  sg13g2_and2_1 u_dac2  (.X(dac[2]), .A(dac_q[2]), .B(en));
  sg13g2_and2_1 u_dac1  (.X(dac[1]), .A(dac_q[1]), .B(en));
  sg13g2_and2_1 u_dac0  (.X(dac[0]), .A(dac_q[0]), .B(en));
  assign pwr = en;

endmodule

// ---------------------------------------------------------------------------
// Sequencer
// ---------------------------------------------------------------------------
// Counts are in CLK cycles of 10 ns.  RST_MIN holds the reset until the filters
// bypassed while RST is high hold settled lines (400 ns at ff_1p32_85); the
// coarse searches and SETTLE_EXTRA wait out the release's tail, and SETTLE_MAX
// bounds that wait at 2.6 Rf*Cf at ss_1p08_m20; each vote round is 16
// decisions, and the two rounds span two Rf*Cf at ss_1p08_m20.  Two searches
// must agree exactly: within 1 LSB, two noisy searches 120 ns apart agreed on a
// tail that moved 2 LSB between them (logic bench, scenario slow, seed 17).
module cal_sar_core #(
    parameter int RST_MIN      = 40,
    parameter int RST_OK_N     = 4,
    parameter int RST_MAX      = 70,
    parameter int AGREE_TOL    = 0,
    parameter int SEARCH_GAP   = 6,
    parameter int SETTLE_EXTRA = 25,
    parameter int SETTLE_MAX   = 44,
    parameter int VOTE_LOG2M   = 2
) (
    input  logic       gclk,
    input  logic       arst_n,
    input  logic       cal_en,
    input  logic       hit,
    output logic       rst_q,
    output logic       ready_q,
    output logic [5:0] dac_q
);

  // ---------------------------------------------------------------------------
  // Clock gate
  // ---------------------------------------------------------------------------
  // A second gate stops the sequencer once READY is set, so the logic draws no
  // clock power while the channel takes data; it opens again when EN drops and
  // resets READY.
  logic sclk;
  sg13g2_lgcp_1 u_run_gate (.GCLK(sclk), .CLK(gclk), .GATE(~ready_q));

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam int VOTE_M = 1 << VOTE_LOG2M;     // decisions per dither code
  localparam int VOTE_N = 4 * VOTE_M;          // decisions in one vote round
  localparam int CMAX   = (RST_MAX > SETTLE_MAX) ? RST_MAX : SETTLE_MAX;
  localparam int CW     = $clog2(CMAX + 2);    // width of the cycle counters
  localparam int VW     = VOTE_LOG2M + 3;      // holds 0 .. VOTE_N

  localparam logic [5:0] CODE_MID = 6'd32;
  localparam logic [5:0] CODE_MAX = 6'd63;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  typedef enum logic [2:0] {
    S_RESET, S_COARSE, S_GAP, S_EXTRA, S_FINAL, S_VOTE, S_BYPASS, S_DONE
  } state_t;

  state_t         state;
  logic [CW-1:0]  cnt;          // cycles in RESET, GAP, EXTRA
  logic [CW-1:0]  settle_cnt;   // cycles since the reset release
  logic [2:0]     inrange;      // consecutive in-range decisions in RESET
  logic [5:0]     trial;        // one-hot trial bit of the running search
  logic [5:0]     prev;         // previous coarse result
  logic           prev_ok;      // prev exists and is not an end code
  logic [5:0]     result;       // FINAL result C
  logic [5:0]     centre;       // code the running round dithers about
  logic           second;       // the second vote round runs
  logic [VW-1:0]  vote_idx;     // decisions read in this round
  logic [VW-1:0]  hits;         // HIT = 1 decisions in this round
  logic [VW-1:0]  hits1;        // HIT = 1 decisions of the first round

  // ---------------------------------------------------------------------------
  // Combinational helpers
  // ---------------------------------------------------------------------------
  // SAR step: the decision on the code now applied.
  logic [5:0] sar_code;         // code with the trial bit kept or cleared
  logic       sar_last;         // the trial bit was the LSB
  assign sar_code = hit ? (dac_q & ~trial) : dac_q;
  assign sar_last = trial[0];

  function automatic logic is_end(input logic [5:0] c);
    return (c == 6'd0) || (c == CODE_MAX);
  endfunction

  function automatic logic close(input logic [5:0] a, input logic [5:0] b);
    logic [5:0] d;
    d = (a > b) ? (a - b) : (b - a);
    return d <= 6'(AGREE_TOL);
  endfunction

  // Dither code number i (0..3) around C: C - 1 + i, clipped to 0..63.
  function automatic logic [5:0] dither(input logic [5:0] c, input logic [1:0] i);
    logic [7:0] v;
    v = {2'b00, c} + {6'b0, i};              // C + i, then - 1
    if (v == 8'd0)        return 6'd0;
    else if (v > 8'd64)   return CODE_MAX;
    else                  return 6'(v - 8'd1);
  endfunction

  // Centre of the second round: C + 2 - floor(K1 / VOTE_M), clipped to 0..63.
  function automatic logic [5:0] recentre(input logic [5:0] c, input logic [VW-1:0] k);
    logic signed [8:0] v;
    v = $signed({3'b000, c}) + 9'sd2 - $signed(9'(k >> VOTE_LOG2M));
    if (v < 0)                  return 6'd0;
    else if (v > 9'sd63)        return CODE_MAX;
    else                        return v[5:0];
  endfunction

  // Final code: the mean of both rounds' estimates C + 2.5 - K / VOTE_M,
  // rounded half up, clipped to 0..63.
  function automatic logic [5:0] voted(input logic [5:0] c1, input logic [5:0] c2,
                                       input logic [VW-1:0] k1, input logic [VW-1:0] k2);
    logic signed [15:0] n;
    n = 16'(VOTE_M) * ($signed({10'b0, c1}) + $signed({10'b0, c2}) + 16'sd6)
        - $signed({{(16-VW){1'b0}}, k1}) - $signed({{(16-VW){1'b0}}, k2});
    n = n >>> (VOTE_LOG2M + 1);
    if (n < 0)                  return 6'd0;
    else if (n > 16'sd63)       return CODE_MAX;
    else                        return n[5:0];
  endfunction

  logic [VW-1:0] hits_next;
  assign hits_next = hits + VW'(hit);

  logic [CW-1:0] settle_next;
  assign settle_next = settle_cnt + 1'b1;

  // In RESET the DAC alternates between its end codes: the baseline is within the DAC's
  // range when code 0 gives HIT = 0 and code 63 gives HIT = 1.
  logic       in_range;
  logic [2:0] inrange_next;
  assign in_range     = ((dac_q == 6'd0) && !hit) || ((dac_q == CODE_MAX) && hit);
  assign inrange_next = !in_range ? 3'd0 : ((inrange == 3'd7) ? 3'd7 : inrange + 3'd1);

  // ---------------------------------------------------------------------------
  // Sequencer: every register on the falling edge of the sequencer's clock
  // ---------------------------------------------------------------------------
  always_ff @(negedge sclk or negedge arst_n) begin
    if (!arst_n) begin
      state      <= S_RESET;
      rst_q      <= 1'b1;
      ready_q    <= 1'b0;
      dac_q      <= CODE_MID;
      cnt        <= '0;
      settle_cnt <= '0;
      inrange    <= '0;
      trial      <= '0;
      prev       <= '0;
      prev_ok    <= 1'b0;
      result     <= '0;
      centre     <= '0;
      second     <= 1'b0;
      vote_idx   <= '0;
      hits       <= '0;
      hits1      <= '0;
    end else begin
      case (state)

        // Reset on; leave once the baseline is back within the DAC's range.
        S_RESET: begin
          dac_q   <= (dac_q == 6'd0) ? CODE_MAX : 6'd0;
          cnt     <= cnt + 1'b1;
          inrange <= inrange_next;
          if (((int'(cnt) + 1 >= RST_MIN) && (int'(inrange_next) >= RST_OK_N)) ||
              (int'(cnt) + 1 >= RST_MAX)) begin
            rst_q      <= 1'b0;
            settle_cnt <= '0;
            cnt        <= '0;
            dac_q      <= CODE_MID;
            if (cal_en) begin
              state <= S_COARSE;
              trial <= 6'b100000;
            end else begin
              state <= S_BYPASS;
            end
          end
        end

        // Repeated coarse searches until two agree (or the bound).
        S_COARSE: begin
          settle_cnt <= settle_next;
          if (int'(settle_next) >= SETTLE_MAX) begin
            state <= S_FINAL;
            dac_q <= CODE_MID;
            trial <= 6'b100000;
          end else if (!sar_last) begin
            dac_q <= sar_code | (trial >> 1);
            trial <= trial >> 1;
          end else if (prev_ok && !is_end(sar_code) && close(sar_code, prev)) begin
            state <= S_EXTRA;
            cnt   <= '0;
            dac_q <= sar_code;
          end else begin
            state   <= S_GAP;
            cnt     <= '0;
            prev    <= sar_code;
            prev_ok <= !is_end(sar_code);
            dac_q   <= sar_code;
          end
        end

        // Idle between two coarse searches (still within the bound).
        S_GAP: begin
          settle_cnt <= settle_next;
          cnt        <= cnt + 1'b1;
          if ((int'(settle_next) >= SETTLE_MAX) || (int'(cnt) + 1 >= SEARCH_GAP)) begin
            state <= (int'(settle_next) >= SETTLE_MAX) ? S_FINAL : S_COARSE;
            dac_q <= CODE_MID;
            trial <= 6'b100000;
          end
        end

        // Fixed wait for the last residue (still within the bound).
        S_EXTRA: begin
          settle_cnt <= settle_next;
          cnt        <= cnt + 1'b1;
          if ((int'(settle_next) >= SETTLE_MAX) || (int'(cnt) + 1 >= SETTLE_EXTRA)) begin
            state <= S_FINAL;
            dac_q <= CODE_MID;
            trial <= 6'b100000;
          end
        end

        // Final search; its result C starts the vote.
        S_FINAL: begin
          if (!sar_last) begin
            dac_q <= sar_code | (trial >> 1);
            trial <= trial >> 1;
          end else begin
            state    <= S_VOTE;
            result   <= sar_code;
            centre   <= sar_code;
            second   <= 1'b0;
            vote_idx <= '0;
            hits     <= '0;
            dac_q    <= dither(sar_code, 2'd0);
          end
        end

        // Two rounds, each dithered over centre-1 .. centre+2; the second
        // round is centred on the first one's estimate.
        S_VOTE: begin
          hits     <= hits_next;
          vote_idx <= vote_idx + 1'b1;
          if (int'(vote_idx) + 1 < VOTE_N) begin
            dac_q <= dither(centre, 2'(vote_idx + 1'b1));
          end else if (!second) begin
            second   <= 1'b1;
            hits1    <= hits_next;
            hits     <= '0;
            vote_idx <= '0;
            centre   <= recentre(result, hits_next);
            dac_q    <= dither(recentre(result, hits_next), 2'd0);
          end else begin
            state   <= S_DONE;
            dac_q   <= voted(result, centre, hits1, hits_next);
            ready_q <= 1'b1;
          end
        end

        // cal_en low: code 32 and the settle bound, no search.
        S_BYPASS: begin
          settle_cnt <= settle_next;
          dac_q      <= CODE_MID;
          if (int'(settle_next) >= SETTLE_MAX) begin
            state   <= S_DONE;
            ready_q <= 1'b1;
          end
        end

        S_DONE: ;

        default: state <= S_RESET;
      endcase
    end
  end

endmodule
