disc_memory: decision memory of disc and dac on a slow VTH ramp
* ---------------------------------------------------------------------------
* disc_memory.sp  Switches of HIT on a slow VTH ramp
* ---------------------------------------------------------------------------

Vddb     vddb  0 {vdd}
Vddc     vddc  0 {vdd}
Vdrv     vdrv  0 {vdd}

* awake from 20 ns
Vpwr     pwr0  0 PWL(0 0 20n 0 20.1n {vdd})
Xdrvpwr  pwr   pwr0 vdrv 0 sg13g2_buf_2
Biref    iref  0 I = 10u * v(pwr) / {vdd}
Xbias    iref pwr slp vbp vbls vbsf vbpre vbdac vddb 0 bias

Vck      ck0   0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Xdrvclk  clk   ck0 vdrv 0 sg13g2_buf_4
Cwclk    clk   0 10f

* AOUT fixed; VTH steps by 0.02 mV at each CLK falling edge from -1 mV to +1 mV about AOUT,
* through the reference buffer's 1 kOhm and 1 pF
Va       a0    0 0.30
Ra       a0    aout 250
Ca       aout  0 0.5p
Vt0      t0    0 PWL(0 0.299 100n 0.29900 100.1n 0.29902 110n 0.29902 110.1n 0.29904 
+ 120n 0.29904 120.1n 0.29906 130n 0.29906 130.1n 0.29908 140n 0.29908 140.1n 0.29910 
+ 150n 0.29910 150.1n 0.29912 160n 0.29912 160.1n 0.29914 170n 0.29914 170.1n 0.29916 
+ 180n 0.29916 180.1n 0.29918 190n 0.29918 190.1n 0.29920 200n 0.29920 200.1n 0.29922 
+ 210n 0.29922 210.1n 0.29924 220n 0.29924 220.1n 0.29926 230n 0.29926 230.1n 0.29928 
+ 240n 0.29928 240.1n 0.29930 250n 0.29930 250.1n 0.29932 260n 0.29932 260.1n 0.29934 
+ 270n 0.29934 270.1n 0.29936 280n 0.29936 280.1n 0.29938 290n 0.29938 290.1n 0.29940 
+ 300n 0.29940 300.1n 0.29942 310n 0.29942 310.1n 0.29944 320n 0.29944 320.1n 0.29946 
+ 330n 0.29946 330.1n 0.29948 340n 0.29948 340.1n 0.29950 350n 0.29950 350.1n 0.29952 
+ 360n 0.29952 360.1n 0.29954 370n 0.29954 370.1n 0.29956 380n 0.29956 380.1n 0.29958 
+ 390n 0.29958 390.1n 0.29960 400n 0.29960 400.1n 0.29962 410n 0.29962 410.1n 0.29964 
+ 420n 0.29964 420.1n 0.29966 430n 0.29966 430.1n 0.29968 440n 0.29968 440.1n 0.29970 
+ 450n 0.29970 450.1n 0.29972 460n 0.29972 460.1n 0.29974 470n 0.29974 470.1n 0.29976 
+ 480n 0.29976 480.1n 0.29978 490n 0.29978 490.1n 0.29980 500n 0.29980 500.1n 0.29982 
+ 510n 0.29982 510.1n 0.29984 520n 0.29984 520.1n 0.29986 530n 0.29986 530.1n 0.29988 
+ 540n 0.29988 540.1n 0.29990 550n 0.29990 550.1n 0.29992 560n 0.29992 560.1n 0.29994 
+ 570n 0.29994 570.1n 0.29996 580n 0.29996 580.1n 0.29998 590n 0.29998 590.1n 0.30000 
+ 600n 0.30000 600.1n 0.30002 610n 0.30002 610.1n 0.30004 620n 0.30004 620.1n 0.30006 
+ 630n 0.30006 630.1n 0.30008 640n 0.30008 640.1n 0.30010 650n 0.30010 650.1n 0.30012 
+ 660n 0.30012 660.1n 0.30014 670n 0.30014 670.1n 0.30016 680n 0.30016 680.1n 0.30018 
+ 690n 0.30018 690.1n 0.30020 700n 0.30020 700.1n 0.30022 710n 0.30022 710.1n 0.30024 
+ 720n 0.30024 720.1n 0.30026 730n 0.30026 730.1n 0.30028 740n 0.30028 740.1n 0.30030 
+ 750n 0.30030 750.1n 0.30032 760n 0.30032 760.1n 0.30034 770n 0.30034 770.1n 0.30036 
+ 780n 0.30036 780.1n 0.30038 790n 0.30038 790.1n 0.30040 800n 0.30040 800.1n 0.30042 
+ 810n 0.30042 810.1n 0.30044 820n 0.30044 820.1n 0.30046 830n 0.30046 830.1n 0.30048 
+ 840n 0.30048 840.1n 0.30050 850n 0.30050 850.1n 0.30052 860n 0.30052 860.1n 0.30054 
+ 870n 0.30054 870.1n 0.30056 880n 0.30056 880.1n 0.30058 890n 0.30058 890.1n 0.30060 
+ 900n 0.30060 900.1n 0.30062 910n 0.30062 910.1n 0.30064 920n 0.30064 920.1n 0.30066 
+ 930n 0.30066 930.1n 0.30068 940n 0.30068 940.1n 0.30070 950n 0.30070 950.1n 0.30072 
+ 960n 0.30072 960.1n 0.30074 970n 0.30074 970.1n 0.30076 980n 0.30076 980.1n 0.30078 
+ 990n 0.30078 990.1n 0.30080 1000n 0.30080 1000.1n 0.30082 1010n 0.30082 1010.1n 0.30084 
+ 1020n 0.30084 1020.1n 0.30086 1030n 0.30086 1030.1n 0.30088 1040n 0.30088 1040.1n 0.30090 
+ 1050n 0.30090 1050.1n 0.30092 1060n 0.30092 1060.1n 0.30094 1070n 0.30094 1070.1n 0.30096 
+ 1080n 0.30096 1080.1n 0.30098 1090n 0.30098 1090.1n 0.30100)
Rt       t0    vth 1k
Ct       vth   0 1p

Vz       z     0 0
Xdisc    aout vth clk pwr op on hit vbpre vddc 0 disc
Xdac     z z z z z vddc op on vbdac vddc 0 dac
Chit     hit   0 10f
Bhn      hn    0 V = v(hit)/v(vddc)

.control
set noaskquit
save v(hn)
tran 0.1n 1120n 0 200p
linearize v(hn)

* HIT 3 ns before each rising edge, cycles 10 to 110; count its changes
let switches = 0
let last = hn[1120]
let k = 1
while k le 100
  let now = hn[1120 + k*100]
  let switches = switches + (abs(now - last) gt 0.5)
  let last = now
  let k = k + 1
end
let hit_first = hn[1120]
let hit_last = hn[11120]
print switches hit_first hit_last
.endc
.end
