* ----------------------------------------------------------------------------
* broken.spice    inverter with a device of no known model
* ----------------------------------------------------------------------------
.subckt usted_inv_1 A Y VDD VSS
X0 Y A VSS VSS nokit_nmos w=0.47u l=0.2u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends usted_inv_1
