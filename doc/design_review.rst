=============
Design review
=============

The hvcells library holds 3.3 V double-height cells on sg13_hv_nmos and
sg13_hv_pmos that are placed in the 1.2 V rows of IHP SG13G2. Four KLayout
decks are planned beside it to check what the kit's DRC and LVS decks cannot
see. This review lists each case in which the template, a cell, a deck, a
bench or the sign-off setup was found to fail, with its severity, its fix
and the test or run that must catch it. Severity is high (H) or medium (M).
A part that is not built is named by its row of signoff/pending.

Five cells are drawn on the double-height frame, hv_inv_1, hv_nand2_1,
hv_andxor3_1, hv_dfrbp_1 and hv_tap_1, and char/ writes their Liberty at tt,
wcs and bcf. The results of ``signoff run signoff/hvcells.toml`` (run of
2026-12-20) for each cell are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 16 20 18 16

   * - Check
     - hv_inv_1
     - hv_nand2_1
     - hv_andxor3_1
     - hv_dfrbp_1
     - hv_tap_1
   * - drc, lvs, pex, lef
     - Pass
     - Pass
     - Pass
     - Pass
     - Pass
   * - abutment
     - Pass, with sg13g2_fill_1, sg13g2_inv_1 and sg13g2_dlhq_1 beside it in
       every flip
     - Pass, as for hv_inv_1
     - Pass, as for hv_inv_1
     - Pass, as for hv_inv_1
     - Pass, as for hv_inv_1
   * - original
     - Pass, differs from all 168 kit cells
     - Pass
     - Pass
     - Pass
     - Not compared, because the cell has no device
   * - logic
     - Pass at the six corners
     - Pass at the six corners
     - Pass at the six corners
     - Pass at the six corners
     - The bench tap stands in, and its row tap_bodies_tied is met with
       0 untied regions
   * - liberty
     - Pass at tt, wcs and bcf
     - Pass at tt, wcs and bcf
     - Pass at tt, wcs and bcf
     - Pass at tt, wcs and bcf
     - Pass at tt, wcs and bcf
   * - arcs
     - Pass at tt, wcs and bcf
     - Pass at tt, wcs and bcf
     - Open under a 'tool:' row. In 18 of its delay and slew items the
       tables exceed signoff's runs by 5.2 to 13.5 %, because signoff holds
       B and C with ideal sources and char holds them through hv_inv_1.
       tests/test_andxor3.py stands in
     - Pass at tt, wcs and bcf, constraints included
     - The bench tap stands in

For the library as a whole, the rebuilt check passes on lef/hvcells.lef,
the three Liberty files and the five Verilog models. The faults check
passes on both planted faults. tap_ties_removed leaves 2 untied regions and
fails tap_bodies_tied, and delete_p4p5 leaves node Q of hv_andxor3_1 at
63.8 % to 73.8 % of VDDH and fails andxor3_q_restored at all six corners.
The routed check passes on the block (668 devices match in LVS, and the
kit's DRC finds no violation). The run ends SIGNOFF OPEN, with the arcs of
hv_andxor3_1, the spec rows weak_node_hit_rate and template_clean, whose
decks are not built, and the area goals of the undrawn cells on the
pending list. tests/test_template_deck.py runs the template deck on the
built GDS and on planted copies of it, and ``make test`` prints a step line
with the time of each step.


1 Findings of the plan's design review
======================================

The 13 findings of Design review of the architecture, section 1, are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 13 29 5 25 24

   * - No.
     - Finding
     - Failing case
     - Sev.
     - Fix or reason for none
     - Test or run
   * - 1
     - VDDH on the middle Metal3 band
     - The grid's via stack at the VDD rail lands on Metal3 at y = 3.56 to
       4.00 um. VDDH there shorts VDD or cuts it off from the straps.
     - H
     - VDDH on Metal3 rails at y = 2.94 and 4.62 um. The bands at y = 0,
       3.78 and 7.56 um (±0.22 um) hold no Metal2 to Metal5.
     - The template deck's rules band and vddh_on_rail, which the cell
       generators also run, and tests/test_template_deck.py.
   * - 2
     - Kit cells in the first block
     - The platform's synthesis, tie, buffer and clock-tree steps insert
       sg13g2 cells (−2.1 V PMOS Vgs on an HV gate, or an HV output on thin
       oxide). The routed check does not judge voltages.
     - H
     - Mapping with the library's Liberty alone, and the project's own
       OpenROAD script, which names no kit cell. No buffer before hv_buf_2.
     - The domain deck must find no LV device in the routed block. Pending
       (see below the table).
   * - 3
     - Tapless logic cells fail LVS
     - The kit's LVS and Magic join p-well to a net only through a substrate
       tie. A tapless cell's NMOS bulk falls on the global substrate.
     - H
     - Substrate ties under both VSS rails and a VDDH tie in the NWell
       island of each logic cell. hv_tap_1 is the end cap and gap tie.
     - Row tap_bodies_tied and its fault tap_ties_removed, which pass, and
       signoff's routed check of each transistor's body in the block, which
       passes.
   * - 4
     - ngspice classes fail at hot corners
     - Without P4 and P5, leakage lifts Q at ABC = 111 to 2.943 V at wcs and
       3.246 V at tl, where it passes as strong. Node M at ABC = 000 fits
       no class at ml.
     - H
     - Two operating points with 10 MΩ loads, proof at tt and wcs, and a
       restore bench with the load.
     - hvcells:spec:andxor3_q_restored at every corner,
       unbuilt:fault:delete_p4p5 and hvcells:spec:weak_node_hit_rate.
   * - 5
     - ngspice proof count overruns
     - One plain and two loaded points per node over 84 kit cells make
       50,980 points a corner, 305,880 (58 CPU minutes) at six.
     - H
     - Two points per vector and state, about 3,000 a corner, at tt and wcs
       only.
     - Step lines today are gds, lef, pinaccess, extract, lib, block,
       pytest, fo4, cin and signoff. The proof's line comes with
       unbuilt:deck:weak_node.
   * - 6
     - Critical-charge bench at six corners
     - A bench runs at every corner unless its row names fewer. 312 node
       cases at 10 steps need 18,720 transients and 49 CPU minutes.
     - H
     - Rows held to tt and wcs, a per-cell command that runs cells in
       parallel, and 10 steps in the upset spec.
     - The bench's step line (unbuilt:bench:upset).
   * - 7
     - CI budget holds only on 8 cores
     - The recounted run needs about 128 CPU minutes, at least 106 minutes
       on 2 cores against the 60-minute limit.
     - H
     - The cuts of findings 5, 6 and 8, a 20 ps maximum step in the paper
       bench, and about 90 CPU minutes (45 on 2 cores) held as counts.
     - Step lines (lib included) and the CI time of each landing. Later
       lines are pending (see below the table).
   * - 8
     - Characterisation too slow on 2 cores
     - 7 × 7 tables give 1,911 arc runs a corner, and 10-step bisection of
       7 × 7 constraint tables adds 8,820, or 25 to 31 minutes.
     - M
     - 5 × 5 tables, 3 × 3 constraint tables, and 6 bisection steps that
       start from the neighbouring point.
     - The arcs check passes on the 5 × 5 tables, and on the 3 × 3
       constraint tables of hv_dfrbp_1. Step line lib.
   * - 9
     - Sign-off confuses VDD and VDDH
     - A corner has one vdd, which the VDD pin takes by default, and VDDH
       matches no default name. VDD would see 3.3 V against Liberty's 1.2 V.
     - M
     - The locked corners carry vdd_core, and [library] biases VDDH to vdd
       and VDD to vdd_core. Kit cells in the paper bench run from vdd_core.
     - The logic check at the six corners and the liberty check, which
       pass. The paper bench is pending (unbuilt:bench:paper).
   * - 10
     - Seam guarded for NWell only
     - HV ThickGateOx must keep 0.27 um from kit tie Activ at the side
       (TGO.b) and 0.86 um between HV neighbours (TGO.e). NW.b1 applies in
       every direction.
     - M
     - A 0.43 um ThickGateOx keep-out, the NWell keep-out over the full
       height, and ``abuts`` naming three kit cells.
     - The frame's refusals in tests/test_frame.py, the abutment check, and
       the template deck's neighbour rules nwell_keepout,
       thick_oxide_keepout and placed_nwell_keepout, which pass.
   * - 11
     - Decks stop on the kit's cells
     - sg13g2_antennanp holds only diodes, which a MOS-only deck rejects.
       17 kit cells store state with no list of state nodes.
     - M
     - One device table that names the kit's non-switching devices and
       rejects any other. State nodes found on feedback loops.
     - The run on all 84 kit cells (unbuilt:run:sg13g2_stdcell), and tests
       on a diode-only cell and a latch (unbuilt:deck rows).
   * - 12
     - LEF rebuilt check has no twin
     - Each cell's LEF is built apart, but one merged LEF is committed and
       has no built twin.
     - M
     - The build also writes build/lef/hvcells.lef, which one [[rebuilt]]
       pair compares with lef/hvcells.lef.
     - The rebuilt check, which passes.
   * - 13
     - Keep-out inflates the area
     - 2.10 um of keep-out on each side, spent twice between two HV cells.
       The plan expected 14 sites (50.8 um², 9.3 times sg13g2_inv_1).
     - M
     - None in this template, because any kit cell may be placed beside an
       HV cell. A fenced-region variant is left to a later study.
     - Area goals with no bound (hvcells:goals rows) and the area table of
       etch-warden: hvcells, section 4.

The pending rows and the details behind the table are given below.

For finding 1, the template deck's band check and its planted fault are
pending (unbuilt:deck:template, unbuilt:fault:vddh_on_middle_rail).
check_power_grid passes on VSS, VDD and VDDH in the block's flow (make
block, run of 2026-12-20), and signoff's routed check passes LVS on the
block.

For finding 2, the block is placed and routed by the project's own script.
The domain deck that must run on it is pending (unbuilt:deck:domain,
unbuilt:run:routed_block_domain). The planted LV NMOS on VDDH is
unbuilt:fault:lv_nmos_on_vddh.

For finding 3, note that signoff's lvs does not judge a tap cell's ties in
its own cell. The tap bench counts the body regions of hv_tap_1 that no tie
reaches, and the faults check plants tap_ties_removed against it. The kit's
LVS netlists that the decks read come with the four unbuilt:deck rows.

For finding 4, one operating point loads each inner node with 10 MΩ to
VSS and the other with 10 MΩ to VDDH. A weak high then lies 26 to 35 %
below the rail at every corner tried. The restore bench catches the
deletion of P4 and P5.

For finding 5, sg13g2_sdfbbp_1 alone needed 13,568 operating points in the
old count. The proof's row is hvcells:spec:weak_node_hit_rate.

For finding 7, the block has its step line. Step lines for the decks
(unbuilt:deck:template, unbuilt:deck:domain, unbuilt:deck:weak_node,
unbuilt:deck:upset, unbuilt:run:sg13g2_stdcell) and the benches
(unbuilt:bench:paper, unbuilt:bench:upset) are added as each is built.

For finding 10, the abutment check adds kit neighbours only beside cells on
the kit's own site, and ``abuts`` names sg13g2_fill_1, sg13g2_inv_1 and
sg13g2_dlhq_1. The frame refuses an NWell island nearer than 2.10 um to a
side and ThickGateOx nearer than 0.43 um to any edge.

For finding 13, hv_inv_1 is drawn at 15 sites (7.20 × 7.56 um = 54.43 um²,
10.0 times the 5.44 um² of sg13g2_inv_1), one more than planned. Its VDDH
tie needs a column of its own inside the NWell island, because NW.e1
requires 0.62 um of NWell around a tie inside ThickGateOx (SG13G2 Layout
Rules, section 5.1). hv_tap_1 has 11 sites (5.28 × 7.56 um = 39.92 um²).
The fenced-region variant lets islands merge, with hv_tap_1 as the end cap.


2 Findings of the project's runs
================================

The findings of the project's runs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 13 29 5 25 24

   * - No.
     - Finding
     - Failing case
     - Sev.
     - Fix or reason for none
     - Test or run
   * - a
     - Vertical ThickGateOx spacing
     - The first abutment run found 15 TGO.e errors (below 0.86 um) between
       hv_inv_1 in two stacked double rows. ThickGateOx lay 0.42 um from
       the top and bottom edges.
     - M
     - The frame holds the 0.43 um keep-out at the top and bottom edges too.
     - The abutment check, which passes, and the refusal tests in
       tests/test_frame.py.
   * - b
     - Logic check at the wrong levels
     - The logic run drove A of hv_inv_1 to vdd_core (1.08 V at wcl) and
       judged Y at 10 % of it. 12 of the 24 steps failed at each of wcl, ml
       and tl.
     - H
     - The hv_inv_1 entry under [[cell]] in signoff/hvcells.toml sets
       ``levels``, so A swings to vdd (VDDH) and Y is judged at 10 % and
       90 % of vdd.
     - The logic check at the six corners, which passes.
   * - c
     - Step follows the input ramp
     - At tt, 0.25 ns and 0.002 pF, rise_transition was written as
       0.05836 ns against 0.05582 ns at a 1 ps step (+4.5 %).
     - M
     - A second pass at 1/20 of the faster output edge. The point now
       reads 0.05588 ns.
     - test_rule_agrees_with_the_reference in tests/test_step_rule.py,
       within 1 % of the same deck at 0.25 ps.
   * - d
     - Crossings counted from t = 0
     - An output that moves before its input edge was taken for the edge,
       with no error for the slews.
     - H
     - Edges are read in the window of their own input edge, with one
       crossing of each level.
     - The case glitch_inv in test_measure.py, before the first edge and
       before the second.
   * - e
     - Rise and fall energy unchecked
     - signoff compares only the sum of an arc's rise and fall energy, so a
       swap of the two would pass.
     - M
     - None needed in char. A deck written apart takes each edge's energy
       from VDDH.
     - test_rise_and_fall_energy_agree_with_a_second_simulation, within
       2 fJ at edges 71 fJ apart.
   * - f
     - ngspice run without a bound
     - char's run took a bound argument that it never used, so a hung run
       would stall ``make lib`` and pytest.
     - M
     - Each transient carries ngspice's ``stop after`` bound of time
       points, and reaching it is an error.
     - test_transient_at_its_bound_fails in tests/test_measure.py.
   * - g
     - Input capacitance by two methods
     - 6.36 fF by char's charge method was set against the kit's Liberty
       (2.87 fF), giving a ratio of 2.22.
     - M
     - The bench cin takes both cells by char's method (3.095 fF for
       sg13g2_inv_1, ratio 2.06).
     - test_cin_bench_figures_follow_its_charges recomputes the bench's
       figures from the charges it integrates.

In finding b the check took the cell's VDD pin as the signal supply, and
the inverter never switched. Findings c to g were found when the Liberty of
the first landing was simulated again by decks written apart from char/.


3 Cases found by reading the plan
=================================

The cases below were found by reading etch-warden architecture, sections 4
to 6. Cases 1 and 3 follow from the description of hv_andxor3_1 and its
characterisation, and case 2 from the counts of the weak-node proof.
hv_andxor3_1 is built and cases 1 and 3 have been simulated. The weak-node
deck is not built, and case 2 has not been simulated. The cases are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 13 29 5 25 24

   * - No.
     - Finding
     - Failing case
     - Sev.
     - Fix or reason for none
     - Test or run
   * - 1
     - hv_andxor3_1 delay ignores the side drivers
     - Pins B and C carry Q's current. Tables with ideal side pins give too
       short an A-to-X delay, which timing analysis cannot correct.
     - H
     - char/ holds B and C through hv_inv_1 with 5 fF on each net. signoff's
       arcs check can't hold them so, and is open under a 'tool:' row
       (hvcells:arcs:hv_andxor3_1/\*).
     - tests/test_andxor3.py, every arc at tt and A at wcs and bcf with the
       drivers, within 2 % of the tables. With ideal sources the A-to-X
       rise reads more than 4 % faster than the table, and the test fails
       if it does not.
   * - 2
     - Pooled hit rate hides the HV library
     - HV cells are less than 4 % of the pooled cases, so the pooled rate
       can meet 95 % while every HV verdict is wrong.
     - H
     - hit_rate_pct is the least of separate rates for the HV library and
       the kit cells, each split by ngspice class. The limit stays 95 %.
     - Not built (unbuilt:deck:weak_node, hvcells:spec:weak_node_hit_rate).
   * - 3
     - Slowest side state hides hold
     - Hold analysis takes the Liberty delay as the earliest arrival. An arc
       at its slowest side state lets a faster state break hold unseen.
     - H
     - One arc for each single side state with its own delay. char/ writes
       arcs this way.
     - tests/test_char.py checks that pin C of (A & B) ^ C gets one arc
       for each side state. In the run of 2026-12-20 the arcs check passes
       on hv_nand2_1, and on hv_andxor3_1 it is open under the row of
       case 1.

In case 1, with B = 1, C = 0 and A rising, Q discharges only through N3 and
N4 into pin C, and with B = C = 1 it is charged only from pins B and C. In
case 2 the ngspice classes are strong, weak and floating. In case 3, setup
analysis then finds the slowest state and hold analysis the fastest. Each
``when`` allows exactly one state, which still meets the arcs check's rule
that a delay is that of the slowest side state its ``when`` allows.


4 Findings of the review of the routability, power and cost changes
====================================================================

The findings 14 to 17 of Design review of the architecture, section 3,
came from a routed probe of the central five cells and the review that
followed it. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 13 29 5 25 24

   * - No.
     - Finding
     - Failing case
     - Sev.
     - Fix or reason for none
     - Test or run
   * - 14
     - Band clearance below the wide-metal spacing
     - A via stack's Metal5 pad is at least 0.42 um wide and 2.2 um long.
       A cell wire 0.21 um from the band runs more than 1.0 um beside it,
       where Mn.e asks for 0.24 um, so the frame would pass the cell and
       the block's DRC would fail it.
     - H
     - band_clearance_um = 0.24 in the template spec. The frame refuses a
       shape of a band's layers nearer than that to the band, and Metal4
       or Metal5 in a VDDH band, through the template deck's rules that the
       generators run. hv_dfrbp_1 was redrawn to meet it.
     - test_band_clearance_limit (0.240 and 0.235 um) in
       tests/test_template_deck.py, on the template deck's rule that the
       cell generators also run. The routed DRC is pending.
   * - 15
     - Pin net's Metal4 in neither PORT nor OBS
     - The LEF writer put a pin's own metal in PORT only where it carried
       a pin shape and wrote the rest as OBS, so the router found no
       access point on four pins and a pin net's Metal4 could fall out of
       both.
     - M
     - PORT holds every shape of the pin's net on every metal, traced
       through diffusion, poly, contacts and vias. OBS holds every other
       metal. The writer reads back its own text and fails on metal that
       lies in neither.
     - test_pin_net_on_metal4_is_in_its_port and
       test_metal_left_out_of_the_text_is_refused in
       tests/test_abstract.py, signoff's lef check, and the pin-access
       check of ``make test``.
   * - 16
     - Strap guarantee only on the top metals
     - A VDDH strap on Metal4 crosses the clock trunk of hv_dfrbp_1
       outside the bands.
     - M
     - strap_layers = TopMetal1 and TopMetal2 in the template spec, stated
       as a rule for users in etch-warden: hvcells, section 5.
     - block/flow.tcl stops when the grid holds a stripe on Metal2 to
       Metal5 other than the Metal3 VDDH rails, or a patch outside the
       bands. test_forbidden_shape_is_refused (a Metal4 VDDH strap among
       nine cases) and test_allowed_shape_passes in
       tests/test_grid_rules.py, and signoff's routed check.
   * - 17
     - The CI budget is about 58 minutes on 2 cores, not 44
     - Counted per cell from measured costs, the Liberty step of the full
       library alone is about 25 CPU minutes, and signoff's checks grow to
       about 23 with ten more cells.
     - M
     - The step rule of char (one transient for each arc, a largest step
       of 200 ps with trtol 0.05) and one ngspice process for each
       constraint search, which cut the Liberty step of the five cells
       from 1,922 ngspice processes to 297 (README, section 7).
     - The step lines of ``make test`` (gds, lef, pinaccess, extract, lib,
       block, pytest, fo4, cin and signoff) and char's cost print of
       processes, transients and CPU seconds for each cell and corner.
       tests/test_step_rule.py holds the rule to 1 % of a 0.25 ps
       reference.
