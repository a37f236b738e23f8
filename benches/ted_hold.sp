USTED TED latch hold of K over a long watch phase
* ----------------------------------------------------------------------------
* ted_hold.sp    usted_tedl_1 false errors over a long watch phase
* ----------------------------------------------------------------------------

.csparam vdd_level = {vdd}

* ----------------------------------------------------------------------------
* Timing parameters, set from the calibration run below
* ----------------------------------------------------------------------------

* Times in seconds. The nominal phase is three CLK to CLKd delays, as in the
* detection bench; each long watch phase lasts 100 nominal phases.
.param edge = 1n
.param phase = 10n
.param long = 1u
.param clock_rise = 1n
.param data_edge = 1u

* ----------------------------------------------------------------------------
* Sources and device under test
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vground  vss  0  0

* cycle 0: nominal error cycle, then a long watch with D static, D toggling
* in the following CLK low, and a second long watch
vclock  clk  0  pwl(0 0
+   {clock_rise-edge/2}                              0
+   {clock_rise+edge/2}                              {vdd}
+   {clock_rise+phase-edge/2}                        {vdd}
+   {clock_rise+phase+edge/2}                        0
+   {clock_rise+2*phase-edge/2}                      0
+   {clock_rise+2*phase+edge/2}                      {vdd}
+   {clock_rise+2*phase+long-edge/2}                 {vdd}
+   {clock_rise+2*phase+long+edge/2}                 0
+   {clock_rise+6*phase+long-edge/2}                 0
+   {clock_rise+6*phase+long+edge/2}                 {vdd}
+   {clock_rise+6*phase+2*long-edge/2}               {vdd}
+   {clock_rise+6*phase+2*long+edge/2}               0)

* D rises mid-window in cycle 0 and toggles four times in the CLK low
* between the long watch phases, each time after CLKd has fallen
vdata   d    0  pwl(0 0
+   {data_edge-edge/2}                               0
+   {data_edge+edge/2}                               {vdd}
+   {clock_rise+3*phase+long-edge/2}                 {vdd}
+   {clock_rise+3*phase+long+edge/2}                 0
+   {clock_rise+3.5*phase+long-edge/2}               0
+   {clock_rise+3.5*phase+long+edge/2}               {vdd}
+   {clock_rise+4*phase+long-edge/2}                 {vdd}
+   {clock_rise+4*phase+long+edge/2}                 0
+   {clock_rise+4.5*phase+long-edge/2}               0
+   {clock_rise+4.5*phase+long+edge/2}               {vdd})

xdut  d clk q error vdd vss  usted_tedl_1

cq      q      0  2f
cerror  error  0  2f

* ----------------------------------------------------------------------------
* Calibration and strobes
* ----------------------------------------------------------------------------

.control
let half = vdd_level/2

* CLK to CLKd delay, found in a window that grows tenfold a try (six tries);
* D stays low while the window is searched
set window = 1e-9
set found = 0
repeat 6
  if $found eq 0
    let start = $window/4
    let stop = $window
    let step = $window/2000
    let late = 10*$window
    alterparam clock_rise = $&start
    alterparam phase = $&stop
    alterparam long = $&late
    alterparam edge = $&step
    alterparam data_edge = $&late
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

let phase_length = 3*$clkd_delay
let long_length = 100*phase_length
let edge_length = $clkd_delay/12
let start = phase_length
let data_at = start + phase_length/2
set phase_s = "$&phase_length"
set long_s = "$&long_length"
set start_s = "$&start"
set edge_s = "$&edge_length"
alterparam phase = $phase_s
alterparam long = $long_s
alterparam edge = $edge_s
alterparam clock_rise = $start_s
alterparam data_edge = $&data_at

* The time step is a tenth of the CLK to CLKd delay, because nothing but
* leakage moves during the long phases.
let step = $clkd_delay/10
let stop = $start_s + 8*$phase_s + 2*$long_s
reset
tran $&step $&stop

* the error cycle must raise ERROR and clear it in CLK low, or no strobe
* counts and the run fails its strobe row
let error_fall = $start_s + $phase_s
let error_clear = $start_s + 2*$phase_s - $edge_s
meas tran error_first find v(error) at=$&error_fall
meas tran error_cleared find v(error) at=$&error_clear
let alive = (error_first gt half) & (error_cleared lt half)

* eleven strobes over each long watch phase, the last at falling CLK
let strobes = 0
let false_errors = 0
foreach watch 0 1
  let watch_start = $start_s + 2*$phase_s + $watch*(4*$phase_s + $long_s)
  let k = 1
  repeat 11
    let at = watch_start + k*$long_s/11
    meas tran error_strobe find v(error) at=$&at
    let strobes = strobes + 1
    let false_errors = false_errors + (error_strobe gt half)
    let k = k + 1
  end
end
let strobes = strobes*alive
print strobes false_errors

* K's droop while CLKd is high over both long watch phases, each found from
* its own CLK edges; CLK high lasts 300d. CLKd counts as high above 90% of
* VDD, as in the detection bench. Each measure starts from a value that K
* cannot take, so that one that fails cannot leave the other phase's figure.
let high_level = 0.9*vdd_level
let k_least = vdd_level
foreach watch 0 1
  let rise_at = $start_s + 2*$phase_s + $watch*(4*$phase_s + $long_s)
  let fall_at = rise_at + $long_s
  let clkd_up = -1
  let clkd_down = -1
  let k_min = -1000
  meas tran clkd_up when v(xdut.clkd)=$&high_level rise=1 td=$&rise_at
  meas tran clkd_down when v(xdut.clkd)=$&high_level fall=1 td=$&fall_at
  if (clkd_up lt 0) | (clkd_down le clkd_up)
    echo "error: CLKd high not found in long watch phase $watch"
    quit 1
  end
  meas tran k_min min v(xdut.k) from=$&clkd_up to=$&clkd_down
  if k_min lt -999
    echo "error: no K minimum in long watch phase $watch"
    quit 1
  end
  let k_least = min(k_least, k_min)
end
let k_droop_pct = 100*(vdd_level - k_least)/vdd_level
print k_droop_pct
.endc

.end
