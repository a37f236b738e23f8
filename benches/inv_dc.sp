USTED inverter switching threshold
* ----------------------------------------------------------------------------
* inv_dc.sp    usted_inv_1 switching threshold from DC sweep
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources and device under test
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vground  vss  0  0
vinput   a    0  0

xdut  a y vdd vss  usted_inv_1

* ----------------------------------------------------------------------------
* Input sweep
* ----------------------------------------------------------------------------

* The step is VDD/10000 (120 uV at 1.2 V, 35 uV at 0.35 V), and the crossing
* is interpolated between points, so the step adds well under 0.01% of VDD.
.dc vinput 0 {vdd} {vdd/10000}

* ----------------------------------------------------------------------------
* Threshold and its error
* ----------------------------------------------------------------------------

* vm_error_pct rests on vm, so a crossing that is never found prints "failed"
* for both and voids the run instead of reading as zero.
.meas dc vm            find v(a) when v(y)=v(a) cross=1
.meas dc vm_error_pct  param='abs(vm - vdd/2) / vdd * 100'

.end
