* usted_tedl_1 whose detector node is called kk, so it has no net k
.subckt usted_tedl_1 D CLK Q ERROR VDD VSS
X1 kk pulse mid VSS sg13_lv_nmos w=1u l=0.2u
X4 ERROR kk VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Cw1 VSS kk 8.8e-16
.ends usted_tedl_1
