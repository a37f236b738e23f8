USTED TED latch strobed sequence for one mismatch sample
* ----------------------------------------------------------------------------
* ted_mc.sp    usted_tedl_1 detection sequence per Monte Carlo sample
* ----------------------------------------------------------------------------

.csparam vdd_level = {vdd}

* ngspice's default charge tolerance, 1e-14 C, exceeds the charge of the
* latch's inner nodes at 0.35 V, so the step control can pass over their
* edges. At 1e-15 C every sample of the three rows reads as it does with
* half the time step.
.option chgtol=1e-15

* ----------------------------------------------------------------------------
* Timing parameters, set from the calibration run below
* ----------------------------------------------------------------------------

* Times in seconds. D stays low until data is set to 1, so that the
* calibration sees a static D.
.param edge = 1n
.param phase = 10n
.param clock_start = 10n
.param data = 0
.param mid_window = {phase/2}
.param after_clkd = {1.1*phase/3}
.param late = {1.2*phase/3}

* ----------------------------------------------------------------------------
* Sources and device under test
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vground  vss  0  0

vclock   clk  0  pulse(0 {vdd} {clock_start-edge/2} {edge} {edge} {phase-edge} {2*phase})

* Cycle k rises at clock_start + 2*k*phase, and d = phase/3 is the CLK to
* CLKd delay.
*   cycle  D edge
*   0      rises mid-window
*   1      falls at rising CLK
*   2      rises at rising CLK
*   3      falls 1.1 d after rising CLK, and rises in the CLK low after it
*   4      none
*   5      falls 1.2 d before falling CLK
*   6      rises 1.1 d after rising CLK, and falls in the CLK low after it
*   7      none
*   8      rises 1.2 d before falling CLK
*   9      falls mid-window
vdata    d    0  pwl(0 0
+   {clock_start+mid_window-edge/2}                 0
+   {clock_start+mid_window+edge/2}                 {vdd*data}
+   {clock_start+2*phase-edge/2}                    {vdd*data}
+   {clock_start+2*phase+edge/2}                    0
+   {clock_start+4*phase-edge/2}                    0
+   {clock_start+4*phase+edge/2}                    {vdd*data}
+   {clock_start+6*phase+after_clkd-edge/2}         {vdd*data}
+   {clock_start+6*phase+after_clkd+edge/2}         0
+   {clock_start+7.5*phase-edge/2}                  0
+   {clock_start+7.5*phase+edge/2}                  {vdd*data}
+   {clock_start+11*phase-late-edge/2}              {vdd*data}
+   {clock_start+11*phase-late+edge/2}              0
+   {clock_start+12*phase+after_clkd-edge/2}        0
+   {clock_start+12*phase+after_clkd+edge/2}        {vdd*data}
+   {clock_start+13.5*phase-edge/2}                 {vdd*data}
+   {clock_start+13.5*phase+edge/2}                 0
+   {clock_start+17*phase-late-edge/2}              0
+   {clock_start+17*phase-late+edge/2}              {vdd*data}
+   {clock_start+18*phase+mid_window-edge/2}        {vdd*data}
+   {clock_start+18*phase+mid_window+edge/2}        0)

xdut  d clk q error vdd vss  usted_tedl_1

* the next stage's input as load
cq      q      0  2f
cerror  error  0  2f

* ----------------------------------------------------------------------------
* Calibration and strobed sequence
* ----------------------------------------------------------------------------

.control
let half = vdd_level/2

* Measures start from a value no node can reach, so that one that fails,
* which leaves its vector as it was, is counted and voids the run.
let unset = -1e3
let failed_measures = 0

* CLK to CLKd delay, found in a window that grows tenfold a try (six tries)
* with a coarse step. The tries alter the clock source instead of its
* parameters, because a reset loads the kit's models again.
set window = 1e-9
set found = 0
repeat 6
  if $found eq 0
    let start = $window/4
    let stop = $window
    let step = $window/50
    let sharp = $window/1000
    let period = 2*stop
    alter @vclock[pulse] = [ 0 $&vdd_level $&start $&sharp $&sharp $&stop $&period ]
    tran $&step $&stop
    let clkd_end = unset
    meas tran clkd_end find v(xdut.clkd) at=$&stop
    let failed_measures = failed_measures + (clkd_end lt 0.5*unset)
    if clkd_end gt half
      set found = 1
      let delay_coarse = unset
      meas tran delay_coarse trig v(clk) val=$&half rise=1 targ v(xdut.clkd) val=$&half rise=1
      if delay_coarse le 0
        echo "error: the coarse CLK to CLKd measure failed"
        quit 1
      end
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

* The coarse step reads the delay up to a third long at sf and -40 C, so
* it is measured again over one and a half coarse delays, with the
* sequence's edges and a step of a fortieth.
let start = delay_coarse/2
let stop = start + 1.5*delay_coarse
let step = delay_coarse/40
let sharp = delay_coarse/12
let period = 2*stop
alter @vclock[pulse] = [ 0 $&vdd_level $&start $&sharp $&sharp $&stop $&period ]
tran $&step $&stop
let delay_fine = unset
meas tran delay_fine trig v(clk) val=$&half rise=1 targ v(xdut.clkd) val=$&half rise=1
if delay_fine le 0
  echo "error: the CLK to CLKd measure failed"
  quit 1
end
set clkd_delay = "$&delay_fine"

* Each phase lasts three CLK to CLKd delays, as in the detection bench.
* Edges take 1/12 of that delay. The time step is 1/20, half the detection
* bench's, so that a run at 0.35 V takes about 3 s.
*
* The bench has no time for the detection bench's search of the setup to
* falling CLK, so the late edges of cycles 5 and 8 arrive 1.2 CLK to CLKd
* delays before falling CLK. The detection bench's setup, with its guard of
* a tenth of that delay, is at most 1.08 of it at the three corners at
* 0.35 V (fs and 25 C, D falling; 0.90 at tt, 0.87 at sf and -40 C).
let phase_length = 3*$clkd_delay
let edge_length = $clkd_delay/12
let step_length = $clkd_delay/20
let start_at = phase_length
set phase_s = "$&phase_length"
set edge_s = "$&edge_length"
set start_s = "$&start_at"
alterparam phase = $phase_s
alterparam edge = $edge_s
alterparam clock_start = $start_s
alterparam data = 1
let stop = $start_s + 20*$phase_s
reset
tran $&step_length $&stop

* 10 cycles. The first is an error cycle and the next two are clean, so a
* stuck ERROR fails. ERROR is expected at falling CLK, and Q at the end of
* CLK low holds D as it was at falling CLK. Every strobe is read against
* half VDD, as in the detection bench.
compose error_expected values 1 0 0 1 0 1 1 0 1 1
compose d_expected     values 1 0 1 0 1 0 1 0 1 0
* cycles whose D edge comes early enough for a strobe in CLK high
compose early          values 1 0 0 1 0 0 1 0 0 1

let strobes = 0
let missed_errors = 0
let false_errors = 0
let clear_faults = 0
let q_errors = 0
let cycle = 0
repeat 10
  let rise_at = $start_s + 2*cycle*$phase_s
  let fall_at = rise_at + $phase_s
  let low_end = rise_at + 2*$phase_s - $edge_s
  let mid_high = rise_at + 0.75*$phase_s
  let error_fall = unset
  let error_low = unset
  let q_low = unset
  meas tran error_fall find v(error) at=$&fall_at
  meas tran error_low find v(error) at=$&low_end
  meas tran q_low find v(q) at=$&low_end
  let failed_measures = failed_measures + (error_fall lt 0.5*unset) + (error_low lt 0.5*unset)
  let failed_measures = failed_measures + (q_low lt 0.5*unset)
  let strobes = strobes + (error_fall gt 0.5*unset) + (error_low gt 0.5*unset) + (q_low gt 0.5*unset)
  let raised = error_fall gt half
  let expected = error_expected[cycle]
  if expected
    let missed_errors = missed_errors + (raised eq 0)
    let clear_faults = clear_faults + (error_low gt half)
    if early[cycle]
      let error_mid = unset
      meas tran error_mid find v(error) at=$&mid_high
      let failed_measures = failed_measures + (error_mid lt 0.5*unset)
      let strobes = strobes + (error_mid gt 0.5*unset)
      let clear_faults = clear_faults + ((error_mid gt half) & (raised eq 0))
    end
  else
    let false_errors = false_errors + raised + (error_low gt half)
  end
  let q_errors = q_errors + ((q_low gt half) ne d_expected[cycle])
  let cycle = cycle + 1
end
if failed_measures gt 0
  echo "error: $&failed_measures measures failed"
  quit 1
end

* 3 strobes a cycle and one more for each early cycle
let expected_strobes = 3*10 + 4
let correct = (strobes eq expected_strobes) & (missed_errors eq 0) & (false_errors eq 0)
let correct = correct & (clear_faults eq 0) & (q_errors eq 0)
let d_ns = $clkd_delay*1e9
let period_ns = 2*$phase_s*1e9
print strobes missed_errors false_errors clear_faults q_errors correct d_ns period_ns
.endc

.end
