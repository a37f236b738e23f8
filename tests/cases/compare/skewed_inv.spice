* skewed_inv.spice    inverter with a narrow PMOS, for edge checks
.subckt skewed_inv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p pd=2.16u as=0.2516p ps=2.16u
X1 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.051p ps=0.98u
Cw0 A VSS 0.2f
Cw1 Y VSS 0.2f
.ends skewed_inv
