* ----------------------------------------------------------------------------
* no_k.sp    stand-in, net k named kn
* ----------------------------------------------------------------------------
.SUBCKT usted_tedl_1 D CLK Q ERROR VDD VSS
*.PININFO D:I CLK:I Q:O ERROR:O VDD:B VSS:B

* input inverter 0 of the pulse path, and the latch's own input inverter,
* so that x stays short beside the pulse generator and the latch, drawn
* apart from it, takes D instead
XMN0    x      D      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP0    x      D      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNI    xl     D      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPI    xl     D      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

* pulse delay, six inverters
XMND0   y1     x      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPD0   y1     x      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMND1   y2     y1     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPD1   y2     y1     VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMND2   y3     y2     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPD2   y3     y2     VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMND3   y4     y3     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPD3   y4     y3     VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMND4   y5     y4     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPD4   y5     y4     VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMND5   yd     y5     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPD5   yd     y5     VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

* pulse AOI22: low while x equals yd, the y5 and y1 pair giving the
* complement term, so that both D edges see the same stage count
XMNX0   pulse  x      xa    VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMNX1   xa     yd     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMNX2   pulse  y1     xb    VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMNX3   xb     y5     VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPX0   pulse  x      xc    VDD  sg13_lv_pmos  w=2.24u l=0.13u
XMPX1   pulse  yd     xc    VDD  sg13_lv_pmos  w=2.24u l=0.13u
XMPX2   xc     y1     VDD   VDD  sg13_lv_pmos  w=2.24u l=0.13u
XMPX3   xc     y5     VDD   VDD  sg13_lv_pmos  w=2.24u l=0.13u

* CLK delay chain, twelve inverters, named as in usted_clkdly_1 with C
* after the name; the first stage is the latch's CLK complement and the
* eleventh gives CLKd's complement for the keeper TG
XMN0C   clkb   CLK    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP0C   clkb   CLK    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN1C   ck2    clkb   VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP1C   ck2    clkb   VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN2C   ck3    ck2    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP2C   ck3    ck2    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN3C   ck4    ck3    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP3C   ck4    ck3    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN4C   ck5    ck4    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP4C   ck5    ck4    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN5C   ck6    ck5    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP5C   ck6    ck5    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN6C   ck7    ck6    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP6C   ck7    ck6    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN7C   ck8    ck7    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP7C   ck8    ck7    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN8C   ck9    ck8    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP8C   ck9    ck8    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN9C   ck10   ck9    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP9C   ck10   ck9    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN10C  clkdb  ck10   VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP10C  clkdb  ck10   VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMN11C  clkd   clkdb  VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP11C  clkd   clkdb  VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

* latch, transparent while CLK is high
XMNT1   xl     CLK    m     VSS  sg13_lv_nmos  w=0.47u l=0.13u
XMPT1   xl     clkb   m     VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNQ    Q      m      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPQ    Q      m      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNF    qb     Q      VSS   VSS  sg13_lv_nmos  w=0.15u l=0.20u
XMPF    qb     Q      VDD   VDD  sg13_lv_pmos  w=0.36u l=0.13u
XMNT2   qb     clkb   m     VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMPT2   qb     CLK    m     VDD  sg13_lv_pmos  w=0.36u l=0.13u

* precharge MP1, stack MN1 (pulse, next to K) over MN2 (CLKd); MN1 at
* 0.20 um holds the stack six times the keeper at sf and -40 C. The stack
* is drawn as two equal stacks of half width side by side (a and b), whose
* middle nodes are not joined; by symmetry they carry the same voltage.
XMPK    kn      clkd   VDD   VDD  sg13_lv_pmos  w=0.30u l=0.30u
XMNK1a  kma    pulse  kn     VSS  sg13_lv_nmos  w=0.50u l=0.20u
XMNK2a  kma    clkd   VSS   VSS  sg13_lv_nmos  w=0.50u l=0.50u
XMNK1b  kmb    pulse  kn     VSS  sg13_lv_nmos  w=0.50u l=0.20u
XMNK2b  kmb    clkd   VSS   VSS  sg13_lv_nmos  w=0.50u l=0.50u

* inverter 6 drives ERROR; a weak NMOS raises its threshold, so that a
* small dip of K sets ERROR. At 0.13 um it left ERROR above half VDD at the
* end of the CLK low after an error cycle in the extracted cell (sf, -40 C,
* 0.35 V); 0.16 um clears it in time.
XMNE    ERROR  kn      VSS   VSS  sg13_lv_nmos  w=0.15u l=0.16u
XMPE    ERROR  kn      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

* keeper inverter 5, stacked, back to K through a TG open while CLKd is high
XMNKA   kb     ERROR  kn    VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMNKB   kn     ERROR  VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMPKA   kb     ERROR  kp    VDD  sg13_lv_pmos  w=0.15u l=0.50u
XMPKB   kp     ERROR  VDD   VDD  sg13_lv_pmos  w=0.15u l=0.50u
XMNTK   kb     clkd   kn     VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMPTK   kb     clkdb  kn     VDD  sg13_lv_pmos  w=0.15u l=0.13u
.ENDS
