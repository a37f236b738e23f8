* ----------------------------------------------------------------------------
* behave_past.sp    behavioural latch, flag gap 2.1
* ----------------------------------------------------------------------------

.param bh_delay = 300p
.param bh_start_rise = 60p
.param bh_start_fall = 60p
.param bh_width = 70p
.param bh_discharge = 40p
.param bh_dq = 100p
.param bh_droop = 0
.param bh_error_res = 1
.param bh_q_res = 1
.include behave.sp
