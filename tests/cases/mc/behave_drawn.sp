* ----------------------------------------------------------------------------
* behave_drawn.sp    behavioural latch with a drawn pulse width
* ----------------------------------------------------------------------------

* The width is 90 ps scaled by 1 + 0.4 * draw, so it falls below the 40 ps
* discharge time for draws below -1.39. ngspice draws -1.14, -0.75 and
* -1.61 for seeds 1, 2 and 3, so only seed 3 misses its late edges.
.param bh_draw = agauss(0, 1, 1)
.param bh_delay = 300p
.param bh_start_rise = 60p
.param bh_start_fall = 60p
.param bh_width = {90p*(1 + 0.4*bh_draw)}
.param bh_discharge = 40p
.param bh_dq = 100p
.param bh_droop = 0
.param bh_error_res = 1
.param bh_q_res = 1
.include ../ted/behave.sp
