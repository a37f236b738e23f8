.. ----------------------------------------------------------------------------
.. datasheet.rst    USTED cell library datasheet
.. ----------------------------------------------------------------------------

=====================
USTED cell library
=====================

1. Library
----------

USTED is a standard-cell library for IHP SG13G2 that serves a 4-bit adder
pipeline run at a scaled supply, with timing-error-detecting latches on its
sums. The cells use the kit's LV devices (``sg13_lv_nmos``, ``sg13_lv_pmos``)
on the kit's CoreSite (0.48 um sites in 3.78 um rows), and every layout is
generated from a stick file by ``usted-cell``. The cells built so far are
listed below with the nearest kit cell and their area.

===============  ============  =====  ==========  ====================  ========
cell             function      sites  area (um2)  nearest kit cell      to kit
===============  ============  =====  ==========  ====================  ========
usted_inv_1      Y = !A        3      5.4432      sg13g2_inv_1          1.00
usted_nand2_1    Y = !(A & B)  4      7.2576      sg13g2_nand2_1        1.00
usted_xor2_1     X = A ^ B     8      14.5152     sg13g2_xor2_1         1.00
usted_clkdly_1   CLKd = CLK    28     50.8032     sg13g2_dlygate4sd3_1  3.11
usted_tedl_1     latch, ERROR  94     170.5536    sg13g2_dlhq_1         5.53
===============  ============  =====  ==========  ====================  ========

The xor is a NOR2 stage driving an AOI21 stage, with flat pin bars for A
and X. The delay cell is the TED latch's CLK delay chain of twelve
inverters, each on a diffusion of its own, so it is far larger than the
kit's delay cell. The TED latch (Section 6) has every view of the other
cells, its Liberty included (Section 6.5).

2. Devices
----------

Below threshold the kit's LV NMOS shows a reverse short-channel effect, so a
longer NMOS drives more current. The output stages therefore use an NMOS
length of 0.20 um, at which one width ratio places the inverter's switching
threshold near VDD/2 at both 1.2 V and 0.35 V. The device sizes are given
below in um.

===============  ============================  ======================
cell             NMOS W/L                      PMOS W/L
===============  ============================  ======================
usted_inv_1      0.47/0.20                     1.12/0.13
usted_nand2_1    0.60/0.20 (series)            1.12/0.13
usted_xor2_1     0.40/0.13 (NOR2), 0.60/0.20   1.12/0.13
usted_clkdly_1   0.47/0.20                     1.12/0.13
===============  ============================  ======================

3. Speed at both supplies
-------------------------

The length choice trades speed at the nominal supply for speed below
threshold. The FO4 delays below come from the extracted netlists at tt, as
reported in "USTED cells against the kit" (Section 3), whose Section 8
names the run.

===============  ==============  ==============  ==============  ==============
cell             USTED 1.20 V    kit 1.20 V      USTED 0.35 V    kit 0.35 V
===============  ==============  ==============  ==============  ==============
inv_1            73.5 ps         60.0 ps         22.3 ns         49.8 ns
nand2_1          103.7 ps        87.2 ps         31.6 ns         98.7 ns
xor2_1           250.6 ps        208.3 ps        122.3 ns        172.0 ns
clkdly_1         391.9 ps        399.4 ps        119.7 ns        102.9 ns
===============  ==============  ==============  ==============  ==============

The logic cells are 19% to 23% slower than the kit's at 1.20 V and 1.4 to
3.1 times faster at 0.35 V. The delay cell matches the kit's delay cell at
1.20 V and is 16% slower at 0.35 V. The kit's delay cell draws its inner
stages at L = 0.50 um, which drive more below threshold than the 0.20 um
NMOS of the USTED chain.

4. Views
--------

Each cell has the views below. LEF and Liberty are committed copies of the
built files, and the sign-off command's rebuilt check holds them equal.

==========================  ==============================================
view                        source
==========================  ==============================================
GDS, LEF                    ``usted-cell`` from ``cells/CELL/CELL.stk``
schematic (CDL)             ``cells/CELL/CELL.cdl``, written apart from the layout
Verilog                     ``cells/CELL/CELL.v``, specify delays from ``char/specify.py``
Liberty, tt 1.20 V 25 C     ``lib/usted_tt_1p20V_25C.lib``
Liberty, ss 1.08 V 125 C    ``lib/usted_ss_1p08V_125C.lib``
==========================  ==============================================

Signal pins are Metal1 bars wide enough for a Via1 landing pad, with the
Metal2 above them kept free. Metal2 inside a cell is listed as an OBS.

5. Gate length and stacking
---------------------------

SG13G2 has one LV threshold, so the TED latch takes the reference paper's
high- and low-threshold devices (Section II-C) from gate length and
stacking. The kit's LV NMOS has a strong reverse short-channel effect. At
0.35 V, tt and 25 C an NMOS at L = 0.13 um has the highest threshold
(0.453 V) and the least off current (9.9 pA/um), and one at 0.50 um drives
15.6 times more (2.21 uA/um) but leaks 12 times more (119 pA/um). At
1.2 V the order of drive turns round, and the shortest NMOS is the fastest.
The PMOS leaks less as it grows longer at most corners, with nearly the
same drive at 0.35 V, but not at ss, where 0.15 to 0.20 um leaks more than
0.13 um. These figures are those of "LV devices against gate length"
(Sections 2 to 5), run by ``make length-study``.

The devices of usted_tedl_1 are listed below by role, with the paper's
choice beside them. Sizes are W/L in um, and "stacked" means two devices
in series.

======================  ===========  ===========================================
role                    paper        USTED
======================  ===========  ===========================================
pulse-gated MN1         HVT          NMOS 1.00/0.20
CLKd-gated MN2          LVT          NMOS 1.00/0.50
precharge MP1           HVT          PMOS 0.60/0.30
keeper inverter 5       HVT          NMOS 0.15/0.13 stacked, PMOS 0.15/0.50 stacked
keeper TG               (none)       NMOS 0.15/0.13, PMOS 0.15/0.13
inverter 6              LVT          NMOS 0.47/0.16, PMOS 1.12/0.13
latch and pulse stages  (library)    NMOS 0.47/0.20, PMOS 1.12/0.13
pulse AOI22             (XOR)        NMOS 0.47/0.20 stacked, PMOS 2.24/0.13 stacked
delay chain             (inverters)  twelve stages, NMOS 0.47/0.20, PMOS 1.12/0.13
======================  ===========  ===========================================

Three choices differ from the plan's mapping (USTED architecture, Section
5.2), each because a measured figure decided it.

- MN1 sits at 0.20 um, not 0.13 um. At sf and -40 C, 0.35 V, the stack
  with MN1 at 2.00/0.13 carried only 2.45 times the keeper's current with K
  at half VDD, which is about two sigma of the mismatch spread that the
  design review quotes. At 1.00/0.20 the ratio is 6.62, and the leakage out
  of K stays 3.5 times below the keeper's current at fs and 125 C.
- Inverter 6 has its NMOS near minimum length. An NMOS near 0.5 um is the
  strong device below threshold, so it pulls the inverter's threshold down.
  In a probe run of the first schematic (not kept), with 0.47/0.50 the
  stack drew K down to 0.10 V at 0.35 V, tt, and ERROR stayed below 0.05 V.
  At the drawn 0.47/0.16 the threshold lies between 0.148 V (fs, -40 C)
  and 0.230 V (sf, -40 C) at 0.35 V, so a small dip of K sets ERROR. These
  are DC sweeps of the inverter alone at tt, ss, fs and sf and at -40, 25
  and 125 C, run by ``make inv6-dc`` on the drawn sizes. Its width is the
  row's, because with 0.15 um ERROR stayed above half VDD at the end of
  CLK low in 12 of 50 Monte Carlo samples at sf, -40 C, 0.35 V after
  extraction; the candidates are in "TED latch error end under mismatch".
- The pulse comes from an AOI22 on x and yd and their complements y1 and
  y5, rather than from the library's xor, whose two inputs pass through one
  and two stages. Both D edges then pass the same number of stages. At the
  skewed corners below threshold the two pulses still differ, because the
  AOI22's threshold moves with the corner, and w in Section 6 is the
  narrower of the two.

The trade is given below from the deck ``benches/ted_stack_keeper.sp``
(``make stack-keeper``), which holds the detector's devices at fixed node
voltages. The stack and keeper currents are taken with K at half VDD, the
leakage out of K with PULSE low and K high in the watch phase, and the
leakage into K through MP1 with ERROR set and K low.

======  =====  =====  ==========  ===========  ==============  ==============  =============
corner  C      VDD    stack (nA)  keeper (nA)  stack / keeper  out of K (pA)   into K (pA)
======  =====  =====  ==========  ===========  ==============  ==============  =============
tt      25     0.35   376         5.33         70.5            30.8            3.94
tt      -40    0.35   85.9        0.863        99.5            0.444           0.0847
sf      25     0.35   176         16.2         10.9            9.32            9.98
sf      -40    0.35   28.7        4.34         6.62            0.0938          0.232
fs      25     0.35   700         1.78         393             77.8            1.58
fs      125    0.35   1950        17.1         114             4920            214
tt      25     1.20   132000      4640         28.5            66.7            4.83
sf      -40    1.20   147000      5970         24.6            0.473           0.742
fs      125    1.20   104000      3590         29.1            10000           276
======  =====  =====  ==========  ===========  ==============  ==============  =============

The detector's own devices (MN1, MN2, MP1, inverter 5 and its TG, inverter
6) take 1.33 um2 of gate area in all, of which MN1 and MN2 take 0.70 um2.

The same currents of the extracted latch, with every device and junction
at K, and its detection margin at 0.35 V are given in "TED latch leakage
at K after extraction", generated by ``char/k_leak.py`` (``make k-leak``).
Out of K the extracted figures lie between 0.84 and 1.02 times those
above, except at sf, -40 C (2.20 times) and at 1.20 V (1.23 times). Into K
they lie between 1.10 and 1.14 times at 25 C and above, but 2.67 times at
tt, -40 C, 2.25 times at sf, -40 C and 4.54 times at 1.20 V, where the
gate currents of inverter 6, which the deck above leaves out, dominate.
The margin w/t_dis of the extracted latch at 0.35 V is at least 3.55 (fs,
25 C).

6. TED latch
------------

usted_tedl_1 is a positive latch with a transition detector. Q follows D
while CLK is high. ERROR rises for every D edge from the end of the flag
gap after rising CLK to the setup to falling CLK (Section 6.3), stays high
for the rest of that phase and clears after the delayed clock CLKd has
fallen. An edge after the hold to falling CLK (Section 6.5) raises no
ERROR, although CLKd is still high. The Verilog model holds a delayed
clock and a sticky ERROR state. Its delayed clock follows CLK by the
earlier no-error arrival of the tt Liberty (Section 6.5), and its specify
block holds the Liberty's delays, setup and hold, all written by
``char/specify.py``. The ports are listed below.

=======  =========  ==============================================
port     direction  function
=======  =========  ==============================================
D        input      data
CLK      input      clock, transparent while high
Q        output     latch output
ERROR    output     high after a D edge inside the watch phase
VDD      supply     core supply
VSS      ground     ground
=======  =========  ==============================================

The cell contains the latch with an input inverter of its own, the CLK
delay chain of usted_clkdly_1 drawn flat (its first stage gives the
latch's CLK complement and its eleventh the complement of CLKd for the
keeper's TG), the pulse generator (inverter 0, six delay inverters and an
AOI22), the detector of Section 5 and an output stage for each output pin.
Inverter 6 drives an inner error node e, which feeds keeper inverter 5 and
a two-inverter stage to ERROR, and the latch's storage loop runs through
an inner inverter beside Q's output inverter. Neither output pin is
therefore a node of the cell's own loops, and the load on a pin cannot
slow the keeper or the storage loop. ERROR's last inverter is three times
the row inverter (Section 6.2). Its schematic holds 73 transistors. The
stack of MN1 over MN2 is drawn as two equal stacks of half width side by
side, and ERROR's last inverter as three fingers.

6.1 Layout
~~~~~~~~~~

The cell is drawn flat in one row, 94 sites wide. From left to right it
holds the latch with Q's output stage and its input inverter, the delay
chain (the device lines of usted_clkdly_1's own stick file, read by a
``use`` statement), ERROR's output stage, the detector, inverter 0 and the
pulse generator, whose delay inverters are folded round the AOI22. The
detector sits between the two delay lines, so CLKd, its complement and
PULSE stay within a few microns, and ERROR's stage sits beside inverter 6,
so e and its complement stay short. D runs from its
pin beside inverter 0 over the detector and the chain to the latch's input
inverter on Metal2, which the cell's LEF gives as OBS, and x stays beside
the pulse generator. Every inverter of both delay lines has a diffusion of
its own, and the stick file adds wiring space before 22 columns; a row of
64 sites with shared diffusions did not route. The cell passes drc,
abutment, lvs, pex, lef and original, and the phase block places seven of
them over four rows, one at each Metal2 track phase, and routes them with
no violation.

The area is compared with the kit's latch below.

===============  ======  ===========  ==========
cell             sites   area (um2)   against kit
===============  ======  ===========  ==========
usted_tedl_1     94      170.55       5.53
sg13g2_dlhq_1    17      30.84        1
===============  ======  ===========  ==========

6.2 Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detection rows run at tt, ss, fs and sf, at -40, 25 and 125 C, and at
1.20, 0.50 and 0.35 V, the hold rows at 0.35 V and the load rows at the
three points that they name, on the netlist that ``signoff extract``
writes from the layout. The worst figure of each row is given below beside
the schematic's, both at 0.35 V where a point is named. The extracted
figures come from a run of ``signoff run signoff/usted.toml`` at 9a97274
and the schematic's from ``signoff sim signoff/usted.toml ted_detect
ted_hold inv_fo4 ted_load --schematic`` at 7578f2c, whose schematic is
the same. The whole
tables, with the timing window at every point, are "TED latch after
extraction" and "TED latch on its schematic", generated from those runs by
``char/ted_table.py`` (``make ted-table``).

================  ============  ==================  ====================================
row               limit         schematic           extracted
================  ============  ==================  ====================================
detect_strobes    at least 16   55                  55
detect_late       at most 0     0                   0
no_false_error    at most 0     0                   0
clears_in_low     at most 0     0                   0
q_follows_d       at most 0     0                   0
flag_gap          at most 2     1.87 (fs, -40 C)    1.74 (fs, -40 C)
k_droop           at most 10%   4.61% (fs, 125 C)   4.39% (fs, 125 C)
k_droop_hot       at most 10%   4.61% (fs, 125 C)   4.39% (fs, 125 C)
detect_late_cold  at most 0     0 (sf, -40 C)       0 (sf, -40 C)
hold_strobes      at least 8    22                  22
hold_low          at most 0     0                   0
hold_k_droop      at most 10%   4.89% (fs, 125 C)   4.69% (fs, 125 C)
load_strobes      exactly 48    48                  48
error_load        at most 0     0                   0
q_load            at most 0     0                   0
================  ============  ==================  ====================================

The detection, hold and Monte Carlo benches drive D and CLK from ideal
linear ramps lasting d/12, where d is the CLK-to-CLKd delay that each run
measures for itself. At tt and 25 C after extraction the ramps last
0.663 ns at 0.50 V and 9.42 ns at 0.35 V. The rows at 0.50 and 0.35 V
hold for these edges.
The Liberty's limit on the transition of D and CLK, 1.3 ns, applies only
at 1.20 and 1.08 V.

The load bench (``benches/ted_load.sp``) puts the largest load that both
Liberty files allow, 0.2 pF, on one output at a time. CLK reaches the
latch through two usted_inv_1 and D through a usted_inv_1 and a
usted_xor2_1, Q drives four usted_inv_1 inputs and ERROR two. The bench
first finds the setup to falling CLK without the extra load, as the
detection bench defines it, and then places 12 D edges of each sense from
5% ahead of that setup back to 3d before falling CLK, with CLK high for 5d.
With 0.2 pF on ERROR an edge is missed when ERROR never reaches 90% of VDD
before it clears, and with 0.2 pF on Q when Q does not hold the new level
10d after falling CLK. The rows run at tt, 25 C, 1.20 V, at ss, 125 C,
1.08 V and at tt, 25 C, 0.35 V. ERROR's lowest peak over the 24 edges is
99.4% of VDD or more at all three points after extraction and 98.0% or
more on the schematic. ERROR is held only until CLKd has fallen, so the drive of its
last inverter sets the load it can lift in time. With the row inverter
there, ERROR missed edges with 200 fF at 1.20 V and with 100 fF at
0.35 V, and with twice it with 0.2 pF at 0.35 V. The candidates and
their figures are in "TED latch output stage".

The slow D bench (``benches/ted_slow_d.sp``) drives D with ideal ramps of
1.3 ns from 20% to 80%, the Liberty's max_transition, and CLK through two
usted_inv_1; Q drives four usted_inv_1 inputs and ERROR two. Each row
gives the setups to falling CLK of its corner's Liberty file at that
transition. D's 50% point is placed at that setup before falling CLK at the
latch's pin and at four more points, each a quarter of D's ramp earlier,
for both senses. An edge misses at Q when Q does not hold the new level 10d
after falling CLK, and at ERROR when ERROR is not above 90% of VDD at
falling CLK. The rows ``slow_d_strobes``, ``slow_d_q`` and
``slow_d_error`` run at tt, 25 C, 1.20 V and at ss, 125 C, 1.08 V. On the
extracted latch, in runs of ``signoff sim signoff/usted.toml ted_slow_d``
with each row's setups, in the run that Section 6.2 names, all 10 edges
at each corner are taken by Q and raise ERROR; for the edge at the setup
ERROR stood at 91.7% of VDD (tt) and 92.3% (ss) at falling CLK.

K is held only by the keeper while CLKd is high, so both benches print
``k_droop_pct``, the largest fall of K below VDD while CLKd is high, as a
share of VDD. The detection bench takes it over the cycles of its strobed
sequence that must raise no ERROR, those with D static (cycles 1, 6, 10,
13 and 16) and those whose D edge lies in CLK low 1.5d before rising CLK
(cycles 8 and 12). The searches for the arrival times run in transients of
their own and are never counted, and neither are the cycles with D at
rising CLK or at the no-error arrival, where K dips towards inverter 6's
threshold by design. The hold bench takes it over its two long watch
phases. CLK high lasts 3d in the detection bench and 300d in the hold
bench, where d is the CLK-to-CLKd delay found in the bench's own run.
CLKd counts as high above 90% of VDD, and each window is found from its
own cycle's CLK edges. Each edge of CLKd couples a step into K through
MP1, and at half VDD the falling step read up to 2.4% of VDD deeper at fs,
125 C, 0.35 V, by an amount that followed the time step. The droop is
largest at fs and 125 C, where the stack leaks most, and K does not fall
below VDD at all at 1.20 V in the extracted run.

Every row above is met after extraction. Two changes of the drawn latch
made it so. Inverter 0 first drove the latch as well, and x ran back over the
chain with 4 fF of wire, so each pulse started later while d stayed as it
was. The pulse of a D edge at the no-error arrival then overlapped the rise
of CLKd at five points at 0.35 V, and one cycle raised ERROR. The latch now
takes D through an input inverter of its own. Inverter 6's NMOS was first
drawn at 0.15/0.13 um, and the extracted latch left ERROR at 0.177 V (half
VDD is 0.175 V) at the end of the hold bench's opening CLK low at sf, -40 C
and 0.35 V; it is now 0.47/0.16 um (Section 6.4).

6.3 Arrival times
~~~~~~~~~~~~~~~~~

The bench places D edges at three arrival times, found by searches in each
run. The no-error arrival and the setup to falling CLK carry a margin of
a tenth of the CLK-to-CLKd delay, because the keeper makes each boundary
sharp and the cycles before an edge move it. The figures at tt, 25 C and
at the worst point of each supply are given below, the worst being the
most negative no-error arrival, the longest setup and the widest flag gap
of the 12 points of that supply. Arrival times are in ns, and the flag gap
is in D-to-Q delays of the latch, the unit of row flag_gap.

=====  ==========  =========  ================  ===============  =================  ==============
VDD    netlist     no-error   setup             flag gap         worst no-error     worst gap
=====  ==========  =========  ================  ===============  =================  ==============
1.20   schematic   0.0765     0.375             1.56             0.0594 (fs, -40)   1.59 (fs, 25)
1.20   extracted   0.0768     0.403             1.53             0.0596 (fs, -40)   1.57 (fs, 125)
0.50   schematic   1.23       7.53              0.98             0.613 (tt, 125)    1.57 (fs, -40)
0.50   extracted   1.29       8.4               0.94             0.638 (tt, 125)    1.47 (fs, -40)
0.35   schematic   13.6       105.0             0.73             1.97 (fs, 125)     1.87 (fs, -40)
0.35   extracted   10.5       119.0             0.64             1.67 (tt, 125)     1.74 (fs, -40)
=====  ==========  =========  ================  ===============  =================  ==============

The no-error arrival lies after rising CLK at every point, as the bound of
Section 5.1 asks. The longest setup to falling CLK lies at ss, -40 C at the
two lower supplies (schematic 80.5 and 11000 ns, extracted 91.9 and
12400 ns) and at ss, 125 C at 1.20 V (0.500 and 0.545 ns).

The D-to-Q delay of the latch moves with corner and supply far more than
a gate delay does, so the flag gap of the extracted latch is also given
below in ns and in FO4 delays of usted_inv_1 at the same point. The FO4
delay is the mean of the rise and fall delays at half VDD of a usted_inv_1
driven by another and loaded by four inputs, from the stretch row fo4_ns
(``benches/inv_fo4.sp``). The widest gap of each supply is taken in FO4
delays over the 12 points of that supply.

=====  ===============  =========  =========  ==========  =========
VDD    point            gap (D-Q)  gap (ns)   FO4 (ns)    gap (FO4)
=====  ===============  =========  =========  ==========  =========
1.20   tt, 25 C         1.53       0.162      0.0791      2.05
1.20   ss, 125 C        1.51       0.219      0.105       2.09
0.50   tt, 25 C         0.94       3.17       1.59        2.00
0.50   sf, 25 C         1.17       3.52       1.65        2.14
0.35   tt, 25 C         0.64       39.1       22.5        1.73
0.35   sf, -40 C        1.53       422        191         2.21
=====  ===============  =========  =========  ==========  =========

Over all 36 points the gap lies between 0.152 ns (fs, -40 C, 1.20 V) and
3810 ns (ss, -40 C, 0.35 V), and between 1.63 FO4 (ss and fs, -40 C, 0.35
V) and 2.21 FO4 (sf, -40 C, 0.35 V). In D-to-Q delays it lies between 0.54
(ss, -40 C, 0.35 V) and 1.74 (fs, -40 C, 0.35 V). The spread is a factor
of 1.36 in FO4 delays against 3.22 in D-to-Q delays. These figures come
from the extracted run that Section 6.2 names.

The first condition of the architecture's timing window (Section 5.1), d
greater than the later pulse end, is not met at 5 of the 36 points on the
schematic and at 6 after extraction (ratio 1.00 or less in the tables),
when every time is taken at half VDD. The ratio lies between 0.92 (sf, -40
C, 0.35 V) and 1.14 (fs, 25 C, 0.35 V) on the schematic and between 0.85
(sf, -40 C, 0.35 V) and 1.13 (fs, -40 C, 0.35 V) after extraction. The
other two conditions hold everywhere: w over t_dis by at least 4.00 on the
schematic and 3.15 after extraction, and d over t_start + t_dis by at
least 1.63 and 1.52 (all at fs, -40 C, 0.35 V). No on-time edge is
flagged, because the part of the pulse that overlaps the watch phase is
shorter than the discharge. The check is ``char/window.py`` (``make
window``), which runs outside CI, and the first condition stays unmet.

6.4 Monte Carlo
~~~~~~~~~~~~~~~

The Monte Carlo rows run ``benches/ted_mc.sp`` on the extracted latch at
0.35 V, once per sample. signoff draws each sample from the kit's
``mos_*_mismatch`` sections with the sample's seed, so every device of the
cell has its own threshold, width, length and mobility shift. The deck
measures the CLK-to-CLKd delay d of the sample in the same run and sets
every time from it. A phase lasts 3d, edges take d/12 and the time step is
d/20, with a charge tolerance of 1e-15 C. The sequence has the ten cycles given below, with the ERROR that
each must show at falling CLK.

=====  ==================================================  ========
cycle  D edge                                              ERROR
=====  ==================================================  ========
0      rises mid-window                                    high
1      falls at rising CLK                                 low
2      rises at rising CLK                                 low
3      falls 1.1d after rising CLK, rises in the CLK low   high
4      none                                                low
5      falls 1.2d before falling CLK                       high
6      rises 1.1d after rising CLK, falls in the CLK low   high
7      none                                                low
8      rises 1.2d before falling CLK                       high
9      falls mid-window                                    high
=====  ==================================================  ========

ERROR is strobed at falling CLK and at the end of CLK low, Q at the end of
CLK low, and ERROR once more at three quarters of CLK high in cycles 0, 3,
6 and 9, which makes 34 strobes. Each strobe is read against half VDD, as
in the detection bench. A run prints ``correct = 1`` only when all 34
strobes were taken and its missed errors, false errors, clear faults and Q
errors are all 0, and a measure that fails voids the run. The bench cannot
afford the detection bench's search for the setup to falling CLK, so its
late edges arrive at a fixed 1.2d before falling CLK. The detection bench
puts that setup, with its guard, at 1.14d at fs and 25 C, 1.06d at tt and
0.99d at sf and -40 C after extraction. All 150 samples of the three rows
gave the same verdicts when run again with half the time step and
ngspice's default charge tolerance. With that default at the bench's own
step, one sample of mc_cold stopped on "timestep too small" and another
read correct against the finer run, which is why the bench sets 1e-15 C.

The samples were first shown to differ as the kit's parameters predict.
``benches/mismatch_probe.sp`` measures the constant-current threshold
(100 nA times W/L at 0.05 V) of two devices of each of six sizes, five of
them the latch's (0.30/0.30 um was MP1's before it was widened), and the
switching threshold of the extracted usted_inv_1, over
the same 50 seeds at tt. ``char/mismatch_probe.py`` (``make mismatch-probe``)
compares each spread with the kit's sigma, 3.9 mV um / sqrt(WL) for NMOS
and 2.2 mV um / sqrt(WL) for PMOS. The spreads are given below in mV.

==========  ==========  =========  ========  ========  ===========
device      W/L (um)    kit        a         b         (a-b)/sqrt2
==========  ==========  =========  ========  ========  ===========
NMOS        0.15/0.13   27.93      25.37     27.94     27.05
NMOS        0.47/0.20   12.72      13.09     13.54     15.15
NMOS        0.50/0.50   7.80       9.09      8.79      9.38
PMOS        0.15/0.13   15.75      16.94     17.72     18.16
PMOS        0.30/0.30   7.33       8.21      8.71      8.56
PMOS        1.12/0.13   5.77       5.22      6.14      6.23
==========  ==========  =========  ========  ========  ===========

Every ratio lies between 0.90 and 1.21, inside the band of 0.68 to 1.34
that 50 samples allow at 99.9%. The spread between the two devices of a
pair shows that each instance draws its own shift. The inverter's
switching threshold spreads by 6.57 mV against an estimate of 6.98 mV, so
the devices of the extracted cells are drawn as well.

The results of the three rows are given below. ``char/mc_failures.py``
(``make mc-failures``) lists every failing or void sample by seed, with
the counts from its run's log.

=======  ======  ===========  ==============  ============================================================
row      corner  temperature  correct of 50   failing seeds
=======  ======  ===========  ==============  ============================================================
mc_tt    tt      25 C         50              none
mc_skew  fs      25 C         48              11, 49
mc_cold  sf      -40 C        40              5, 8, 10, 14, 15, 16, 20, 25, 34, 43
=======  ======  ===========  ==============  ============================================================

mc_tt is met; mc_skew and mc_cold are not. The failing samples show four
kinds of failure, listed below by row with the cycles of the table above.

======================================  =======================  ==================================
failure                                 row                      seeds
======================================  =======================  ==================================
D edge at rising CLK raises ERROR       mc_cold                  8, 10, 14, 16, 20, 25, 43 (cycle
                                                                 1), 34 (cycle 2)
late edge not flagged                   mc_skew                  11, 49 (cycle 5)
late edge not flagged                   mc_cold                  10, 15, 43 (cycle 5), 34 (cycle 8)
ERROR above half VDD at the end of      mc_cold                  5, 14
CLK low after every error cycle
Q misses the late rising D (cycle 8)    mc_cold                  8, 25
======================================  =======================  ==================================

Seed 25 also leaves Q wrong at the end of cycle 0. The first kind is the
pulse of an on-time edge reaching into the watch phase, the margin that
the window check of Section 6.3 finds short at sf and -40 C. In the
second and the last, the sample's setup to falling CLK exceeds the
bench's fixed 1.2d. In the third, K is recharged inside CLK low and e
falls, but eb rises through the eb inverter's PMOS of 0.36 um too late
for ERROR's last stage to pull ERROR below half VDD by the strobe. The
figures come from the run that Section 6.2 names, read by
``char/mc_failures.py``, and the cycles from each failing sample's deck
run again with its inner nodes written out.

Against the latch before its output stages, whose rows read 49, 48 and
38 of 50 in the same bench at ngspice's default charge tolerance, mc_tt
gains one sample, mc_cold two and mc_skew is one short. Inverter 6's NMOS at 0.47 um and MP1 at 0.60 um
took the end of the error back inside CLK low; the candidates, on the
schematic and after extraction, are in "TED latch error end under
mismatch".

6.5 Liberty
~~~~~~~~~~~

The latch is characterised at tt and ss like every other cell, on the
netlist that ``signoff extract`` writes, with 7 by 7 tables of input slew
and load. Q is a latch output (``latch`` group, enable CLK) with a D-to-Q
arc and a CLK-to-Q arc on rising CLK. ERROR is the internal node of a
``statetable`` over CLK and D, which sets it on a D edge while CLK is high
and clears it while CLK is low. It has a D-to-ERROR arc for its rise and a
CLK-to-ERROR arc on falling CLK for its fall. The tables of D to Q are
taken with ERROR already set, and those of D to ERROR from the first D
edge of a watch phase, the worse of the two D edges.

Three constraints of D are given, each for both D edges and each a table
over one pin's transition at 0.015, 0.075, 0.32, 0.65 and 1.3 ns, from the
smallest to the largest that the files allow. The setups to falling and to
rising CLK run over D's transition with CLK at 0.015 ns, and the hold over
CLK's with D at 0.015 ns. Full searches over both transitions at tt and ss
find each constraint longest at that transition of the other pin, so each
table holds for every transition of the other pin (the study "TED latch
constraints against the transitions of D and CLK", ``make
constraint-slews``, run at 86dd417; one grid entry at tt lies 1.5 ps above
its table's edge, inside the searches' 2 ps). The first entry of a table is found by a coarse sweep
of eight arrivals and eight halvings of the step in which the cell first
fails, and each later entry by halvings to 2 ps of a bracket that the
entries before it predict, or by the full sweep where that bracket does not
hold the boundary. Read by linear interpolation, as STA reads them, the
tables lie at most 7.3 ps (tt) and 5.4 ps (ss) below full searches at the
study's grid, which adds 0.16 ns to the index points on both pins. All are
taken with 8 fF on Q and on ERROR, two row inputs and a wire: the setup to falling CLK grows with ERROR's load, and
the hold and the setup to rising CLK do not move with it (same study). They
are defined below.

===================  =============  ===============================================================
constraint           Liberty        passing side of the boundary
===================  =============  ===============================================================
setup, CLK fall      setup_falling  Q takes the new value and ERROR is above 90% of VDD at falling CLK
hold, CLK fall       hold_falling   Q keeps its value and ERROR stays below 10% of VDD
no-error, CLK rise   setup_rising   ERROR stays below 10% of VDD (negative: D may follow rising CLK)
===================  =============  ===============================================================

Q and ERROR carry a max_capacitance of 0.2 pF in both files, the load
that the load rows of Section 6.2 put on each. The arc points at loads up
to 3.5 fF run with a charge tolerance of 1e-16 C, because ngspice's default
of 1e-14 C exceeds the output's charge there and lets the time step grow
across the output's edge. ``SmallLoadSlews`` in
``tests/python/test_latch.py`` holds the D-to-Q slews at 1 fF within 1%
when the print step and the largest step are quartered.

The figures of the committed Liberty files are given below, delays at a
slew of 0.16 ns and a load of 18 fF, constraints at both ends of their
tables, in ns, capacitances in fF and leakage in pW. Where two figures are
given, the first is for a rising and the second for a falling D, or for the
rising and falling output.

=================  ==============  ==============
figure             tt, 1.20 V      ss, 1.08 V
=================  ==============  ==============
D to Q             0.217, 0.222    0.326, 0.333
CLK to Q           0.192, 0.242    0.279, 0.363
D to ERROR         0.413           0.655
CLK to ERROR       0.791           1.258
setup, D 0.015     0.292, 0.371    0.486, 0.610
setup, D 1.3       0.526, 0.597    0.809, 0.923
hold, CLK 0.015    0.249, 0.170    0.393, 0.269
hold, CLK 1.3      0.445, 0.362    0.673, 0.542
no-error, D 0.015  -0.155, -0.115  -0.259, -0.195
no-error, D 1.3    0.105, 0.111    0.095, 0.116
D, CLK             9.17, 5.02      8.91, 4.84
leakage, mean      2548            14024
=================  ==============  ==============

Every figure was read from the Liberty files that ``make lib`` wrote and
that were committed at 5d87dd1. The sign-off command's ``rebuilt`` check
holds them equal to a fresh run in every CI run. The hold is longer than the latch needs
for Q, because an edge soon after falling CLK still meets CLKd high and
would raise ERROR in the CLK low, where it is captured. The arcs check of
the sign-off command, run on these files with ``signoff run --only arcs``,
passes every delay, slew, capacitance, energy, leakage, setup, hold and
no-error item of the latch, each constraint at one entry of its table. It
judges the setup to falling CLK by Q alone, without ERROR's part of that
setup. The project's own test (``tests/python/test_latch.py``)
holds the extracted latch to each constraint of both files at both ends of
its table, and the setup to falling CLK also with CLK at 1.3 ns, and fails
it 2% or 5 ps past the entry, in a deck of its own. The slow D rows of
Section 6.2 run D edges of 1.3 ns at the table's entry for that transition.


6.6 Planted faults
~~~~~~~~~~~~~~~~~~

The five faults of the architecture (Section 8) are patches in
``tests/faults/`` that change the latch's stick file and schematic
together. Each is judged by one row of the detection bench at the single
point where it shows most, so that a fault run costs one point. The
sign-off command plants each ``[[fault]]`` entry of ``signoff/usted.toml``
in a copy of the project, draws and extracts the latch again and runs that
row alone. ``make fault-drc`` draws every patch on a copy of its own and
runs the kit's DRC on it, and CI requires each to be clean. ``make
fault-points`` extracts those copies and runs the detection and hold
benches at fs, 125 C and at sf, -40 C, both at 0.35 V, and at tt, 25 C,
1.20 V. The figures below come from that target at 7578f2c, with the clean
latch's figure in parentheses from the extracted run that Section 6.2
names, and the verdicts from the faults check of that run. The keeper
fault's mc_skew figure comes from ``signoff sim signoff/usted.toml ted_mc
--corner fs --at vdd=0.35 --at temp=25`` on that target's copy of the
faulty latch.

=====================  ================  ========  ==============================================================
fault                  row named         caught    figures with the fault (clean)
=====================  ================  ========  ==============================================================
keeper TG removed      mc_skew           no        mc_skew 27 of 50 (48), but it fails clean as well; k_droop_hot 3.48% (4.39%)
MN2 at L = 0.13 um     detect_late_cold  yes       6 late edges missed at sf, -40 C (0); hold_k_droop 4.73% (4.69%)
MN1 at L = 0.5 um      k_droop_hot       yes       K falls 16.18% of VDD (4.39%); hold_k_droop 24.84% (4.69%)
D and CLKd swapped     k_droop_hot       yes       K falls 14.32% of VDD (4.39%); hold_k_droop 22.49% (4.69%)
stack order swapped    none              no        K falls 4.13% of VDD (4.39%); hold_k_droop 4.65% (4.69%)
=====================  ================  ========  ==============================================================

The two faults that put a longer, leakier NMOS in the blocking position
are caught by leakage, as the specification expects. Neither raises
ERROR, because the keeper still holds K within 60 mV of VDD. MN2 at
minimum length was expected to leak K down and raise a false ERROR at low
supply. The kit's NMOS leaks less at 0.13 um, and MN2 is on in the watch
phase, so hold_low stays 0 with the fault. The weaker stack instead never
discharges K at sf, -40 C and 0.35 V, which misses every late edge of the
sequence, and detect_late_cold catches that. The expected false ERROR
stays a listed miss in ``signoff/pending``. With the stack's order swapped
the middle node is discharged by pulses in CLK low and shares its charge
with K when CLKd rises, but K falls less than on the clean latch at fs,
125 C, 0.35 V, and not below VDD at tt, 25 C, 1.20 V, as on the clean
latch. No row catches it, and
the locked pending list holds no faults row for it, so the patch has no
``[[fault]]`` entry and its figures stand in
``plan:fault:stack_order_swapped``. The keeper fault fails mc_skew, as the
specification asks, but mc_skew also fails on the clean latch (Section
6.4), so the faults check cannot count it. With the fault, 22 samples
of mc_skew leave ERROR above half VDD at the end of CLK low, because the
keeper without its TG fights MP1 while MP1 recharges K, and one misses a
late edge. At fs and 125 C
the detection bench raises no false ERROR with the fault.
