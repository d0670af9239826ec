Design review
=============

1. Review table
---------------

The plan was reviewed twice before design work, and the first cut's wake-up was reviewed once
more. The table below holds every failing case found, its severity, what the design does about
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
     - dcwindow bench (``signoff sim ... dcwindow --schematic``, by hand), shifter_dc bench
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
     - Cb over R_ls with Cb/(Cb + C_ls) within 3 % of 1
     - rise bench prints the rise at CSAOUT beside AOUT; shifter_dc bench prints the ratio
   * - R9
     - Replica on the measured supply
     - serious
     - replica front on its own supply and IREF
     - wake, power and threshold benches (replica on vddr); CI run, row active_power
   * - R10
     - CI time of the threshold bench
     - serious
     - each sample starts awake; one calibration transient a sample; servo trip points
     - the threshold bench prints ngspice's analysis time a sample (cpu_s), held by the
       project's row threshold_time; missed, see ``signoff/pending`` (the logic's whole
       wake-up runs between the two servos)
   * - R11
     - Shifter noise
     - minor
     - none met: the shift source copies the IREF device with no mirror stage, for matching,
       and no line filter, for the start-up, so its noise reaches the shift node
     - noise bench: ENC at AOUT and at CSAOUT through the same shaper, the difference in
       quadrature (shifter_enc_e), held by the project's row shifter_noise; missed (see
       ``signoff/pending``), ENC row met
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
       sequencer after READY; the power bench runs the first gate's transistor netlist on the
       running CLK; the flow's leakage at slow 125 C bounds the gated flops
     - power bench, CI run, row sleep_current; flow bench (leakage_slow_nw); datasheet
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
     - wake bench: AOUT over the vote against AOUT before the pulses, at most 0.1 mV apart
   * - C3
     - No figure checks the threshold that a real wake-up leaves
     - serious
     - after the pulses the wake bench ramps dVth and finds the trip point left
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

2. Notes on the cases
---------------------

R11 is left missed on purpose: the shift current is the one quantity whose random error the
calibration cannot afford, and a filter on its line slowed the start-up past the reset. The
noise bench now measures the share, and most of it is the shift source's own channel noise (a
copy of the IREF device at its current density, so in weak inversion) driven into R_ls below the
Cb corner, not the line's. The ENC row holds with margin; the stretch row does not.

C3 changed after the first cut. A noise-free transient gives the comparator no dither, so the
vote resolves the balance no finer than 1 LSB, and a trip point up to 1 LSB from balance is the
correct result there. The wake bench therefore checks the baseline's movement directly and bounds
the trip point at 1 LSB of the window's top (0.45 mV) plus that movement.
