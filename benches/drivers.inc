* ---------------------------------------------------------------------------
* drivers.inc  Periphery drivers at the channel's inputs
* ---------------------------------------------------------------------------
* Every digital input comes from a kit buffer (its transistor netlist) fed by the bench node
* NAME_src. VTH comes from the periphery's reference buffer through its stated output resistance
* (1 kOhm) and line (1 pF), so the preamplifier's kickback reaches it as it would on the chip.
* The drivers have a supply of their own at the channel's level, so they are in no figure of the
* channel's supply current. It has 1 ohm and 10 pF of decoupling: an ideal source alone stalled
* the solver at a clock edge of the threshold bench.

Vdrv      vdrv0 0 {vdd}
Rdrv      vdrv0 vdrv 1
Cdrv      vdrv 0 10p

* clock and codes
Xdrv_clk  clk  clk_src  vdrv 0 sg13g2_buf_4
Xdrv_rg0  rg0  rg0_src  vdrv 0 sg13g2_buf_1
Xdrv_rg1  rg1  rg1_src  vdrv 0 sg13g2_buf_1
Xdrv_rg2  rg2  rg2_src  vdrv 0 sg13g2_buf_1

* logic outputs
Xdrv_rst  rst  rst_src  vdrv 0 sg13g2_buf_2
Xdrv_pwr  pwr  pwr_src  vdrv 0 sg13g2_buf_2
Xdrv_d0   d0   d0_src   vdrv 0 sg13g2_buf_1
Xdrv_d1   d1   d1_src   vdrv 0 sg13g2_buf_1
Xdrv_d2   d2   d2_src   vdrv 0 sg13g2_buf_1
Xdrv_d3   d3   d3_src   vdrv 0 sg13g2_buf_1
Xdrv_d4   d4   d4_src   vdrv 0 sg13g2_buf_2
Xdrv_d5   d5   d5_src   vdrv 0 sg13g2_buf_2

* threshold reference
Rdrv_vth  vth_src vth 1k
Cdrv_vth  vth 0 1p
