* channel: the whole readout channel, composed of the blocks; nothing else.
*
* Ports: in aout hit vth clk pwr rst rg0 rg1 rg2 iref d0 d1 d2 d3 d4 d5 vdd vss
*   in     pixel input (charge out of IN is a hit: electrons)   aout  follower output (monitor)
*   hit    discriminator output, 1 when AOUT > VTH (+ trim)      vth   threshold (periphery)
*   clk    latch clock (100 MHz)                                 pwr   power (logic's PWR)
*   rst    amplifier reset (logic's RST)                         rg2:0 Rg code
*   iref   10 uA sunk by the bench, following EN                 d5:0  trim DAC code (logic)
* PWR drives the bias enable and the discriminator's power; the bias makes SLP = not PWR for the
* core's sleep switches. The calibration logic sits in the benches' include (benches/logic.inc).
.subckt channel in aout hit vth clk pwr rst rg0 rg1 rg2 iref d0 d1 d2 d3 d4 d5 vdd vss
Xbias iref pwr slp vbp vbls vbsf vbpre vbdac vdd vss bias
Xcore in csaout rg0 rg1 rg2 vbp rst slp vdd vss core
Xshf  csaout aout vbls vbsf vdd vss shifter
Xdisc aout vth clk pwr op on hit vbpre vdd vss disc
Xdac  d0 d1 d2 d3 d4 d5 op on vbdac vdd vss dac
.ends channel
