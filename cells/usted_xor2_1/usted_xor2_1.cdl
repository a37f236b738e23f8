* ----------------------------------------------------------------------------
* usted_xor2_1.cdl    two-input XOR schematic
* ----------------------------------------------------------------------------
.SUBCKT usted_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* NOR2 stage
MN0 nx B VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MN1 nx A VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP0 nx B q VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 q A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* AOI21 stage
MN2 X nx VSS VSS sg13_lv_nmos w=0.60u l=0.20u
MN3 X A m VSS sg13_lv_nmos w=0.60u l=0.20u
MN4 m B VSS VSS sg13_lv_nmos w=0.60u l=0.20u
MP2 X nx p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
