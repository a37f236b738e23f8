* ----------------------------------------------------------------------------
* skewed.spice    usted_inv_1 with a starved PMOS, just past 5%
* ----------------------------------------------------------------------------

* The PMOS is cut from 1.12 um to 0.39 um, which puts the threshold about
* 5.1% (1.2 V) and 5.2% (0.35 V) of VDD below mid-supply.
.subckt usted_inv_1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.47u l=0.20u ng=1
XMP0 Y A VDD VDD sg13_lv_pmos w=0.39u l=0.13u ng=1
.ends usted_inv_1
