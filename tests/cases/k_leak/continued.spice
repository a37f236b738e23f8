* usted_tedl_1 with its port list on a continuation line
.subckt usted_tedl_1 D CLK Q
+ ERROR VDD VSS
X1 k pulse mid VSS sg13_lv_nmos w=1u l=0.2u
X4 ERROR k VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
