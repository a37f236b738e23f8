* ----------------------------------------------------------------------------
* behave.sp    behavioural TED latch with set delays
* ----------------------------------------------------------------------------

* The including deck sets bh_delay (CLK to CLKd), bh_start_rise and
* bh_start_fall (rising and falling D edge to PULSE), bh_width (PULSE),
* bh_discharge (PULSE to K, both at half VDD) and bh_dq (D to Q while CLK is
* high). Every delay is measured between half-VDD crossings, because each
* threshold below sits at half VDD. A bh_droop above zero pulls K to
* VDD*(1-bh_droop) while CLKd is high and PULSE low. Its time constant is
* 30 ps, well above the benches' time step, because a stiffer pull rings under
* the trapezoidal rule and reads as a deeper droop. ERROR and Q are driven
* through bh_error_res and bh_q_res, so that a load on either pin gives an RC
* edge.

.param bh_keep = 0.05
.param bh_cap = 10f
.param bh_gdis = {bh_cap*ln(2/(1-bh_keep))/((1+bh_keep)*bh_discharge)}
.param bh_gpre = {bh_cap/1p}
.param bh_gdroop = {bh_droop > 0 ? bh_cap/30p : 0}
.param bh_rise_later = {bh_start_rise >= bh_start_fall ? 1 : 0}
.func  sw(a, b) {0.5*(1+tanh(60*(a/b-0.5)))}

.subckt usted_tedl_1 D CLK Q ERROR VDD VSS

* CLK delay
bclkin  clkin  VSS  v = v(CLK,VSS)
tclk    clkin  VSS  clkl  VSS  z0=50 td={bh_delay}
rclk    clkl   VSS  50
bclkd   clkd   VSS  v = v(VDD,VSS)*sw(v(clkl,VSS), v(VDD,VSS))
bclkdb  clkdb  VSS  v = v(VDD,VSS)-v(clkd,VSS)

* pulse from delayed copies of D, one line a sense. The edge with the longer
* start must wait for both lines, so x is the lower of the two when rising D
* is the later and the higher when falling D is; with equal starts x is D
* delayed, ramp and all.
bdin    din    VSS  v = v(D,VSS)
trise   din    VSS  xr    VSS  z0=50 td={bh_start_rise}
rrise   xr     VSS  50
tfall   din    VSS  xf    VSS  z0=50 td={bh_start_fall}
rfall   xf     VSS  50
bx      x      VSS  v = bh_rise_later*min(v(xr,VSS), v(xf,VSS)) + (1-bh_rise_later)*max(v(xr,VSS), v(xf,VSS))
bxin    xin    VSS  v = v(x,VSS)
tend    xin    VSS  y     VSS  z0=50 td={bh_width}
rend    y      VSS  50
bpulse  pulse  VSS  v = v(VDD,VSS)*(sw(v(x,VSS), v(VDD,VSS))+sw(v(y,VSS), v(VDD,VSS))
+                       -2*sw(v(x,VSS), v(VDD,VSS))*sw(v(y,VSS), v(VDD,VSS)))

* K: discharge through PULSE and CLKd, a regenerative keeper while CLKd is
* high and precharge while it is low
ck      k      VSS  {bh_cap}
bk      k      VSS  i = sw(v(clkd,VSS), v(VDD,VSS))*sw(v(pulse,VSS), v(VDD,VSS))*bh_gdis*v(k,VSS)
+                       + sw(v(clkd,VSS), v(VDD,VSS))*bh_keep*bh_gdis*(v(k,VSS)-v(VDD,VSS)*sw(v(k,VSS), v(VDD,VSS)))
+                       + (1-sw(v(clkd,VSS), v(VDD,VSS)))*bh_gpre*(v(k,VSS)-v(VDD,VSS))
+                       + sw(v(clkd,VSS), v(VDD,VSS))*(1-sw(v(pulse,VSS), v(VDD,VSS)))*sw(v(k,VSS), v(VDD,VSS))
+                         *bh_gdroop*(v(k,VSS)-v(VDD,VSS)*(1-bh_droop))
berror  eo     VSS  v = v(VDD,VSS)*(1-sw(v(k,VSS), v(VDD,VSS)))
rerror  eo     ERROR  {bh_error_res}

* latch, transparent while CLK is high, then the D to Q delay. The store
* leaks to D rather than to VSS, so that Q starts at D's level as in the cell.
cm      m      VSS  1f
rm      m      D    1T
bm      m      VSS  i = sw(v(CLK,VSS), v(VDD,VSS))*1m*(v(m,VSS)-v(D,VSS))
bmin    min    VSS  v = v(m,VSS)
tq      min    VSS  ql    VSS  z0=50 td={bh_dq}
rq      ql     VSS  50
bq      qo     VSS  v = v(VDD,VSS)*sw(v(ql,VSS), v(VDD,VSS))
rqout   qo     Q      {bh_q_res}
.ends
