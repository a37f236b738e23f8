USTED TED latch inverter 6 switching threshold
* ----------------------------------------------------------------------------
* inv6_dc.sp    inverter 6 of usted_tedl_1, DC switching threshold
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources and devices
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vinput   k    0  0

* inverter 6 at its drawn sizes, K in and ERROR out
XMNE  error  k  0    0    sg13_lv_nmos  w=0.47u l=0.16u
XMPE  error  k  vdd  vdd  sg13_lv_pmos  w=1.12u l=0.13u

* ----------------------------------------------------------------------------
* Input sweep and threshold
* ----------------------------------------------------------------------------

.dc vinput 0 {vdd} {vdd/10000}

* a crossing that is never found prints "failed" and no number
.meas dc vm  find v(k) when v(error)=v(k) cross=1

.end
