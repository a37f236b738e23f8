.. ----------------------------------------------------------------------------
.. output_stage.rst    TED latch output stage candidates
.. ----------------------------------------------------------------------------

=======================
TED latch output stage
=======================

1. Design
---------

usted_tedl_1 drives Q and ERROR through output stages of their own, so
that neither pin is a node of the cell's loops. Q comes from an inverter
on the storage node m, beside the inner inverter that closes the storage
loop. Inverter 6 drives the inner error node e, which feeds keeper
inverter 5 and two inverters in series to ERROR (eb, then ERROR). In the
latch before the output stages (commit 3d21ed3), ERROR was inverter 6's
output and the keeper's input, and Q was the input of the feedback
inverter, so a load on either pin slowed a loop.

ERROR is held only until CLKd has fallen and K has been precharged, so
its last inverter must lift the largest load that the Liberty allows,
0.2 pF, to 90% of VDD within that time. The inverter before it sets how
soon ERROR rises after K falls, which moves the setup to falling CLK, and
how soon it falls after K is precharged, which moves the end of the error
in CLK low. The candidates below were run on the schematic to choose both
sizes.

2. Candidates
-------------

The candidates are listed below. Widths are in um, with NMOS lengths of
0.20 um and PMOS lengths of 0.13 um, and the last inverter is given as a
multiple of the row inverter (0.47 and 1.12 um). Every candidate has Q's
output stage.

====================  ===============  ============  =========================
case                  eb inverter      last stage    note
====================  ===============  ============  =========================
before                none             none          latch of 3d21ed3
x1                    0.15, 0.36       1 x
x2                    0.15, 0.36       2 x
x3                    0.15, 0.36       3 x
x3_wide_eb            0.30, 0.72       3 x
x4_wide_eb            0.30, 0.72       4 x
x3_row_eb             0.47, 1.12       3 x
x3_skewed_eb          0.47, 0.36       3 x           drawn
x3_skewed_eb_mne20    0.47, 0.36       3 x           inverter 6's NMOS 0.20 um
====================  ===============  ============  =========================

3. Results
----------

The load bench's figures with 100 fF and 200 fF on ERROR at tt and 25 C
are given below: ERROR's missed edges of 24 and, in parentheses, its
lowest peak as a share of VDD. The same runs put 0.2 pF on Q, and Q
missed 7 of 24 edges in the latch before the output stages and none in
any candidate.

====================  ==============  ==============  ==============  ==============
case                  1.20 V, 100 fF  1.20 V, 200 fF  0.35 V, 100 fF  0.35 V, 200 fF
====================  ==============  ==============  ==============  ==============
before                2 (85.7%)       23 (50.8%)      11 (69.3%)      24 (34.3%)
x1                    0 (93.9%)       19 (64.3%)      4 (81.2%)       24 (46.4%)
x2                    0 (100%)        0 (94.0%)       0 (100%)        4 (81.2%)
x3                    0 (100%)        0 (99.6%)       0 (100%)        0 (99.1%)
x3_wide_eb            0 (100%)        0 (99.7%)       0 (100%)        0 (99.4%)
x4_wide_eb            0 (100%)        0 (100%)        0 (100%)        0 (100%)
x3_row_eb             0 (100%)        0 (99.7%)       0 (100%)        0 (99.7%)
x3_skewed_eb          0 (100%)        0 (99.7%)       0 (100%)        0 (99.6%)
x3_skewed_eb_mne20    0 (100%)        0 (99.8%)       0 (100%)        0 (98.8%)
====================  ==============  ==============  ==============  ==============

Three times the row inverter is the smallest last stage that lifts 0.2 pF
at 0.35 V. The setup to falling CLK of the detection bench at tt, 25 C,
1.20 V and the Monte Carlo row mc_cold (sf, -40 C, 0.35 V, 50 samples)
are given below for the candidates that lift it, beside the latch before
the output stages. Each of these detection runs sampled its 55 strobes
with no missed or false error, clear fault or Q error.

====================  ============  ================
case                  setup (ns)    mc_cold correct
====================  ============  ================
before                0.293         36
x3                    0.451         24
x3_wide_eb            0.407         not run
x4_wide_eb            0.424         not run
x3_row_eb             0.380         31
x3_skewed_eb          0.363         31
x3_skewed_eb_mne20    0.363         38
====================  ============  ================

The eb inverter at 0.15/0.36 um pulls eb down slowly into the last stage,
which lengthens the setup by half. Its NMOS at the row inverter's width
takes back most of that, and its PMOS width leaves mc_cold unchanged,
because the end of the error in CLK low waits mainly on inverter 6's
narrow NMOS pulling e down. x3_skewed_eb was drawn. With inverter 6's
NMOS at 0.20 um, mc_cold rises to 38 of 50, but the hold bench on that
schematic stopped at fs, -40 C, 0.35 V on ngspice's "timestep too small"
(``signoff sim signoff/usted.toml ted_detect ted_hold ted_load inv_fo4
--schematic -j 6`` on a copy with that edit), so that length was not
taken. The stop was the run's and not the circuit's: on a copy of c33024d
with that edit, the same hold run stopped at node x, D's inverter, and
ran to the end with Gear integration and with half the time step, with 22
strobes, no false ERROR and K falling by 0.25% and 0.38% of VDD. Inverter
6's NMOS and MP1 of the drawn latch were later widened ("TED latch error
end under mismatch"); its figures after extraction are in the datasheet
(Sections 6.2 and 6.4).

4. Run
------

The figures come from ``make -j 5 output-stage`` at commit 1d67695,
which copies the project for each case into ``build/output_stage/``,
edits the latch's schematic with the case's sed script (``edit_NAME`` in
the Makefile) and runs the commands below on it. "before" takes the
schematic of 3d21ed3 instead.

============  ========================================================================================
bench         command
============  ========================================================================================
ted_load      ``signoff sim signoff/usted.toml ted_load --schematic --corner tt --at vdd=1.2 --at temp=25
              --at error_load=100f,200f -j 1``, and the same at vdd=0.35
ted_detect    ``signoff sim signoff/usted.toml ted_detect --schematic --corner tt --at vdd=1.2 --at
              temp=25 -j 1``
ted_mc        ``signoff sim signoff/usted.toml ted_mc --schematic --corner sf --at vdd=0.35 --at
              temp=-40 -j 1``
============  ========================================================================================
