* nuthatch: the calibration logic rtl/cal_sar.sv in ngspice (d_cosim with Icarus)
*
* Analog nodes in: clk cal_en hit en (0 / vdd levels, thresholds at vdd/2).
* Analog nodes out: rst pwr ready d0 .. d5 (0 / vdd levels).
* Needs .param vdd (signoff supplies it) and the compiled logic:
*   iverilog -g2012 -o build/rtl/cal_sar.vvp rtl/cal_sar.sv
* signoff substitutes $ROOT with the project root, in this file too, and links
* the file into the run folder (ngspice lowers the case of sim_args).
*
* Vectors (first node = most significant bit of the Verilog vector):
*   in_v  [3:0] = {clk, cal_en, hit, en}
*   out_v [8:0] = {rst, pwr, ready, dac[5:0]}
* Delays: adc bridges 20 ps, d_cosim output 20 ps, gates 10 ps, dac bridges
* 50 ps edges.  The logic's registers change on the falling edge of clk; the
* latch decides on the rising edge (see the header of rtl/cal_sar.sv).
*
* Power-on: d_cosim drives all its outputs low at the operating point, and the
* logic has no reset until it sees EN low.  So for the first 1 ns (logic_init)
* the logic sees EN low (its power-on reset), and the outputs are forced to
* the logic's reset state: rst = 1, dac = 32, ready = 0, pwr = EN.  The
* operating point is then the sleep state (EN low) or the start of a wake-up
* (EN high), and a bench may start with EN high.

vlogic_init logic_init_a 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

alogic_in [clk cal_en hit en logic_init_a] [logic_clk logic_cal_en logic_hit logic_en logic_init] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

alogic_en [logic_en ~logic_init] logic_en_v logic_and
alogic [logic_clk logic_cal_en logic_hit logic_en_v] [logic_rst logic_pwr logic_ready logic_d5 logic_d4 logic_d3 logic_d2 logic_d1 logic_d0] logic_sar
.model logic_sar d_cosim simulation="ivlng" delay=20p sim_args=["$ROOT/build/rtl/cal_sar.vvp"]

alogic_rst [logic_rst logic_init] logic_rst_o logic_or
alogic_d5 [logic_d5 logic_init] logic_d5_o logic_or
alogic_pwr_i [logic_en logic_init] logic_pwr_i logic_and
alogic_pwr [logic_pwr logic_pwr_i] logic_pwr_o logic_or
.model logic_and d_and rise_delay=10p fall_delay=10p
.model logic_or d_or rise_delay=10p fall_delay=10p

alogic_out [logic_rst_o logic_pwr_o logic_ready logic_d5_o logic_d4 logic_d3 logic_d2 logic_d1 logic_d0] [rst pwr ready d5 d4 d3 d2 d1 d0] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
