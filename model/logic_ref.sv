// ---------------------------------------------------------------------------
// logic_ref.sv  Reference of the calibration sequence, checked each cycle
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Written from the architecture's sequence, not from rtl/cal_sar.sv: a procedure that
// follows the HIT decisions seen and predicts every output code of the wake-up. One
// sample a clock cycle (smp rising), taken after CLK rises: HIT is then the decision
// on the code that the sample shows.
module logic_ref #(
    parameter int RST_MIN      = 40,
    parameter int RST_OK_N     = 4,
    parameter int RST_MAX      = 70,
    parameter int AGREE_TOL    = 0,
    parameter int SEARCH_GAP   = 6,
    parameter int SETTLE_EXTRA = 25,
    parameter int SETTLE_MAX   = 44,
    parameter int VOTE_M       = 4,
    parameter int SYNC_MIN     = 3,     // samples at code 32 before the reset's alternation
    parameter int SYNC_MAX     = 4      // one more when EN rises just before a sample
) (
    input logic       smp,
    input logic       en,
    input logic       cal_en,
    input logic       hit,
    input logic       rst,
    input logic       pwr,
    input logic       ready,
    input logic [5:0] dac
);

  // ---------------------------------------------------------------------------
  // Phases, for the bench's timing of EN drops
  // ---------------------------------------------------------------------------
  localparam int PH_SLEEP  = 0;
  localparam int PH_SYNC   = 1;
  localparam int PH_RESET  = 2;
  localparam int PH_COARSE = 3;
  localparam int PH_WAIT   = 4;
  localparam int PH_FINAL  = 5;
  localparam int PH_VOTE   = 6;
  localparam int PH_BYPASS = 7;
  localparam int PH_READY  = 8;
  localparam int PH_LOST   = 9;

  // Worst wake-up: sync, reset to its bound, settle bound, final search, two rounds
  localparam int READY_MAX = SYNC_MAX + RST_MAX + SETTLE_MAX + 6 + 8 * VOTE_M;

  // ---------------------------------------------------------------------------
  // State seen by the bench
  // ---------------------------------------------------------------------------
  string scenario        = "?";
  int    failures        = 0;
  int    ph              = PH_SLEEP;
  int    trial           = 0;    // trial in the running search, 1..6
  int    searches        = 0;    // coarse searches begun in this wake-up
  int    agreed_at       = 0;    // coarse search that agreed with the one before (0: none)
  int    wakes           = 0;    // wake-ups to READY
  int    aborted         = 0;    // wake-ups cut by EN
  int    reset_decisions = 0;    // decisions in the last reset
  int    search_result   = -1;   // last final search
  int    final_code      = -1;   // code at the last READY
  int    ready_cycles    = -1;   // samples from EN's rise to READY

  function automatic void fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns, %s: %s", $realtime, scenario, what);
  endfunction

  // ---------------------------------------------------------------------------
  // Sample stream
  // ---------------------------------------------------------------------------
  logic       s_en, s_cal, s_hit, s_rst, s_pwr, s_ready;
  logic [5:0] s_dac;
  int         since_en;         // samples since EN rose, this one counted from 1
  bit         lost;             // the sequence left the reference: stop following

  task automatic next();
    @(posedge smp);
    s_en = en; s_cal = cal_en; s_hit = hit; s_rst = rst; s_pwr = pwr;
    s_ready = ready; s_dac = dac;
    since_en = (s_en === 1'b1) ? since_en + 1 : 0;
  endtask

  function automatic bit awake();
    return (s_en === 1'b1) && !lost;
  endfunction

  // One output sample against the prediction; the first miss ends the following.
  function automatic void expect_out(input int code, input bit rst_v, input bit ready_v,
                                     input string what);
    if (s_dac !== 6'(code) || s_rst !== rst_v || s_ready !== ready_v || s_pwr !== 1'b1) begin
      fail($sformatf("%s: dac %0d rst %b ready %b pwr %b, expected dac %0d rst %b ready %b pwr 1",
                     what, s_dac, s_rst, s_ready, s_pwr, code, rst_v, ready_v));
      lost = 1;
      ph   = PH_LOST;
    end
  endfunction

  function automatic int clip(input int v);
    return (v < 0) ? 0 : (v > 63) ? 63 : v;
  endfunction

  function automatic bit end_code(input int c);
    return (c == 0) || (c == 63);
  endfunction

  // ---------------------------------------------------------------------------
  // One SAR search: from 32, HIT = 1 clears the trial bit, the next bit is set
  // ---------------------------------------------------------------------------
  // n counts samples since the reset's release; a bounded search stops at limit.
  task automatic sar(input string what, inout int n, input int limit, output int code,
                     output bit whole);
    int b;
    code  = 32;
    whole = 0;
    for (b = 5; b >= 0; b--) begin
      if (n >= limit) return;
      trial = 6 - b;
      expect_out(code, 1'b0, 1'b0, $sformatf("%s trial %0d", what, 6 - b));
      if (!awake()) return;
      if (s_hit === 1'b1) code = code & ~(1 << b);
      else if (s_hit !== 1'b0) begin
        fail($sformatf("%s trial %0d: HIT is %b", what, 6 - b, s_hit));
        lost = 1;
        return;
      end
      if (b > 0) code = code | (1 << (b - 1));
      n++;
      next();
      if (!awake()) return;
    end
    trial = 0;
    whole = 1;
  endtask

  // Hold one code for count samples (bounded).
  task automatic hold(input int code, input int count, inout int n, input int limit,
                      input string what);
    int i;
    for (i = 0; i < count && n < limit; i++) begin
      expect_out(code, 1'b0, 1'b0, what);
      if (!awake()) return;
      n++;
      next();
      if (!awake()) return;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Vote round: centre-1 .. centre+2 in turn, clipped to 0..63; returns HIT count
  // ---------------------------------------------------------------------------
  task automatic vote_round(input int centre, input int round, output int k);
    int i;
    k = 0;
    for (i = 0; i < 4 * VOTE_M; i++) begin
      expect_out(clip(centre - 1 + (i % 4)), 1'b0, 1'b0,
                 $sformatf("vote round %0d about %0d, decision %0d", round, centre, i + 1));
      if (!awake()) return;
      if (s_hit === 1'b1) k++;
      next();
      if (!awake()) return;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Wake-up: from the first sample with EN high to READY
  // ---------------------------------------------------------------------------
  task automatic follow_wake();
    int  dec, ok, n, code, prev, result, c, k1, k2, centre2, voted;
    bit  prev_ok, agreed, whole, in_range;
    real est1, est2;

    // sync: code 32, reset on, for SYNC_MIN..SYNC_MAX samples
    ph = PH_SYNC;
    dec = 0;
    while (1) begin
      expect_out(32, 1'b1, 1'b0, "sync");
      if (!awake()) return;
      dec++;
      next();
      if (!awake()) return;
      if (s_dac === 6'd0) break;
      if (dec >= SYNC_MAX) begin
        fail($sformatf("sync: still code 32 after %0d samples", dec));
        lost = 1;
        return;
      end
    end
    if (dec < SYNC_MIN) fail($sformatf("sync: reset began after %0d samples", dec));

    // reset: the last sync sample was its first decision, never in range
    ph  = PH_RESET;
    dec = 1;
    ok  = 0;
    while (1) begin
      code = (dec % 2 == 1) ? 0 : 63;
      expect_out(code, 1'b1, 1'b0, $sformatf("reset decision %0d", dec + 1));
      if (!awake()) return;
      dec++;
      in_range = (code == 0) ? (s_hit === 1'b0) : (s_hit === 1'b1);
      ok = in_range ? ok + 1 : 0;
      next();
      if (!awake()) return;
      if ((dec >= RST_MIN && ok >= RST_OK_N) || dec >= RST_MAX) break;
    end
    reset_decisions = dec;
    n = 0;

    // cal_en low: code 32 up to the settle bound
    if (s_cal !== 1'b1) begin
      ph = PH_BYPASS;
      hold(32, SETTLE_MAX, n, SETTLE_MAX, "bypass");
      if (!awake()) return;
      result = 32;
      voted  = 32;
    end else begin

      // coarse searches until two agree within AGREE_TOL, never at an end code
      prev_ok  = 0;
      agreed   = 0;
      searches = 0;
      agreed_at = 0;
      while (!agreed && n < SETTLE_MAX) begin
        ph = PH_COARSE;
        searches++;
        sar($sformatf("coarse search %0d", searches), n, SETTLE_MAX, result, whole);
        if (!awake() || !whole) break;
        if (prev_ok && !end_code(result) && (result - prev <= AGREE_TOL)
            && (prev - result <= AGREE_TOL)) begin
          agreed    = 1;
          agreed_at = searches;
        end
        prev    = result;
        prev_ok = !end_code(result);
        ph = PH_WAIT;
        if (agreed) hold(result, SETTLE_EXTRA, n, SETTLE_MAX,
                         $sformatf("wait after search %0d", searches));
        else        hold(result, SEARCH_GAP, n, SETTLE_MAX,
                         $sformatf("gap after search %0d", searches));
        if (!awake()) return;
      end
      if (!awake()) return;

      // final search, then two vote rounds
      ph = PH_FINAL;
      sar("final search", n, 1 << 30, c, whole);
      if (!awake()) return;
      search_result = c;
      ph = PH_VOTE;
      vote_round(c, 1, k1);
      if (!awake()) return;
      est1    = c + 2.5 - real'(k1) / VOTE_M;
      centre2 = clip(int'($ceil(est1 - 0.5)));
      vote_round(centre2, 2, k2);
      if (!awake()) return;
      est2  = centre2 + 2.5 - real'(k2) / VOTE_M;
      voted = clip(int'($floor((est1 + est2) / 2.0 + 0.5)));
    end

    // READY with the voted code, within the bound
    expect_out(voted, 1'b0, 1'b1, "READY");
    if (!awake()) return;
    ph           = PH_READY;
    final_code   = voted;
    ready_cycles = since_en;
    wakes++;
    if (since_en > READY_MAX)
      fail($sformatf("READY %0d cycles after EN, bound %0d", since_en, READY_MAX));
  endtask

  // ---------------------------------------------------------------------------
  // Main: sleep values, wake-ups, READY held
  // ---------------------------------------------------------------------------
  function automatic void check_sleep();
    if (s_rst !== 1'b1 || s_pwr !== 1'b0 || s_ready !== 1'b0 || s_dac !== 6'd32)
      fail($sformatf("sleep: rst %b pwr %b ready %b dac %0d, expected 1 0 0 32",
                     s_rst, s_pwr, s_ready, s_dac));
  endfunction

  initial begin
    since_en = 0;
    next();
    forever begin
      ph   = PH_SLEEP;
      lost = 0;
      while (s_en !== 1'b1) begin
        if (s_en !== 1'b0) fail($sformatf("EN is %b", s_en));
        else check_sleep();
        next();
      end
      follow_wake();
      if (s_en !== 1'b1 && !lost) begin
        aborted++;
        continue;
      end
      // READY stays, the code with it, until EN drops
      while (s_en === 1'b1) begin
        next();
        if (s_en === 1'b1 && !lost && (s_ready !== 1'b1 || s_dac !== 6'(final_code)
                                       || s_rst !== 1'b0 || s_pwr !== 1'b1)) begin
          fail($sformatf("after READY: dac %0d rst %b ready %b pwr %b, expected %0d 0 1 1",
                         s_dac, s_rst, s_ready, s_pwr, final_code));
          lost = 1;
        end
      end
    end
  end

  // End of the run: a wake-up still open is a failure.
  function automatic void finish();
    if (s_en === 1'b1 && ph != PH_READY && !lost)
      fail($sformatf("run ended %0d cycles after EN without READY", since_en));
  endfunction

endmodule
