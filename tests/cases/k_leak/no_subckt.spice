* usted_tedl_1 devices with no .subckt line
X1 k pulse mid VSS sg13_lv_nmos w=1u l=0.2u
X4 ERROR k VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends usted_tedl_1
