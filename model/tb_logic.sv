// ---------------------------------------------------------------------------
// tb_logic.sv  Self-checking bench of the calibration logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_logic;

  // ---------------------------------------------------------------------------
  // Channel and reference
  // ---------------------------------------------------------------------------
  logic       clk, en, cal_en;
  logic       hit, rst, pwr, ready;
  logic [5:0] dac;
  logic       smp;

  nuthatch  u_channel (.*);
  logic_ref u_ref (.*);

  localparam real T_CLK    = 10.0;
  localparam int  SLEEP_N  = 20;      // cycles in sleep before EN
  localparam int  WAKE_N   = 400;     // cycles allowed for a wake-up
  localparam int  HOLD_N   = 20;      // cycles kept after READY
  localparam int  DROP_N   = 15;      // cycles in sleep after a drop

  initial clk = 1'b0;
  always #(T_CLK / 2) clk = ~clk;
  // sample 1 ns after CLK rises: HIT is then the decision on the code shown
  initial smp = 1'b0;
  always @(posedge clk) begin #1 smp = 1'b1; #1 smp = 1'b0; end

  // +dump=PATH: the sample stream, for tests/cases
  string dump_path;
  int    dump_fd = 0;
  initial if ($value$plusargs("dump=%s", dump_path)) begin
    dump_fd = $fopen(dump_path, "w");
    if (dump_fd == 0) $fatal(1, "tb_logic: cannot write %s", dump_path);
  end
  always @(posedge smp)
    if (dump_fd != 0)
      $fdisplay(dump_fd, "%b %b %b %b %b %b %b", en, cal_en, hit, rst, pwr, ready, dac);

  // ---------------------------------------------------------------------------
  // Scenario
  // ---------------------------------------------------------------------------
  string scenario;
  int    seed;
  real   offset, v_inj, tau_inj, phase;
  real   x_ideal;

  function automatic void fail(input string what);
    u_ref.fail(what);
  endfunction

  // Wait for READY, at most n cycles.
  task automatic wait_ready(input int n);
    int i;
    for (i = 0; i < n && ready !== 1'b1; i++) @(posedge clk);
  endtask

  // EN's rise at phase ns after a CLK rise.
  task automatic rise_at(input real ph);
    @(posedge clk);
    #(ph) en = 1'b1;
  endtask

  // Drop EN during the given phase of the reference, trial t of a search (0: any).
  task automatic drop_in(input int ph, input int t);
    int i;
    for (i = 0; i < WAKE_N && !(u_ref.ph == ph && (t == 0 || u_ref.trial == t)); i++)
      @(posedge clk);
    if (i == WAKE_N) fail($sformatf("drop: phase %0d trial %0d never reached", ph, t));
    @(negedge clk);
    #3 en = 1'b0;
    repeat (DROP_N) @(posedge clk);
  endtask

  initial begin
    en     = 1'b0;
    cal_en = 1'b1;
    // plusargs: SI units; phase in ns after a CLK rise
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "tb_logic: no +scenario=");
    if (!$value$plusargs("seed=%d", seed))         seed    = 1;
    if (!$value$plusargs("offset=%f", offset))     offset  = 0.0;
    if (!$value$plusargs("v_inj=%f", v_inj))       v_inj   = 0.0;
    if (!$value$plusargs("tau_inj=%f", tau_inj))   tau_inj = 110e-9;
    if (!$value$plusargs("phase=%f", phase))       phase   = 2.0;
    // Icarus takes no "inside" on strings: a chain instead
    if (scenario != "wake" && scenario != "quiet" && scenario != "drop_reset"
        && scenario != "drop_coarse" && scenario != "drop_final" && scenario != "drop_vote"
        && scenario != "rail_hi" && scenario != "rail_lo" && scenario != "bypass"
        && scenario != "slow")
      $fatal(1, "tb_logic: unknown scenario %s", scenario);
    u_ref.scenario = $sformatf("%s seed %0d offset %.2f mV", scenario, seed, offset * 1e3);

    // parameters before EN rises
    u_channel.seed    = seed;
    u_channel.offset  = offset;
    u_channel.v_inj   = v_inj;
    u_channel.tau_inj = tau_inj;
    if (scenario == "quiet") begin
      u_channel.sig_slow = 0.0;
      u_channel.sig_fast = 0.0;
      u_channel.sig_cmp  = 0.0;
    end
    if (scenario == "bypass") cal_en = 1'b0;

    repeat (SLEEP_N) @(posedge clk);
    rise_at(phase);

    // EN dropped, then a whole wake-up again
    if      (scenario == "drop_reset")  drop_in(u_ref.PH_RESET, 0);
    else if (scenario == "drop_coarse") drop_in(u_ref.PH_COARSE, 3);
    else if (scenario == "drop_final")  drop_in(u_ref.PH_FINAL, 4);
    else if (scenario == "drop_vote")   drop_in(u_ref.PH_VOTE, 0);
    if (scenario.substr(0, 4) == "drop_") begin
      if (u_ref.aborted != 1) fail($sformatf("drop: %0d wake-ups cut, expected 1", u_ref.aborted));
      rise_at(7.3);
    end

    wait_ready(WAKE_N);
    repeat (HOLD_N) @(posedge clk);
    checks();
    u_ref.finish();
    $display("tb_logic: %s: wake-ups %0d, reset %0d decisions, %0d coarse searches (agreed at %0d), search %0d, code %0d, READY after %0d cycles",
             u_ref.scenario, u_ref.wakes, u_ref.reset_decisions, u_ref.searches,
             u_ref.agreed_at, u_ref.search_result, u_ref.final_code, u_ref.ready_cycles);
    $display("failures = %0d", u_ref.failures);
    if (dump_fd != 0) $fclose(dump_fd);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Scenario checks beyond the reference
  // ---------------------------------------------------------------------------
  task automatic checks();
    if (u_ref.wakes != 1) begin
      fail($sformatf("%0d wake-ups completed, expected 1", u_ref.wakes));
      return;
    end
    // quiet: within 1 LSB of the balance
    if (scenario == "quiet") begin
      x_ideal = 32.0 + (u_channel.vth - u_channel.aout0 - offset) / u_channel.lsb;
      if (u_ref.final_code - x_ideal > 1.0 || x_ideal - u_ref.final_code > 1.0)
        fail($sformatf("quiet: code %0d, balance at %.3f", u_ref.final_code, x_ideal));
    end
    // railed: reset to its bound, no agreement at the end code, the vote clipped there
    if (scenario == "rail_hi" || scenario == "rail_lo") begin
      if (u_ref.reset_decisions != u_ref.RST_MAX)
        fail($sformatf("%s: reset of %0d decisions, expected %0d", scenario,
                       u_ref.reset_decisions, u_ref.RST_MAX));
      if (u_ref.agreed_at != 0)
        fail($sformatf("%s: coarse search %0d agreed", scenario, u_ref.agreed_at));
      if (u_ref.search_result != ((scenario == "rail_hi") ? 0 : 63)
          || u_ref.final_code != ((scenario == "rail_hi") ? 0 : 63))
        fail($sformatf("%s: search %0d, code %0d", scenario, u_ref.search_result,
                       u_ref.final_code));
    end
    // cal_en low: code 32
    if (scenario == "bypass" && u_ref.final_code != 32)
      fail($sformatf("bypass: code %0d", u_ref.final_code));
    // slow baseline: early coarse searches disagree
    if (scenario == "slow" && u_ref.searches < 3)
      fail($sformatf("slow: %0d coarse searches, expected at least 3", u_ref.searches));
  endtask

endmodule
