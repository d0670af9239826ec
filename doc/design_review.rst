Design review: cases from the second review of the plan
=======================================================

The second review read the plan and the specification without simulating. Each case below held
for the plan as written; each entry says, in short, what the plan would have let through and what
the project now does about it. The status of each is also in ``docs/review.md`` and, where a part
is not built yet, in ``signoff/pending``.

1. A 5 pF pixel is still charging when the reset ends
-----------------------------------------------------
In sleep the reset holds IN at 0 V; on waking, IN must charge to VGS1 (~0.5 V) through the reset
resistor, which at 5 pF and the slow corner takes longer than the planned fixed 250 ns of reset.
After a fixed reset, Rf alone would finish the job far more slowly, with CSAOUT railed, and the
calibration would run late or on a railed baseline; no bench woke a 5 pF channel.

Now: the logic holds RST for at least 250 ns and then until the comparator, at code 0 (threshold
12.8 mV above VTH), reports AOUT below threshold twice in a row, bounded at 1 us
(``rtl/cal_sar.sv``: RST_MIN, RST_OK_N, RST_MAX). The wake bench runs both Cd = 1 pF at code 0
and Cd = 5 pF at code 7 at every corner and reports the worse of each figure.

2. The settling test accepts a railed or still drifting baseline
---------------------------------------------------------------
Two coarse searches that agree within 1 LSB were taken as "settled". A railed baseline gives the
same end code every time, so it agrees; a slowly drifting one moves less than 1 LSB between two
searches long before it is within 0.05 mV.

Now: end codes (0, 63) never count as agreement, the two searches are at least 60 ns apart, and
agreement is followed by a fixed wait of 450 ns (three Rf*Cf at ss_1p08_m20: 1 mV to 0.05 mV),
all bounded by a count set at ss_1p08_m20 (750 ns from the reset release).

3. No figure checks the threshold that a real wake-up leaves
-----------------------------------------------------------
t_ready_us only timed READY, and the pulse test accepts any threshold between 1.5 and 15 ke-,
while the threshold bench starts from a settled operating point and never sees wake-up settling.

Now: after the pulses the wake bench ramps dVth in 0.02 mV steps (0.05 LSB) over +-0.8 mV and
finds the trip point that the wake-up's calibration left; t_ready_us is reported as 999 when that
trip point lies more than 0.3 mV (0.75 LSB) from balance, where a calibration on a settled
baseline leaves it (within half an LSB).

4. The sleep current leaves out the logic's clock
-------------------------------------------------
CLK keeps running in sleep; the logic is only held in reset, and its ~65 flip-flops' clock pins
alone would draw more than the 5 uA limit at 1.32 V, while d_cosim draws no supply current.

Now: not built yet. The logic's header says that its clock is not gated; the clock gate and the
logic's sleep current from the flow's netlist (added to sleep_ua at ff_1p32_85) come with the
logic flow, and are on the pending list.

5. Rise time and ENC could be signed off on a core with no wiring capacitance
----------------------------------------------------------------------------
Both rows want the core extracted, but the plan's benches would simply include the core's
netlist, which loses its estimated wire loads once the core is drawn.

Now: not built yet (there is no layout). Until the core is drawn, its schematic keeps explicit
wire-load capacitors and the rows rise_1p and enc_1p are judged on the schematic, which the
pending list says. The layout issue must make the rise and noise benches use the core netlist
extracted from the current layout in the same run, and fail if it is missing.
