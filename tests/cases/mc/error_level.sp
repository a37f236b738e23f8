* ----------------------------------------------------------------------------
* error_level.sp    behavioural latch with ERROR at a set share of VDD
* ----------------------------------------------------------------------------

* The including deck sets bh_level, ERROR as a share of VDD. CLKd is CLK
* delayed by 300 ps and Q follows D while CLK is high, as in ../ted/behave.sp.
.func  sw(a, b) {0.5*(1+tanh(60*(a/b-0.5)))}

.subckt usted_tedl_1 D CLK Q ERROR VDD VSS

* CLK delay
bclkin  clkin  VSS  v = v(CLK,VSS)
tclk    clkin  VSS  clkl  VSS  z0=50 td=300p
rclk    clkl   VSS  50
bclkd   clkd   VSS  v = v(VDD,VSS)*sw(v(clkl,VSS), v(VDD,VSS))

berror  ERROR  VSS  v = bh_level*v(VDD,VSS)

* latch, transparent while CLK is high
cm      m      VSS  1f
rm      m      VSS  1T
bm      m      VSS  i = sw(v(CLK,VSS), v(VDD,VSS))*1m*(v(m,VSS)-v(D,VSS))
bq      Q      VSS  v = v(VDD,VSS)*sw(v(m,VSS), v(VDD,VSS))
.ends
