* usted_tedl_1 with k already a port
.subckt usted_tedl_1 D CLK Q ERROR VDD VSS K
X1 k pulse mid VSS sg13_lv_nmos w=1u l=0.2u
.ends usted_tedl_1
