* ----------------------------------------------------------------------------
* usted_nand2_1.cdl    two-input NAND schematic
* ----------------------------------------------------------------------------
.SUBCKT usted_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.60u l=0.20u
MN1 Y B n1 VSS sg13_lv_nmos w=0.60u l=0.20u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
