USTED TED latch stack, keeper and leakage at K
* ----------------------------------------------------------------------------
* ted_stack_keeper.sp    stack, keeper and leakage currents at K
* ----------------------------------------------------------------------------

* The devices are those of usted_tedl_1's detector, each copy held by
* sources of its own, so that no two currents fight: the stack and the
* keeper with K at half VDD, the leakage out of K in the watch phase with
* PULSE low and K high, and the leakage into K with ERROR set and K low.

vsupply  vdd  0  {vdd}
vstack   k    0  {vdd/2}
vkeeper  ks   0  {vdd/2}
vhigh    kh   0  {vdd}
vlow     kl   0  0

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

* leakage out of K: MN1 off over MN2 on
XMNL1  lmid  0    kh    0    sg13_lv_nmos  w=1.00u l=0.20u
XMNL2  lmid  vdd  0     0    sg13_lv_nmos  w=1.00u l=0.50u

* leakage into K: MP1 off, CLKd high
XMPL   kl    vdd  vdd   vdd  sg13_lv_pmos  w=0.60u l=0.30u

.control
op
let stack_na = -i(vstack)*1e9
let keeper_na = i(vkeeper)*1e9
let stack_to_keeper = stack_na/keeper_na
let leak_out_pa = -i(vhigh)*1e12
let leak_in_pa = i(vlow)*1e12
let keeper_to_leak = keeper_na*1e3/leak_out_pa
print stack_na keeper_na stack_to_keeper leak_out_pa leak_in_pa keeper_to_leak
.endc

.end
