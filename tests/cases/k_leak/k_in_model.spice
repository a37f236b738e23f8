* usted_tedl_1 where k appears only as a parameter value and a subcircuit name
.subckt usted_tedl_1 D CLK Q ERROR VDD VSS
X1 kx pulse mid VSS k w=1u l=0.2u
X2 mid clkd VSS VSS sg13_lv_nmos w=1u l=0.5u m=k
.ends usted_tedl_1
