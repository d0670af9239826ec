# nuthatch: power-pulsed charge-sensitive readout channel

## 1. Description

nuthatch is one readout channel for a hybrid pixel sensor, on IHP SG13G2 with sg13_lv devices at
1.2 V. A three-stage charge amplifier integrates the pixel's charge on Cf (200 fF) and returns to
its baseline through Rf (500 kOhm). Its third stage is a PMOS common source whose source
resistor is a 3-bit switched rppd ladder: code 0 (largest Rg, lowest gain) serves 1 pF pixels,
code 7 serves 5 pF. A level shifter and an NMOS source follower drive AOUT, which a clocked
discriminator (resistively loaded preamplifier, StrongARM latch, SR latch) compares with the
periphery's threshold VTH. A 6-bit current DAC trims the preamplifier, and a SystemVerilog
successive-approximation search (`rtl/cal_sar.sv`) sets it at every wake-up. Between bunch trains
the channel sleeps; a wake-up takes at most 2 us from EN to READY.

A hit is electrons, that is conventional current out of IN. CSAOUT and AOUT rise, by G_q = 0.62 mV
per 1000 electrons at AOUT at tt, and HIT is 1 when AOUT is above VTH plus the trim. The rise
time at AOUT on a 1 pF pixel is 2.29 ns at tt and at most 2.68 ns over the corners (limit 4 ns).

The block diagram, the blocks and the layout are in the README. Every figure in this datasheet
names its bench; the corner figures come from the run that section 4 names, the rest from the
runs named beside them.

## 2. Ports

The analog channel is the subcircuit `channel` (`blocks/channel.spice`). Its ports, in order:

| port | direction | function |
|---|---|---|
| `in` | analog | pixel input; Cd from 1 to 5 pF to ground |
| `aout` | analog out | shaped output after the follower; 0.5 pF monitor load in the benches |
| `hit` | digital out | discriminator decision, held from one CLK rising edge to the next |
| `vth` | analog in | threshold from the periphery (1 kOhm, 1 pF line in the benches) |
| `clk` | digital in | 100 MHz; the latch evaluates on the rising edge |
| `pwr` | digital in | from the logic: bias on and latch clocked when high |
| `rst` | digital in | from the logic: reset switch across Rf |
| `rg0`..`rg2` | digital in | Rg code of the third stage (section 3) |
| `iref` | analog | 10 uA reference, sunk out of the pin, switched with EN by the periphery |
| `d0`..`d5` | digital in | trim code from the logic; code 32 is the centre |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

The logic is the module `cal_sar` (`rtl/cal_sar.sv`, synthesisable, with the kit's clock gates
sg13g2_lgcp_1 and its cells as output clamps). Its sequencer, `cal_sar_core`, sits on a rail
that a supply switch beside the logic cuts while EN is low (`blocks/logic_switch.spice`,
section 9). Its ports:

| port | direction | function |
|---|---|---|
| `clk` | in | the channel's CLK |
| `en` | in | power-up enable from the periphery; low resets the logic at once |
| `cal_en` | in | calibration enable; low leaves the trim at code 32 |
| `hit` | in | from the channel |
| `rst`, `pwr` | out | to the channel |
| `ready` | out | calibration done; the periphery steps VTH by dVth when it rises |
| `dac[5:0]` | out | trim code to `d5`..`d0` |

In the benches the logic runs under ngspice's d_cosim (`rtl/cal_sar_cosim.sv` gives it one input
and one output vector), and every digital input of the channel comes from a source with 50-80 ps
edges through a periphery driver's output resistance, 200 ohm on CLK and 300 ohm on the others
(`benches/drivers.inc`).

## 3. Operating conditions

The channel is specified over the ranges below; the five corners of the table in section 4 span
them, and four crossings (doc/crossings.md) break their pairings.

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| corners | tt (1.20 V, 27 C); ss_1p08_m20; ss_1p08_85; ff_1p32_m20; ff_1p32_85 (slow corners with wcs passives, fast with bcs) |
| reference current | 10 uA into `iref`, on while EN is high |
| clock | 100 MHz, running in sleep |
| pixel capacitance | 1 to 5 pF |

The Rg code is chosen by the pixel's capacitance (`blocks/rg_codes.tcl`); the lower bound of each
range is included:

| Cd (pF) | 1.0-1.5 | 1.5-2.0 | 2.0-2.5 | 2.5-3.0 | 3.0-3.5 | 3.5-4.0 | 4.0-4.5 | 4.5-5.0 |
|---|---|---|---|---|---|---|---|---|
| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |

VTH is the AOUT of a replica front (bias, core and shifter on their own supply and IREF, Cd =
1 pF, its output low-passed with a time constant of at least 1 us) plus dVth. The periphery holds
dVth at 0 during the calibration, so that the search balances the comparator at the channel's own
baseline, and steps it when READY rises; +1.6 mV gives about 2600 e- at tt. The replica is one
circuit a chip, so its own mismatch moves every channel's threshold alike: in the threshold bench
a sampled replica would add 1.37 mV sigma at AOUT (24 samples, tt), which is the spread of dVth
to set once a chip.

## 4. Results

The table holds every row of the specification from the CI run (`.ci/run`, which calls
`make test`) of commit 4156f85 on a clean clone, 2026-12-24, except the wake rows, read from the make test run of commit 9ca91e6 (the same wake bench, logic
and blocks), and the model's rows, which that run lost to a time-out at one corner
(doc/failures.md, entry 35): they keep the make test run of commit f5d16cd, and a signoff sim of
the model bench at ff_1p32_85 on commit 74eb068 gave the same 0.40 % and 2.31 ns. sleep_current
and the flow's rows, which the logic's supply switch changed, are from the CI run of commit
159df5a.
Figures are from the transistor benches with the core as its C-only extraction (Magic, parallel
fingers merged) and the other blocks as schematics, except model_rise (the real-number model
against transistors) and the logic's rows (RTL and the stock flow). Margin is to the limit at
the worst corner.

| row | limit | worst figure | at | margin | source |
|---|---|---|---|---|---|
| rise_1p: 10-90% rise at AOUT, 1 pF, code 0 | <= 4 ns | 2.68 ns (2.29 at tt) | ss_1p08_85 | 1.32 ns | extracted core |
| rise_5p: 10-90% rise at AOUT, 5 pF, code 7 | <= 10 ns | 4.81 ns (4.05 at tt) | ss_1p08_85 | 5.19 ns | extracted core |
| phase_margin: Cd 1-5 pF at each code, and the reset state | >= 45 deg | 70.2 deg (90 points) | ff_1p32_85 | 25.2 deg | core schematic |
| enc_1p: ENC at 1 pF, code 0, 20 ns CR-RC | <= 500 e- | 218 e- (174 at tt) | ff_1p32_85 | 282 e- | extracted core, .noise |
| enc_1p_stretch | <= 250 e- | 218 e- | ff_1p32_85 | 32 e- | extracted core, .noise |
| wake: EN to READY, 1 and 5 pF | <= 2 us | 1.40 us (1.25 at tt) | ss_1p08_m20 | 0.60 us | transistors with logic |
| wake_stretch | <= 1 us | 1.25 us at best | every corner | missed | transistors with logic |
| hit_15k, job_tt: a 15k e- pulse after READY fires | 1 | 1 | every corner | | transistors with logic |
| false_hits: none from READY to the pulse | 0 | 0 | every corner | | transistors with logic |
| bias_startup: lines settled before the reset ends | 1 | 1 | every corner | | transistors with logic |
| dispersion: threshold after calibration | <= 400 e- | 275 e- (24 samples) | tt | 125 e- | transistors, mismatch |
| dispersion_raw: before calibration, printed | none | 3920 e- | tt | | transistors, mismatch |
| active_power | <= 6 mW | 4.68 mW | tt | 1.32 mW | transistors |
| sleep_current, CLK running | <= 5 uA | 3.37 uA (1.22 at tt) | ff_1p32_85 | 1.63 uA | transistors, every cell of the logic |
| model_rise: model against transistors, 1 pF | <= 15 % | 6.9 % | ss_1p08_m20 | 8.1 % | model |
| logic_bench: failures of the self-checking bench | 0 | 0 | | | RTL around the model |
| logic_reset: unknown outputs in Icarus | 0 | 0 | | | RTL |
| flow_violations: routing and antenna | 0 | 0 | | | stock ORFS flow |
| flow_setup: worst setup slack, slow and fast | >= 0 ns | 0.673 ns | slow | 0.673 ns | stock ORFS flow |
| flow_hold: worst hold slack, slow and fast | >= 0 ns | 0.064 ns | fast | 0.064 ns | stock ORFS flow |

The drawn core's own configuration (`signoff/core.toml`) is signed off in the same run: zero DRC
errors in the kit's KLayout deck, an LVS match by netgen (69 devices, 10 ports), and a CSAOUT
rise at 1 pF of at most 2.46 ns (the project's row, 3.5 ns). The project's own budget rows, and
the ones it misses, are in section 12.

## 5. Noise

The ENC below is the equivalent noise charge at AOUT through a noiseless 20 ns CR-RC weighting,
from `.noise` (an estimate: ngspice's devices are silent in transient), at tt, for every pixel
capacitance and Rg code; the assigned code is in bold (`make enc-map`, doc/enc_map.md, where the
run is named):

| Cd (pF) | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| 1.0 | **174** | 175 | 175 | 175 | 175 | 176 | 176 | 176 |
| 1.5 | 194 | **194** | 195 | 195 | 196 | 196 | 196 | 196 |
| 2.0 | 215 | 216 | **217** | 218 | 218 | 218 | 218 | 219 |
| 2.5 | 238 | 240 | 241 | **241** | 242 | 242 | 243 | 243 |
| 3.0 | 262 | 264 | 265 | 266 | **267** | 267 | 268 | 268 |
| 3.5 | 287 | 289 | 291 | 292 | 293 | **293** | 294 | 294 |
| 4.0 | 312 | 315 | 317 | 318 | 319 | 320 | **320** | 321 |
| 4.5 | 337 | 340 | 343 | 344 | 345 | 346 | 347 | **347** |
| 5.0 | 363 | 367 | 369 | 371 | 372 | 373 | 374 | **374** |

The code sets the speed, not the noise: at any Cd the eight codes lie within 11 e- (2 e- at 1 pF). The
ENC grows with Cd as series noise does: S1's and its loads' channel noise, whose charge grows
with the input's total capacitance. The project's row enc_5p holds 5 pF at code 7 to 450 e- at
tt (374 e-, noise bench in the run that section 4 names).

The noise bench also groups the output noise power of the same `.noise` run by its devices
(`benches/noise_groups.tcl`): Rf's seven rhigh segments; S1; the loads of S1 and S2; the load
line's filter (its resistor, switches and capacitors); the bias block's devices, through every
copy of their lines; the shifter's and follower's own devices; the rest of the core; and the
rest of the channel. Each group's share of the noise power at AOUT, and its part of the ENC
(the ENC times the square root of the share), at tt and at ff_1p32_85, 1 pF, code 0 (the
run that section 4 names):

| group | tt: ENC (e-) | tt: share at AOUT | tt: share at CSAOUT | ff_1p32_85: ENC (e-) | ff_1p32_85: share at AOUT | budget (e-) |
|---|---|---|---|---|---|---|
| Rf | 140.5 | 64.9 % | 65.7 % | 183.0 | 70.5 % | fixed by the specification |
| S1 | 71.5 | 16.8 % | 17.0 % | 80.0 | 13.5 % | S1 and loads <= 100 (110) |
| S1 and S2 loads | 62.5 | 12.9 % | 13.0 % | 71.9 | 10.9 % | |
| load-line filter | 19.7 | 1.3 % | 1.3 % | 27.0 | 1.5 % | <= 30 |
| bias lines | 9.6 | 0.3 % | 0.3 % | 14.6 | 0.5 % | <= 40 |
| shifter and follower | 25.5 | 2.1 % | 0.1 % | 32.6 | 2.2 % | <= 35 |
| rest of the core | 31.1 | 3.2 % | 3.1 % | 37.1 | 2.9 % | |
| rest of the channel | 2.9 | 0.0 % | 0.0 % | 5.2 | 0.1 % | |
| total | 174.4 | | | 218.1 | | <= 190 (245); stretch row 250 |

Rf is two thirds of the noise power at tt and 70 % at ff_1p32_85, where the stretch row's
margin is set [S1]. The bias lines and the load line reach the signal only through their
filters (0.3 % and 1.3 % at tt, against 41 % and 8 % in the first cut, architecture.md [N1]). The shifter's and
follower's own devices are 2 % of the power at AOUT: at every corner they give 20-33 e- against
their 35 e- (row noise_shifter_own), and the difference of the ENC at AOUT and at CSAOUT in
quadrature is 14-23 e- against 50 e- (row shifter_noise).

![ENC against Cd and Rg code](plots/enc_map_tt.png)

The comparator decides on AOUT unshaped, so a noise hit is the channel's and the comparator's
noise together crossing dVth in one decision [N2]. The disc_noise bench estimates that noise
from `.noise` with the whole channel awake at code 32: the preamplifier's output noise from
300 kHz to 10 GHz over its gain from AOUT (the channel's noise as the preamplifier passes it, and
its own), and the StrongARM pair's own noise before regeneration. The project's row
decision_noise holds it to 337 uV rms, 1e-6 noise hits a decision at dVth = 1.6 mV. The table
gives it at each corner with the noise hits a decision (a Gaussian tail), and the lowest dVth
for 1e-6 (disc_noise in the make test run of commit 9ca91e6; no bench or block that it reads
changed after that commit):

| corner | at the decision (uV rms) | channel and preamplifier | latch | hits at 1.2 mV | hits at 1.6 mV | hits at 2.0 mV | dVth for 1e-6 |
|---|---|---|---|---|---|---|---|
| tt | 325 | 290 | 147 | 1.1e-4 | 4.4e-7 | 3.9e-10 | 1.55 mV |
| ss_1p08_m20 | 307 | 265 | 154 | 4.5e-5 | 9.0e-8 | 3.4e-11 | 1.46 mV |
| ss_1p08_85 | 382 | 316 | 214 | 8.4e-4 | 1.4e-5 | 8.1e-8 | 1.82 mV |
| ff_1p32_m20 | 290 | 269 | 109 | 1.8e-5 | 1.7e-8 | 2.7e-12 | 1.38 mV |
| ff_1p32_85 | 359 | 324 | 153 | 4.1e-4 | 4.1e-6 | 1.2e-8 | 1.71 mV |

At the datasheet's dVth of 1.6 mV the row is met at tt and at the cold corners and missed at the
hot ones, where a threshold of 1.82 mV (ss_1p08_85) keeps the noise hits within 1e-6 a decision.
A quieter comparator is in `signoff/pending` (doc/failures.md, entry 36).

## 6. Rise time

The AOUT step for 15k electrons in 0.1 ns at tt (rise bench through `make plots`): 2.29 ns at
1 pF, code 0, and 4.05 ns at 5 pF, code 7. The step then decays with Rf*Cf (110 ns).

![AOUT step at 1 pF and 5 pF](plots/rise_tt.png)

## 7. Wake-up

EN rises after a sleep that has reached its leakage state. The phases at tt and at the slowest
corner are below, from the wake bench (EN at 0.1 us; times after EN, the worse of the 1 pF and
5 pF cases; the make test run of commit 9ca91e6, whose wake bench, logic and blocks are those
of the CI run that section 4 names):

| phase | tt | ss_1p08_m20 | budget of the plan |
|---|---|---|---|
| first reset code (EN synchroniser, two CLK edges, and the first state edge) | 40 ns | 40 ns | 20 ns |
| slowest bias line within 1 % | 0.33 us | 0.50 us | 0.1 us |
| reset released | 0.43 us | 0.58 us | 0.35 us |
| release's tail at AOUT, 200 ns later | 1.76 mV | 1.20 mV | 0.05 mV |
| vote begins (READY less 320 ns) | 0.93 us | 1.08 us | |
| READY | 1.25 us | 1.40 us | 1 us (stretch), 2 us |

Over the five corners READY comes 1.25-1.40 us after EN (1.78-1.88 us in the first release).
The logic holds the reset for at least 40 cycles and until four decisions in a row, alternating
codes 0 and 63, find the baseline inside the DAC's range (at most 70 cycles). Coarse searches,
6 cycles apart, repeat until two agree exactly; 25 cycles follow, and the whole wait after the
release is bounded at 44 cycles, which every corner reaches. A final search and two vote rounds
of 16 decisions, dithered over C-1..C+2 with the second round centred on the first one's
estimate, end at READY. With cal_en low the trim stays at code 32 and READY comes at the settle
bound.

The plan's 1 us is not reached (row wake_stretch): the reset's release puts 0.8-2.7 fC on IN, so
the tail at AOUT is 0.38-1.76 mV 200 ns after it against 0.05 mV (row reset_tail), and the bias
lines take 0.25-0.50 us. The reset and the wait are sized so that the baseline moves by at most
0.094 mV between the vote and the trip ramp at every corner (ss_1p08_m20, 1 pF), inside the
bench's 0.1 mV (doc/failures.md, entry 30).

After READY the bench checks what the wake-up left. From 1.7 us, after the logic's own bound on
READY (1.65 us), it ramps dVth from -0.7 to +0.7 mV in 0.04 mV steps, a step a cycle, and takes
the trip point where HIT's share of the ramp's decisions crosses one half (at most 0.55 mV from
balance; 0.00 to 0.24 mV over the ten cases); AOUT over the vote must lie within 0.1 mV of AOUT
just before the ramp. A 1.5 ke- pulse at 2.12 us must not fire and a 15 ke- pulse at 2.25 us
must, with no hit from READY to that pulse outside the ramp (rows hit_15k and false_hits).

![wake-up timeline](plots/wake_tt.png)

## 8. Threshold and dispersion

The threshold bench draws mismatch in every block of the channel (24 fixed-seed samples, tt),
adds the channel's noise and the comparator's own noise (sized from `.noise`) to the calibration
transient, and finds each trip point with a servo on dVth (the run that section 4 names):

| figure | value |
|---|---|
| threshold dispersion after calibration | 275 e- rms |
| calibrated trip point from balance | 0.43 LSB rms (none beyond 1 LSB) |
| ngspice iterations a sample | 56341-58714 (22 samples), 60783 and 85457 (two retried) |

The calibration run starts awake with the reset on and runs the logic's whole sequence, 124
cycles to READY at tt. A noise-free servo on dVth after READY, in eight steps from 1.6 mV to
12.5 uV with its current off for 2 ns about each decision, starts at the static balance at code
32 moved one LSB a code to the final code and finds the calibrated trip point. The raw trip point
is the calibrated one moved back alike, so the DAC's integral nonlinearity at the final code, a
few tenths of an LSB, stays in it; the dispersion before calibration reads 3920 e- rms (make
test run of commit 9ca91e6). Two samples stalled at a decision and ran again at reltol 2e-4
(named on their lines in the run); each counts its stalled attempt and its retry, which take
them over the project's row of 60000 iterations (section 12).

`make dispersion-model` (doc/dispersion_model.md) draws 1000 model channels' raw offsets from
the 24 samples and runs each one's wake-up with its own noise seed. Its record is from the first
release's sequence (commit f5d16cd: 247 e- for the model against 250 e- for the transistors) and
was not rerun on this one.

## 9. Power and area

Active power is the channel's supply over 200 ns after READY with the trim at code 32 (power
bench, tt): 4.68 mW, the logic's first clock gate and its load on the running clock included;
the follower's 0.65 mA is 0.78 mW of it.

In sleep, with CLK running, the channel and its logic draw 3.37 uA at ff_1p32_85 and 1.22 uA at
tt (power bench, CI run of commit 159df5a). The table below splits the figure at ff_1p32_85.

| part | current | how it is simulated |
|---|---|---|
| channel, with the logic's first clock gate | 3.25 uA | transient; the gate from the kit's transistor netlist on the running CLK |
| the logic's other cells and its supply switch | 0.12 uA | one operating point of every cell from the kit's transistor netlists |
| total | 3.37 uA | sleep_current, limit 5 uA |

The logic's cells are yosys's mapping of `rtl/cal_sar.sv` to the kit's cells
(`benches/power_logic.tcl`, `benches/cellnet.tcl`). In sleep only the clock gate, the EN
synchroniser and the output clamps (13 cells besides the gate) stay on VDD. The sequencer's 682
cells sit on a rail that a thick-oxide PMOS (2880u/0.45u, `blocks/logic_switch.spice`) cuts while
EN is low; that rail falls to 2.8 mV. On VDD the same cells drew 4.03 uA at this corner
(signoff sim of the power bench on commit b0571e6; doc/failures.md, entry 38).

At wake-up EN opens the switch at once, and the EN synchroniser holds the sequencer's reset
until the second falling edge of the gated clock. The figures below are from `make logic-rail`
(doc/logic_rail.md, commit 159df5a), which simulates every cell of the logic from the kit's
transistor netlists from sleep through the reset's earliest release.

| figure | ss_1p08_m20 | ff_1p32_m20 |
|---|---|---|
| EN to the switched rail within 5 % of VDD | 8.0 ns | 3.3 ns |
| EN to the sequencer's reset release | 16.7 ns | 16.0 ns |
| peak supply current while the rail comes up | 3.6 mA | 10.4 mA |
| lowest switched rail after the release, below VDD | 31 mV | 44 mV |

The outputs hold their sleep values before EN and their reset values after the release at both
corners. The flow times the sequencer at its Liberty's supply, without the switch's droop.

The logic's own power awake comes from the stock flow (flow bench, OpenSTA at typ with its
default activity, every flop clocked as during the calibration): 143 uW, 115 uW of it the clock
(CI run of commit 159df5a). After READY a second clock gate stops the sequencer, and only the
synchroniser's two flops and the gates see the clock.

The areas are below:

| block | area | source |
|---|---|---|
| core (charge amplifier and third stage) | 163.0 x 138.1 um (22506 um2) | `layout/core.tcl`, signoff/core.toml |
| logic, standard cells | 13086 um2 (1044 cells, 75 flops) | flow bench, CI run of commit 159df5a |
| logic, placed core / die | 21865 / 33834 um2 | flow bench, CI run of commit 159df5a |

The shifter, bias, discriminator, DAC and the logic's supply switch are not drawn yet, and the
flow lays the logic out on one supply net, without the sequencer's switched rail.

![core layout](../layout/core.png)

## 10. Model

`model/nuthatch.sv` is a real-number SystemVerilog model of the channel with the logic itself
(`rtl/cal_sar.sv`) inside. It reads:

    (Cd + Cin + Cf) dvin/dt = -i_det + Cf dvo/dt + (vo - vin)/Rf
    dv2/dt  = (gm1/Cc) (vin + dvin/dt / wz) - v2 (gm1/Cc) / A12
    dvo/dt  = w3 (-A3(code) v2 - vo)
    dva/dt  = w_sf (G_sf vo - va)
    AOUT    = baseline(t) + va + slow and fast Gauss-Markov noise (seeded)
    HIT     = AOUT + offset + trim(code) + comparator noise > VTH + dVth, at CLK rising

The model bench (`benches/model.tcl`) measures every parameter at the run's corner from the
transistors, with the core extracted: the open-loop transfers x2/in (Miller pair) and CSAOUT/x2
(third stage) for each code from one AC analysis with the loop closed, Rf, Cf and Cin from the
input node, the follower's gain and pole, the noise at AOUT below and above 5 MHz with the slow
part's corner, the comparator's LSB, range and own noise. At tt, 1 pF (the run that section 4
names):

| code | A3 | CSAOUT pole (MHz) | gm1/(2 pi Cc) (MHz) |
|---|---|---|---|
| 0 | 1.775 | 594 | 613 |
| 1 | 2.141 | 558 | 611 |
| 2 | 2.416 | 542 | 610 |
| 3 | 2.632 | 536 | 608 |
| 4 | 2.804 | 534 | 607 |
| 5 | 2.946 | 533 | 607 |
| 6 | 3.065 | 533 | 606 |
| 7 | 3.165 | 534 | 605 |

The other parameters at tt: A12 224, nulling zero 2142 MHz, Rf 550 kOhm, Cf 204.6 fF, Cin
0.591 pF (beta 0.114 at 1 pF, crossover 124 MHz), follower gain 0.831 with a pole at 1594 MHz,
LSB 0.403 mV, range -12.91 / +12.51 mV, comparator noise 362 uV, noise at AOUT 101 uV below
5 MHz (corner 1.50 MHz) and 189 uV above. The model's rise at 1 pF, code 0, against the
transistors' from the same bench:

| corner | transistors (ns) | model (ns) | error |
|---|---|---|---|
| tt | 2.288 | 2.184 | 4.5 % |
| ss_1p08_m20 | 2.369 | 2.205 | 6.9 % |
| ss_1p08_85 | 2.682 | 2.553 | 4.8 % |
| ff_1p32_m20 | 1.977 | 1.885 | 4.7 % |
| ff_1p32_85 | 2.323 | 2.314 | 0.4 % |

The model reads about 5 % fast: it keeps one pole for each of CSAOUT and the follower, and the
follower's gain falls faster above 200 MHz than one pole gives.

## 11. Blocks

Each block is one hand-written SPICE subcircuit in `blocks/`. The sections below give the
budgets of the architecture beside the figures measured. Every figure names the bench that made
it; the runs are `signoff sim signoff/nuthatch.toml BENCH` at the five corners unless a corner is
named. Each section names its runs: those of the discriminator and the DAC are of 2026-12-23,
whose sources these blocks have kept since; those that include the shifter are of 2026-12-24.

### 11.1. Signal path operating point

The dcwindow bench (run with `--schematic`, since it probes devices by name) gives the levels and
the least VDS - VDsat of the signal path and the preamplifier (budget >= 50 mV; runs of
2026-12-24 on the sources of commit 83ff25d):

| figure | tt | ss_1p08_m20 | ss_1p08_85 | ff_1p32_m20 | ff_1p32_85 | budget |
|---|---|---|---|---|---|---|
| CSAOUT (V) | 0.492 | 0.563 | 0.508 | 0.470 | 0.413 | |
| shifted node (V) | 0.769 | 0.856 | 0.813 | 0.721 | 0.671 | <= VDD - 0.15 V |
| AOUT (V) | 0.358 | 0.373 | 0.369 | 0.343 | 0.336 | ~0.3 V |
| S1 current (mA) | 1.52 | 1.40 | 1.44 | 1.62 | 1.62 | 1.5 |
| gm1 (mS) | 19.9 | 20.4 | 17.7 | 22.3 | 19.2 | >= 15 |
| gm2 (mS) | 7.00 | 7.32 | 6.49 | 7.54 | 6.58 | |
| S3 current (mA) | 0.72 | 0.76 | 0.67 | 0.77 | 0.66 | ~0.8 |
| Rg DC drop (V) | 0.125 | 0.143 | 0.127 | 0.121 | 0.104 | <= 0.150 |
| least headroom (mV) | 172 | 83 | 73 | 183 | 115 | >= 50 |

The least headroom is the shift source's at ss_1p08_m20, the preamplifier tail's at ss_1p08_85
(AOUT sits 13-40 mV higher than with the first follower, whose VGS was larger) and the
follower's sink at tt and the fast corners. Rz (rppd, 0.6 squares) is 172 Ohm at the wcs sheet
resistance against 1/gm2 = 154 Ohm at ss_1p08_85.

### 11.2. Core (csa + stage3)

The core's own configuration, `signoff/core.toml`, judges the drawn core alone: its rise at
CSAOUT (core_rise bench, 1 pF, code 0, extracted), the kit's DRC deck, netgen LVS and the area.
Its figures are those of the run that section 4 names; that configuration
simulates signoff's own extraction, one instance a finger. The channel's benches simulate
`layout/extract.tcl`'s extraction of the same GDS with parallel fingers merged, which carries one
finger's diffusion areas for the group and so reads the rise about 7 % slower (doc/failures.md,
entry 15).

The core alone contributes 0.84 mV sigma of raw offset at AOUT (offset bench, `--at sampled=2`,
tt, 24 samples, sources of commit f5d16cd); section 11.6 gives every block.

### 11.3. Shifter

The shift source M1 (25 fingers at the IREF device's W/L, 50 uA) drives R1 (rppd), so the
shifted DC level lsd = CSAOUT + I*R1 tracks the rppd sheet [S4]. The follower's gate ls takes
that level through RB (rhigh, ~1 MOhm) and the signal from CSAOUT through Cb (5.3 pF), so the
shift source's, R1's and vbls's noise reach ls through a low-pass at ~30 kHz. The NMOS follower
carries 0.65 mA in eight separate l = 0.5 um instances into a sink mirrored from vbsf, whose
gate line is filtered in its own gate capacitance. While RST or SLP is high, and for ~250 ns
after RST falls, transmission gates bypass RB and the sink line's resistor, so that Cb
recharges through R1 and both filters engage on settled lines.

The shifter_dc bench sets CSAOUT with a mismatch-free bias and core and reads the shifter (runs
of 2026-12-24 on the sources of commit 83ff25d):

| figure | tt | ss_1p08_m20 | ss_1p08_85 | ff_1p32_m20 | ff_1p32_85 | budget |
|---|---|---|---|---|---|---|
| level shift (V) | 0.277 | 0.293 | 0.304 | 0.251 | 0.258 | 0.25-0.35 |
| follower current (mA) | 0.651 | 0.628 | 0.649 | 0.658 | 0.675 | >= 0.3 |
| shift source headroom (mV) | 273 | 83 | 85 | 460 | 470 | >= 50 |
| sink headroom (mV) | 172 | 212 | 148 | 183 | 115 | >= 50 |
| high-frequency gain at ls over the DC gain | 0.987 | 1.027 | 1.012 | 0.978 | 0.975 | within 3 % of 1 |
| high-frequency gain, CSAOUT to AOUT | 0.825 | 0.829 | 0.818 | 0.830 | 0.820 | |

The follower's current is twice the architecture's 0.3 mA: the follower's and the sink's
channel noise were most of the shifter's own share of ENC, and both fall as the follower's gm
rises (doc/failures.md, entry 25). Their share is in section 5: 20-33 e- over the corners against
35 e-.

### 11.4. Bias

The bias_match bench (tt, 24 samples; run of 2026-12-24 on the sources of commit f5d16cd) reads
each line of a sampled bias with a mismatch-free copy of the line's user, against the same copy
on a mismatch-free bias:

| line error, sigma | figure |
|---|---|
| vbls (shift current, as shift voltage) | 0.17 mV |
| vbp (S1 and S2 loads) | 0.76 % |
| vbdac (DAC unit) | 0.76 % |
| preamplifier gm (vbpre) | 1.97 % |
| LSB | 1.83 % |
| AOUT, bias alone sampled | 0.35 mV |
| AOUT, shifter alone sampled | 0.85 mV |
| AOUT, both sampled | 1.01 mV |

The start-up of every line from sleep is the wake bench's: it prints the time each line's unit
current takes to come within 1 % of its final value, and bias_started (the row bias_startup).
Those figures are in section 7, from the run that section 4 names.

### 11.5. Discriminator and DAC

The disc_dc bench drives AOUT = VTH = 0.30 V and reads the preamplifier and the DAC:

| figure | tt | ss_1p08_m20 | ss_1p08_85 | ff_1p32_m20 | ff_1p32_85 | budget |
|---|---|---|---|---|---|---|
| preamplifier gain | 6.40 | 6.16 | 6.06 | 6.72 | 6.24 | 6-10 |
| output pole (MHz) | 343 | 309 | 304 | 390 | 394 | >= 300 |
| LSB at AOUT (mV) | 0.402 | 0.438 | 0.442 | 0.357 | 0.375 | 0.35-0.45 |
| range below code 32 (mV) | 12.88 | 14.06 | 14.17 | 11.43 | 12.01 | >= 12.5 |
| range above code 32 (mV) | 12.48 | 13.64 | 13.75 | 11.07 | 11.63 | >= 12.5 |
| code 32 balance (uV) | -0.71 | -1.45 | -1.52 | -0.50 | -0.38 | |

The range misses its 12.5 mV budget at the fast corners and by 0.02 mV at tt: the LSB window
was kept, and 31 LSB at the smallest LSB (11.1 mV) still cover 4 sigma of the raw offset at tt
(section 11.6).

The disc_noise bench estimates the comparator's own noise referred to AOUT from `.noise` (the
preamplifier's output noise over its gain, and the StrongARM's input pair before regeneration,
its gates held at the preamplifier's levels without its noise; make test run of commit 9ca91e6):

| noise at AOUT (uV rms) | tt | ss_1p08_m20 | ss_1p08_85 | ff_1p32_m20 | ff_1p32_85 |
|---|---|---|---|---|---|
| preamplifier | 238 | 224 | 268 | 213 | 262 |
| latch | 148 | 153 | 215 | 110 | 156 |
| comparator | 281 | 271 | 343 | 239 | 305 |

The threshold bench adds this noise at tt to the channel's own in its calibration transient.

At tt, the disc_timing bench (kit-cell drivers on CLK and PWR, VTH through 1 kOhm) gives a HIT
delay after CLK of 0.61 ns rising and 0.59 ns falling, no pattern error over nine decisions,
93.9 uA from the supply awake with CLK running, 7.1 nA asleep, and a kickback of 2.0 mV
peak-to-peak on VTH that settles to 17 uV before the next edge. The disc_memory bench ramps VTH
slowly through the trip point: HIT switches once (no decision memory).

The disc_offset bench (tt, 24 samples) servoes VTH to the clocked trip point of a sampled disc and
DAC against a mismatch-free copy: 1.66 mV sigma at AOUT, against the budget of 2 mV for the
latch's offset; it is in the raw offset that the calibration removes.

### 11.6. Raw offset by block

The offset bench draws mismatch in the blocks chosen by `--at sampled=N` and reads the static
trip point of the channel against a mismatch-free replica (tt, 24 samples each; shifter, core
and all blocks rerun on 2026-12-24 on the sources of commit f5d16cd, the others from the runs of
2026-12-23, whose blocks have not changed since):

| blocks sampled | raw offset sigma at AOUT (mV) |
|---|---|
| bias (sampled=1) | 0.59 |
| core (sampled=2) | 0.84 |
| shifter (sampled=4) | 0.83 |
| disc (sampled=8) | 1.27 |
| dac (sampled=16) | 0.04 |
| all (sampled=31) | 1.71 |

The budget is 2.7 mV sigma for all blocks together, so that 4 sigma fits the DAC's smallest
range (31 LSB of 0.357 mV at ff_1p32_m20, 11.1 mV); the channel reads 1.71 mV here, a static
balance of the preamplifier. The threshold bench's clocked raw trip point, which adds the latch's
own offset, gave 2.39 mV sigma (make test run of commit f5d16cd, 24 samples, with the clocked
raw search since dropped from the threshold bench), within the budget.
The core is its schematic with estimated wire loads here, as in the threshold bench, so that S1
draws one mismatch for each of its eight devices. The same runs print the offset that a sampled
replica would add: 1.37 mV sigma (sampled=31), for the datasheet's VTH setting.

## 12. Verification and open items

Four planted faults, each a patch applied to a copy (`tests/faults/`), are caught in the run that
section 4 names: the third stage's sleep pull-up left out (sleep_current, 1.7 mA), Cc drawn with
eight units in schematic and layout (rise_1p, 5.41 ns at ss_1p08_85; and the model's row
model_tr, 4.80 ns), a dummy finger of S1 with its gate on IN in the layout alone (lvs), and the
SAR's bit 5 on the wrong comparator polarity (logic_bench, 55 failures). The follower power-down
fault is not caught: this follower's gate sits at 0 V in sleep with or without the switch, so no
figure moves.

The project's own rows hold the blocks' budgets. These are met in the same run:

| row | budget | figure | at |
|---|---|---|---|
| shifter_noise: ENC at AOUT and CSAOUT in quadrature | <= 50 e- | 23 e- | ss_1p08_85 |
| noise_shifter_own: the shifter's and follower's devices | <= 35 e- | 33 e- | ss_1p08_85 |
| noise_bias_lines | <= 40 e- | 15 e- | ff_1p32_85 |
| noise_line_filter | <= 30 e- | 27 e- | ff_1p32_85 |
| enc_5p: ENC at 5 pF, code 7 | <= 450 e- | 374 e- | tt |
| preamp_gain | 6-10 | 6.06-6.72 | every corner |
| model_tr: the model's own rise at 1 pF | <= 4 ns | 2.55 ns | ss_1p08_85 |

These are missed and stand in `signoff/pending`, each with its figure and reason:

| row | budget | figure | at |
|---|---|---|---|
| bias_lines_tt, bias_lines | 0.1 us at tt, 0.2 us | 0.33 us, 0.50 us | tt, ss_1p08_m20 |
| dac_range_low, dac_range_high | >= 12.5 mV | 11.43, 11.07 mV | ff_1p32_m20 |
| preamp_gain_crossing | 6-10 | 5.98 | ff, 85 C, 1.08 V |
| threshold_time: ngspice iterations a sample | <= 60000 | 56341-58714, two retried samples 60783 and 85457 | tt |
| decision_noise: noise at the comparator's decision | <= 337 uV | 382 uV (290-382) | ss_1p08_85 |
| reset_tail: AOUT 200 ns after the reset's release | <= 0.05 mV | 1.76 mV (0.38-1.76) | tt |

These are met: dispersion_target (275 e- against 300 e-, tt, 24 samples) and the others of the
table above. The bias lines still settle before the reset ends (bias_startup), 31 LSB still
cover 4 sigma of the raw offset, and the LSB and pole stay in their windows at the crossing.
The run's CPU time is in the README [S5]. Not rerun on this sequence: the corner crossings
(doc/crossings.md, run on commit f5d16cd, where one crossing's 5 pF baseline drift sat on its
0.1 mV bound: doc/failures.md, entry 29), the model's dispersion record (section 8) and
`make wake-mismatch`, which holds READY within 1.5 us at ss_1p08_m20 over 8 mismatch samples
and has no record yet. The logic's supply switch is not drawn, the flow's layout has no switched
rail, and the flow's timing leaves out the switch's droop (section 9).
