* ----------------------------------------------------------------------------
* stuck.spice    inverter whose pull-down gate is tied to VSS
* ----------------------------------------------------------------------------
.subckt usted_inv_1 A Y VDD VSS
X0 Y VSS VSS VSS sg13_lv_nmos w=0.47u l=0.2u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends usted_inv_1
