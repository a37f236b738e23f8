* ----------------------------------------------------------------------------
* latin1.spice    inverter netlist, widths in µm
* ----------------------------------------------------------------------------
.subckt usted_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.47u l=0.2u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 Y VSS 0.3f
.ends usted_inv_1
