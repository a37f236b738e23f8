* schematic of A.stk
.SUBCKT A X Y VDD VSS
MN0  xb  X   VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP0  xb  X   VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0U mid xb  VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP0U mid xb  VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1U Y   mid VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP1U Y   mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
