* ----------------------------------------------------------------------------
* error_high.sp    stand-in, ERROR tied high at the port
* ----------------------------------------------------------------------------
.SUBCKT usted_tedl_1 D CLK Q ERROR VDD VSS
*.PININFO D:I CLK:I Q:O ERROR:O VDD:B VSS:B

* input inverter 0, shared by the pulse path and the latch
XMN0    x      D      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMP0    x      D      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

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

* CLK delay chain, twelve inverters; the first stage is the latch's CLK
* complement and the eleventh gives CLKd's complement for the keeper TG
XMNC1   clkb   CLK    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC1   clkb   CLK    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC2   ck2    clkb   VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC2   ck2    clkb   VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC3   ck3    ck2    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC3   ck3    ck2    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC4   ck4    ck3    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC4   ck4    ck3    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC5   ck5    ck4    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC5   ck5    ck4    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC6   ck6    ck5    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC6   ck6    ck5    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC7   ck7    ck6    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC7   ck7    ck6    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC8   ck8    ck7    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC8   ck8    ck7    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC9   ck9    ck8    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC9   ck9    ck8    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC10  ck10   ck9    VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC10  ck10   ck9    VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC11  clkdb  ck10   VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC11  clkdb  ck10   VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNC12  clkd   clkdb  VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPC12  clkd   clkdb  VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

* latch, transparent while CLK is high
XMNT1   x      CLK    m     VSS  sg13_lv_nmos  w=0.47u l=0.13u
XMPT1   x      clkb   m     VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNQ    Q      m      VSS   VSS  sg13_lv_nmos  w=0.47u l=0.20u
XMPQ    Q      m      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u
XMNF    qb     Q      VSS   VSS  sg13_lv_nmos  w=0.15u l=0.20u
XMPF    qb     Q      VDD   VDD  sg13_lv_pmos  w=0.36u l=0.13u
XMNT2   qb     clkb   m     VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMPT2   qb     CLK    m     VDD  sg13_lv_pmos  w=0.36u l=0.13u

* precharge MP1, stack MN1 (pulse, next to K) over MN2 (CLKd)
XMPK    k      clkd   VDD   VDD  sg13_lv_pmos  w=0.30u l=0.30u
XMNK1   kmid   pulse  k     VSS  sg13_lv_nmos  w=1.00u l=0.20u
XMNK2   kmid   clkd   VSS   VSS  sg13_lv_nmos  w=1.00u l=0.50u

* inverter 6 drives ERROR; a weak NMOS puts its threshold high
XMNE   errint k      VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMPE   errint k      VDD   VDD  sg13_lv_pmos  w=1.12u l=0.13u

* keeper inverter 5, stacked, back to K through a TG open while CLKd is high
XMNKA  kb     errint kn    VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMNKB  kn     errint VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMPKA  kb     errint kp    VDD  sg13_lv_pmos  w=0.15u l=0.50u
XMPKB  kp     errint VDD   VDD  sg13_lv_pmos  w=0.15u l=0.50u
XMNTK   kb     clkd   k     VSS  sg13_lv_nmos  w=0.15u l=0.13u
XMPTK   kb     clkdb  k     VDD  sg13_lv_pmos  w=0.15u l=0.13u

* port tie
vtie   ERROR  VDD    0
.ENDS
