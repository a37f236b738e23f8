USTED inverter FO4 delay
* ----------------------------------------------------------------------------
* inv_fo4.sp    usted_inv_1 fanout-of-four delay
* ----------------------------------------------------------------------------

.csparam vdd_level = {vdd}

* ----------------------------------------------------------------------------
* Timing parameters, set from the coarse run below
* ----------------------------------------------------------------------------

.param edge = 1p
.param phase = 1n
.param input_rise = 250p

* ----------------------------------------------------------------------------
* Sources and devices
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vground  vss  0  0
vinput   in   0  pulse(0 {vdd} {input_rise} {edge} {edge} {phase-edge} {2*phase})

* shaping stage, itself loaded by four inputs, so that A has an FO4 edge
xshape  in  a  vdd  vss  usted_inv_1
xside1  a   side1  vdd  vss  usted_inv_1
xside2  a   side2  vdd  vss  usted_inv_1
xside3  a   side3  vdd  vss  usted_inv_1

xdut    a  y  vdd  vss  usted_inv_1

* fanout of four
xload1  y  load1  vdd  vss  usted_inv_1
xload2  y  load2  vdd  vss  usted_inv_1
xload3  y  load3  vdd  vss  usted_inv_1
xload4  y  load4  vdd  vss  usted_inv_1

* ----------------------------------------------------------------------------
* Coarse run and delay
* ----------------------------------------------------------------------------

.control
let half = vdd_level/2

* coarse delay, in a window that grows tenfold a try (seven tries, 100 us)
set window = 1e-9
set found = 0
repeat 7
  if $found eq 0
    let start = $window/4
    let stop = $window
    let step = $window/1000
    alterparam input_rise = $&start
    alterparam phase = $&stop
    alterparam edge = $&step
    reset
    tran $&step $&stop
    meas tran y_end find v(y) at=$&stop
    meas tran a_end find v(a) at=$&stop
    if (y_end gt half) & (a_end lt half)
      set found = 1
      meas tran delay_coarse trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
      set coarse = "$&delay_coarse"
    else
      let grown = $window*10
      set window = "$&grown"
    end
  end
end
if $found eq 0
  echo "error: Y never rose within the last window"
  quit 1
end

* Each phase lasts 20 coarse delays, so that every node settles before
* the next edge. The source edge takes half a delay and the time step a
* fiftieth, which the shaping stage turns into an FO4 edge at A.
let phase_length = 20*$coarse
let edge_length = $coarse/2
let step_length = $coarse/50
let rise_at = 2*$coarse
let stop = rise_at + 2*phase_length
alterparam phase = $&phase_length
alterparam edge = $&edge_length
alterparam input_rise = $&rise_at
reset
tran $&step_length $&stop

* A falls first and Y rises, then A rises and Y falls
meas tran rise_delay trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran fall_delay trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
let measured = 0
let measured = 1 + 0*(rise_delay + fall_delay)
if measured eq 0
  echo "error: a delay measure failed"
  quit 1
end
if (rise_delay le 0) | (fall_delay le 0)
  echo "error: a delay is not positive"
  quit 1
end

let fo4_rise_ns = rise_delay*1e9
let fo4_fall_ns = fall_delay*1e9
let fo4_ns = (fo4_rise_ns + fo4_fall_ns)/2
print fo4_rise_ns fo4_fall_ns fo4_ns
.endc

.end
