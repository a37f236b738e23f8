* continued ports: the inverter's ports spread over continuation lines
.subckt usted_inv_1 A
* input above, output and supplies below
+ Y
+ VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
