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

===============  ============  =====  ==========  ================  ========
cell             function      sites  area (um2)  nearest kit cell  to kit
===============  ============  =====  ==========  ================  ========
usted_inv_1      Y = !A        3      5.4432      sg13g2_inv_1      1.00
usted_nand2_1    Y = !(A & B)  4      7.2576      sg13g2_nand2_1    1.00
usted_xor2_1     X = A ^ B     9      16.3296     sg13g2_xor2_1     1.12
===============  ============  =====  ==========  ================  ========

The xor is a NOR2 stage driving an AOI21 stage. It takes one site more than
the kit's cell, because in eight sites no pin position left its pin A an
access point for the block's router.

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
===============  ============================  ======================

3. Speed at both supplies
-------------------------

The length choice trades speed at the nominal supply for speed below
threshold. The FO4 delays below come from the extracted netlists at tt, as
reported in "USTED cells against the kit" (Section 3, run of
``char/compare.py`` on commit 4529a84).

===============  ==============  ==============  ==============  ==============
cell             USTED 1.20 V    kit 1.20 V      USTED 0.35 V    kit 0.35 V
===============  ==============  ==============  ==============  ==============
inv_1            73.5 ps         60.0 ps         22.3 ns         49.8 ns
nand2_1          103.7 ps        87.2 ps         31.6 ns         98.7 ns
xor2_1           260.5 ps        208.3 ps        125.8 ns        172.0 ns
===============  ==============  ==============  ==============  ==============

The USTED cells are 19% to 25% slower than the kit's at 1.20 V and 1.4 to
3.1 times faster at 0.35 V.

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
