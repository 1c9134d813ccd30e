=============
Design review
=============

The hvcells library holds 3.3 V double-height cells on sg13_hv_nmos and
sg13_hv_pmos that are placed in the 1.2 V rows of IHP SG13G2, together with
four KLayout decks that check what the kit's DRC and LVS decks cannot see.
This review lists the cases in which the template, a cell, a deck, a bench or
the sign-off setup was found to fail, each with its severity, its fix and the
test or run that must catch it. Severity is high (H) or medium (M).

At present hv_inv_1 and hv_tap_1 are drawn on the double-height frame, and
``signoff run signoff/hvcells.toml`` passes its drc, lvs, abutment, lef, pex,
original, logic, liberty, arcs, rebuilt and faults checks on both cells,
with Liberty at tt, wcs and bcf written by char/. The abutment check places
sg13g2_fill_1, sg13g2_inv_1 and sg13g2_dlhq_1 beside them in every flip.
tests/test_frame.py measures the built GDS against the template spec, and
``make test`` prints a step line with the time of each step. A part that is
not built is named below together with the row of signoff/pending that holds
it.


1 Findings of the plan's design review
======================================

The 13 findings of the plan's design review (Design review of the
architecture, section 1) are listed in the table below.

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
     - The platform's power grid stacks vias from each Metal1 rail up to the
       TopMetal1 straps, and at the VDD rail the stack lands on Metal3 between
       y = 3.56 and 4.00 um. A VDDH rail in that place either shorts VDD to
       VDDH or forces the stack out, which leaves VDD cut off from the straps.
     - H
     - VDDH runs on two Metal3 rails centred at y = 2.94 and 4.62 um. The
       bands at y = 0, 3.78 and 7.56 um (±0.22 um) are kept free of Metal2
       to Metal5.
     - The frame refuses Metal2 to Metal5 in the rail bands, and
       tests/test_frame.py measures the VDDH rails and the bands. Pending are
       the template deck's band check (unbuilt:deck:template) with its
       planted fault (unbuilt:fault:vddh_on_middle_rail), and check_power_grid
       and the routed LVS on the block (hvcells:routed).
   * - 2
     - Kit cells in the first block
     - The platform's synthesis, tie, buffer and clock-tree steps insert
       sg13g2 cells. A 1.2 V buffer would then drive an HV gate (PMOS Vgs of
       −2.1 V) or an HV output would reach thin oxide, and the routed check
       does not judge voltages.
     - H
     - The block is mapped with the library's Liberty alone and placed and
       routed by the project's own OpenROAD script, which names no kit cell.
       No buffer is inserted until hv_buf_2 exists, and the domain deck runs
       on the block.
     - The domain deck's report on the routed block, which must list no LV
       device (unbuilt:deck:domain, unbuilt:run:routed_block_domain,
       hvcells:routed), and the planted LV NMOS on VDDH
       (unbuilt:fault:lv_nmos_on_vddh).
   * - 3
     - Tapless logic cells fail LVS
     - The kit's LVS and Magic join p-well to a net only through a substrate
       tie. In a cell without one the NMOS bulk falls on the global substrate
       instead of VSS.
     - H
     - Every logic cell carries substrate ties under both VSS rails and a
       VDDH tie in its NWell island. hv_tap_1 is the end cap and the gap tie.
     - signoff's lvs, which passes on hv_inv_1 and hv_tap_1, and the planted
       fault tap_ties_removed in signoff's faults check. The kit's LVS
       netlists that feed the decks come with the decks (the four
       unbuilt:deck rows).
   * - 4
     - ngspice classes fail at hot corners
     - With P4 and P5 removed, node Q at ABC = 111 reads 2.943 V at wcs and
       3.246 V at tl because off PMOS leakage lifts it, so a degraded high
       passes as strong. Node M at ABC = 000 falls in no class at ml.
     - H
     - Two operating points with 10 MΩ from each inner node to VSS and to
       VDDH. A weak high then lies 26 to 35 % below the rail at every corner
       tried. The proof runs at tt and wcs, and a restore bench with the load
       catches the P4/P5 fault.
     - The restore row at every corner (hvcells:spec:andxor3_q_restored), the
       planted deletion of P4 and P5 (unbuilt:fault:delete_p4p5) and the
       weak-node proof (hvcells:spec:weak_node_hit_rate).
   * - 5
     - ngspice proof count overruns
     - One point per node and two loaded points per node over the 84 kit
       cells make 50,980 operating points a corner, or 305,880 (58 CPU
       minutes) at six corners. sg13g2_sdfbbp_1 alone needs 13,568.
     - H
     - Two points per vector and state, about 3,000 a corner, run at tt and
       wcs only.
     - The step line of ``make test``. Lines exist today for build, pytest
       and signoff. The proof gets its own line with the weak-node deck
       (unbuilt:deck:weak_node, hvcells:spec:weak_node_hit_rate).
   * - 6
     - Critical-charge bench at six corners
     - A bench runs at every corner unless its row names fewer. The 312 node
       cases at 10 steps then need 18,720 transients and 49 CPU minutes.
     - H
     - The bench's rows are held to tt and wcs, the bench is a per-cell
       command so cells run in parallel, and the upset spec holds 10 steps.
     - The step line of the critical-charge bench (unbuilt:bench:upset).
   * - 7
     - CI budget holds only on 8 cores
     - The recounted run needs about 128 CPU minutes, which is at least 106
       minutes on 2 cores against the 60-minute limit.
     - H
     - The cuts of findings 5, 6 and 8, a maximum step of 20 ps in the paper
       bench, and a budget of about 90 CPU minutes (45 minutes on 2 cores)
       held as counts.
     - The step lines and the CI time of each landing, which include
       Liberty (step lib). The block (hvcells:routed), the decks (the four
       unbuilt:deck rows, unbuilt:run:sg13g2_stdcell) and the benches
       (unbuilt:bench:paper, unbuilt:bench:upset) get their lines as they
       are built.
   * - 8
     - Characterisation too slow on 2 cores
     - 7 × 7 tables give 1,911 arc runs a corner, and 7 × 7 constraint
       tables by 10-step bisection add 8,820 runs, which takes 25 to 31
       minutes on 2 cores.
     - M
     - 5 × 5 tables, 3 × 3 constraint tables, and 6 bisection steps that
       start from the neighbouring point's result.
     - signoff's arcs check, which passes on the 5 × 5 tables at tt, wcs
       and bcf, and the step line lib. The constraint tables come with
       hv_dfrbp_1 (hvcells:goals:hv_dfrbp_1.area_um2).
   * - 9
     - Sign-off confuses VDD and VDDH
     - A corner has one vdd, the VDD pin takes it by default and VDDH matches
       no default name. The cell's VDD pin would then see 3.3 V while Liberty
       states 1.2 V.
     - M
     - The locked corners carry vdd_core, [library] sets the bias of VDDH to
       vdd and of VDD to vdd_core, and the kit cells of the paper bench run
       from vdd_core.
     - signoff's logic check at the six corners and its liberty check, which
       pass. The paper bench follows (unbuilt:bench:paper).
   * - 10
     - Seam guarded for NWell only
     - The kit's tie Activ reaches the kit cell's side, so HV ThickGateOx
       near the side breaks TGO.b (0.27 um), and two HV neighbours need
       0.86 um of ThickGateOx space (TGO.e). NW.b1 applies in every
       direction, and signoff's abutment places kit neighbours only beside
       cells on the kit's own site.
     - M
     - A ThickGateOx keep-out of 0.43 um in the template, the NWell keep-out
       over the full height, and ``abuts`` naming sg13g2_fill_1,
       sg13g2_inv_1 and sg13g2_dlhq_1.
     - The frame refuses NWell islands nearer than 2.10 um to a side and
       ThickGateOx nearer than 0.43 um to any edge, tests/test_frame.py
       measures both keep-outs, and signoff's abutment passes with the three
       kit cells in every flip. The template deck's neighbour check is
       pending (unbuilt:deck:template).
   * - 11
     - Decks stop on the kit's cells
     - sg13g2_antennanp contains only diodes, which a deck that knows only
       MOS devices rejects. 17 kit cells store state without any list of
       their state nodes.
     - M
     - One device table that names the kit's non-switching devices and
       rejects every other model. The decks find state nodes on the feedback
       loops themselves.
     - The decks' run on all 84 kit cells (unbuilt:run:sg13g2_stdcell) and
       deck tests on a diode-only cell and a latch, written with the decks
       (the four unbuilt:deck rows).
   * - 12
     - LEF rebuilt check has no twin
     - Each cell's LEF is built on its own while one merged LEF is
       committed, so the committed file has no built file to be compared
       with.
     - M
     - The build also writes build/lef/hvcells.lef, and one [[rebuilt]] pair
       names it with lef/hvcells.lef.
     - signoff's rebuilt check, which passes.
   * - 13
     - Keep-out inflates the area
     - The keep-out of 2.10 um on each side makes hv_inv_1 much larger than
       sg13g2_inv_1 (5.44 um²), and between two HV cells the keep-out is
       spent twice. The plan expected 14 sites (50.8 um², 9.3 times). As
       drawn, hv_inv_1 has 15 sites (7.20 × 7.56 um = 54.43 um², 10.0
       times), because its VDDH well tie needs a column of its own inside
       the NWell island (NW.e1, 0.62 um inside ThickGateOx, SG13G2 Layout
       Rules, section 5.1). hv_tap_1 has 11 sites (5.28 × 7.56 um =
       39.92 um²).
     - M
     - None in this template, because any kit cell may be placed beside an
       HV cell. A variant for fenced HV regions, with merging islands and
       hv_tap_1 as the end cap, is left to a later study.
     - The area goal of every cell, recorded with no bound (the
       hvcells:goals rows), and the area table of the datasheet (README,
       section 4).


2 Findings of the project's runs
================================

The findings of the project's own runs are listed in the table below.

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
     - Found by the first abutment run of sign-off, which reported 15 TGO.e
       errors (ThickGateOx space below 0.86 um) between hv_inv_1 in one
       double row and hv_inv_1 in the double row above. The template holds
       the 0.43 um keep-out at the left and right edges only, and the first
       layout had ThickGateOx 0.42 um from the top and bottom edges.
     - M
     - The frame holds the same 0.43 um at the top and bottom edges.
     - signoff's abutment check, which now passes, and the frame's refusal
       tests (tests/test_frame.py).
   * - b
     - Logic check at the wrong levels
     - Found by signoff's logic run. The check took the cell's
       VDD pin as the signal supply, so it drove A of hv_inv_1 to the
       corner's vdd_core (1.08 V at wcl) and judged Y against 10 % of that.
       The inverter never switched, and 12 of the 24 steps failed at each of
       wcl, ml and tl.
     - H
     - The hv_inv_1 entry under [[cell]] in signoff/hvcells.toml sets
       ``levels``, so inputs swing from 0 to vdd (VDDH) and outputs are
       judged at 10 % and 90 % of vdd.
     - signoff's logic check at the six corners, which passes.


3 Cases from the second review of the plan
==========================================

The cases raised in "Cases from a second review of the plan" that held for
the plan are listed in the table below. Each was
found by reading the plan, and nothing has been simulated for any of them
on hv_andxor3_1 or the weak-node deck yet, because neither is built.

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
     - Pins B and C carry the current of node Q. With B = 1, C = 0 and A
       rising, Q discharges only through N3 and N4 into pin C, and with
       B = C = 1 it is charged only from pins B and C. The tables take A's
       slew and the load with ideal side pins, so the real A-to-X delay
       through a driven pin is longer and timing analysis has no way to add
       the difference. Found by reading the plan, sections 4 and 5.
     - H
     - Characterise hv_andxor3_1 with B and C driven through hv_inv_1 at a
       stated net load, and run the arcs check with the same drivers. Built
       with the cell.
     - Not built and not simulated. Held by
       hvcells:goals:hv_andxor3_1.area_um2 (the cell is not drawn) and
       hvcells:spec:andxor3_q_restored.
   * - 2
     - Pooled hit rate hides the HV library
     - The HV cells make up less than 4 % of the pooled cases of the
       weak-node proof, so the pooled rate can meet the 95 % limit even when
       every verdict on the HV library is wrong. Found by arithmetic on the
       plan's counts.
     - H
     - Report hit_rate_pct as the least of separate rates for the HV library
       and for the kit cells, each also split by ngspice class (strong, weak,
       floating), and keep the 95 % limit. Built with the deck.
     - Not built and not simulated. Held by unbuilt:deck:weak_node and
       hvcells:spec:weak_node_hit_rate.
   * - 3
     - Slowest side state hides hold
     - Every non-unate arc carries the delay of its slowest side state, but
       hold analysis takes the Liberty delay as the earliest arrival, so a
       faster side state can break hold unseen. Found by reading the plan,
       section 5.
     - H
     - One timing arc for each single side state, each with its own delay,
       so setup finds the slowest and hold the fastest. This still meets the
       rule that a delay is that of the slowest side state its ``when``
       allows, because each ``when`` allows exactly one state. char/ already
       writes arcs this way.
     - The arc list of char/ for (A & B) ^ C in tests/test_char.py. Not
       simulated on hv_andxor3_1, which is held by
       hvcells:goals:hv_andxor3_1.area_um2.
