Length study device of a model that the kit lacks
* ----------------------------------------------------------------------------
* unknown_model.sp    NMOS of the made-up model nokit_nmos
* ----------------------------------------------------------------------------

vdrain_n  drain_n  0  {vdd}
vgate_n   gate_n   0  0
xnmos     drain_n  gate_n  0  0  nokit_nmos  w=1u  l=0.13u

.control
op
let nmos_ioff_l130 = -i(vdrain_n)
print nmos_ioff_l130
.endc

.end
