* ideal_latch.spice    behavioural latches with RC edges of known delay
*
* D and CLK pass through ideal thresholds at half VDD. CLK opens the pass
* switch through a 20k by 2f RC, which reaches the switch's on level of 0.6
* after ln(1/0.4) time constants. Q is pulled up through 20k and down
* through 40k into Cq and the load.
.subckt ideal_latch D CLK Q VDD VSS
Cd    D     VSS   1f
Cclk  CLK   VSS   2f
Rclk  CLK   VSS   2g
Ed    db    VSS   D     VSS  1
Bopen open  VSS   V = 0.5*(1 + tanh((v(CLK,VSS) - 0.5*v(VDD,VSS))/(0.02*v(VDD,VSS))))
Rgate open  gate  20k
Cgate gate  VSS   2f
Spass db    m     gate  VSS  ideal_pass
Rkeep Q     m     1e12
Cm    m     VSS   1f
Bhigh high  VSS   V = 0.5*(1 + tanh((v(m,VSS) - 0.5*v(VDD,VSS))/(0.02*v(VDD,VSS))))
Blow  low   VSS   V = 1 - v(high,VSS)
Sup   VDD   Q     high  VSS  ideal_up
Sdown Q     VSS   low   VSS  ideal_down
Cq    Q     VSS   1f
Rq    Q     VSS   1g
Rleak VDD   VSS   1g
.model ideal_pass sw vt=0.5 vh=0.1 ron=1   roff=1e15
.model ideal_up   sw vt=0.5 vh=0.1 ron=20k roff=1e12
.model ideal_down sw vt=0.5 vh=0.1 ron=40k roff=1e12
.ends ideal_latch

* the same latch with an ERROR output held low through 1 Meg
.subckt ideal_flagged_latch D CLK Q ERROR VDD VSS
Xlatch D CLK Q VDD VSS ideal_latch
Rflag ERROR VSS 1meg
.ends ideal_flagged_latch

* an ERROR output that rises with CLK, as on a false error
.subckt ideal_false_error_latch D CLK Q ERROR VDD VSS
Xlatch D CLK Q VDD VSS ideal_latch
Eflag ERROR VSS CLK VSS 1
.ends ideal_false_error_latch

* CLK is ignored, so Q follows D while the clock is low
.subckt ideal_open_latch D CLK Q VDD VSS
Xlatch D VDD Q VDD VSS ideal_latch
Cclk CLK VSS 2f
.ends ideal_open_latch

* the clock pin is named G
.subckt ideal_misnamed_latch D G Q VDD VSS
Xlatch D G Q VDD VSS ideal_latch
.ends ideal_misnamed_latch
