* ----------------------------------------------------------------------------
* behave_load_fall.sp    behavioural latch, falling D later, slow ERROR
* ----------------------------------------------------------------------------

.param bh_delay      = 300p
.param bh_start_rise = 20p
.param bh_start_fall = 580p
.param bh_width      = 90p
.param bh_discharge  = 40p
.param bh_dq         = 100p
.param bh_droop      = 0
.param bh_error_res  = 850
.param bh_q_res      = 18.5k
.include behave.sp
