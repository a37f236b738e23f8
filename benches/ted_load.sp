USTED TED latch late edges with the Liberty's largest output load
* ----------------------------------------------------------------------------
* ted_load.sp    usted_tedl_1 late D edges with 0.2 pF on ERROR or Q
* ----------------------------------------------------------------------------

.csparam vdd_level = {vdd}

* ----------------------------------------------------------------------------
* Parameters, set from the calibration below
* ----------------------------------------------------------------------------

* Every time is in seconds. One cycle: CLK rises at rise_at and falls at
* fall_at; D moves once, at arrival.
.param edge = 1n
.param rise_at = 1u
.param fall_at = 2u
.param arrival = 5u
.param level_before = 0
.param level_after = 1

* loads under test, the Liberty's max_capacitance of each output unless a
* row sets them
.param error_load = 0.2p
.param q_load = 0.2p
.csparam error_load_f = {error_load}
.csparam q_load_f = {q_load}
.param error_extra = 0
.param q_extra = 0

* ----------------------------------------------------------------------------
* Sources, drivers and device under test
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vground  vss  0  0

vclock   clk_in  0  pwl(0 0 {rise_at-edge/2} 0 {rise_at+edge/2} {vdd} {fall_at-edge/2} {vdd}
+                          {fall_at+edge/2} 0)
vdata    d_in    0  pwl(0 {vdd*level_before} {arrival-edge/2} {vdd*level_before}
+                          {arrival+edge/2} {vdd*level_after})

* CLK through two inverters, D through an inverter and an XOR whose other
* input is high, so that both pins see the edges of row cells
xclock1  clk_in  clk_b  vdd  vss  usted_inv_1
xclock2  clk_b   clk    vdd  vss  usted_inv_1
xdata1   d_in    d_b    vdd  vss  usted_inv_1
xdata2   d_b     vdd    d    vdd  vss  usted_xor2_1

xdut     d  clk  q  error  vdd  vss  usted_tedl_1

* Q drives four row inputs and ERROR two, each plus its extra load
xqload1  q      q_y1   vdd  vss  usted_inv_1
xqload2  q      q_y2   vdd  vss  usted_inv_1
xqload3  q      q_y3   vdd  vss  usted_inv_1
xqload4  q      q_y4   vdd  vss  usted_inv_1
xeload1  error  e_y1   vdd  vss  usted_inv_1
xeload2  error  e_y2   vdd  vss  usted_inv_1
cqextra  q      0      {max(q_extra, 1e-18)}
ceextra  error  0      {max(error_extra, 1e-18)}

* ----------------------------------------------------------------------------
* Calibration, setup search and probes
* ----------------------------------------------------------------------------

.control
let half = vdd_level/2
let high_level = 0.9*vdd_level

* CLK to CLKd delay, found in a window that grows tenfold a try (six tries)
set window = 1e-9
set found = 0
repeat 6
  if $found eq 0
    let start = $window/4
    let stop = $window
    let step = $window/2000
    alterparam rise_at = $&start
    alterparam fall_at = $&stop
    alterparam edge = $&step
    alterparam arrival = $&stop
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

* CLK high lasts 5 d. Q is judged and ERROR's peak taken up to 10 d after
* falling CLK, by when K has been precharged and ERROR cleared. The source
* edges take d/12 and the time step d/40.
let rise_time = $clkd_s
let fall_time = rise_time + 5*$clkd_s
let judge_time = fall_time + 10*$clkd_s
let stop_time = judge_time + $clkd_s/10
let edge_length = $clkd_s/12
let step_length = $clkd_s/40
set rise_s = "$&rise_time"
set fall_s = "$&fall_time"
set judge_s = "$&judge_time"
set stop_s = "$&stop_time"
set step_s = "$&step_length"
alterparam rise_at = $rise_s
alterparam fall_at = $fall_s
alterparam edge = $&edge_length

* Setup to falling CLK without the extra loads: the latest D edge whose
* ERROR is above 90% of VDD at falling CLK and whose new level Q holds at
* the end, found by seven halvings from 2.5 d before falling CLK, which
* must pass
set setup_rise = 0
set setup_fall = 0
foreach sense 1 0
  if $sense eq 1
    alterparam level_before = 0
    alterparam level_after = 1
  else
    alterparam level_before = 1
    alterparam level_after = 0
  end
  let good = 2.5*$clkd_s
  set good = "$&good"
  set bad = 0
  let arrival_time = $fall_s - $good
  alterparam arrival = $&arrival_time
  reset
  tran $step_s $stop_s
  meas tran error_at_fall find v(error) at=$fall_s
  meas tran q_end find v(q) at=$judge_s
  if (error_at_fall le high_level) | ((q_end gt half) ne $sense)
    echo "error: the setup search fails at its passing bound, 2.5 d before falling CLK"
    quit 1
  end
  repeat 7
    let try = ($good + $bad)/2
    set try_s = "$&try"
    let arrival_time = $fall_s - try
    alterparam arrival = $&arrival_time
    reset
    tran $step_s $stop_s
    meas tran error_at_fall find v(error) at=$fall_s
    meas tran q_end find v(q) at=$judge_s
    if (error_at_fall gt high_level) & ((q_end gt half) eq $sense)
      set good = $try_s
    else
      set bad = $try_s
    end
  end
  if $sense eq 1
    set setup_rise = $good
  else
    set setup_fall = $good
  end
end
let setup_ns = max($setup_rise, $setup_fall)*1e9
let d_ns = $clkd_s*1e9
print d_ns setup_ns

* Probes of both senses, from 5% ahead of the setup back to 3 d before
* falling CLK in twelve equal steps. With the extra load on ERROR, a probe
* misses when ERROR never reaches 90% of VDD; with it on Q, when Q does not
* hold the new level at the end. Counts live in variables, because each
* transient opens a plot of its own.
set strobes = 0
set error_misses = 0
set q_misses = 0
let least = vdd_level
set error_least = "$&least"
foreach sense 1 0
  if $sense eq 1
    alterparam level_before = 0
    alterparam level_after = 1
    let first = 1.05*$setup_rise
  else
    alterparam level_before = 1
    alterparam level_after = 0
    let first = 1.05*$setup_fall
  end
  let span = (3*$clkd_s - first)/11
  set first_s = "$&first"
  set span_s = "$&span"
  foreach probe 0 1 2 3 4 5 6 7 8 9 10 11
    let arrival_time = $fall_s - $first_s - $probe*$span_s
    set arrival_s = "$&arrival_time"
    alterparam arrival = $arrival_s

    alterparam error_extra = $&error_load_f
    alterparam q_extra = 0
    reset
    tran $step_s $stop_s
    let error_peak = -1
    meas tran error_peak max v(error) from=$arrival_s to=$judge_s
    if error_peak lt 0
      echo "error: no ERROR peak for probe $probe"
      quit 1
    end
    let misses = $error_misses + (error_peak lt high_level)
    let least = min($error_least, error_peak)
    set error_misses = "$&misses"
    set error_least = "$&least"

    alterparam error_extra = 0
    alterparam q_extra = $&q_load_f
    reset
    tran $step_s $stop_s
    meas tran q_end find v(q) at=$judge_s
    let misses = $q_misses + ((q_end gt half) ne $sense)
    let count = $strobes + 2
    set q_misses = "$&misses"
    set strobes = "$&count"
  end
end
let strobes = $strobes
let error_misses = $error_misses
let q_misses = $q_misses
let error_peak_pct = 100*$error_least/vdd_level
print strobes error_misses q_misses error_peak_pct
.endc

.end
