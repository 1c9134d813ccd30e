============
Decks manual
============

The decks are Python programs on klayout.db under decks/. Each checks what
the kit's DRC and LVS decks cannot see in a double-height 3.3 V cell or in a
block that places one, and each is run as ``python -m decks.NAME`` with its
inputs named on the command line. The template deck is built. The domain,
weak-node and upset decks are open rows of signoff/pending.

1 Reports
=========

A run writes build/reports/NAME.txt and the same findings as
build/reports/NAME.lyrdb, KLayout's marker database, which opens over the
layout in KLayout's marker browser. The text report holds the lines below,
in this order.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Line
     - Holds
   * - ``# input``, ``# rule``
     - each input file, and each rule with what it holds
   * - ``checked``
     - a cell or layout that was checked, with its size and its least distances
   * - ``not-checked``
     - a cell that was read and not checked, with the reason
   * - ``finding``
     - the target, the rule, the place as a box in um, the measured value, the spec's value
   * - ``rule NAME findings N``
     - the count under each rule, zeros too
   * - ``findings N``
     - the count over every target

A missing or unreadable input, a spec key that is absent, a cell with no
prBoundary, a label that lies on no shape of its metal, a LEF that can't be
read or a site LEF with no SITE ends the run with a message that names the
file, a non-zero exit status and no report. A report of an earlier run is
removed before anything else, a wrong command line included, so that a
stopped run leaves none.

2 Template deck
===============

2.1 Running
-----------

``make template`` runs the deck on the built library, its own placement and
the routed block, and fails when the findings pass the locked row
template_clean. ``make template-check`` does the same on what is built
without building anything again. The command line is as follows.

.. code-block:: sh

   python -m decks.template --cells build/gds/*.gds --lef build/lef/hvcells.lef \
       --site-lef lef/hvcells_site.lef --spec spec/template.toml \
       --kit $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
       --placed build/block/6_final.gds --foreign <kit GDS> \
       [--limit signoff/hvcells.limits.toml] [--figure] [--array-out FILE]

``--kit`` gives the library whose NWell is placed beside every cell.
``--foreign`` gives another library whose cells are each listed as not
applicable when they are single-height, and checked as library cells when
they are of the template's height. ``--limit`` exits 1 when the count passes
the max of the [[spec]] row whose figure is ``template.findings``.
``--figure`` prints ``findings = N`` for signoff.

2.2 Checks on a library cell
----------------------------

Nets are traced from the cell's labels through Metal1 to TopMetal2 and
their vias. The rail boxes are 0.44 um high about y = 0, 3.78 and 7.56 um
across the whole prBoundary, and the VDDH rail boxes about y = 2.94 and
4.62 um. The rules on a cell are listed below with the spec keys they read.

.. list-table::
   :header-rows: 1
   :widths: 22 56 22

   * - Rule
     - Holds
     - Spec keys
   * - height
     - prBoundary and the LEF's SIZE are 7.56 um high
     - height_um
   * - site_grid
     - prBoundary and the LEF's SIZE are a whole number of sites wide
     - site_width_um
   * - site
     - the macro names HvDoubleSite, which the site LEF sizes 0.48 x 7.56 um
     - site
   * - ground_rail
     - Metal1 of VSS covers both outer rails, and full-width Metal1 there is no wider than a rail
     - ground, rail_width_um
   * - middle_rail
     - Metal1 of VDD covers the middle rail, full-width Metal1 there is no wider than the rail,
       and no other net's label is on it
     - pass_through
   * - middle_rail_touched
     - no Cont, Via1 or other Metal1 meets the middle rail
     -
   * - vddh_layer
     - every VDDH label is on Metal2 or Metal3
     - high_layers
   * - vddh_rail
     - Metal3 of VDDH covers both VDDH rails
     - vddh_rail_centres_um, vddh_rail_width_um
   * - vddh_on_rail
     - Metal1 of VDDH meets no rail box
     -
   * - band
     - no Metal2 to Metal5 in a rail band, and no Metal4 or Metal5 in a VDDH band
     - rail_band_layers, vddh_band_layers
   * - band_clearance
     - other shapes of a band's layers keep 0.24 um from the band
     - band_clearance_um
   * - thick_oxide_keepout
     - ThickGateOx keeps 0.43 um from each edge
     - thick_oxide_keepout_um
   * - nwell_keepout
     - HV NWell keeps 1.80 um from the kit's NWell footprint beside both sides
     - nwell_keepout_um, neighbour_library
   * - tie_to_neighbour
     - a substrate tie inside ThickGateOx keeps 0.62 um from that footprint
     - tie_to_neighbour_nwell_um

The cell generators run the rules band, band_clearance,
thick_oxide_keepout, nwell_keepout and tie_to_neighbour on each cell before
they write it, so those rules have one implementation and a cell that
breaks one is not built. The rules on rails, nets and the LEF run only in
the deck, which lets a planted fault such as vddh_on_middle_rail be built
and found.

The footprint is measured on the ``--kit`` GDS. It reaches 0.30 um past a
side and spans y = 1.595 to 4.17 um in the lower row and its mirror in the
upper one, and it runs on past the side, because the row goes on. HV NWell
is NWell that touches ThickGateOx, as the template spec defines it, and also
NWell that holds diffusion of the VDDH net. The second part takes in the
well of hv_tap_1, which holds the VDDH well tie and no thick-oxide device,
so its well would otherwise go unchecked. A substrate tie is Activ under
pSD outside NWell.

2.3 Checks on a placed layout
-----------------------------

The deck builds its own placement and checks it with every layout given by
``--placed``. In its placement every library cell stands in each of its four
orientations between the kit cells of widest NWell overhang (sg13g2_dlhq_1
and sg13g2_slgcp_1, 0.30 um), each of those as a lower unflipped and an
upper flipped cell and in both mirrors, and every library cell stands beside
every other one in each pair of orientations. Each test takes a double row,
and the rows abut, so kit cells also sit above and below HV cells. Today it
holds 480 double rows and 1,200 cells.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Rule
     - Holds
   * - placed_nwell_keepout
     - HV NWell keeps 1.80 um from every NWell that is not HV
   * - placed_vddh_on_rail
     - Metal1 of the VDDH net, traced from every label after flattening, meets no rail box of a placed cell

Wells are sorted cell by cell before the layout is flattened. A cell's NWell
is HV where it touches that cell's ThickGateOx or holds that cell's VDDH
diffusion, so a kit well that overlaps an HV island in a placement stays a
kit well and is reported at 0 um. The rail boxes of a placement are taken
from each placed cell's prBoundary, at its lower and upper edges and, for a
cell of the template's height, at its middle.

2.4 What the deck does not check
--------------------------------

The deck makes no check that signoff or the kit's decks make. The LEF SIZE
is compared with the spec and not with the GDS, because the size of an
abstract against its layout is signoff's lef check, as are pins and
obstructions. Spacing and enclosure rules are the kit's DRC, and whether the
labelled nets match the schematic is LVS. The deck does not check that a
VDDH track on Metal2 is a track of its own, only that it keeps out of the
bands. The routed block holds no kit cell today, so its placed_nwell_keepout
check measures nothing (0 other NWell regions), and a flattened layout
given by ``--placed`` loses the cell-by-cell sorting of wells.

2.5 Results
-----------

The results below are from ``make template`` in the decks step of the
clean-clone CI run of commit e4e8498 (2026-12-21, 2 cores), on the built
library, the deck's own placement, the routed block crc8_rm and the 84
cells of sg13g2_stdcell. The step took 3 s. On the same build, the deck's
functions run one at a time took 0.05 CPU s for the five library cells,
2.2 CPU s for its own placement and 0.3 CPU s for the routed block.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Target
     - Findings
     - Least distances (spec)
   * - hv_inv_1, hv_nand2_1
     - 0
     - HV NWell to kit NWell 1.800 um (1.80), ThickGateOx to edge 0.430 um (0.43)
   * - hv_andxor3_1
     - 0
     - HV NWell 1.800 um, ThickGateOx 0.430 um, band metal 0.240 um (0.24)
   * - hv_dfrbp_1
     - 0
     - HV NWell 1.830 um, tie to kit NWell 0.620 um (0.62), band metal 0.240 um (0.24)
   * - hv_tap_1
     - 0
     - HV NWell 1.800 um
   * - template_array
     - 0
     - HV NWell to kit NWell 1.800 um
   * - crc8_rm
     - 0
     - no kit NWell in the block
   * - sg13g2_stdcell, 84 cells
     - not checked
     - single-height, 3.78 um high

The planted fault vddh_on_middle_rail, run on a patched copy with the same
command, gave 167 findings (middle_rail 1, middle_rail_touched 2,
vddh_layer 1, vddh_rail 2, vddh_on_rail 1 and placed_vddh_on_rail 160).
