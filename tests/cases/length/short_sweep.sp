Length study threshold sweep that stops short
* ----------------------------------------------------------------------------
* short_sweep.sp    NMOS threshold sweep ending below the threshold
* ----------------------------------------------------------------------------

vdrain_n  drain_n  0  0.05
vgate_n   gate_n   0  0
xnmos     drain_n  gate_n  0  0  sg13_lv_nmos  w=1u  l=0.13u

.control
dc vgate_n 0 0.1 1m
let drain_current = -i(vdrain_n)
let criterion = 100e-9 / 0.13
meas dc nmos_vth_l130 find v(gate_n) when drain_current=criterion
.endc

.end
