* ----------------------------------------------------------------------------
* clkd_high.sp    behavioural latch with CLKd stuck at VDD
* ----------------------------------------------------------------------------

.subckt usted_tedl_1 D CLK Q ERROR VDD VSS
bclkd   clkd   VSS  v = v(VDD,VSS)
berror  ERROR  VSS  v = 0
bq      Q      VSS  v = v(D,VSS)
.ends
