USTED inverter FO4 delay, second reading
* ----------------------------------------------------------------------------
* edges.sp    FO4 rise and fall from single PWL edges
* ----------------------------------------------------------------------------

.csparam vdd_level = {vdd}

* Fixed times for tt, 25 C and 1.2 V, where the delay is near 80 ps: the
* input ramps over 40 ps at 1 ns, and the run stops 1 ns later.
.param level_before = 0
.param level_after = 1

vsupply  vdd  0  {vdd}
vground  vss  0  0
vinput   in   0  pwl(0 {vdd*level_before} 1n {vdd*level_before} 1.04n {vdd*level_after})

* the bench's chain
xshape  in  a      vdd  vss  usted_inv_1
xside1  a   side1  vdd  vss  usted_inv_1
xside2  a   side2  vdd  vss  usted_inv_1
xside3  a   side3  vdd  vss  usted_inv_1
xdut    a   y      vdd  vss  usted_inv_1
xload1  y   load1  vdd  vss  usted_inv_1
xload2  y   load2  vdd  vss  usted_inv_1
xload3  y   load3  vdd  vss  usted_inv_1
xload4  y   load4  vdd  vss  usted_inv_1

.control
let half = vdd_level/2

* IN rising: A falls and Y rises
alterparam level_before = 0
alterparam level_after = 1
reset
tran 0.5p 2n
meas tran a_at when v(a)=$&half cross=1
meas tran y_at when v(y)=$&half cross=1
let rise_ns = (y_at - a_at)*1e9
set rise_s = "$&rise_ns"

* IN falling: A rises and Y falls
alterparam level_before = 1
alterparam level_after = 0
reset
tran 0.5p 2n
meas tran a_at when v(a)=$&half cross=1
meas tran y_at when v(y)=$&half cross=1
* a run's vectors leave with its plot, so the rise is carried in a variable
let second_rise_ns = $rise_s
let second_fall_ns = (y_at - a_at)*1e9
print second_rise_ns second_fall_ns
.endc
