* ----------------------------------------------------------------------------
* no_output.sp    stand-in inverter, Y not driven
* ----------------------------------------------------------------------------
.SUBCKT usted_inv_1 A Y VDD VSS
XMN0  yi  A  VSS  VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP0  yi  A  VDD  VDD  sg13_lv_pmos  w=1.12u l=0.13u
rhold  Y  VSS  1G
.ENDS
