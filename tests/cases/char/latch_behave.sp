* ----------------------------------------------------------------------------
* latch_behave.sp    behavioural TED latch for the constraint searches
* ----------------------------------------------------------------------------

* CLKd 300 ps after CLK, PULSE from 60 ps to 150 ps after a D edge, and K
* at half VDD 40 ps into the pulse
.param bh_delay = 300p
.param bh_start = 60p
.param bh_width = 90p
.param bh_discharge = 40p
.param bh_dq = 100p
.param bh_droop = 0
.include ../ted/behave.sp
