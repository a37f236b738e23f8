* ----------------------------------------------------------------------------
* usted_tedl_1.cdl    TED latch schematic
* ----------------------------------------------------------------------------
.SUBCKT usted_tedl_1 D CLK Q ERROR VDD VSS
*.PININFO D:I CLK:I Q:O ERROR:O VDD:B VSS:B

* input inverter 0 of the pulse path, and the latch's own input inverter,
* so that x stays short beside the pulse generator and the latch, drawn
* apart from it, takes D instead
MN0    x      D      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP0    x      D      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MNI    xl     D      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MPI    xl     D      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

* pulse delay, six inverters
MND0   y1     x      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MPD0   y1     x      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MND1   y2     y1     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MPD1   y2     y1     VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MND2   y3     y2     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MPD2   y3     y2     VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MND3   y4     y3     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MPD3   y4     y3     VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MND4   y5     y4     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MPD4   y5     y4     VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MND5   yd     y5     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MPD5   yd     y5     VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

* pulse AOI22: low while x equals yd, the y5 and y1 pair giving the
* complement term, so that both D edges see the same stage count
MNX0   pulse  x      xa    VSS  sg13_lv_nmos  w=0.47u l=0.20u
MNX1   xa     yd     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MNX2   pulse  y1     xb    VSS  sg13_lv_nmos  w=0.47u l=0.20u
MNX3   xb     y5     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MPX0   pulse  x      xc    VDD  sg13_lv_pmos  w=2.24u l=0.13u
MPX1   pulse  yd     xc    VDD  sg13_lv_pmos  w=2.24u l=0.13u
MPX2   xc     y1     VDD   VDD  sg13_lv_pmos  w=2.24u l=0.13u
MPX3   xc     y5     VDD   VDD  sg13_lv_pmos  w=2.24u l=0.13u

* CLK delay chain, twelve inverters, named as in usted_clkdly_1 with C
* after the name; the first stage is the latch's CLK complement and the
* eleventh gives CLKd's complement for the keeper TG
MN0C   clkb   CLK    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP0C   clkb   CLK    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN1C   ck2    clkb   VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP1C   ck2    clkb   VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN2C   ck3    ck2    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP2C   ck3    ck2    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN3C   ck4    ck3    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP3C   ck4    ck3    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN4C   ck5    ck4    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP4C   ck5    ck4    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN5C   ck6    ck5    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP5C   ck6    ck5    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN6C   ck7    ck6    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP6C   ck7    ck6    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN7C   ck8    ck7    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP7C   ck8    ck7    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN8C   ck9    ck8    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP8C   ck9    ck8    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN9C   ck10   ck9    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP9C   ck10   ck9    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN10C  clkdb  ck10   VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP10C  clkdb  ck10   VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MN11C  clkd   clkdb  VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MP11C  clkd   clkdb  VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

* latch, transparent while CLK is high; the storage loop is m, qi and qb
MNT1   xl     CLK    m     VSS  sg13_lv_nmos  w=0.47u l=0.13u
MPT1   xl     clkb   m     VDD  sg13_lv_pmos  w=1.12u l=0.13u
MNQI   qi     m      VSS   VSS  sg13_lv_nmos  w=0.15u l=0.20u
MPQI   qi     m      VDD   VDD  sg13_lv_pmos  w=0.36u l=0.13u
MNF    qb     qi     VSS   VSS  sg13_lv_nmos  w=0.15u l=0.20u
MPF    qb     qi     VDD   VDD  sg13_lv_pmos  w=0.36u l=0.13u
MNT2   qb     clkb   m     VSS  sg13_lv_nmos  w=0.15u l=0.13u
MPT2   qb     CLK    m     VDD  sg13_lv_pmos  w=0.36u l=0.13u

* precharge MP1, stack MN1 (pulse, next to K) over MN2 (CLKd); MN1 at
* 0.20 um holds the stack six times the keeper at sf and -40 C. The stack
* is drawn as two equal stacks of half width side by side (a and b), whose
* middle nodes are not joined; by symmetry they carry the same voltage.
* MP1 at 0.60 um recharges K early in CLK low, which the end of the error
* waits on.
MPK    k      clkd   VDD   VDD  sg13_lv_pmos  w=0.60u l=0.30u
MNK1a  kma    pulse  k     VSS  sg13_lv_nmos  w=0.50u l=0.20u
MNK2a  kma    clkd   VSS   VSS  sg13_lv_nmos  w=0.50u l=0.50u
MNK1b  kmb    pulse  k     VSS  sg13_lv_nmos  w=0.50u l=0.20u
MNK2b  kmb    clkd   VSS   VSS  sg13_lv_nmos  w=0.50u l=0.50u

* inverter 6 drives e, the error state. Its NMOS at the row's width pulls
* e down soon after MP1 has recharged K, so that under mismatch ERROR ends
* its error inside CLK low at 0.35 V in nearly every sample; the sizes
* were chosen in "TED latch error end under mismatch".
MNE    e      k      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.16u
MPE    e      k      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

* keeper inverter 5, stacked, back to K through a TG open while CLKd is high
MNKA   kb     e      kn    VSS  sg13_lv_nmos  w=0.15u l=0.13u
MNKB   kn     e      VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
MPKA   kb     e      kp    VDD  sg13_lv_pmos  w=0.15u l=0.50u
MPKB   kp     e      VDD   VDD  sg13_lv_pmos  w=0.15u l=0.50u
MNTK   kb     clkd   k     VSS  sg13_lv_nmos  w=0.15u l=0.13u
MPTK   kb     clkdb  k     VDD  sg13_lv_pmos  w=0.15u l=0.13u

* output stages, so that neither pin is a node of a loop. ERROR's stage
* is three times the row inverter, because the error is held only until
* CLKd has fallen, and 0.2 pF must reach 90% of VDD in that time. The
* inverter before it is skewed to pull eb down fast, because ERROR's rise
* sets the setup to falling CLK; with 0.15 um there, the setup at tt,
* 1.2 V was 24% longer on the schematic.
MNQ    Q      m      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MPQ    Q      m      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
MNEA   eb     e      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
MPEA   eb     e      VDD   VDD  sg13_lv_pmos  w=0.36u l=0.13u
MNEB   ERROR  eb     VSS   VSS  sg13_lv_nmos  w=1.41u l=0.20u
MPEB   ERROR  eb     VDD   VDD  sg13_lv_pmos  w=3.36u l=0.13u
.ENDS
