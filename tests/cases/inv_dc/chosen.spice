* ----------------------------------------------------------------------------
* chosen.spice    usted_inv_1 at its chosen sizing
* ----------------------------------------------------------------------------

.subckt usted_inv_1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.47u l=0.20u ng=1 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends usted_inv_1
