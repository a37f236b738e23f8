* ----------------------------------------------------------------------------
* usted_clkdly_1.cdl    CLK delay chain schematic
* ----------------------------------------------------------------------------
.SUBCKT usted_clkdly_1 CLK CLKd VDD VSS
*.PININFO CLK:I CLKd:O VDD:B VSS:B
MN0 clkb CLK VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP0 clkb CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 ck2 clkb VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP1 ck2 clkb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 ck3 ck2 VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP2 ck3 ck2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 ck4 ck3 VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP3 ck4 ck3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 ck5 ck4 VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP4 ck5 ck4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN5 ck6 ck5 VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP5 ck6 ck5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN6 ck7 ck6 VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP6 ck7 ck6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN7 ck8 ck7 VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP7 ck8 ck7 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN8 ck9 ck8 VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP8 ck9 ck8 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN9 ck10 ck9 VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP9 ck10 ck9 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN10 clkdb ck10 VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP10 clkdb ck10 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN11 CLKd clkdb VSS VSS sg13_lv_nmos w=0.47u l=0.20u
MP11 CLKd clkdb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
