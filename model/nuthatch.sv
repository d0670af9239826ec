// ---------------------------------------------------------------------------
// nuthatch.sv  Real-number model of the channel and its logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module nuthatch (
    input  logic       clk,
    input  logic       en,
    input  logic       cal_en,
    output logic       hit,
    output logic       rst,
    output logic       pwr,
    output logic       ready,
    output logic [5:0] dac
);

  // ---------------------------------------------------------------------------
  // Parameters (SI units), read from the file named by +params=
  // ---------------------------------------------------------------------------
  // loop
  real gm1_cc    = 3.8e9;    // gm1/Cc, rad/s: unity gain of the Miller pair
  real a12_dc    = 220.0;    // DC gain of the Miller pair
  real wz12      = 1.2e10;   // nulling zero, rad/s
  real a3        = 1.8;      // third-stage gain at the chosen code
  real w3        = 3.3e9;    // CSAOUT pole, rad/s
  real cf        = 205e-15;  // feedback capacitor
  real rf        = 550e3;    // feedback resistor
  real cin       = 0.58e-12; // input capacitance of S1
  real cd        = 1e-12;    // pixel capacitance
  // shifter and follower
  real g_sf      = 0.84;     // CSAOUT to AOUT gain
  real w_sf      = 4.8e9;    // follower pole, rad/s
  real aout0     = 0.30;     // AOUT baseline, awake
  // noise at AOUT, two seeded Gauss-Markov sequences
  real sig_slow  = 100e-6;   // part below the split, V rms
  real tau_slow  = 110e-9;
  real sig_fast  = 100e-6;   // part above the split, V rms
  real tau_fast  = 1.3e-9;
  int  seed      = 1;
  // comparator and DAC
  real sig_cmp   = 360e-6;   // own noise at AOUT a decision, V rms
  real offset    = 0.0;      // input-referred offset, V
  real lsb       = 0.40e-3;  // DAC step at AOUT
  real range_lo  = 12.8e-3;  // DAC range below code 32
  real range_hi  = 12.4e-3;  // DAC range above code 32
  real vth       = 0.30;     // replica's AOUT (VTH with dVth = 0)
  real dvth      = 0.0;      // threshold step after READY
  // wake-up and reset
  real tau_wake  = 80e-9;    // baseline approach after EN, reset on (wake bench)
  real v_rst     = 0.0;      // baseline offset with the reset on
  real v_inj     = 0.0;      // step at the reset's release
  real tau_inj   = 110e-9;   // its decay
  // integration
  real dt        = 2e-12;    // loop step while a charge is being integrated

  // case on a string fails in Icarus: an if chain instead
  function automatic void set_param(input string name, input real value);
    if       (name == "gm1_cc"   ) gm1_cc   = value;
    else if  (name == "a12_dc"   ) a12_dc   = value;
    else if  (name == "wz12"     ) wz12     = value;
    else if  (name == "a3"       ) a3       = value;
    else if  (name == "w3"       ) w3       = value;
    else if  (name == "cf"       ) cf       = value;
    else if  (name == "rf"       ) rf       = value;
    else if  (name == "cin"      ) cin      = value;
    else if  (name == "cd"       ) cd       = value;
    else if  (name == "g_sf"     ) g_sf     = value;
    else if  (name == "w_sf"     ) w_sf     = value;
    else if  (name == "aout0"    ) aout0    = value;
    else if  (name == "sig_slow" ) sig_slow = value;
    else if  (name == "tau_slow" ) tau_slow = value;
    else if  (name == "sig_fast" ) sig_fast = value;
    else if  (name == "tau_fast" ) tau_fast = value;
    else if  (name == "sig_cmp"  ) sig_cmp  = value;
    else if  (name == "offset"   ) offset   = value;
    else if  (name == "lsb"      ) lsb      = value;
    else if  (name == "range_lo" ) range_lo = value;
    else if  (name == "range_hi" ) range_hi = value;
    else if  (name == "vth"      ) vth      = value;
    else if  (name == "dvth"     ) dvth     = value;
    else if  (name == "tau_wake" ) tau_wake = value;
    else if  (name == "v_rst"    ) v_rst    = value;
    else if  (name == "v_inj"    ) v_inj    = value;
    else if  (name == "tau_inj"  ) tau_inj  = value;
    else if  (name == "dt"       ) dt       = value;
    else if  (name == "seed"     ) seed     = int'(value);
    else $fatal(1, "nuthatch: unknown parameter %s", name);
  endfunction

  function automatic void read_params(input string path);
    int    fd, n;
    string name;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "nuthatch: cannot open %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f\n", name, value);
      if (n == 2) set_param(name, value);
      else if (n > 0 || !$feof(fd)) $fatal(1, "nuthatch: unreadable line in %s", path);
    end
    $fclose(fd);
  endfunction

  string params_path;
  initial if ($value$plusargs("params=%s", params_path)) read_params(params_path);

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------
  cal_sar u_logic (
      .clk   (clk),
      .en    (en),
      .cal_en(cal_en),
      .hit   (hit),
      .rst   (rst),
      .pwr   (pwr),
      .ready (ready),
      .dac   (dac)
  );

  // ---------------------------------------------------------------------------
  // Charge loop: small signal about the baseline
  // ---------------------------------------------------------------------------
  // (Cd + Cin + Cf) dvin/dt = -i_det + Cf dvo/dt + (vo - vin)/Rf
  // dv2/dt = (gm1/Cc) (vin + dvin/dt / wz12) - v2 (gm1/Cc) / A12
  // dvo/dt = w3 (-A3 v2 - vo)
  // dva/dt = w_sf (G_sf vo - va)
  // The loop runs only while a charge is being integrated (10 Rf*Cf after the last one), so
  // that a long wake-up or calibration record costs little.
  real vin, v2, vo, va;
  real q_pending;
  real t_active;
  bit  loop_on;

  initial begin
    vin = 0.0; v2 = 0.0; vo = 0.0; va = 0.0;
    q_pending = 0.0; loop_on = 0; t_active = 0.0;
  end

  // A detector charge of n electrons in 0.1 ns: current i_det out of IN.
  task automatic inject(input real electrons);
    q_pending = electrons * 1.602177e-19;
    t_active  = $realtime * 1e-9;
    loop_on   = 1;
  endtask

  real i_det;
  real t_pulse_end;
  initial t_pulse_end = -1.0;

  always begin
    wait (loop_on);
    #(dt * 1e9);
    loop_step();
  end

  function automatic void loop_step();
    real t, dvo, dvin, dv2, dva, ctot;
    t = $realtime * 1e-9;
    if (q_pending != 0.0) begin
      t_pulse_end = t + 0.1e-9;
      i_det       = q_pending / 0.1e-9;
      q_pending   = 0.0;
    end
    if (t >= t_pulse_end) i_det = 0.0;
    ctot = cd + cin + cf;
    dvo  = w3 * (-a3 * v2 - vo);
    dvin = (-i_det + cf * dvo + (vo - vin) / rf) / ctot;
    dv2  = gm1_cc * (vin + dvin / wz12) - v2 * gm1_cc / a12_dc;
    dva  = w_sf * (g_sf * vo - va);
    vin += dvin * dt;
    v2  += dv2 * dt;
    vo  += dvo * dt;
    va  += dva * dt;
    if (t - t_active > 10.0 * rf * cf) begin
      loop_on = 0;
      vin = 0.0; v2 = 0.0; vo = 0.0; va = 0.0;
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Baseline: sleep, bias start-up, reset, injection decay
  // ---------------------------------------------------------------------------
  real t_en, t_release;
  initial begin t_en = 0.0; t_release = -1.0; end
  always @(posedge en) begin t_en = $realtime * 1e-9; t_release = -1.0; end
  always @(negedge rst) if (en) t_release = $realtime * 1e-9;

  function automatic real baseline(input real t);
    real b;
    if (!en) return 0.0;
    b = (aout0 + v_rst) * (1.0 - $exp(-(t - t_en) / tau_wake));
    if (t_release >= 0.0) b = b - v_rst + v_inj * $exp(-(t - t_release) / tau_inj);
    return b;
  endfunction

  // ---------------------------------------------------------------------------
  // Noise at AOUT: x(k) = x(k-1) a + sigma sqrt(1 - a^2) N(0,1), a = exp(-dt/tau)
  // ---------------------------------------------------------------------------
  real n_slow, n_fast, t_noise;
  int  seed_q;
  initial begin n_slow = 0.0; n_fast = 0.0; t_noise = 0.0; seed_q = 0; end

  function automatic real gauss();
    if (seed_q == 0) seed_q = seed;
    return real'($dist_normal(seed_q, 0, 1000000)) * 1e-6;
  endfunction

  function automatic real noise_at(input real t);
    real a_s, a_f, step;
    step = t - t_noise;
    if (step > 0.0) begin
      a_s = $exp(-step / tau_slow);
      a_f = $exp(-step / tau_fast);
      n_slow  = n_slow * a_s + sig_slow * $sqrt(1.0 - a_s * a_s) * gauss();
      n_fast  = n_fast * a_f + sig_fast * $sqrt(1.0 - a_f * a_f) * gauss();
      t_noise = t;
    end
    return n_slow + n_fast;
  endfunction

  // AOUT without noise, for probes and the rise
  function automatic real aout_clean(input real t);
    return baseline(t) + va;
  endfunction

  // ---------------------------------------------------------------------------
  // Comparator: StrongARM on CLK rising, SR latch holds HIT to the next edge
  // ---------------------------------------------------------------------------
  // HIT = 1 when AOUT + offset + trim > VTH + dVth, trim = (code - 32) LSB within the DAC's
  // range; PWR low holds HIT at 0.
  function automatic real trim(input logic [5:0] code);
    real v;
    v = (real'(code) - 32.0) * lsb;
    if (v < -range_lo) v = -range_lo;
    if (v > range_hi)  v = range_hi;
    return v;
  endfunction

  real vth_now;
  initial vth_now = 0.0;
  always @(posedge ready or negedge en) vth_now = (en && ready) ? dvth : 0.0;

  real aout_sampled;
  initial hit = 1'b0;
  always @(posedge clk or negedge pwr) begin
    if (!pwr) begin
      hit <= 1'b0;
    end else begin
      aout_sampled = aout_clean($realtime * 1e-9) + noise_at($realtime * 1e-9) + sig_cmp * gauss();
      hit <= (aout_sampled + offset + trim(dac) > vth + vth_now);
    end
  end

endmodule
