USTED TED latch D edges at the Liberty's largest transition
* ----------------------------------------------------------------------------
* ted_slow_d.sp    usted_tedl_1 D edges of 1.3 ns at the Liberty's setup
* ----------------------------------------------------------------------------

.csparam vdd_level = {vdd}

* ----------------------------------------------------------------------------
* Parameters, set from the calibration below
* ----------------------------------------------------------------------------

* The Liberty's setup to falling CLK of each sense for D at its largest
* transition, in seconds, from the row, whose .param lines the sign-off
* command writes after the deck's own; ngspice takes the last definition.
* The defaults are no setup, and the run is void without one.
.param setup_rise = -1
.param setup_fall = -1
.csparam setup_rise_s = {setup_rise}
.csparam setup_fall_s = {setup_fall}

* D's 20% to 80% time, the Liberty's max_transition of pin D; its ideal
* ramp runs from rail to rail in d_slew/0.6
.param d_slew = 1.3n
.param d_ramp = {d_slew/0.6}
.csparam d_ramp_s = {d_ramp}

* Every time is in seconds. One cycle: CLK rises at rise_at and falls at
* fall_at; D's ramp starts at arrival.
.param edge = 1n
.param rise_at = 1u
.param fall_at = 2u
.param arrival = 5u
.param level_before = 0
.param level_after = 1

* ----------------------------------------------------------------------------
* Sources, drivers and device under test
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vground  vss  0  0

vclock   clk_in  0  pwl(0 0 {rise_at-edge/2} 0 {rise_at+edge/2} {vdd} {fall_at-edge/2} {vdd}
+                          {fall_at+edge/2} 0)
vdata    d       0  pwl(0 {vdd*level_before} {arrival} {vdd*level_before}
+                          {arrival+d_ramp} {vdd*level_after})

* CLK through two row inverters; D straight from its ideal ramp
xclock1  clk_in  clk_b  vdd  vss  usted_inv_1
xclock2  clk_b   clk    vdd  vss  usted_inv_1

xdut     d  clk  q  error  vdd  vss  usted_tedl_1

* Q drives four row inputs and ERROR two
xqload1  q      q_y1   vdd  vss  usted_inv_1
xqload2  q      q_y2   vdd  vss  usted_inv_1
xqload3  q      q_y3   vdd  vss  usted_inv_1
xqload4  q      q_y4   vdd  vss  usted_inv_1
xeload1  error  e_y1   vdd  vss  usted_inv_1
xeload2  error  e_y2   vdd  vss  usted_inv_1

* ----------------------------------------------------------------------------
* Calibration and probes
* ----------------------------------------------------------------------------

.control
let half = vdd_level/2
let high_level = 0.9*vdd_level

if (setup_rise_s le -1) | (setup_fall_s le -1)
  echo "error: the row gives no setup_rise or setup_fall"
  quit 1
end

* CLK to CLKd delay, found in a window that grows tenfold a try (six
* tries), with D still until after the window
set window = 1e-9
set found = 0
repeat 6
  if $found eq 0
    let start = $window/4
    let stop = $window
    let step = $window/2000
    let later = 2*$window
    alterparam rise_at = $&start
    alterparam fall_at = $&stop
    alterparam edge = $&step
    alterparam arrival = $&later
    reset
    tran $&step $&stop
    meas tran clkd_end find v(xdut.clkd) at=$&stop
    if clkd_end gt half
      set found = 1
      meas tran delay_coarse trig v(clk) val=$&half rise=1 targ v(xdut.clkd) val=$&half rise=1
      set clkd_s = "$&delay_coarse"
    else
      let grown = $window*10
      set window = "$&grown"
    end
  end
end
if $found eq 0
  echo "error: CLKd never rose within the last window"
  quit 1
end

* CLK high lasts 5 d plus two of D's ramps, so that the earliest probe's
* ramp starts after rising CLK. Q is judged and ERROR taken up to 10 d after falling
* CLK. The source edges of CLK take d/12 and the time step d/40.
let rise_time = $clkd_s
let fall_time = rise_time + 5*$clkd_s + 2*d_ramp_s
let judge_time = fall_time + 10*$clkd_s
let stop_time = judge_time + $clkd_s/10
let edge_length = $clkd_s/12
let step_length = $clkd_s/40
set judge_s = "$&judge_time"
set stop_s = "$&stop_time"
set step_s = "$&step_length"
alterparam rise_at = $&rise_time
alterparam fall_at = $&fall_time
alterparam edge = $&edge_length

* Falling CLK at the latch's pin, behind the two inverters, from a run with
* D held low
alterparam level_before = 0
alterparam level_after = 0
alterparam arrival = $&rise_time
reset
tran $step_s $stop_s
let pin_fall = -1
meas tran pin_fall when v(clk)=$&half fall=1
if pin_fall lt 0
  echo "error: CLK never falls at the latch's pin"
  quit 1
end
set pin_fall_s = "$&pin_fall"

* Probes of both senses: D's 50% point at the setup before falling CLK at
* the pin, and four more, each a quarter of D's ramp earlier. A probe misses
* at Q when Q does not hold the new level at the end, and at ERROR when
* ERROR is not above 90% of VDD at falling CLK. Counts live in variables,
* because each transient opens a plot of its own.
set strobes = 0
set error_misses = 0
set q_misses = 0
foreach sense 1 0
  if $sense eq 1
    alterparam level_before = 0
    alterparam level_after = 1
    set setup_s = "$&setup_rise_s"
  else
    alterparam level_before = 1
    alterparam level_after = 0
    set setup_s = "$&setup_fall_s"
  end
  foreach probe 0 1 2 3 4
    let arrival_time = $pin_fall_s - $setup_s - $probe*d_ramp_s/4 - d_ramp_s/2
    alterparam arrival = $&arrival_time
    reset
    tran $step_s $stop_s
    meas tran error_at_fall find v(error) at=$pin_fall_s
    meas tran q_end find v(q) at=$judge_s
    let misses = $error_misses + (error_at_fall le high_level)
    set error_misses = "$&misses"
    let misses = $q_misses + ((q_end gt half) ne $sense)
    set q_misses = "$&misses"
    let count = $strobes + 1
    set strobes = "$&count"
  end
end
let strobes = $strobes
let error_misses = $error_misses
let q_misses = $q_misses
let d_ns = $clkd_s*1e9
print d_ns strobes error_misses q_misses
.endc

.end
