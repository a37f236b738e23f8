USTED TED latch stack against keeper at K
* ----------------------------------------------------------------------------
* ted_stack_keeper.sp    stack and keeper currents with K at half VDD
* ----------------------------------------------------------------------------

* The devices are those of usted_tedl_1's detector. K is held at half VDD
* by a source of its own on each side, so the two currents do not fight.

vsupply  vdd  0  {vdd}
vstack   k    0  {vdd/2}
vkeeper  ks   0  {vdd/2}

* stack: MN1 (PULSE high) over MN2 (CLKd high)
XMNK1  kmid  vdd  k     0    sg13_lv_nmos  w=1.00u l=0.20u
XMNK2  kmid  vdd  0     0    sg13_lv_nmos  w=1.00u l=0.50u

* keeper: inverter 5 with ERROR low, through the TG open for CLKd high
XMPKA  kb    0    kp    vdd  sg13_lv_pmos  w=0.15u l=0.50u
XMPKB  kp    0    vdd   vdd  sg13_lv_pmos  w=0.15u l=0.50u
XMNKA  kb    0    kn    0    sg13_lv_nmos  w=0.15u l=0.13u
XMNKB  kn    0    0     0    sg13_lv_nmos  w=0.15u l=0.13u
XMNTK  kb    vdd  ks    0    sg13_lv_nmos  w=0.15u l=0.13u
XMPTK  kb    0    ks    vdd  sg13_lv_pmos  w=0.15u l=0.13u

.control
op
let stack_na = -i(vstack)*1e9
let keeper_na = i(vkeeper)*1e9
let stack_to_keeper = stack_na/keeper_na
print stack_na keeper_na stack_to_keeper
.endc

.end
