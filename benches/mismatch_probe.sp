USTED LV device thresholds at the TED latch's sizes, one mismatch sample
* ----------------------------------------------------------------------------
* mismatch_probe.sp    threshold of single LV devices per sample
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Devices and their sources
* ----------------------------------------------------------------------------

* Two devices (a and b) of six sizes that the latch uses, each on a drain
* source of its own. The PMOS have source and NWell at ground and drain and
* gate below, so that both kinds are swept from zero. The names give width
* and length in nm.
vgate_n   gate_n   0  0
vgate_p   gate_p   0  0

vn150x130a  dn150x130a  0  0.05
vn150x130b  dn150x130b  0  0.05
vn470x200a  dn470x200a  0  0.05
vn470x200b  dn470x200b  0  0.05
vn500x500a  dn500x500a  0  0.05
vn500x500b  dn500x500b  0  0.05
xn150x130a  dn150x130a  gate_n  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
xn150x130b  dn150x130b  gate_n  0  0  sg13_lv_nmos  w=0.15u  l=0.13u
xn470x200a  dn470x200a  gate_n  0  0  sg13_lv_nmos  w=0.47u  l=0.20u
xn470x200b  dn470x200b  gate_n  0  0  sg13_lv_nmos  w=0.47u  l=0.20u
xn500x500a  dn500x500a  gate_n  0  0  sg13_lv_nmos  w=0.50u  l=0.50u
xn500x500b  dn500x500b  gate_n  0  0  sg13_lv_nmos  w=0.50u  l=0.50u

vp150x130a  dp150x130a  0  -0.05
vp150x130b  dp150x130b  0  -0.05
vp300x300a  dp300x300a  0  -0.05
vp300x300b  dp300x300b  0  -0.05
vp1120x130a dp1120x130a 0  -0.05
vp1120x130b dp1120x130b 0  -0.05
xp150x130a  dp150x130a  gate_p  0  0  sg13_lv_pmos  w=0.15u  l=0.13u
xp150x130b  dp150x130b  gate_p  0  0  sg13_lv_pmos  w=0.15u  l=0.13u
xp300x300a  dp300x300a  gate_p  0  0  sg13_lv_pmos  w=0.30u  l=0.30u
xp300x300b  dp300x300b  gate_p  0  0  sg13_lv_pmos  w=0.30u  l=0.30u
xp1120x130a dp1120x130a gate_p  0  0  sg13_lv_pmos  w=1.12u  l=0.13u
xp1120x130b dp1120x130b gate_p  0  0  sg13_lv_pmos  w=1.12u  l=0.13u

* The inverter is extracted, so its switching threshold shows whether the
* devices of the extracted cells are drawn as well.
vsupply  vdd  0  {vdd}
xinverter  gate_n  inverter_out  vdd  0  usted_inv_1

* ----------------------------------------------------------------------------
* Threshold sweeps
* ----------------------------------------------------------------------------

* vth_DEVICE is |Vgs| in V at which |Id| = 100 nA * W / L with
* |Vds| = 0.05 V. A measure that does not cross prints no value, and
* char/mismatch_probe.py refuses a sample without one.
.control
dc vgate_n 0 1.2 0.5m
let id_n150x130a = -i(vn150x130a)
let id_n150x130b = -i(vn150x130b)
let id_n470x200a = -i(vn470x200a)
let id_n470x200b = -i(vn470x200b)
let id_n500x500a = -i(vn500x500a)
let id_n500x500b = -i(vn500x500b)
meas dc vth_n150x130a find v(gate_n) when id_n150x130a=115.38e-9
meas dc vth_n150x130b find v(gate_n) when id_n150x130b=115.38e-9
meas dc vth_n470x200a find v(gate_n) when id_n470x200a=235.00e-9
meas dc vth_n470x200b find v(gate_n) when id_n470x200b=235.00e-9
meas dc vth_n500x500a find v(gate_n) when id_n500x500a=100.00e-9
meas dc vth_n500x500b find v(gate_n) when id_n500x500b=100.00e-9
meas dc inverter_vm find v(gate_n) when v(inverter_out)=v(gate_n) cross=1

dc vgate_p 0 -1.2 -0.5m
let vsg = -v(gate_p)
let id_p150x130a = i(vp150x130a)
let id_p150x130b = i(vp150x130b)
let id_p300x300a = i(vp300x300a)
let id_p300x300b = i(vp300x300b)
let id_p1120x130a = i(vp1120x130a)
let id_p1120x130b = i(vp1120x130b)
meas dc vth_p150x130a find vsg when id_p150x130a=115.38e-9
meas dc vth_p150x130b find vsg when id_p150x130b=115.38e-9
meas dc vth_p300x300a find vsg when id_p300x300a=100.00e-9
meas dc vth_p300x300b find vsg when id_p300x300b=100.00e-9
meas dc vth_p1120x130a find vsg when id_p1120x130a=861.54e-9
meas dc vth_p1120x130b find vsg when id_p1120x130b=861.54e-9

.endc

.end
