.. ----------------------------------------------------------------------------
.. error_end.rst    TED latch error end under mismatch
.. ----------------------------------------------------------------------------

==================================
TED latch error end under mismatch
==================================

1. Design
---------

After an error cycle, usted_tedl_1 ends its error inside CLK low in four
steps: CLKd falls and MP1 recharges K, inverter 6 pulls the error node e
down, the eb inverter lifts eb, and ERROR's last stage pulls ERROR down.
The Monte Carlo bench (``benches/ted_mc.sp``) reads ERROR at the end of a
CLK low of 3d, where d is the sample's CLK-to-CLKd delay, so all four
steps must fit in that time less CLKd's fall delay.

In the latch with output stages (commit c33024d), inverter 6's NMOS was
0.15/0.16 um, MP1 0.30/0.30 um and the eb inverter 0.47/0.36 um. In
sample 31 of mc_tt after extraction (tt, 25 C, 0.35 V), K crossed half
VDD 1.35d after falling CLK, e 2.00d and eb 2.82d, and ERROR was still at
0.327 V at the strobe. In sample 1 of mc_cold (sf, -40 C, 0.35 V), e
crossed half VDD only 2.74d after falling CLK and stayed at 0.137 V, so
eb never rose. The candidates below change the three devices of that
path that the row's structure leaves free: inverter 6's NMOS, MP1 and the
eb inverter's PMOS.

2. Candidates
-------------

Sizes are W/L in um. Every candidate is the latch of c33024d with the
edits given, except "before", the latch of 3d21ed3 before its output
stages.

================  ================  ==========  ===============  =======
case              inverter 6 NMOS   MP1         eb inverter      drawn
================  ================  ==========  ===============  =======
before            0.15/0.16         0.30/0.30   none             no
base              0.15/0.16         0.30/0.30   0.47/0.36        no
mne30             0.30/0.16         0.30/0.30   0.47/0.36        yes
mne47             0.47/0.16         0.30/0.30   0.47/0.36        yes
mne30_l20         0.30/0.20         0.30/0.30   0.47/0.36        no
eb112             0.15/0.16         0.30/0.30   0.47/1.12        no
mne30_eb112       0.30/0.16         0.30/0.30   0.47/1.12        no
mne30_mp60        0.30/0.16         0.60/0.30   0.47/0.36        yes
mne47_eb112       0.47/0.16         0.30/0.30   0.47/1.12        no
mne47_mp60        0.47/0.16         0.60/0.30   0.47/0.36        yes (taken)
mne47_eb112_mp60  0.47/0.16         0.60/0.30   0.47/1.12        yes
================  ================  ==========  ===============  =======

3. Results
----------

Correct samples of 50 at the three Monte Carlo rows' points, all at
0.35 V: mc_tt (tt, 25 C), mc_skew (fs, 25 C) and mc_cold (sf, -40 C).
On the schematic every case draws the same shifts for the devices it
shares with the others, because the kit's mismatch follows the order of
the devices and the edits keep it. After extraction each layout orders
its devices anew, so two drawn cases differ by their draws as well; at
40 of 50 that alone spreads a count by about 3.

================  ==================  ==================
case              schematic           extracted
================  ==================  ==================
before            48, 49, 35          not run
base              47, 47, 30          not drawn here
mne30             48, 47, 34          48, 48, 32
mne47             49, 48, 39          49, 48, 34
mne30_l20         48, 47, 38          not drawn
eb112             48, 49, 28          not drawn
mne30_eb112       48, 50, 33          not drawn
mne30_mp60        49, 50, 36          50, 50, 34
mne47_eb112       49, 50, 38          not drawn
mne47_mp60        50, 50, 38          50, 48, 40
mne47_eb112_mp60  50, 50, 37          48, 46, 37
================  ==================  ==================

The latch of c33024d ("base") read 46, 49 and 31 after extraction in the
bench at ngspice's default charge tolerance (datasheet, Section 6.4, at
that commit); the rest of this document uses the bench as it is now.

The failing samples at mc_cold are given below by kind, as counts of
samples in the order clear, false, late and Q; a sample may fail in more
than one way. "clear" is ERROR above half VDD at the end of CLK low after
the error cycles, "false" an ERROR in a cycle that must raise none,
almost all on the D edges at rising CLK, "late" a late edge that raised
no ERROR by falling CLK, and "Q" a wrong Q at the end of CLK low.

================  ==================  ==================
case              schematic           extracted
================  ==================  ==================
before            5, 12, 0, 0         not run
base              12, 14, 1, 2        not drawn here
mne30             4, 12, 1, 2         10, 12, 5, 3
mne47             0, 9, 1, 2          3, 12, 5, 5
mne30_l20         0, 11, 1, 2         not drawn
eb112             12, 15, 2, 2        not drawn
mne30_eb112       6, 12, 2, 2         not drawn
mne30_mp60        4, 10, 1, 2         10, 9, 3, 2
mne47_eb112       0, 9, 3, 2          not drawn
mne47_mp60        0, 9, 2, 2          2, 8, 4, 2
mne47_eb112_mp60  0, 9, 4, 2          0, 7, 4, 5
================  ==================  ==================

Inverter 6's NMOS decides the clear faults at sf, -40 C: from 12 samples
at 0.15 um to 4 at 0.30 um and none at 0.47 um on the schematic, and 0.20
um of length at 0.30 um of width does as much as 0.47 um of width. The
eb inverter's PMOS at 1.12 um removes the clear faults at fs on the
schematic, but after extraction it loads e, so that ERROR rises later and
late edges are missed at tt and fs. MP1 at 0.60 um removes the clear
faults at tt and fs after extraction, with either NMOS. The false errors
at rising CLK are the pulse of an on-time edge reaching into the watch
phase (datasheet, Section 6.3) and move little with these devices.

The detection bench at 0.35 V on the schematic (12 points) is given
below for four cases: the setup to falling CLK at tt, 25 C and at its
longest (ss, -40 C), and the widest flag gap (fs, -40 C), against the row
flag_gap's bound of 2. No point of the four cases missed an edge, raised
a false ERROR or left ERROR high at the end of CLK low.

================  ==============  ================  ==========
case              setup tt (ns)   setup ss, -40 C   flag gap
================  ==============  ================  ==========
base              102.5           10700             1.77
mne47_eb112       109.7           11440             1.85
mne47_mp60        105.5           11010             1.87
mne47_eb112_mp60  110.3           11500             1.87
================  ==============  ================  ==========

mne47_mp60 is drawn: after extraction it reads 50, 48 and 40 of 50, at
least the latch before the output stages at mc_tt and mc_cold (49 and
38), one short of mc_skew's 49, and the setup grows by about 3% where the
eb inverter's PMOS would add 7.5%. mne30_l20 was not drawn: it ends the
error as mne47 does on the schematic, at a smaller gate.

4. Run
------

The figures come from ``make -j 6 error-end`` at 8ddbd76, which ran the
schematic cases of before, base, eb112, mne30_eb112 and mne30_l20 to the
end, and ``make -j 2 END_JOBS=4`` on the six other cases at 51ac6ae, after
the first run had drawn its cases from the project's own latch and failed
them on LVS. The counts by kind of the first five cases were read from
their runs' logs with the commands that 51ac6ae adds to the target. The
target copies the project for each case into ``build/error_end/CASE/``,
edits the schematic and stick file of c33024d with the case's sed
scripts (``end_cdl_CASE`` and ``end_stk_CASE`` in the Makefile), draws,
checks (drc and lvs) and extracts the drawn cases, and writes each case's
figures to ``build/error_end/CASE/figures.txt``.

============  ========================================================================================
bench         command
============  ========================================================================================
ted_mc        ``signoff sim signoff/usted.toml ted_mc --schematic --corner tt --at vdd=0.35 --at
              temp=25``, the same at fs, 25 C and at sf, -40 C, and without ``--schematic`` on the
              extracted netlist of a drawn case
ted_detect    ``signoff sim signoff/usted.toml ted_detect --schematic --at vdd=0.35``
============  ========================================================================================
