* stuck_inv.spice    inverter whose NMOS gate is tied to VSS, so Y never falls
.subckt stuck_inv A Y VDD VSS
X0 Y VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends stuck_inv
