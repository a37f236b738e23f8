.. ----------------------------------------------------------------------------
.. design_review.rst    review findings, fixes and the runs covering them
.. ----------------------------------------------------------------------------

=====================
USTED review findings
=====================

1. Design review findings
-------------------------

The findings are those of the USTED design review (Section 1 lists them,
Section 2 gives the evidence). The fixes are as they now stand in the USTED
architecture, and section numbers without a document name refer to it. The
reference paper is "A time-borrowing transition detector latch for timing
error detection in sub-threshold" (TDTB-sub).

So far the project holds the rule file, the cell generator ``usted-cell``
with its ctest tests, the cells ``usted_inv_1``, ``usted_nand2_1`` and
``usted_xor2_1``, taken through the drc, abutment, lvs, pex, lef, original,
logic, liberty and arcs checks of ``signoff run``, the inverter DC bench
``benches/inv_dc.sp`` for row inv_vm, Liberty at tt and ss, the comparison
with the kit's cells and the flow of the phase block. A finding whose test belongs to a part not yet built names the row of
the pending list under which it stays.

The table below gives one row per finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A two-inverter CLK delay is shorter than the four-stage pulse path.
       An on-time D edge at CLK rise then raises ERROR, and a D edge at CLK
       fall, the paper's own edge case (TDTB-sub, Section II-C), pulses
       after CLKd has fallen and is missed.
     - serious
     - The CLK delay meets the three conditions of Section 5.1 at every
       corner and is built from the pulse path's own stages. The blind tail
       is reported at each supply.
     - ``usted:spec:detect_late*``, ``usted:spec:no_false_error*``,
       ``brief:cell:usted_tedl_1``, ``brief:cell:usted_clkdly_1``
   * - DR-2
     - The kit's registers launch on rising CLK, and every adder path then
       reaches the TED latches in the same high phase and raises ERROR.
     - serious
     - Section 9 launches the operands on falling CLK and pads short paths.
       The adder bench requires no ERROR at the nominal period and ERROR
       with the period cut.
     - ``brief:block:adder4``, ``brief:block:adder4_sweep``
   * - DR-3
     - On the 0.48 um site pitch two contacted gates leave 0.35 um, where
       Cnt.f, Cnt.a and Cnt.f need 0.38 um. Skipping a column makes nand2
       five sites wide against the kit's four.
     - serious
     - Devices are placed at the rule pitch on the 5 nm grid (0.51 um
       contacted). Only pins and cell edges keep to the block's grid.
     - Placer of ``usted-cell`` (ctest). Sign-off drc and abutment checks
       on ``usted_inv_1`` and ``usted_nand2_1``.
   * - DR-4
     - The block's Metal2 tracks (0.42 um pitch) meet a cell in 7 phases.
       Metal1 tracks next to the rails break M1.b, and Metal2 inside a cell
       blocks the block's lowest routing layer.
     - serious
     - Cells are wired in Metal1 in both directions, on tracks kept M1.b
       clear of the rails. Metal2 carries only what Metal1 cannot and is an
       OBS. Pins are reachable in every phase.
     - Placer and router of ``usted-cell`` (ctest). Sign-off drc and
       abutment checks on the cells. Pin bars are drawn wide enough for a
       Via1 landing pad, with the Metal2 above them kept free. The phase
       block (``make block``, run by ``make test``) places every row cell at
       all 7 phases and is routed with no violation, and the sign-off
       routed check passes on it. usted_xor2_1 takes eight sites with flat
       two-slot bars for A and X, which the pin search ranks by the number
       of Metal2 track phases that cross them (``Track.M2.pitch``).
   * - DR-5
     - The kit's LV NMOS shows a reverse short-channel effect. A longer
       NMOS leaks more and drives more (off current 11 pA at 0.13 um against
       132 pA at 0.5 um, 0.35 V, tt), the reverse of the length trade first
       planned.
     - serious
     - Length takes the place of the threshold flavour (Section 5.2). An
       NMOS at minimum length is the high-threshold device, one near 0.5 um
       the low-threshold device, and a long PMOS the high-threshold PMOS.
     - ``brief:study:length_trade``. The inverter's NMOS length (0.20 um,
       at which one width ratio centres the threshold at both 1.2 V and
       0.35 V) is
       chosen with ``benches/inv_dc.sp``. Row inv_vm reads 0.15% at 1.2 V
       and 0.10% at 0.35 V on the extracted cell (``signoff run
       signoff/usted.toml``, tt).
   * - DR-6
     - The clock-gated pull-down fault cannot give a leakage-driven false
       ERROR, because MP1 drives K while MN2 is off and a shorter MN2 leaks
       less in this kit.
     - serious
     - MN2 sits near 0.5 um, and the patch takes it to 0.13 um at the same
       width. The fault entry names the row that catches it, if any, and the
       expected false ERROR stays a listed miss.
     - ``brief:fault:clk_pulldown_short_l``
   * - DR-7
     - With the stack gates swapped the stack is still an AND. Charge
       sharing moved K by about 2% of VDD at 0.35 V in the review run, and
       no row fails.
     - serious
     - The lengths of DR-5 put the leaky 0.5 um device in the blocking
       position, where hold_low or no_false_error is expected to catch it.
       Extracted capacitances are measured before the patch is written. K
       keeps its size, and a miss is listed.
     - ``brief:fault:stack_gates_swapped``
   * - DR-8
     - Below threshold ss at 125 C is faster than tt, so no corner is slow
       at low supply. The sf corner, with the widest gap from pulse end to
       CLKd rise, is not simulated.
     - serious
     - Already in the locked specification. It adds the sf corner and runs
       the TED rows detect_strobes to hold_low at -40, 25 and 125 C at
       every corner.
     - ``usted:spec:detect_strobes*``, ``usted:spec:detect_late*``,
       ``usted:spec:no_false_error*``, ``usted:spec:clears_in_low*``,
       ``usted:spec:q_follows_d*``, ``usted:spec:hold_strobes*``,
       ``usted:spec:hold_low*``
   * - DR-9
     - A misnamed probe, a measure that never triggers or a run that stops
       early reads zero errors. clears_in_low passes when ERROR never falls.
     - serious
     - Already in the locked specification as the strobe rows
       detect_strobes (at least 16) and hold_strobes (at least 8). The
       benches sample with find-at measures, a failed measure voids the run,
       and every sequence starts with an error cycle (Section 7).
     - ``usted:spec:detect_strobes*``, ``usted:spec:hold_strobes*``,
       ``usted:spec:clears_in_low*``, ``usted:spec:mc_tt*``,
       ``usted:spec:mc_skew*``
   * - DR-10
     - The first plan cost about 150 to 180 CPU minutes per landing at
       release 0.2 (review estimate), against 60 minutes on 2 cores.
     - serious
     - Section 10 gives each step a budget on 2 cores. One ngspice process
       sweeps an arc, latch constraints are scalar with at most 8 bisection
       steps, and the time step follows the clock period.
     - CI step times printed by ``make test``. On two cores (``taskset -c
       0,1``, clean clone) the steps took 70 s for set-up and tools, 3 s for
       cells, 72 s for characterisation at tt and ss, 38 s for the block,
       29 s for ctest and 26 s for ``signoff run``, 4 minutes in all.
   * - DR-11
     - The full Monte Carlo study, 300 samples at 21 supplies and 2 corners,
       is 12,600 runs or about 23 CPU hours.
     - serious
     - Each sample's failing supply is found by bisection on the 50 mV grid
       (about 3,600 runs). Five samples run at every step to show that
       failure is monotonic in supply.
     - ``brief:study:mc_sweep``
   * - DR-12
     - The extracted adder (about 800 devices) at six supplies and three
       corners costs about 80 CPU minutes in CI.
     - serious
     - CI runs it at 1.2 V and one sub-threshold supply at tt with a short
       vector set. ``make adder-sweep`` runs the full sweep outside CI.
     - ``brief:block:adder4``, ``brief:block:adder4_sweep``
   * - DR-13
     - ERROR is set by a D edge inside a window, which neither a
       combinational function nor a plain latch describes. The logic and
       liberty checks cannot judge it.
     - serious
     - The Verilog model holds a delayed clock and a sticky error state.
       The Liberty cell uses a statetable with D-to-ERROR and CLK-to-ERROR
       arcs. What sign-off cannot judge stays in a 'tool:' row, and the
       detection bench stands in.
     - ``brief:cell:usted_tedl_1``. The logic, liberty and arcs checks of
       ``signoff run`` judge the latch once it is in the library, and an
       item that they cannot judge goes into a 'tool:' row.
   * - DR-14
     - A fault patch to the stick file alone fails LVS. Extraction stops
       before any row runs, and the fault shows as a crash, not a catch.
     - moderate
     - Every patch changes the stick file and the schematic together
       (Section 8).
     - ``brief:fault:keeper_tg_removed``,
       ``brief:fault:clk_pulldown_short_l``,
       ``brief:fault:stack_gates_swapped``,
       ``plan:fault:pulse_pulldown_long_l``
   * - DR-15
     - The TG needs CLKd and its complement, and the delay cell used as a
       subcell brings out only CLKd.
     - moderate
     - The latch draws the chain flat from the delay cell's stick source,
       and the complement becomes a net of the latch (Section 5).
     - ``brief:cell:usted_tedl_1``, ``brief:cell:usted_clkdly_1``

2. Cases of the second review
-----------------------------

The five cases come from the review "Cases from a second review of the
plan", which read the architecture before the design review's fixes together
with the specification. Nothing has been simulated for any of these cases
yet, by that review or by this project. Each judgement below comes from
reading the architecture as it now stands. A part not yet built must meet the
rule given here when it is built, and the case stays under the pending row
named until then.

The table below gives the five cases in the review's order.

.. list-table::
   :header-rows: 1
   :widths: 5 24 27 26 18

   * - case
     - failing case
     - held for the architecture
     - rule adopted
     - pending row
   * - 1
     - Input registers launching on rising CLK send a fast sum to its TED
       latch while CLKd is high, and ERROR rises for a sum that is on time.
       A slow carry after CLK fall raises none, and a sweep that checks only
       sums and late flags passes.
     - In part. The architecture already launches on falling CLK (DR-2),
       pads short paths and requires no ERROR at the nominal period. The
       padding is stated against the window's tail with no supply named,
       and neither the sweep nor the cut-period run fails on an ERROR raised
       by an on-time sum.
     - The input registers launch on falling CLK. The shortest path reaches
       D after CLKd has fallen, at every supply. The adder bench fails on
       any ERROR for an on-time sum.
     - ``brief:block:adder4``, ``brief:block:adder4_sweep``
   * - 2
     - A D edge just inside the setup to falling CLK is taken by Q, but its
       pulse starts too late for the stack to pull K down before CLKd
       falls. ERROR stays low or spikes briefly, and the OR tree can lose
       the spike.
     - In part. Section 5.1 requires d > t_start + t_dis, which keeps a D
       edge at CLK fall flaggable, and detect_late places an edge there.
       The Liberty setup is not defined by ERROR as well as Q, detect_late
       names no D edge direction, and adder4 registers no ERROR.
     - Setup to falling CLK is the latest D arrival giving both correct Q
       and a captured ERROR. detect_late tests that arrival for rising and
       falling D. adder4 registers the reduced ERROR on falling CLK.
     - ``usted:spec:detect_late*``, ``usted:spec:flag_gap*``,
       ``brief:cell:usted_tedl_1``, ``brief:block:adder4``
   * - 3
     - At sf a slow NMOS stack fights a fast PMOS keeper. At 0.35 V the
       stack-to-keeper ratio can fall about ninefold from tt, K stays high
       and late data goes unflagged. A keeper enlarged for hold_low at fs
       makes this worse.
     - For the rows, only before the design review. The locked
       specification now has the sf corner (DR-8), and every detection row
       runs there. The full study still runs at tt and fs only.
     - Every detection row runs at sf, as the locked specification already
       requires because those rows name no corner list. mc_skew stays at fs
       as locked. ``make mc-sweep`` runs at sf as well as fs.
     - ``usted:spec:detect_late*``, ``usted:spec:no_false_error*``,
       ``usted:spec:clears_in_low*``, ``usted:spec:mc_cold*``,
       ``brief:study:mc_sweep``
   * - 4
     - The boundary between on-time and late D is not placed relative to
       rising CLK. A short CLKd flags a D edge just before CLK rise, and a
       long CLKd misses a D edge well after it.
     - In part. Section 5.1 requires d > t_start + w, so a D edge at CLK
       rise ends its pulse before CLKd rises. no_false_error places an edge
       at CLK rise, and the Liberty file gives the no-error setup to rising
       CLK. Nothing bounds d from above or tests edges between CLK rise and
       CLKd rise, and the block's D deadline is not tied to that setup.
     - A bench sweeps D across rising CLK. Limits relative to CLK bound the
       latest arrival without ERROR and the earliest arrival always flagged.
       The first is the block's D deadline, without time borrowing.
     - ``usted:spec:detect_late*``, ``usted:spec:no_false_error*``,
       ``usted:spec:flag_gap*``, ``brief:cell:usted_tedl_1``,
       ``brief:block:adder4``
   * - 5
     - The level shifter's 1.2 V PMOS sit in the row's NWell at the core
       supply. At 0.35 V core their sources forward-bias the well by 0.85 V,
       with a latch-up risk, and tying that well to 1.2 V shorts the
       supplies through abutting wells.
     - In part. The architecture brings 1.2 V in on its own track and
       leaves the cell to release 0.4, and no outline is fixed yet. The row
       template still gives every cell a VDD ntap strip and an NWell that
       joins its neighbours, and no row covers the cell at 0.35 V core
       supply.
     - The cell has its own NWell tied to 1.2 V, at the different-net NWell
       spacing NW.b1 (1.8 um) from core wells on all sides. A row checks
       its function and supply current at 0.35 V core supply.
     - ``brief:cell:usted_lsup_1``

3. Review of the revision
-------------------------

The revision took the second review's cases into the architecture (Section
5.1 gives three arrival times of D, row flag_gap bounds the unflagged span
after rising CLK, row mc_cold samples sf at -40 C, and a third Liberty at
0.35 V is planned). The review of that revision found four faults, and the
locked specification was revised with it. Nothing of the latch is built yet,
so every row below names the pending entry under which its test stays.

The table below gives one row per finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-16
     - ERROR registered by a kit register on a copy of CLKd. At 0.35 V, tt,
       the kit's dfrbp_1 needs about 210 ns of setup (about 15 FO4 delays
       of a USTED inverter), more than the flag gap leaves, so an ERROR
       raised at the setup to falling CLK is sampled low and then cleared
       by the precharge.
     - serious
     - ERROR is captured by an element of USTED cells characterised at the
       scaled supply, whose clock delay and tree delay fit inside the time
       that ERROR stays valid after falling CLK (Section 9). The adder bench
       has a case with the slowest sum at the setup to falling CLK, judged
       at the ERROR pin.
     - ``brief:block:adder4``
   * - DR-17
     - At 0.35 V the stack-to-keeper current ratio per um is 0.10 at sf and
       -40 C against 0.28 at sf and 25 C. A stack with a fourfold margin at
       sf and 25 C is about one mismatch sigma from failing at sf and -40 C,
       and no Monte Carlo row sampled that point.
     - serious
     - Row mc_cold runs 50 samples at sf, -40 C and 0.35 V. ``make
       mc-sweep`` runs sf at -40 C as well.
     - ``usted:spec:mc_cold*``, ``brief:study:mc_sweep``. On the latch's
       own devices (``benches/ted_stack_keeper.sp``, ``make stack-keeper``,
       K at half VDD) the stack carried 2.45 times the keeper's current at
       sf and -40 C with MN1 at 2.00/0.13 um, and carries 6.62 times with
       MN1 at 1.00/0.20 um, the size now drawn (10.9 at sf and 25 C, 99.5
       at tt and -40 C).
   * - DR-18
     - The flag gap ran to the end of the watch phase. An edge in the last
       t_start + t_dis before CLKd falls is never flagged, so no start point
       qualified, and stopping at falling CLK instead would read zero
       whatever the unflagged span after rising CLK.
     - moderate
     - The gap runs from rising CLK to the setup to falling CLK, for both D
       edges (Section 5.1 and the locked row flag_gap).
     - ``usted:spec:flag_gap*``
   * - DR-19
     - A Liberty at 0.35 V cannot time the block, because its registers and
       clock buffers are kit cells and the kit has no Liberty below 1.08 V.
     - moderate
     - The characteriser writes a 0.35 V Liberty for the kit cells that the
       block uses, in a file of its own. Until both exist, the adder's
       transistor-level sweep is the only timing evidence at the scaled
       supply (Section 6).
     - ``brief:block:adder4_sweep``. The Liberty at 0.35 V follows the
       latch's sign-off and has no pending row of its own yet.

4. Review of the first three cells
----------------------------------

The first three cells, their tools and their views were tried as a new
user would use them: a clean clone run on two cores, the characteriser run on
cells whose true figures are known, and the cell tool fed bad input. The
cells were sound. The finds below were in what surrounds them, and each was
repaired at its cause.

The table below gives one row per serious find, with the test that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - item
     - failing case
     - repair
     - test
   * - 2
     - ``signoff run`` prints only the pending rows under its own checks, so
       the rows of cells, studies and faults not yet built appeared in no CI
       log.
     - ``make test`` prints the whole of ``signoff/pending`` after the
       sign-off run (target ``pending``).
     - ``tests/python/test_make.py``, ``test_pending_prints_every_row``.
   * - 3
     - The specify blocks of the Verilog models were written by
       ``char/specify.py`` but compared with nothing, so a stale delay could
       ship.
     - ``make verilog`` writes the models with fresh specify blocks to
       ``build/verilog/``, and a ``[[rebuilt]]`` entry holds the committed
       models equal to them.
     - The rebuilt check of ``signoff run`` (a changed delay in a committed
       model fails it). ``test_out_folder_leaves_the_models_alone`` and
       ``test_verilog_is_written_to_build``.
   * - 4
     - Leakage in the Liberty files counted only power drawn from VDD. The
       gate leakage through inputs held high was missing (at tt, 45 pW of
       99 pW in usted_inv_1 with A high, 116 pW of 224 pW in usted_nand2_1
       with both inputs high).
     - ``leakage_power`` and ``cell_leakage_power`` hold the power delivered
       by VDD and by every input held high. The comparison with the kit uses
       the same definition.
     - ``test_characterise.py``, class ``Leakage``, compares one state with
       an operating point of its own deck. ``test_compare.py``,
       ``test_leakage_states_against_forced_nets``, does the same for the
       comparison. The arcs check of ``signoff run`` passed the old Liberty
       although its inverter state with A high was 1.8 times below ngspice,
       so these tests stand in for the leakage figures.
   * - 5
     - No README command built the library's views.
     - ``make`` with no target runs the set-up and builds GDS, LEF, the
       extracted netlists, Liberty and Verilog.
     - ``test_default_target_builds_every_view``.
   * - 6
     - Bad input was written out or blamed on the wrong file: a stick file
       with ``sites`` or ``cell`` twice, with 100,000 sites, with an NWell
       edge off the grid, with a device between one net or between the
       supplies, or with a port of the schematic that has no pin line; a
       rules value in nm or a template unlike the kit's; a track or row step
       of 0 in the phase check; a binary netlist, LEF or Verilog file, a
       garbled or missing configuration, ``--workers -1`` or a LEF whose
       size disagrees with the stick file in the characteriser.
     - Each stops with a message that names the file and line. Template
       values are checked against the kit's stdcell LEF and GDS, rule values
       more than ten times the kit's figure are refused, and a cell takes at
       most 64 sites.
     - ctest ``stick``, ``rules`` and ``cell`` (for example
       ``one_off_statement_twice_fails``, ``sites_over_the_limit_fail_before_placement``,
       ``nwell_edge_off_grid_or_outside_the_kit_range_fails``,
       ``device_sides_on_one_net_fail``, ``port_without_pin_fails``,
       ``value_in_nm_fails``, ``template_unlike_the_kit_fails``);
       ``test_phases.py`` (``test_zero_track_step_is_unreadable``,
       ``test_zero_row_step_is_unreadable``); ``test_characterise.py``
       (classes ``InputFiles`` and ``ScriptArguments``).

5. The plan's length mapping against measurement
------------------------------------------------

The latch's schematic was sized from the length study ("LV devices against
gate length") and its own benches. Where a measured figure contradicts the
mapping of the architecture's Section 5.2, the measured figure decided, and
the mapping is wrong as written in the entries below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - entry
     - plan
     - measured, and what is drawn
   * - inverter 6
     - NMOS near 0.5 um for the fastest ERROR rise
     - An NMOS near 0.5 um is the strong device below threshold and pulls
       the threshold down, so K must fall far before ERROR rises. In a probe
       run of the first schematic (not kept), K reached 0.10 V at 0.35 V, tt,
       and ERROR stayed below 0.05 V. The NMOS is drawn at 0.47/0.16 um
       (Section 6, item 6, and DR-27).
   * - MN1
     - NMOS at L = 0.13 um
     - At sf and -40 C the stack with MN1 at 2.00/0.13 um carried 2.45 times
       the keeper's current (DR-17). MN1 is drawn at 1.00/0.20 um (6.62
       times), and the leakage out of K stays 3.5 times below the keeper at
       fs and 125 C.
   * - PMOS length
     - a longer PMOS leaks less and is the high-threshold PMOS
     - At ss a PMOS at 0.15 to 0.20 um leaks more than one at 0.13 um, and
       at 0.35 V a PMOS at 0.50 um drives nearly as much as one at 0.13 um
       (0.138 against 0.153 uA/um at tt, 25 C), so the long keeper PMOS is
       weak through its width and its stacking more than through its length.
   * - NMOS near 0.5 um
     - the low-threshold NMOS
     - It drives most at 7 of 15 corners. At cold or slow corners 1.0 um
       drives more, and at hot ones 0.35 um.

The timing window's first condition of the architecture's Section 5.1, d
greater than the later pulse end of the two D edges (t_start + w), with
every time taken at half VDD, does not hold at most points of the
schematic run: the ratio lies between 0.91 (sf, 0.35 V) and 1.14 (fs,
0.35 V) on the current schematic, whose latch has an input inverter of its
own (Section 6, item 8). No on-time edge is flagged all the same, because the overlap of
the pulse and the watch phase is shorter than the discharge time, and the
detection rows are met at every point. The delay chain of inverters does
not follow the AOI22's pulse across sf and fs, and a longer chain breaks
the flag gap at fs and -40 C (1.76 now, at most 2). The check
``char/window.py`` (``make window``) reports the condition and fails on
it. This stays a listed miss of the schematic.

6. Review of the latch layout
-----------------------------

The latch was drawn from its schematic, routed by the cell tool, checked by
``signoff run`` and placed in the phase block. Each serious find is given
below with its repair and the test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - item
     - failing case
     - repair
     - test
   * - 1
     - Rip-up and reroute did not route the latch in any order tried: the
       64-site row with shared diffusions and twelve orders of its blocks
       each left two nets taking the same nodes from each other.
     - After rip-up fails, ``usted-cell`` routes by negotiation, rerouting
       every net each round at a growing price for crossing another net.
       The latch is drawn in 86 sites with wiring space before 21 columns.
       The four smaller cells still route by rip-up, with their LEF
       unchanged.
     - ``test_route.cpp``: ``negotiation_routes_what_rip_up_cannot``,
       ``unroutable_crossing_fails_after_its_rounds``,
       ``no_rounds_keeps_rip_up_alone``.
   * - 2
     - Two vias of one net could be searched closer than V1.b, because a
       path saw the net's earlier cuts only after it was found.
     - The search keeps a net's own cuts at Cnt.b and V1.b, and on a clash
       searches again without either via of the pair, within 32 searches.
     - ``own_vias_keep_v1b_searching_into_the_pocket``,
       ``close_cuts_routes_with_own_contacts_apart``.
   * - 3
     - The same-net fill also filled gaps of exactly the spacing rule, which
       are legal. Between two keeper gates of 0.50 um, 0.18 um apart over
       diffusion, the poly fill would have shorted the devices, so the
       router refused the cell.
     - The closing square is one grid step narrower than the rule. The
       delay cell lost its fill at 0.18 um gaps, and its LEF and Liberty
       were committed again.
     - ``gap_of_the_spacing_stays_open_and_one_step_less_is_filled`` and
       ``notch_beside_a_wire_follows_the_same_limit``, on Metal1 and poly.
   * - 4
     - A signal wire on the track next to a rail failed the kit's M1.e
       (0.22 um beside Metal1 wider than 0.3 um over a run longer than
       1 um), a rule that ``rules/sg13g2.rules`` did not hold.
     - Keys M1.e, M1.e_w and M1.e_cr, the last two held equal to the kit's
       figures. Negotiation counts such a run as an overlap, and every
       routed cell is refused if one remains.
     - ``long_run_beside_a_rail_is_refused``,
       ``run_beside_a_rail_at_its_limits``,
       ``negotiation_moves_a_run_off_the_rail`` and
       ``condition_keys_take_the_kit_figure``.
   * - 5
     - The first drawn order put the pulse generator left of the latch, so
       PULSE ran 20 um over the latch and the chain with 6.1 fF of wire.
       After extraction detect_late, flag_gap, clears_in_low and
       hold_strobes failed at fs and sf at 0.35 V.
     - The detector sits between the delay lines, and PULSE runs a few
       microns.
     - The detection and hold rows of ``signoff run``;
       ``test_ted_benches.py``, class ``ExtractedAgainstSchematic``.
   * - 6
     - With inverter 6's NMOS at 0.15/0.13 um the extracted latch left
       ERROR at 0.177 V (half VDD 0.175 V) at the end of the CLK low after
       an error cycle at sf, -40 C, 0.35 V.
     - MNE at 0.15/0.16 um. hold_strobes then passes at all 12 points,
       and no other row moved.
     - Row hold_strobes of ``signoff run``.
   * - 7
     - The CLK pin of one drawn version had no access point in the phase
       block (DRT-0073) although its bar met all seven Metal2 phases,
       because other nets' Metal2 lay 0.318 um from it.
     - The pins were chosen again from the cell routed without them, with
       the nearest Metal2 at 0.337 um or more, and the block routes seven
       latches with no violation. The cell tool does not check pin access,
       so this stays a weakness that only the routed check of ``signoff
       run`` finds.
     - The routed check and ``block/phases.py``.
   * - 8
     - With PULSE short, x ran back over the chain to the latch with 4 fF of
       wire, and the later pulse start raised one false ERROR at five points
       at 0.35 V (tt at -40 C, ss and fs at -40 and 25 C), where d/(t_start
       + w) fell to between 0.84 and 0.91.
     - The latch takes D through an input inverter of its own (MNI, MPI),
       and D runs back over the chain instead of x. no_false_error passes at
       all 36 points, the no-error arrival lies after rising CLK at every
       point and the widest flag gap is 1.54 (fs, -40 C, 0.35 V).
     - Rows no_false_error and flag_gap of ``signoff run``.
   * - 9
     - A net's own Metal1 and Metal2 could break the kit's width and space
       rules. The closing fill left a neck 20 nm wide where two pieces of a
       net overlapped by 20 nm, and it never closes two corners of one net
       that face each other across a diagonal. The library cells were clean,
       but three planted latch faults drew with M1.a, M1.b and M2.b errors
       (``make fault-drc``).
     - After the fill, each net's poly, Metal1 and Metal2 is checked against
       Gat.a, Gat.b, M1.a, M1.b, M2.a and M2.b as the deck measures them, on
       facing sides with the Euclidean metric. A break is covered by a patch
       of the net's own layer that keeps the spacing to every other net, or
       the cell is refused with the net, layer, rule and place. The five
       library cells come out byte for byte as before, and every planted
       latch is DRC clean.
     - ``own_width_one_step_under_is_patched``,
       ``own_space_and_notch_one_step_under_are_filled``,
       ``own_corners_across_a_diagonal_are_patched``,
       ``neck_left_by_the_fill_is_widened``,
       ``own_break_without_room_for_a_patch_is_refused`` and
       ``own_check_finds_what_the_kit_deck_finds``.

7. Review of the revision after the first drawn TED latch
---------------------------------------------------------

The first drawn latch met every detection and hold row after extraction,
but not its Monte Carlo rows, and two planted faults were caught by no row.
The revision that followed (the flag gap in FO4 delays, two droop rows for
K, the faults mapped to them and a CI budget for releases 0.2 and 0.3) was
reviewed in the USTED design review, part "Review of the revision after the
first drawn TED latch". Its five findings are serious, and each fix is in
the architecture and the locked specification. The fault runs under the
new entries are reported separately and are not given here.

The table below gives one row per finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-20
     - An edge at rising CLK is flagged in a Monte Carlo sample exactly
       when that sample's flag gap falls to zero, so the gap is the on-time
       edge's only margin. A bound of 2.25 FO4 delays was tighter than the
       former bound at all 36 points and worked against the Monte Carlo
       rows, which the first drawn latch did not meet.
     - serious
     - The row keeps its unit, D-to-Q delays of the latch in the same run,
       and its bound of 2. The Monte Carlo rows come first, and where no
       design meets both, flag_gap stays pending with the figures of three
       candidates (Section 5.1).
     - Rows ``mc_tt``, ``mc_skew``, ``mc_cold`` and ``flag_gap`` of
       ``signoff run``, with the pending rows ``usted:spec:mc_*``. The
       datasheet (Section 6.3) gives the gap in ns and in FO4 delays of
       usted_inv_1 as well, from the stretch row ``fo4_ns``
       (``benches/inv_fo4.sp``) and ``char/ted_table.py``.
       ``test_inv_fo4.py`` holds the FO4 bench to a second deck, and
       ``test_ted_table.py`` (class ``FlagGapInFO4``) stops the tables on a
       missing, void or garbled FO4 run.
   * - DR-21
     - FO4 of usted_inv_1 as the unit measures another cell. With its NMOS
       at L = 0.26 um its FO4 at 0.35 V falls from 28.2 to 15.2 ns, and the
       unchanged latch's 1.73 FO4 would read about 3.2. The FO4 definition
       alone (rise, fall or mean, input slew) moved the three failing
       points by about 1%, their whole margin.
     - serious
     - The FO4 unit is dropped from the row (DR-20). FO4 is given beside
       it in the datasheet as a figure that gates nothing, defined as the
       mean of rise and fall at half VDD with an FO4 edge at the input.
     - As DR-20. The row stays in D-to-Q delays, so no row rests on the
       inverter's size.
   * - DR-22
     - The droop rows were loosely defined. The flag-gap searches leave K
       near inverter 6's threshold by design and would fail every latch, a
       window of CLK high misses the last d of the watch phase, the level
       from which K falls was not stated, and the droop grows with the
       watch phase. The plan also claimed that the bound keeps mismatch from
       raising a false ERROR, which the Monte Carlo failures contradict.
     - serious
     - K's fall is taken below VDD while CLKd is high, over the strobed
       sequence's cycles with D static or with D edges in CLK low at least
       d before rising CLK, and never over the searches. Each bench states
       its CLK high as a multiple of d. The claim on mismatch is dropped.
     - Rows ``k_droop``, ``k_droop_hot`` and ``hold_k_droop``.
       ``benches/ted_detect.sp`` prints ``k_droop_pct`` over cycles 1, 6,
       8, 10, 12, 13 and 16 of the strobed sequence with CLK high of 3 d,
       and ``benches/ted_hold.sp`` over its two long watch phases of 300 d.
       CLKd counts as high above 90% of VDD, which leaves out the steps
       that its edges couple into K. ``test_ted_benches.py``, classes
       ``DroopStandIn``, ``DroopVoid`` and ``DroopSecondReading``.
   * - DR-23
     - The gate-swap patch leaves PULSE on the 0.5 um device, which leaks
       about 12 times more per um while off, so leakage at one point shows
       it, not charge sharing. Its entry named a bench that the
       specification does not name, and the keeper and short-MN2 faults
       were credited to a strobe count, which drops whenever a run dies.
     - serious
     - Each fault is judged at one point by a row of the detection bench,
       never by a strobe count. A second patch swaps only the order of the
       stack's devices and is expected to stay a listed miss. The keeper
       fault is judged by mc_skew alone (Section 8).
     - The ``[[fault]]`` entries: ``stack_gates_swapped`` and
       ``pulse_pulldown_long_l`` name ``spec:k_droop_hot``,
       ``clk_pulldown_short_l`` names ``spec:detect_late_cold`` and
       ``keeper_tg_removed`` names ``spec:mc_skew`` alone. No entry names a
       strobe count. The patch ``stack_order_swapped`` is drawn by ``make
       fault-drc`` and run by ``make fault-points``, but it has no entry,
       because no row catches it and the locked pending list holds no
       faults row for it (``plan:fault:stack_order_swapped``). Pending rows
       ``usted:faults:keeper_tg_removed`` and
       ``brief:fault:clk_pulldown_short_l``.
   * - DR-24
     - The step budgets added up to exactly 60 minutes with no reserve, the
       release 0.1 target was in no step, the tests step was already over
       its budget, and release 0.2 would add about 4 minutes to a sign-off
       step with 2 minutes left.
     - serious
     - Section 10 splits a budget of 38 minutes for release 0.1 by step,
       states what releases 0.2 and 0.3 may add, keeps 3 minutes in
       reserve and names the savings.
     - The step times that ``.ci/run`` prints on every run, and the open
       issue on CI time.

8. Faults found after the drawn latch
-------------------------------------

Faults found in the drawn latch after its reviews are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-25
     - Q and ERROR were nodes of the latch's own loops, so 0.2 pF lost late
       edges.
     - serious
     - Output stages drive both pins, ERROR's three times the row inverter.
     - Rows ``error_load`` and ``q_load`` of ``benches/ted_load.sp``.
   * - DR-26
     - Scalar constraints at 0.075 ns: a 1.3 ns D met the setup but Q
       missed it. 1 fF slews ran 6% long.
     - minor
     - Tables over D's or CLK's transition; chgtol 1e-16 at small loads.
     - Rows ``slow_d_*``; ``test_latch.py``.
   * - DR-27
     - At 0.35 V, ERROR stayed high past CLK low in up to 12 of 50 Monte
       Carlo samples; e fell slowly through inverter 6's minimum NMOS.
     - serious
     - Inverter 6's NMOS and MP1 widened.
     - Rows ``mc_*``; "TED latch error end under mismatch".
