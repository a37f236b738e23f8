* ----------------------------------------------------------------------------
* slow.spice    inverter behind an RC, slower than the first allowance
* ----------------------------------------------------------------------------
.subckt usted_inv_1 A Y VDD VSS
X0 N A VSS VSS sg13_lv_nmos w=0.47u l=0.2u
X1 N A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
R0 N Y 10k
C0 Y VSS 10f
.ends usted_inv_1
