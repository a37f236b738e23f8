* usted_tedl_1_k built from the made-up model nokit_nmos
.subckt usted_tedl_1_k D CLK Q ERROR VDD VSS k
X1 k D VSS VSS nokit_nmos w=1u l=0.2u
.ends usted_tedl_1_k
