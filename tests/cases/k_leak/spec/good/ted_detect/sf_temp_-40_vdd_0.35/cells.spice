* The cells of bench ted_detect
* usted_tedl_1, a cut-down stand-in with the detector's nets
.subckt usted_tedl_1 D CLK Q ERROR VDD VSS
X1 k pulse mid VSS sg13_lv_nmos w=1u l=0.2u
X2 mid clkd VSS VSS sg13_lv_nmos w=1u l=0.5u
X3 VDD clkd k VDD sg13_lv_pmos w=0.3u l=0.3u
X4 ERROR k VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Cw1 VSS k 8.8e-16
.ends usted_tedl_1
