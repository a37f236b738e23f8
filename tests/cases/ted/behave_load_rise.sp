* ----------------------------------------------------------------------------
* behave_load_rise.sp    behavioural latch, rising D later, slow Q
* ----------------------------------------------------------------------------

.param bh_delay      = 300p
.param bh_start_rise = 580p
.param bh_start_fall = 20p
.param bh_width      = 90p
.param bh_discharge  = 40p
.param bh_dq         = 100p
.param bh_droop      = 0
.param bh_error_res  = 620
.param bh_q_res      = 22k
.include behave.sp
