* ---------------------------------------------------------------------------
* logic.inc  Calibration logic under d_cosim, with its bridges
* ---------------------------------------------------------------------------
* Vectors, first node the most significant bit: in {clk, cal_en, hit, en}, out {rst, pwr, ready,
* dac[5:0]}. The outputs leave as NAME_src, which benches/drivers.inc drives into the channel.
* Needs .param vdd and build/rtl/cal_sar.vvp (make rtl); $ROOT is the project's root.
*
* d_cosim drives its outputs low at the operating point, and the logic has no reset until it sees
* EN low. So for the first 1 ns (logic_init) the logic sees EN low and its outputs are forced to
* the reset state (rst 1, dac 32, ready 0, pwr = EN): a bench can start asleep or with EN high.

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

alogic_out [logic_rst_o logic_pwr_o logic_ready logic_d5_o logic_d4 logic_d3 logic_d2 logic_d1 logic_d0] [rst_src pwr_src ready d5_src d4_src d3_src d2_src d1_src d0_src] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
