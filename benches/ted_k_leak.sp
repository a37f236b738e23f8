USTED TED latch leakage into and out of K after extraction
* ----------------------------------------------------------------------------
* ted_k_leak.sp    leakage at K of the extracted usted_tedl_1
* ----------------------------------------------------------------------------

* Two copies of the extracted latch, each with its node K on a seventh port
* (usted_tedl_1_k, written by char/k_leak.py and included from outside with
* the models). D is held low and CLK high, so CLKd is high and PULSE low.
* One copy has K forced to VDD in the watch phase, where the keeper and MP1
* see no voltage across them and the source carries the leakage out of K.
* The other has K forced to ground, so ERROR is high, the keeper's side of
* the TG is low and the source carries the leakage into K.

* All sources are static, so an operating point gives the settled currents
* and no transient is run.

vsupply  vdd  0  {vdd}
vground  vss  0  0
vclock   clk  0  {vdd}
vdata    d    0  0
vhigh    kh   0  {vdd}
vlow     kl   0  0

xout  d clk qout errorout vdd vss kh  usted_tedl_1_k
xin   d clk qin  errorin  vdd vss kl  usted_tedl_1_k

.control
op
let leak_out_pa = -i(vhigh)*1e12
let leak_in_pa = i(vlow)*1e12

* states that the two figures rely on, as fractions of VDD
let clkd_out = v(xout.clkd)/v(vdd)
let pulse_out = v(xout.pulse)/v(vdd)
let error_out = v(errorout)/v(vdd)
let clkd_in = v(xin.clkd)/v(vdd)
let pulse_in = v(xin.pulse)/v(vdd)
let error_in = v(errorin)/v(vdd)
print leak_out_pa leak_in_pa
print clkd_out pulse_out error_out clkd_in pulse_in error_in
.endc

.end
