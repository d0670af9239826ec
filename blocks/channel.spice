* ---------------------------------------------------------------------------
* channel.spice  The readout channel, composed of its blocks
* ---------------------------------------------------------------------------
* PWR drives the bias enable and the discriminator's power; the bias makes SLP for the core.
.subckt channel in aout hit vth clk pwr rst rg0 rg1 rg2 iref d0 d1 d2 d3 d4 d5 vdd vss
Xbias iref pwr slp vbp vbls vbsf vbpre vbdac vdd vss bias
Xcore in csaout rg0 rg1 rg2 vbp rst slp vdd vss core
Xshf  csaout aout vbls vbsf rst slp vdd vss shifter
Xdisc aout vth clk pwr op on hit vbpre vdd vss disc
Xdac  d0 d1 d2 d3 d4 d5 op on vbdac vdd vss dac
.ends channel
