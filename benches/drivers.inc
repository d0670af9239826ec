* ---------------------------------------------------------------------------
* drivers.inc  Periphery drivers at the channel's inputs
* ---------------------------------------------------------------------------
* Every digital input comes from its bench node NAME_src (a source with 50-80 ps edges, or the
* logic's bridge, 50 ps) through the output resistance of a periphery driver: 200 ohm on CLK, a
* column clock line's buffer, 300 ohm on the others. The kit's buffers in their place (buf_1 to
* buf_4 from their transistor netlists, 48 MOS) took a third of each clocked bench's time: the
* threshold bench's calibration run of sample 1 at tt did 102492 iterations in 218 s with them
* and 72790 in 147 s with these resistors. VTH comes from the periphery's reference buffer
* through its stated output resistance (1 kOhm) and line (1 pF), so the preamplifier's kickback
* reaches it as it would on the chip.

* clock and codes
Rdrv_clk  clk_src  clk   200
Rdrv_rg0  rg0_src  rg0   300
Rdrv_rg1  rg1_src  rg1   300
Rdrv_rg2  rg2_src  rg2   300

* logic outputs
Rdrv_rst  rst_src  rst   300
Rdrv_pwr  pwr_src  pwr   300
Rdrv_d0   d0_src   d0    300
Rdrv_d1   d1_src   d1    300
Rdrv_d2   d2_src   d2    300
Rdrv_d3   d3_src   d3    300
Rdrv_d4   d4_src   d4    300
Rdrv_d5   d5_src   d5    300

* threshold reference
Rdrv_vth  vth_src  vth   1k
Cdrv_vth  vth      0     1p
