USTED TED latch detection window and error sequence
* ----------------------------------------------------------------------------
* ted_detect.sp    usted_tedl_1 detection, flag gap and strobed sequence
* ----------------------------------------------------------------------------

.csparam vdd_level = {vdd}

* ----------------------------------------------------------------------------
* Timing parameters, set from the calibration runs below
* ----------------------------------------------------------------------------

* Every time is in seconds. Search mode drives one or two cycles from the
* search sources; the sequence drives the strobed cycles from its own sources.
.param edge = 1n
.param phase = 10n
.param clock_start = 10n
.param search = 1
.param sequence = 0
.param search_rise = 1u
.param search_fall = 2u
.param first_edge = 5u
.param second_edge = 6u
.param level_before = 0
.param level_after = 1

* sequence: the arrival of each D edge after its cycle's rising CLK
.param mid_window = 5n
.param after_clkd = 2n
.param no_error_rise = 0
.param no_error_fall = 0
.param setup_rise = 1n
.param setup_fall = 1n

* ----------------------------------------------------------------------------
* Sources and device under test
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vground  vss  0  0

* CLK is the sum of the search clock and the sequence clock, one of them idle
vclock_search    clk   clk_s  pulse(0 {vdd*search} {search_rise-edge/2} {edge} {edge} {phase-edge} {2*phase})
vclock_sequence  clk_s 0      pulse(0 {vdd*sequence} {clock_start-edge/2} {edge} {edge} {phase-edge} {2*phase})

vdata_search     d     d_s    pwl(0 {vdd*search*level_before}
+                                 {first_edge-edge/2} {vdd*search*level_before}
+                                 {first_edge+edge/2} {vdd*search*level_after}
+                                 {second_edge-edge/2} {vdd*search*level_after}
+                                 {second_edge+edge/2} {vdd*search*level_before})

* Cycle k rises at clock_start + 2*k*phase. Cycles 1, 6, 10, 13 and 16 hold D.
vdata_sequence   d_s   0      pwl(0 0
+   {clock_start+mid_window-edge/2}               0
+   {clock_start+mid_window+edge/2}               {vdd*sequence}
+   {clock_start+4*phase-edge/2}                  {vdd*sequence}
+   {clock_start+4*phase+edge/2}                  0
+   {clock_start+6*phase+no_error_rise-edge/2}    0
+   {clock_start+6*phase+no_error_rise+edge/2}    {vdd*sequence}
+   {clock_start+8*phase+after_clkd-edge/2}       {vdd*sequence}
+   {clock_start+8*phase+after_clkd+edge/2}       0
+   {clock_start+10*phase+after_clkd-edge/2}      0
+   {clock_start+10*phase+after_clkd+edge/2}      {vdd*sequence}
+   {clock_start+14*phase+mid_window-edge/2}      {vdd*sequence}
+   {clock_start+14*phase+mid_window+edge/2}      0
+   {clock_start+15.5*phase-edge/2}               0
+   {clock_start+15.5*phase+edge/2}               {vdd*sequence}
+   {clock_start+19*phase-setup_fall-edge/2}      {vdd*sequence}
+   {clock_start+19*phase-setup_fall+edge/2}      0
+   {clock_start+23*phase-setup_rise-edge/2}      0
+   {clock_start+23*phase-setup_rise+edge/2}      {vdd*sequence}
+   {clock_start+23.5*phase-edge/2}               {vdd*sequence}
+   {clock_start+23.5*phase+edge/2}               0
+   {clock_start+28*phase-edge/2}                 0
+   {clock_start+28*phase+edge/2}                 {vdd*sequence}
+   {clock_start+30*phase+no_error_fall-edge/2}   {vdd*sequence}
+   {clock_start+30*phase+no_error_fall+edge/2}   0)

xdut  d clk q error vdd vss  usted_tedl_1

* the next stage's input as load
cq      q      0  2f
cerror  error  0  2f

* ----------------------------------------------------------------------------
* Calibration, searches and the strobed sequence
* ----------------------------------------------------------------------------

.control
let half = vdd_level/2
let low_level = 0.1*vdd_level
let high_level = 0.9*vdd_level

* CLK to CLKd delay, found in a window that grows tenfold a try (six tries)
set window = 1e-9
set found = 0
repeat 6
  if $found eq 0
    let start = $window/4
    let stop = $window
    let step = $window/2000
    alterparam search_rise = $&start
    alterparam phase = $&stop
    alterparam edge = $&step
    alterparam first_edge = $&stop
    alterparam second_edge = $&stop
    reset
    tran $&step $&stop
    meas tran clkd_end find v(xdut.clkd) at=$&stop
    if clkd_end gt half
      set found = 1
      meas tran delay_coarse trig v(clk) val=$&half rise=1 targ v(xdut.clkd) val=$&half rise=1
      set clkd_delay = "$&delay_coarse"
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

* Each phase lasts three CLK to CLKd delays. Edges take 1/12 of that delay,
* and the time step 1/40.
let phase_length = 3*$clkd_delay
let edge_length = $clkd_delay/12
let step_length = $clkd_delay/40
set phase_s = "$&phase_length"
set edge_s = "$&edge_length"
set step_s = "$&step_length"
alterparam phase = $phase_s
alterparam edge = $edge_s

* Two cycles, D rising mid-window in the first and falling in the second.
* The discharge time runs from PULSE to K, both at half VDD, and not to
* ERROR, so that a latch whose ERROR is stuck still calibrates.
let rise_at = $phase_s
let first = rise_at + $phase_s/2
let second = rise_at + 2*$phase_s + $phase_s/2
let stop = rise_at + 4*$phase_s
set calibration_rise = "$&rise_at"
alterparam search_rise = $&rise_at
alterparam first_edge = $&first
alterparam second_edge = $&second
alterparam level_before = 0
alterparam level_after = 1
reset
tran $step_s $&stop
meas tran clkd_delay_rise trig v(clk) val=$&half rise=1 targ v(xdut.clkd) val=$&half rise=1
meas tran clkd_delay_fall trig v(clk) val=$&half fall=1 targ v(xdut.clkd) val=$&half fall=1
meas tran dq_rise trig v(d) val=$&half rise=1 targ v(q) val=$&half rise=last
meas tran dq_fall trig v(d) val=$&half fall=1 targ v(q) val=$&half fall=last
meas tran start_rise trig v(d) val=$&half rise=1 targ v(xdut.pulse) val=$&half rise=1
meas tran start_fall trig v(d) val=$&half fall=1 targ v(xdut.pulse) val=$&half rise=2
meas tran width_rise trig v(xdut.pulse) val=$&half rise=1 targ v(xdut.pulse) val=$&half fall=1
meas tran width_fall trig v(xdut.pulse) val=$&half rise=2 targ v(xdut.pulse) val=$&half fall=2
meas tran k_precharged find v(xdut.k) at=$calibration_rise
* a calibration measure that failed voids the run
let measured = 0
let measured = 1 + 0*(clkd_delay_rise + clkd_delay_fall + dq_rise + dq_fall + start_rise + start_fall
+ + width_rise + width_fall + k_precharged)
if measured eq 0
  echo "error: a calibration measure failed"
  quit 1
end
if k_precharged lt half
  echo "error: K is not precharged before the calibration's first CLK edge"
  quit 1
end

* A stack too weak to discharge K leaves t_dis unmeasured but the run goes
* on, because the strobed sequence then counts the missed errors.
let discharge_rise = -1
let discharge_fall = -1
meas tran discharge_rise trig v(xdut.pulse) val=$&half rise=1 targ v(xdut.k) val=$&half fall=1
meas tran discharge_fall trig v(xdut.pulse) val=$&half rise=2 targ v(xdut.k) val=$&half fall=2
let discharged = (discharge_rise gt 0) & (discharge_fall gt 0)
let clkd_worst = max(clkd_delay_rise, clkd_delay_fall)
let clkd_least = min(clkd_delay_rise, clkd_delay_fall)
set clkd_s = "$&clkd_least"
set dq_rise_s = "$&dq_rise"
set dq_fall_s = "$&dq_fall"
let start_worst = max(start_rise, start_fall)
let end_worst = max(start_rise + width_rise, start_fall + width_fall)
let width_least = min(width_rise, width_fall)
let d_ns = clkd_least*1e9
let d_worst_ns = clkd_worst*1e9
let dq_rise_ns = dq_rise*1e9
let dq_fall_ns = dq_fall*1e9
let t_start_ns = start_worst*1e9
let pulse_end_ns = end_worst*1e9
let w_ns = width_least*1e9
print d_ns d_worst_ns dq_rise_ns dq_fall_ns t_start_ns pulse_end_ns w_ns
if discharged
  let t_dis_ns = max(discharge_rise, discharge_fall)*1e9
  print t_dis_ns
else
  echo "note: K did not fall to half VDD in the calibration, so t_dis_ns is not printed"
end

* Single-cycle searches: CLK rises a quarter phase in and falls a phase
* later. The cell starts precharged, because CLK is low at the operating
* point. Q is sampled a quarter phase after falling CLK.
let rise_at = $phase_s/4
let fall_at = rise_at + $phase_s
let q_at = fall_at + $phase_s/4
let stop = q_at + $edge_s
let never = 10*$phase_s
set rise_s = "$&rise_at"
set fall_s = "$&fall_at"
set q_at_s = "$&q_at"
set stop_s = "$&stop"
set never_s = "$&never"
alterparam search_rise = $rise_s
alterparam second_edge = $never_s

* An edge is flagged when ERROR is above 90% of VDD at falling CLK, and
* raises no ERROR when it stays below 10%. The keeper makes each boundary
* knife-edged, and the cycles before an edge move it, so the setup and the
* no-error arrival are both given a tenth of a CLK to CLKd delay of margin
* before the sequence repeats them.
set no_error_rise = 0
set no_error_fall = 0
set setup_rise = 0
set setup_fall = 0
set gap_rise = 0
set gap_fall = 0
set gap_rise_s = 0
set gap_fall_s = 0

foreach sense 1 0
  if $sense eq 1
    alterparam level_before = 0
    alterparam level_after = 1
  else
    alterparam level_before = 1
    alterparam level_after = 0
  end

  * setup to falling CLK: the latest arrival at which Q takes the new level
  * and the edge is flagged, from half a phase before falling CLK
  let good = $phase_s/2
  set good = "$&good"
  set bad = 0
  repeat 6
    let try = ($good + $bad)/2
    set try_s = "$&try"
    let arrival = $fall_s - try
    alterparam first_edge = $&arrival
    reset
    tran $step_s $stop_s
    meas tran error_at_fall find v(error) at=$fall_s
    meas tran q_after find v(q) at=$q_at_s
    let q_right = (q_after gt half) eq $sense
    if (error_at_fall gt high_level) & q_right
      set good = $try_s
    else
      set bad = $try_s
    end
  end
  let guarded = $good + $clkd_s/10
  if $sense eq 1
    set setup_rise = "$&guarded"
  else
    set setup_fall = "$&guarded"
  end

  * no-error arrival: the latest edge that raises no ERROR, between a
  * quarter phase before rising CLK and mid-window
  let quiet = -$phase_s/4
  set quiet = "$&quiet"
  let raised = $phase_s/2
  set raised = "$&raised"
  repeat 6
    let try = ($quiet + $raised)/2
    set try_s = "$&try"
    let arrival = $rise_s + try
    alterparam first_edge = $&arrival
    reset
    tran $step_s $stop_s
    meas tran error_at_fall find v(error) at=$fall_s
    if error_at_fall lt low_level
      set quiet = $try_s
    else
      set raised = $try_s
    end
  end
  let guarded = $quiet - $clkd_s/10
  if $sense eq 1
    set no_error_rise = "$&guarded"
  else
    set no_error_fall = "$&guarded"
  end

  * flag start: the earliest flagged edge after the no-error arrival
  set unflagged = $quiet
  let flagged = $phase_s/2
  set flagged = "$&flagged"
  repeat 6
    let try = ($unflagged + $flagged)/2
    set try_s = "$&try"
    let arrival = $rise_s + try
    alterparam first_edge = $&arrival
    reset
    tran $step_s $stop_s
    meas tran error_at_fall find v(error) at=$fall_s
    if error_at_fall gt high_level
      set flagged = $try_s
    else
      set unflagged = $try_s
    end
  end

  * every later edge, up to the setup to falling CLK with its margin, must
  * be flagged. The gap ends at the flagged end of the bracket, or past the
  * last of five probes that was not flagged, at the next probe.
  let gap_end = max($flagged, 0)
  set gap_end = "$&gap_end"
  let span = $phase_s - $good - $clkd_s/10 - $flagged
  set span_s = "$&span"
  foreach probe 1 2 3 4 5
    let try = $flagged + $probe*$span_s/5
    set try_s = "$&try"
    let next = try + $span_s/5
    set next_s = "$&next"
    let arrival = $rise_s + try
    alterparam first_edge = $&arrival
    reset
    tran $step_s $stop_s
    meas tran error_at_fall find v(error) at=$fall_s
    if error_at_fall lt high_level
      let gap_end = max($gap_end, $next_s)
      set gap_end = "$&gap_end"
    end
  end
  if $sense eq 1
    let gap = $gap_end/$dq_rise_s
    set gap_rise = "$&gap"
    set gap_rise_s = $gap_end
  else
    let gap = $gap_end/$dq_fall_s
    set gap_fall = "$&gap"
    set gap_fall_s = $gap_end
  end
end

let no_error_setup_ns = min($no_error_rise, $no_error_fall)*1e9
let setup_fall_clk_ns = max($setup_rise, $setup_fall)*1e9
let setup_rise_d_ns = $setup_rise*1e9
let setup_fall_d_ns = $setup_fall*1e9
let flag_gap = max($gap_rise, $gap_fall)
let flag_gap_ns = max($gap_rise_s, $gap_fall_s)*1e9
print no_error_setup_ns setup_fall_clk_ns setup_rise_d_ns setup_fall_d_ns flag_gap flag_gap_ns

* ----------------------------------------------------------------------------
* Strobed sequence
* ----------------------------------------------------------------------------

* 17 cycles. The first is an error cycle, and every error cycle is followed
* by one whose ERROR must have cleared in the CLK low between them.
let start_at = $phase_s
set start_s = "$&start_at"
let mid_at = $phase_s/2
let clkd_at = $clkd_s*1.1
alterparam search = 0
alterparam sequence = 1
alterparam clock_start = $&start_at
alterparam mid_window = $&mid_at
alterparam after_clkd = $&clkd_at
alterparam no_error_rise = $no_error_rise
alterparam no_error_fall = $no_error_fall
alterparam setup_rise = $setup_rise
alterparam setup_fall = $setup_fall
let stop = $start_s + 34*$phase_s
reset
tran $step_s $&stop

* expected ERROR at falling CLK and D at falling CLK, per cycle
compose error_expected values 1 0 0 0 1 1 0 1 0 1 0 1 0 0 0 0 0
compose d_expected     values 1 1 0 1 0 1 1 0 1 0 0 1 0 0 1 0 0
* cycles whose D edge comes early enough for a strobe before falling CLK
compose early          values 1 0 0 0 1 1 0 1 0 0 0 0 0 0 0 0 0

let strobes = 0
let missed_errors = 0
let false_errors = 0
let clear_faults = 0
let q_errors = 0
let cycle = 0
repeat 17
  let rise_at = $start_s + 2*cycle*$phase_s
  let fall_at = rise_at + $phase_s
  let low_end = rise_at + 2*$phase_s - $edge_s
  let mid_high = rise_at + 0.75*$phase_s
  meas tran error_fall find v(error) at=$&fall_at
  meas tran error_low find v(error) at=$&low_end
  meas tran q_low find v(q) at=$&low_end
  let strobes = strobes + 3
  let expected = error_expected[cycle]
  let raised = error_fall gt half
  if expected
    let missed_errors = missed_errors + (raised eq 0)
    let clear_faults = clear_faults + (error_low gt half)
    if early[cycle]
      meas tran error_mid find v(error) at=$&mid_high
      let strobes = strobes + 1
      let clear_faults = clear_faults + ((error_mid gt half) & (raised eq 0))
    end
  else
    let false_errors = false_errors + raised + (error_low gt half)
  end
  let q_errors = q_errors + ((q_low gt half) ne d_expected[cycle])
  let cycle = cycle + 1
end
let period_ns = 2*$phase_s*1e9
print strobes missed_errors false_errors clear_faults q_errors period_ns

* K's droop while CLKd is high, over the cycles that must raise no ERROR:
* D static, or its edge in CLK low at least d before rising CLK (1.5d in
* cycles 8 and 12). CLK high lasts 3d. CLKd counts as high above 90% of
* VDD, because each of its edges couples a step into K that the time step
* would otherwise sample at random. The window is found from each cycle's
* own CLK edges and never by counting crossings, because on a patched latch
* CLKd crossed 90% more than once a cycle while K discharged. Each measure starts from a value
* that K cannot take, so that one that fails cannot leave an earlier
* cycle's figure.
compose quiet values 0 1 0 0 0 0 1 0 1 0 1 0 1 1 0 0 1
let k_least = vdd_level
let cycle = 0
repeat 17
  if quiet[cycle]
    let rise_at = $start_s + 2*cycle*$phase_s
    let fall_at = rise_at + $phase_s
    let clkd_up = -1
    let clkd_down = -1
    let k_min = -1000
    meas tran clkd_up when v(xdut.clkd)=$&high_level rise=1 td=$&rise_at
    meas tran clkd_down when v(xdut.clkd)=$&high_level fall=1 td=$&fall_at
    if (clkd_up lt 0) | (clkd_down le clkd_up)
      echo "error: CLKd high not found in quiet cycle $&cycle"
      quit 1
    end
    meas tran k_min min v(xdut.k) from=$&clkd_up to=$&clkd_down
    if k_min lt -999
      echo "error: no K minimum in quiet cycle $&cycle"
      quit 1
    end
    let k_least = min(k_least, k_min)
  end
  let cycle = cycle + 1
end
let k_droop_pct = 100*(vdd_level - k_least)/vdd_level
print k_droop_pct
.endc

.end
