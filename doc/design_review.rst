Design review
=============

1. Review table
---------------

The plan was reviewed twice before design work, the first cut's wake-up was reviewed once more,
and the second release's plan once (S1-S5, M1-M3, N1, N2). The table below holds every
failing case found, its severity, what the design does about
it and the bench, test or run that covers it. "CI run" is ``signoff run`` on
``signoff/nuthatch.toml`` or ``signoff/core.toml`` as ``make test`` calls it; rows name the
locked rows of the specification that the run judges.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 34 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Third stage with a current-source load puts the CSAOUT pole below the crossover
     - serious
     - rppd load R_L3 ~0.65 kOhm, A3 ~2 at code 0 rising with the code
     - stability bench (prints A3 and the crossover of each point), CI run, row phase_margin
   * - R2
     - Miller zero and three non-dominant poles at ff_1p32_m20
     - serious
     - series nulling Rz; phase budgeted by the loop-gain bench at every Cd and code
     - stability bench, Tian double injection, Cd 1-5 pF in 0.25 pF steps at each code of
       ``blocks/rg_codes.tcl`` and the reset state; CI run, row phase_margin
   * - R3
     - Signal polarity: edge counts pass a channel that never fires
     - serious
     - one sign table; per-cycle counts; a 1.5 ke- pulse that must not fire
     - wake bench: hit_15k needs HIT = 0 the cycle before; false_hits = 999 when READY never
       rises; CI run, rows hit_15k, false_hits, job_tt
   * - R4
     - DC window at 1.08 V leaves the shifter and preamplifier no headroom
     - serious
     - level shift of 0.25-0.35 V through rppd bypassed by Cb; PMOS-input preamplifier and
       latch; current-sourcing DAC
     - dcwindow and shifter_dc benches at five corners (``signoff sim``, the runs that datasheet
       sections 11.1 and 11.3 name; no row of the CI run uses them) and at the four crossings
       (``make crossings``, ``doc/crossings.md``)
   * - R5
     - LSB and range only closed at tt
     - serious
     - constant-gm preamplifier tail and DAC units from IREF: the LSB is a current times a
       resistor; voting over the slow noise
     - threshold bench (LSB and range per sample); disc_dc bench at five corners in the CI run,
       the project's rows preamp_gain, dac_range_low and dac_range_high (the range is missed at
       the fast corners, see ``signoff/pending``)
   * - R6
     - Sleep state and wake-up through Rf
     - serious
     - x1 to vss, x2 to vdd, 50 kOhm reset across Rf in sleep and after EN, held until the
       baseline is inside the DAC's range
     - wake bench from the sleep operating point, 1 pF and 5 pF, every corner; stability bench's
       reset state; CI run, rows wake and bias_startup, and the project's rows bias_lines_tt and
       bias_lines (the lines' 100 ns / 200 ns budget, missed: see ``signoff/pending``)
   * - R7
     - Clocked latch in sleep
     - serious
     - ``pwr`` gates the latch clock and holds HIT at 0
     - power bench with CLK running through sleep; CI run, row sleep_current
   * - R8
     - Shifter doublet adds a slow tail to the rise
     - serious
     - Cb over R_ls with Cb/(Cb + C_ls) within 3 % of 1; since the second release the
       follower's gate takes its DC level through RB, and the ratio is held against the DC path's
       gain
     - rise bench prints the rise at CSAOUT beside AOUT; shifter_dc bench prints the ratio at five
       corners and at the crossings
   * - R9
     - Replica on the measured supply
     - serious
     - replica front on its own supply and IREF
     - wake, power and threshold benches (replica on vddr); CI run, row active_power
   * - R10
     - CI time of the threshold bench
     - serious
     - each sample starts awake; one calibration transient a sample; servo trip points
     - the threshold bench prints ngspice's transient iterations a sample, held by the
       project's row threshold_time, and its analysis time (cpu_s); see S5
   * - R11
     - Shifter noise
     - minor
     - the follower's gate takes the I*R level through a restore resistor RB and the signal
       through Cb, so the shift source's and its line's noise pass a low-pass far below the
       weighting's band; the sink's gate line is filtered likewise (second release, N1)
     - noise bench: ENC at AOUT and at CSAOUT through the same shaper, the difference in
       quadrature (shifter_enc_e), held by the project's row shifter_noise; the group of the
       shifter's own devices (shifter_e), held by the row noise_shifter_own
   * - R12
     - Fixed settle count holds tt to the slowest corner
     - minor
     - the wait ends after two coarse searches agree within 1 LSB, never at an end code
     - wake bench at every corner; ``rtl/cal_sar.sv``
   * - R13
     - Calibration error budget: search and vote add error of their own
     - serious
     - comparator's own noise added to the bench from .noise; slow noise generated with the
       Rf*Cf correlation that .noise gives; a second vote round centred on the first round's
       estimate, 640 ns in all
     - threshold bench: noise sizes, calibrated error in LSB a sample; CI run, row dispersion
   * - R14
     - DAC range against the raw offsets
     - serious
     - replica drawn without mismatch (its offset printed); raw offset brought to the 2.7 mV
       budget: bias with no mirror stage on the shift current, S1 as eight devices, larger
       follower and sink
     - threshold bench prints raw_offset_mv and replica_offset_mv; offset bench by block
       (``--at sampled=N``)
   * - R15
     - Circuit faults escape a drawn core
     - serious
     - a core fault patches schematic and layout script alike
     - faults x2_sleep_pullup (caught by sleep_current on the extracted core) and
       miller_units (Cc with eight units: caught by rise_1p and, as miller_units_model, by the
       model's row model_tr); LVS of each patched copy
   * - R16
     - Logic sleep current
     - serious
     - the kit's clock gate (sg13g2_lgcp_1) on raw EN clocks the logic; a second gate stops the
       sequencer after READY; in sleep a thick-oxide switch cuts the sequencer's rail and clamps
       hold the outputs (``doc/failures.md``, entry 38)
     - power bench, CI run, row sleep_current: the first gate on the running CLK, every other
       cell of the logic on transistors; ``make logic-rail`` (the rail at wake-up); datasheet
       section 9
   * - R17
     - Logic fault hidden by the vote
     - minor
     - the logic bench checks every trial code of each search, the vote's codes and READY
       against a reference written apart from the RTL (``model/logic_ref.sv``); the fault is
       planted on bit 5
     - fault sar_polarity, caught by logic_bench; ``tests/logic.test`` (the reference on known
       streams)
   * - C1
     - A 5 pF pixel still charging when the reset ends
     - serious
     - the reset lasts at least 450 ns and until four decisions in a row, alternating code 0
       and code 63, find the baseline inside the DAC's range, bounded at 1 us
     - wake bench, 5 pF at code 7 beside 1 pF, every corner; CI run, row wake
   * - C2
     - The settling test accepts a railed or drifting baseline
     - serious
     - end codes never agree; searches 60 ns apart; a fixed wait after agreement; a bound
     - wake bench: AOUT over the vote against AOUT before the trip ramp, at most 0.1 mV apart
   * - C3
     - No figure checks the threshold that a real wake-up leaves
     - serious
     - after READY's window the wake bench ramps dVth and finds the trip point left; the
       1.5 ke- and 15 ke- pulses follow the ramp
     - wake bench: t_ready_us = 999 when the trip point lies more than 0.55 mV from balance
   * - C4
     - Sleep current leaves out the logic's clock
     - serious
     - the clock gate of R16, in the power bench from the kit's transistor netlist
     - power bench, CI run, row sleep_current
   * - C5
     - Rise and ENC signed off on a core with no wiring
     - serious
     - the core is drawn; rise, noise, wake and power simulate its C-only extraction (Magic's,
       parallel fingers merged, matched by signoff); stability breaks the loop inside the core and
       threshold draws mismatch a device, so both simulate its schematic with wire loads
     - CI run of ``signoff/nuthatch.toml`` (core as a leaf with its layout), rows rise_1p and
       enc_1p; ``signoff/core.toml`` (drc, lvs, pex, the extracted core's CSAOUT rise)

   * - S1
     - Rf's share at the fast hot corner leaves the stretch row no room
     - serious
     - ENC budget at 1 pF with Rf at 185-210 e- at ff_1p32_85 and the rest held to a total of
       245 e-: bias lines filtered at their users (N1), the shifter's own noise cut (R11)
     - noise bench at every corner on the extracted core: enc_1p_e (rows enc_1p and the stretch
       row enc_1p_stretch) and the share of each group, Rf's among them (rf_e, rf_pct); CI run;
       datasheet section 5 gives the table at tt and ff_1p32_85
   * - S2
     - A 1 us wake-up against the reset's injection tail
     - serious
     - the sequence counts the synchroniser and waits out the release's tail (reset from 40
       cycles, the wait bounded at 44, two vote rounds of 16); the injection itself, 0.8-2.7 fC,
       is not yet within 0.05 fC (doc/failures.md, entries 30 and 31)
     - wake bench at every corner in the CI run: the timeline phase by phase and the release's
       tail (the project's row reset_tail, 0.05 mV, missed at 0.38-1.76 mV:
       ``signoff/pending``); the stretch row wake_stretch printed (1.25-1.40 us)
   * - S3
     - DAC range inside the LSB window
     - serious
     - a later issue (the DAC's range)
     - a later issue; until then the disc_dc bench and the project's rows dac_range_low and
       dac_range_high (``signoff/pending``)
   * - S4
     - A weak-inversion PMOS level shifter across temperature
     - serious
     - the shift stays I*R (50 uA from the IREF device into an rppd, lsd = CSAOUT + I*R), and
       the follower's gate takes that level through RB
     - dcwindow and shifter_dc benches at five corners (``signoff sim``, the runs that datasheet
       sections 11.1 and 11.3 name; no row of the CI run uses them) and at the four crossings
       (``make crossings``, ``doc/crossings.md``)
   * - S5
     - CI time on a two-core machine
     - serious
     - the run budgeted at 150 CPU-minutes; the threshold sample starts awake with the reset
       on and takes its raw trip point from the static run; the benches drive the channel's
       inputs through resistances in place of kit buffers; the wake bench's trip ramp comes
       before the pulses; the sample's cost held as a count
     - the CPU time (user plus system) of the CI run that the README quotes: 104.8 CPU-minutes (user 104m7s, system 0m43s) and 19.0 minutes on 8 cores, within the 150 [S5]
       (``doc/failures.md`` entry 28); the project's row threshold_time on ngspice's iterations
       (60000: 56300-58700 a sample, two retried samples over it: ``signoff/pending``, entry 26)
   * - M1
     - Small hits during the vote move the trim
     - minor
     - a later issue (a calibration that a hit cannot spoil)
     - a later issue
   * - M2
     - The time-over-threshold counter on the sequencer's clock
     - minor
     - a later issue (the test modes)
     - a later issue
   * - M3
     - The DAC has 64 units, not 63
     - minor
     - a later issue (the drawn DAC)
     - a later issue
   * - N1
     - The bias block is the largest noise source
     - serious
     - a low-pass at each line's user, bypassed while RST or SLP is high: the load line through
       150 kOhm of rhigh into 6.6 pF; vbls through the shifter's restore resistor into Cb; the
       sink line through rhigh into the sink's gate. The shifter holds its bypasses ~250 ns
       past RST, so that Cb recharges after the 5 pF reset has brought CSAOUT back
     - noise bench's groups at every corner: the project's rows noise_bias_lines (40 e-) and
       noise_line_filter (30 e-); wake bench, 1 pF and 5 pF, every corner (rows wake, hit_15k,
       false_hits, bias_startup); datasheet section 5
   * - N2
     - Noise hits at the datasheet's threshold
     - serious
     - the noise at the decision budgeted at 337 uV rms (1e-6 a decision at 1.6 mV); the
       comparator's noise now counted once (doc/failures.md, entry 35); a quieter comparator,
       tried and kept off the product (entry 36)
     - disc_noise bench at every corner in the CI run: the project's row decision_noise, met at
       tt and the cold corners, missed at the hot ones (382 uV at ss_1p08_85;
       ``signoff/pending``); datasheet section 5 gives the noise hits against dVth

2. Notes on the cases
---------------------

R11 and N1 were closed together in the second release. As long as the follower's gate sat on
the I*R node, the shift source's noise current met R_ls in parallel with Cb, and at a fixed
settling time that noise falls only with a larger Cb. The gate now takes the DC level through
RB, so the source, R1 and the line reach it through a low-pass; the price is a node that holds its
value when the bypass opens, so the lines must have settled by then (``doc/failures.md``).

C3 changed after the first cut. A noise-free transient gives the comparator no dither, so the
vote resolves the balance no finer than 1 LSB, and a trip point up to 1 LSB from balance is the
correct result there. The wake bench therefore checks the baseline's movement directly and bounds
the trip point at 1 LSB of the window's top (0.45 mV) plus that movement.
