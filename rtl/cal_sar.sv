// cal_sar: power-up sequencer and threshold calibration of one nuthatch channel.
//
// Runs in ngspice through d_cosim with Icarus (simulation = "ivlng"), so its
// ports are one input vector and one output vector (first d_cosim node = MSB):
//
//   in_v  [3:0] = {clk, cal_en, hit, en}
//   out_v [8:0] = {rst, pwr, ready, dac[5:0]}
//
// clk is the bench's 100 MHz CLK (the same clock as the discriminator's latch).
//
// Sequence
//   EN low   : every register is held in asynchronous reset.  Outputs: pwr = 0,
//              rst = 1, ready = 0, dac = 32, forced by EN combinationally, so
//              they hold from the instant EN falls and before any clock edge.
//              The clock itself is not gated yet: a later issue adds a clock
//              gate and takes the sleep clock power from the flow's power
//              report.  Power-on reset: EN must be low for at least one
//              falling CLK edge (or fall once) before the first wake-up; in
//              ngspice benches/logic.inc provides that.
//   EN high  : pwr = 1 at once (pwr is EN itself, combinational).  The release
//              of the asynchronous reset goes through a two-stage synchroniser
//              (two falling CLK edges).
//   RESET    : rst = 1, dac = 0 (code 0 = effective threshold at its highest,
//              VTH + 12.8 mV).  Held for at least RST_MIN cycles and then until
//              RST_OK_N consecutive decisions give HIT = 0 (the baseline is back
//              within the DAC range); after RST_MAX cycles it goes on anyway.
//   COARSE   : rst = 0.  6-bit SAR searches from code 32, SEARCH_GAP idle
//   GAP        cycles between two of them, while the reset residue decays
//              through Rf*Cf.  When two successive results agree within
//              AGREE_TOL codes and neither is an end code (0, 63: a railed
//              baseline gives the same end code every time) the baseline is
//              nearly still: go to EXTRA.  The gap is needed because a search
//              on a moving baseline can return the value at its own start
//              (the MSB is decided first and the later bits then saturate at
//              that binary boundary): back to back, two searches could stand
//              for nearly the same instant and agree while the baseline moves.
//   EXTRA    : a fixed wait of SETTLE_EXTRA cycles for the remaining residue.
//              COARSE, GAP and EXTRA together are bounded by SETTLE_MAX cycles from
//              the reset release; at the bound the sequence goes on anyway.
//   FINAL    : one more 6-bit SAR from code 32: result C.
//   VOTE     : 4*VOTE_M decisions, the DAC dithered over C-1, C, C+1, C+2
//              (clipped to 0..63) in turn.  With K the number of HIT = 1
//              decisions, the balance point is estimated as x = C + 2.5 - K/VOTE_M
//              and the final code is x rounded (halves down):
//              C + 2 - floor(K / VOTE_M), clipped to 0..63.
//              The comparator's own noise is the dither that resolves x
//              within an LSB: with ~0.25 LSB rms of decision noise the final
//              code is within 0.34 LSB rms of x (0.29 of it is rounding).  A
//              noise-free comparator leaves the largest code with HIT = 0
//              (error 0 to -1 LSB, the threshold 0 to 1 LSB above baseline).
//   DONE     : dac = final code, ready = 1, until EN falls.
//   cal_en low (bypass): after RESET, the DAC stays at code 32 and no search
//              runs; the wait is the bound SETTLE_MAX from the reset release
//              (the agreement test needs searches), then ready = 1 with code 32.
//              cal_en is static during a run; it is read when RESET ends.
//
// Signs: HIT = 1 when AOUT > VTH + trim.  A higher code lowers the effective
// threshold by one LSB (0.4 mV) a code, so HIT = 1 at a trial code means the
// code is too high: the trial bit is cleared.  A search ends at the largest
// code that gives HIT = 0.
//
// Timing: every register of this module changes on the FALLING edge of CLK.
// The discriminator's latch decides on the RISING edge with the code applied
// during the half cycle before it; HIT settles within ~2 ns and holds until the
// next rising edge.  So at each falling edge the logic reads the decision on
// the code it set one falling edge earlier and sets the next code: one decision
// a cycle, with 5 ns for the DAC and preamplifier to settle and ~3 ns of margin
// after HIT has settled.
//
//   CLK    ____/````\____/````\____/````\____/````\____
//               r0   f0   r1   f1   r2   f2   r3   f3
//   dac    ===X=== T0 ====X=== T1 ====X=== T2 ====X====    (set at f)
//   latch             r1: decides T0 --> HIT(T0) valid by r1 + 2 ns
//   logic                  f1: reads HIT(T0), sets T1
//
// A 6-bit search takes 6 cycles (60 ns); VOTE takes 4*VOTE_M cycles.
// hit is synchronous to CLK (the latch's output, read half a cycle after it
// changed); cal_en is static; en is asynchronous and only resets.  For the
// flow: one clock, in_v[3], all registers on its falling edge; en to out_v is
// combinational.
//
// Time from EN rising to READY (100 MHz): ~20 ns synchroniser + reset
// (>= 450 ns) + settling (two searches and a gap at least, 180 ns, then
// 450 ns; at most 750 ns) + 60 ns final search + 320 ns vote: 1.5-1.6 us
// with a 1 pF baseline that settles with 150 ns, 2.15 us with a railed one
// (RST_MAX and SETTLE_MAX both reached), 1.2 us in bypass (estimates from
// the sum; the wake bench measures them on transistors).
//
// Parameters (in CLK cycles of 10 ns)
//   RST_MIN      45: 450 ns of reset (the architecture planned 250 ns). The
//                amplifier's load line is filtered (tau ~300 ns) and the
//                filter is bypassed only while RST is high, so the bias line
//                must have settled to ~0.1 mV before RST falls; it takes
//                ~350 ns after EN at tt (the wake bench with 250 ns left the
//                filter 1.2 mV off, and the baseline drifted after READY:
//                docs/failures.md). At least 3, so that the counted decisions
//                were made at code 0.
//   RST_OK_N      2: consecutive HIT = 0 decisions at code 0 that end the reset:
//                AOUT is below VTH + 12.8 mV, within the DAC range.
//   RST_MAX     100: 1 us bound on the reset, so that a stuck or railed
//                baseline (5 pF at ss, a broken comparator) cannot hold the
//                channel forever.
//   AGREE_TOL     1: two successive coarse results that differ by at most one
//                code (0.4 mV) mean the baseline moved less than ~1 LSB in at
//                least SEARCH_GAP cycles.
//   SEARCH_GAP    6: 60 ns between the end of one search and the start of the
//                next, so that the two results stand for instants at least
//                60 ns apart: 1 LSB in 60 ns with Rf*Cf = 150 ns means a
//                residue of at most 0.4 mV / (1 - exp(-0.4)) = 1.2 mV (0.9 mV
//                at tt, 100 ns).
//   SETTLE_EXTRA 45: 450 ns = 3 Rf*Cf at ss_1p08_m20 (150 ns): takes a 1 mV
//                residue to 0.05 mV (1.2 mV to 0.06 mV).
//   SETTLE_MAX   75: 750 ns from the reset release (COARSE, GAP and EXTRA
//                together), set at ss_1p08_m20:
//                5 Rf*Cf, takes a 7 mV residue to 0.05 mV.
//   VOTE_LOG2M    3: VOTE_M = 8 decisions per dither code, 32 decisions =
//                320 ns >= 300 ns, over two Rf*Cf at the slowest corner, so
//                that the slow kT/Cf part of Rf's noise is averaged too [R5].
//
// Synthesisable: no initial blocks, no delays; asynchronous reset from EN.

`timescale 1ns / 1ps

module cal_sar #(
    parameter int RST_MIN      = 45,
    parameter int RST_OK_N     = 2,
    parameter int RST_MAX      = 100,
    parameter int AGREE_TOL    = 1,
    parameter int SEARCH_GAP   = 6,
    parameter int SETTLE_EXTRA = 45,
    parameter int SETTLE_MAX   = 75,
    parameter int VOTE_LOG2M   = 3
) (
    input  logic [3:0] in_v,   // {clk, cal_en, hit, en}
    output logic [8:0] out_v   // {rst, pwr, ready, dac[5:0]}
);

  // ---------------------------------------------------------------------------
  // Ports by name
  // ---------------------------------------------------------------------------
  logic clk, cal_en, hit, en;
  assign {clk, cal_en, hit, en} = in_v;

  logic       rst_q, ready_q;
  logic [5:0] dac_q;
  // pwr is EN itself.  While EN is low the outputs are the sleep values by EN
  // alone (also before the first clock edge, whatever the registers hold).
  assign out_v = en ? {rst_q, 1'b1, ready_q, dac_q}
                    : {1'b1, 1'b0, 1'b0, 6'd32};

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam int VOTE_M = 1 << VOTE_LOG2M;     // decisions per dither code
  localparam int VOTE_N = 4 * VOTE_M;          // decisions in VOTE
  localparam int CMAX   = (RST_MAX > SETTLE_MAX) ? RST_MAX : SETTLE_MAX;
  localparam int CW     = $clog2(CMAX + 2);    // width of the cycle counters
  localparam int VW     = VOTE_LOG2M + 3;      // holds 0 .. VOTE_N

  localparam logic [5:0] CODE_MID = 6'd32;
  localparam logic [5:0] CODE_MAX = 6'd63;

  // ---------------------------------------------------------------------------
  // Reset: asserted at once when EN falls, released on the second falling edge
  // ---------------------------------------------------------------------------
  logic [1:0] en_sync;
  always_ff @(negedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  end
  logic arst_n;
  assign arst_n = en_sync[1];

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  typedef enum logic [2:0] {
    S_RESET, S_COARSE, S_GAP, S_EXTRA, S_FINAL, S_VOTE, S_BYPASS, S_DONE
  } state_t;

  state_t         state;
  logic [CW-1:0]  cnt;          // cycles in RESET, GAP, EXTRA
  logic [CW-1:0]  settle_cnt;   // cycles since the reset release
  logic [1:0]     zeros;        // consecutive HIT = 0 decisions in RESET
  logic [5:0]     trial;        // one-hot trial bit of the running search
  logic [5:0]     prev;         // previous coarse result
  logic           prev_ok;      // prev exists and is not an end code
  logic [5:0]     result;       // FINAL result C
  logic [VW-1:0]  vote_idx;     // decisions read in VOTE
  logic [VW-1:0]  hits;         // HIT = 1 decisions in VOTE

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

  // Final code from the vote: C + 2 - floor(K / VOTE_M), clipped to 0..63.
  function automatic logic [5:0] voted(input logic [5:0] c, input logic [VW-1:0] k);
    logic signed [8:0] v;
    v = $signed({3'b000, c}) + 9'sd2 - $signed(9'(k >> VOTE_LOG2M));
    if (v < 0)                  return 6'd0;
    else if (v > 9'sd63)        return CODE_MAX;
    else                        return v[5:0];
  endfunction

  logic [VW-1:0] hits_next;
  assign hits_next = hits + VW'(hit);

  logic [CW-1:0] settle_next;
  assign settle_next = settle_cnt + 1'b1;

  logic [1:0] zeros_next;
  assign zeros_next = hit ? 2'd0 : ((zeros == 2'd3) ? 2'd3 : zeros + 2'd1);

  // ---------------------------------------------------------------------------
  // Sequencer: every register on the falling edge of CLK
  // ---------------------------------------------------------------------------
  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) begin
      state      <= S_RESET;
      rst_q      <= 1'b1;
      ready_q    <= 1'b0;
      dac_q      <= CODE_MID;
      cnt        <= '0;
      settle_cnt <= '0;
      zeros      <= '0;
      trial      <= '0;
      prev       <= '0;
      prev_ok    <= 1'b0;
      result     <= '0;
      vote_idx   <= '0;
      hits       <= '0;
    end else begin
      case (state)

        // Reset on, DAC at code 0; leave when the baseline is back in range.
        S_RESET: begin
          dac_q <= 6'd0;
          cnt   <= cnt + 1'b1;
          zeros <= zeros_next;
          if (((int'(cnt) + 1 >= RST_MIN) && (int'(zeros_next) >= RST_OK_N)) ||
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
            vote_idx <= '0;
            hits     <= '0;
            dac_q    <= dither(sar_code, 2'd0);
          end
        end

        // Dither over C-1 .. C+2, count HIT = 1, then the rounded estimate.
        S_VOTE: begin
          hits     <= hits_next;
          vote_idx <= vote_idx + 1'b1;
          if (int'(vote_idx) + 1 >= VOTE_N) begin
            state   <= S_DONE;
            dac_q   <= voted(result, hits_next);
            ready_q <= 1'b1;
          end else begin
            dac_q <= dither(result, 2'(vote_idx + 1'b1));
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
