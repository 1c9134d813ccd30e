# etch-warden: hvcells

hvcells is a 3.3 V cell library for IHP SG13G2. Its cells are built on the
thick-oxide devices sg13_hv_nmos and sg13_hv_pmos, run from VDDH = 3.3 V and
are two rows of the kit's CoreSite tall, so they sit in the 1.2 V rows of a
block beside the kit's own sg13g2_stdcell cells. The library is meant for
3.3 V control logic on a radiation-exposed board. Four KLayout decks check
what the kit's DRC and LVS decks cannot see. The template deck is built, and
the domain, weak-node and upset decks are planned.

## 1 Commands

Both commands are run from the repository's root and do their own set-up.

| Command     | Does                                                                                  |
|-------------|---------------------------------------------------------------------------------------|
| `make`      | builds every view: GDS, LEF, extracted netlists, Liberty at tt, wcs and bcf, Verilog models |
| `make test` | builds, checks pin access, routes the block, runs the decks, runs pytest, runs the FO4 and cin benches, prints signoff/pending, and runs the sign-off |

Both read `$PDK_ROOT` (the folder that holds ihp-sg13g2) and `$PYTHON_EXE`
from the environment and stop when either is unset. `make test` prints a
`== step NAME SECONDS` line for each step (gds, lef, pinaccess, extract,
lib, block, decks, pytest, fo4, cin and signoff) and fails when the sign-off fails. `.ci/run` checks the
tools and calls `make test`.

## 2 Tools

The tools below must be on the machine. The Python packages for the tests
are pinned in requirements-test.txt and installed by `make test` into
build/venv. pytest runs one pytest-xdist worker for each core that the
process may use (those that taskset leaves it), and every test writes only
in its own temporary folder.

| Tool                     | Used for                                                       |
|--------------------------|----------------------------------------------------------------|
| IHP SG13G2 PDK           | rules, models, the kit's cells, under `$PDK_ROOT/ihp-sg13g2`   |
| KLayout (Python klayout) | the PCells and layout generators, the LEF writer, the decks, the tests |
| ngspice 45               | characterisation and benches, with the kit's OSDI models       |
| Magic and Netgen         | extraction and LVS, called by `signoff`                        |
| OpenROAD and OpenSTA     | the pin-access check, placement and routing of the block, STA  |
| Yosys                    | mapping of the block onto the library                          |
| Icarus Verilog           | the block's mapped netlist against its RTL                     |
| `signoff`                | the project's sign-off                                          |
| Python 3.11, GNU make    | `$PYTHON_EXE`, a Python with klayout, runs the scripts         |

## 3 Sign-off

`signoff run signoff/hvcells.toml` is the project's sign-off. It runs the
kit's KLayout DRC deck, LVS by Magic extraction and Netgen (not the kit's
LVS deck), the abutment, LEF, Liberty and arc checks, DRC and LVS of the
routed block, the benches and the planted faults. Its last line states the verdict, and only a line
that reads SIGNOFF PASS means the library is signed off. While rows remain
in signoff/pending the verdict is SIGNOFF OPEN, and no release is cut.

The files signoff/hvcells.limits.toml, signoff/pending and spec/*.toml are
the locked specification. The project may drop or narrow pending rows, and
may add only rows whose reason starts with 'tool:'.

## 4 Cells

The cells drawn so far are listed below. Areas are from the sign-off run of
2026-12-20 (signoff 1.6c, SIGNOFF OPEN), and the kit's figure is the area of
sg13g2_inv_1 in the kit's LEF.

| Cell         | Function          | Sites | Size (um)   | Area (um2) | Ratio to sg13g2_inv_1 (5.44 um2) |
|--------------|-------------------|------:|-------------|-----------:|---------------------------------:|
| hv_inv_1     | Y = !A            |    15 | 7.20 x 7.56 |      54.43 |                             10.0 |
| hv_nand2_1   | Y = !(A & B)      |    16 | 7.68 x 7.56 |      58.06 |                             10.7 |
| hv_andxor3_1 | X = (A & B) ^ C   |    20 | 9.60 x 7.56 |      72.58 |                             13.3 |
| hv_dfrbp_1   | Q, Q_N on rising CLK, RESET_B low clears | 43 | 20.64 x 7.56 | 156.04 | 28.7 |
| hv_tap_1     | ties              |    11 | 5.28 x 7.56 |      39.92 |                              7.3 |

hv_inv_1 has two NMOS fingers of 0.44/0.45 um, one near each VSS rail, and
one PMOS of 2.66/0.40 um that crosses under the middle rail. Its switching
threshold is near VDDH/2 at tt. hv_nand2_1 repeats the NMOS stack in each
row and places two 2.66/0.40 um PMOS side by side on a shared drain. Every
logic cell carries its own substrate ties under both VSS rails and a VDDH
NWell tie in its island, as the kit's cells do. hv_tap_1 holds the same ties
with no devices and is placed at the ends of HV row segments and in gaps
wider than the tie distance of the SG13G2 Layout Rules (section 7.2, LU.a
and LU.b).

hv_andxor3_1 is the 16-transistor hybrid gate of A Novel 3-Input AND/XOR
Gate Circuit for Reed-Muller Logic Applications (section 3), rebuilt for
the thick-oxide devices. Node Q holds !((A & B) ^ C) and drives the output
inverter. The schematic keeps the device names of the paper.

| Devices            | Path                                                         |
|--------------------|--------------------------------------------------------------|
| XP1, XP2, XP3      | A or B low, and C low, pull Q up from VDDH                   |
| XN1, XN2           | C high and A low pull Q down to VSS                          |
| XN3, XN4, XN5      | with A high, Q is passed from C (B high) or from B (C high)  |
| XP4, XP5           | with A and C high, Q is restored from B                      |
| XPA, XNA, XPC, XNC | the inverters that make A_N and C_N                          |
| XPX, XNX           | the output inverter                                          |

B and C feed node Q through channels, so a driver on those nets carries
Q's current. At ABC = 111, N3 to N5 alone pass Q one threshold short of
VDDH, and XP4 with XP5 restore it. The restore bench (benches/restore.sp)
loads Q with 10 MOhm to VSS at ABC = 111. In the sign-off run of 2026-12-20
Q reads between 99.86 % (wcs) and 99.95 % (bcf) of VDDH at the six corners.
With XP4 and XP5 deleted by the planted fault delete_p4p5 it reads 63.8 %
(wcl) to 73.8 % (ml), and the spec row andxor3_q_restored (at least 90 %)
fails. Node M floats at ABC = 000 and is pulled high only through NMOS at
011, 100 and 111. Neither state reaches the output.

hv_dfrbp_1 is a rising-edge D flip-flop with active-low asynchronous reset
(30 devices). Each latch is a transmission gate, an inverter and a NAND2 on
RESET_B in a loop. The master is transparent while CLK is low, the slave
while CLK is high, and two inverters make CLK_N and CLK_P. D passes an
inverter first, so every input pin sees only gates. Q and Q_N are buffered
by inverters as strong as hv_inv_1, so no storage net drives a pin. With
RESET_B low, MF and SB go high, which clears whichever latch holds. The
storage nets are listed below.

| Latch  | Nets (in loop order) | Holds while the latch is closed |
|--------|----------------------|---------------------------------|
| master | MA, MB, MF           | MA = !Q, MB = Q, MF = !Q (CLK high) |
| slave  | SA, SB, SF           | SA = Q, SB = !Q, SF = Q (CLK low)   |

The cell's cell.toml lists four upset-critical pairs, each with its reason.
The generator records the drain diffusion of every net as it draws it and
refuses a placement that brings two nets of a pair nearer than
pair_distance_um of spec/upset.toml (2.0 um), or a pair that names a net
the schematic lacks (pcells/upset.py). Distances are compared exactly on
the 1 nm grid, without rounding. A cell file with an unknown key is
refused, and so is a cell with a [storage] table but no pair.

Note that the net of each diffusion is the label that the generator's own
nets= list gives it, and nothing compares these labels with the drawn
wiring. A wrong label would move a pair's distance unseen. The measurement
of the pairs on the GDS, on extracted nets, is left to the upset deck,
which is not built yet. The least distances of the drawn cell, as the
generator prints them, are given below.

| Pair   | Least drain distance (um) |
|--------|--------------------------:|
| MA, MB |                      2.04 |
| MF, MB |                      2.03 |
| SA, SB |                      2.86 |
| SF, SB |                      2.03 |

Every drain of a storage net lies inside a closed guard ring of tied Activ
(the project's HvGuardRing PCell). A substrate ring tied to VSS holds the
master NMOS in the lower half, a second one holds the slave and clock NMOS
in the upper half, and an NWell ring tied to VDDH, across the middle rail,
holds every PMOS but the output pair. No poly crosses a ring, so the gates
inside take their contacts inside it. Only the output inverters stand
outside the rings.

Each half has room for five Metal3 levels between the clearance of its rail
band and the VDDH rail, so it holds four signal tracks and one row of
stacked vias up to the clock trunks on Metal4. CLK_N runs on Metal4 next to
the middle rail in each half, and CLK_P next to the outer rail, so that a
via on the row reaches its own trunk without crossing the other clock. No
Metal4 enters a VDDH band. CLK_N passes between the halves on the gate of
XPK1, which already crosses the middle rail, and CLK_P on a poly strip.

The figures at tt are given below beside the kit's cells of the nearest
function, all read from the typical Liberty files by `python -m
char.datasheet` (run of 2026-12-20 on the committed lib/ files). Delay is the
slowest arc and edge at an input transition of 0.08 ns and a load of
0.01 pF, interpolated in the kit's tables. Leakage is the worst input state.
The kit's cells run from 1.2 V and the HV cells from 3.3 V. sg13g2_xor2_1 is
a two-input XOR and stands beside hv_andxor3_1 only for scale.

| Cell         | Area (um2) | Delay (ps) | Leakage (pW) | Kit cell       | Area (um2) | Delay (ps) | Leakage (pW) |
|--------------|-----------:|-----------:|-------------:|----------------|-----------:|-----------:|-------------:|
| hv_inv_1     |      54.43 |       74.6 |         1.12 | sg13g2_inv_1   |       5.44 |       68.9 |         82.5 |
| hv_nand2_1   |      58.06 |      105.4 |         2.24 | sg13g2_nand2_1 |       7.26 |       95.7 |          165 |
| hv_andxor3_1 |      72.58 |      303.6 |         2.43 | sg13g2_xor2_1  |      14.52 |      154.4 |          195 |

The flip-flop's figures at tt are given below beside sg13g2_dfrbp_1, read
by the same command from the same files. Clock to output is the slowest edge
of CLK to Q or Q_N at 0.08 ns and 0.01 pF. Setup and hold are the larger of
the D rise and D fall tables, at 0.08 ns on both pins. The kit's area
agrees with the SIZE of sg13g2_dfrbp_1 in the kit's LEF (13.92 x 3.78 um).

| Cell       | Area (um2) | Clock to output (ps) | Setup (ps) | Hold (ps) | Leakage (pW) | Kit cell       | Area (um2) | Clock to output (ps) | Setup (ps) | Hold (ps) | Leakage (pW) |
|------------|-----------:|---------------------:|-----------:|----------:|-------------:|----------------|-----------:|---------------------:|-----------:|----------:|-------------:|
| hv_dfrbp_1 |     156.04 |                895.6 |       74.5 |      85.0 |         5.67 | sg13g2_dfrbp_1 |      52.62 |                243.4 |      123.0 |     -38.8 |          652 |

hv_dfrbp_1 is 3.0 times the area of sg13g2_dfrbp_1 and 1 % smaller than
the 22.08 x 7.14 um (157.65 um2) dfrbp_1 of a dedicated-row thick-oxide
library for the same kit (IHP-Open-PDK pull request 1103). Its clock to
output is 3.7 times the kit's. The extracted netlist puts 9.0 fF of wiring
on CLK_N and 9.1 fF on CLK_P, which are driven by inverters of 1.00/0.44 um,
and the schematic alone gives 558 ps for the same figure. The hold of D
falling is positive (85 ps), because D reaches the master through one
inverter, while the master's transmission gate closes only after CLK has
passed both clock inverters.

The figures of hv_inv_1 at tt are given below beside the kit's inverter.
The FO4 delays come from one ngspice run of benches/fo4.sp (`make fo4`) and
the input capacitances from one run of benches/cin.sp (`make cin`), both of
2026-12-19 on the netlists that `signoff extract` writes. Both cells' input
capacitance is taken by the method of char: the charge that a straight
input ramp of 0.25 ns (20 % to 80 %) delivers over an edge, with 30 fF on
the output, divided by the swing, and the larger of the two edges. The
kit's typical Liberty gives 2.87 fF for sg13g2_inv_1 by its own method. The
leakage of hv_inv_1 is from lib/hvcells_tt_3p30V_25C.lib, and that of
sg13g2_inv_1 from the kit's typical Liberty (1.20 V, 25 C).

| Figure at tt                 | hv_inv_1 (3.3 V) | sg13g2_inv_1 (1.2 V) | Ratio |
|------------------------------|-----------------:|---------------------:|------:|
| FO4 delay (ps)               |            136.5 |                 64.1 |  2.13 |
| Input capacitance (fF)       |             6.37 |                 3.10 |  2.06 |
| Leakage, worst state (pW)    |             1.12 |                 82.5 | 0.014 |

The leakage of hv_tap_1 reads 0 because the extracted netlist holds no well
diode.

## 5 Double-height template

A cell covers two kit rows, the lower one unflipped and the upper one
flipped, so VSS runs on both outer edges and the rows' VDD runs through the
middle. The values below are those of spec/template.toml.

| Item             | Value                                                                       |
|------------------|-----------------------------------------------------------------------------|
| Site             | HvDoubleSite, 0.48 x 7.56 um, SYMMETRY X Y (lef/hvcells_site.lef)           |
| VSS rails        | Metal1, 0.44 um, centred on y = 0 and 7.56 um, substrate ties below         |
| VDD rail         | Metal1, 0.44 um, centred on y = 3.78 um, touched by nothing in the cell     |
| VDDH rails       | Metal3, 0.44 um, centred on y = 2.94 and 4.62 um                            |
| Rail bands       | y = 0, 3.78 and 7.56 um, each +-0.22 um, free of Metal2 to Metal5           |
| VDDH bands       | y = 2.94 and 4.62 um, each +-0.22 um, free of Metal4 and Metal5             |
| Band clearance   | 0.24 um from each band for other metal of the band's layers                 |
| Strap layers     | TopMetal1 and TopMetal2                                                     |
| NWell keep-out   | 2.10 um from the left and right edges                                       |
| ThickGateOx      | 0.43 um from every edge                                                     |
| Tie to neighbour | 0.62 um from a kit neighbour's NWell for a substrate tie inside ThickGateOx |

The NWell keep-out is NW.b1 (1.80 um) plus the 0.30 um by which the kit's
NWell reaches past a kit cell's side, measured on the kit's GDS at build
time. The ThickGateOx keep-out is held at the top and bottom edges too,
because two double rows meet there and TGO.e (0.86 um) applies across the
edge. Nets cross the middle rail only in GatPoly or Activ, because the rail
band holds no Metal2 to Metal5.

The bands are kept free for the via stacks of a block's power grid. A stack
from a TopMetal1 strap down to a Metal1 rail or to a Metal3 VDDH rail puts
pads of 2.2 x 0.44 um on every metal between, and the band clearance is
the SG13G2 Layout Rules' Mn.e spacing to a line wider than 0.39 um. A block
that uses the library must therefore run its power straps over the cells on
TopMetal1 and TopMetal2 only. A strap on Metal2 to Metal5 would cross cell
metal outside the bands. Under that rule VDDH straps may lie over any cell
at any pitch and need no placement blockage.

The NWell that a kit cell brings past its side spans y = 1.595 to 5.965 um
in a double row (the kit's own span, and its mirror in the upper row). A
substrate tie inside ThickGateOx, such as a guard ring, keeps NW.f1
(0.62 um) from it, so it lies at least 0.92 um from the side. The layout
generators refuse a cell that breaks any of these values, through the
frame's own checks and the template deck's rules on drawn shapes (section
9).

## 6 Abstracts and pin access

lef/abstract.py writes each cell's LEF abstract from its GDS. A pin's PORT
holds every metal shape of the pin's own net, traced from its label through
diffusion, poly, contacts, metals and vias, and OBS holds all other metal.
A router may therefore land on any part of a pin's net, and no pin is
hidden under an obstruction of its own metal. The cell's own Via1 to Via4
cuts are written the same way, so that the router keeps its cuts clear of
them. The writer reads its text back and fails where drawn metal or a via
lies in neither a PORT nor the OBS.

Each signal pin carries ANTENNAGATEAREA, the thick-oxide gate area on its
net (GatPoly over Activ), and ANTENNADIFFAREA, the diffusion on its net,
both written against the kit's one antenna model. The gate areas of every
input agree with the sum of w times l over the schematic's gates on that
net (hv_inv_1 A: 1.4600 um2).

`make pinaccess` places one instance of every cell in each orientation of
a double row (R0, MY, MX and R180) in an OpenROAD block read from the kit's
technology LEF, the site LEF and the library LEF, and runs the detailed
router's pin access on Metal2 to Metal5. It fails when any signal pin has no
access point, and writes build/reports/pin_access.txt. The router stops at
the first unreachable pin of a cell, so the check runs it again with the
named pins left unconnected until a run ends. Cells are placed apart, so
access between touching neighbours is not checked.

## 7 Characterisation

char/ writes NLDM Liberty from ngspice runs on the netlists of `signoff
extract`, one ngspice process with one thread for each arc at a corner, and
one worker for each core that the process may use. The corners are those of
signoff/hvcells.limits.toml that carry a Liberty file.

| Corner | Process | VDDH (V) | VDD (V) | Temperature (C) | File                           |
|--------|---------|---------:|--------:|----------------:|--------------------------------|
| tt     | tt      |     3.30 |    1.20 |              25 | lib/hvcells_tt_3p30V_25C.lib   |
| wcs    | ss      |     2.97 |    1.08 |             125 | lib/hvcells_ss_2p97V_125C.lib  |
| bcf    | ff      |     3.63 |    1.32 |             -40 | lib/hvcells_ff_3p63V_m40C.lib  |

Tables are 5 x 5, with input transitions of 0.02, 0.08, 0.25, 0.7 and 2 ns
and loads of 0.002, 0.01, 0.03, 0.08 and 0.2 pF. Delays are taken at 50 %
and transitions from 20 % to 80 % of VDDH, driven by a straight ramp. A
non-unate arc is written as one timing group for each single side state,
with that state's `when` and its own delay, so that setup analysis finds the
slowest state and hold analysis the fastest. Leakage is written for every
input state, and the cell's figure is the largest of them.

Each energy is written in exactly one internal_power group, so that a power
tool that adds every group that applies to an event gets the simulated
energy. An arc's group holds the energy of the input edge that moves its
output, and an input pin's own group, with the side state as its `when`,
holds the energy of an input edge that moves no output (hv_nand2_1's A with
B low, for example). It comes from one run for each such state, in which
the input rises and falls twice and the second cycle is measured, because
a node that the side state leaves floating starts from its operating point
only in the first.

tests/test_power.py compares OpenSTA's report_power over a VCD of a
sequence with the VDDH energy that ngspice integrates over the same
sequence.

The side inputs B and C of hv_andxor3_1 carry node Q's channel current, so
char holds them through hv_inv_1 with 5 fF on each net, from a supply of
their own, while the switching input follows the straight ramp of the
index. The cell's cell.toml names the drivers, and the Liberty states them
in a comment of the cell. At tt, 20 ps and 30 fF, the A to X rise with B
high and C low is 314.4 ps in the table and 289.1 ps with ideal sources on
B and C (sign-off run of 2026-12-20). signoff's
arcs check holds side inputs with ideal sources and has no key for a
driver, so its items for hv_andxor3_1 stay open under a 'tool:' row of
signoff/pending. tests/test_andxor3.py stands in. It simulates every arc of
the cell at tt, and A to X at wcs and bcf, with the drivers in a deck
written apart from char, and holds the tables to 2 % at 0.08 ns and 0.01 pF.

Every arc is run once, with all its points in one ngspice process. The time
points are placed by ngspice's truncation error control at `trtol` 0.05,
with a largest step of 200 ps that only applies where nothing moves. The
same rule holds for the flip-flop's arcs and its pin energy run. Under this
rule every delay and transition agrees within 1 % with a run at a largest
step of 0.25 ps, for hv_inv_1, hv_andxor3_1 (A to X, with its drivers) and
CLK to Q and Q_N of hv_dfrbp_1, at the fastest and slowest points of the
grid at tt and wcs. `python -m char.study` runs this study and prints its
table. tests/test_step_rule.py runs the three arcs at tt and the fastest
point, where the study's errors are largest. Every transient carries a
bound of accepted time points (ngspice's `stop after`), and a run that
reaches it fails. The bound is four points per largest step of the run,
1,000 for each source edge, and 2,000 more.

Each edge is read from the waveform between the start of its own input
edge and the start of the next one. Inside that window the input must
cross 50 % once, and the output must cross 20 %, 50 % and 80 % of VDDH once
each, in the expected sense. An output that moves before its input edge is
therefore not taken for the edge, and any second crossing stops the run.

hv_dfrbp_1 is characterised by its own runs. Its arcs are CLK to Q and Q_N
(rising_edge) and RESET_B to Q (clear) and Q_N (preset), in the same 5 x 5
grid. Each point is one transient that starts from a stored 0, set by
nodesets on the storage nets. CLK rises and stores a 1, falls, D falls, and
CLK rises again to store a 0. Both outputs carry the point's load, so one
run gives the tables of both. The energy of an edge is taken from VDDH, less
leakage, the charge of the load of the output that rises, and the energy of
the same CLK or RESET_B edge when it moves no output, which the input pin's
own group holds. Q's and Q_N's groups each hold half of what is left.

Its constraints are tables over the transitions of the constrained pin and
of CLK, each 0.02, 0.25 and 2 ns (a pulse width has one index, its own
pin's). A trial works when Q makes exactly the transition that the stored
value asks for (one 50 % crossing, or none) and ends within 10 % of its
rail 3 ns after the last edge has ended. Each value is the least that works,
with times taken between the 50 % points of the two pins.

| Constraint           | Stored before | Edge under test                          | Q must end |
|----------------------|---------------|------------------------------------------|-----------:|
| setup, D rise / fall | 0 / 1         | D moves to the new value before CLK rises | 1 / 0      |
| hold, D rise / fall  | 1 / 0         | D leaves the stored value after CLK rises | 0 / 1      |
| recovery             | 0, RESET_B low | RESET_B rises before CLK rises, D high   | 1          |
| removal              | 0, RESET_B low | RESET_B rises after CLK rises, D high    | 0          |
| CLK high, CLK low    | 0             | one pulse of CLK, D high                 | 1          |
| RESET_B low          | 1             | one pulse of RESET_B                     | 0          |

Every value is found by bisection with a count limit. The first point of a
table starts from a bracket of 4.096 ns round zero and halves it 11 times.
Each next point starts from its neighbour's value with a bracket of 128 ps
and halves it 6 times, so every value is known to 2 ps. A bracket whose
upper end fails or whose lower end works is moved by its width, 16 times
at most, and a search that still has not found both outcomes stops char
with an error. A trial runs under the step rule of the arcs, and the trials
of one search share one ngspice process, which loads the models once and
changes the sources with `alter` before each transient. Every transient
starts again from the operating point of the nodesets.

Pin energy and the capacitance of D and RESET_B come from one run for each
transition, in which RESET_B, CLK and D move one at a time and Q stays at
0. The capacitance of CLK comes from the clocked arc. Leakage is written
for every input state and both stored values (12 states, since RESET_B low
stores only 0), each an operating point from nodesets for its state, and
char stops when a state does not hold its value.

char prints its cost for each cell and corner: ngspice processes, transient
analyses and the CPU seconds of the ngspice processes (user and system
time, read when each process ends). The figures of the `make lib` run of
2026-12-20 on 8 workers (140 s) are given in the table below.

| Cell         | Processes per corner | Transients (tt, wcs, bcf) | CPU s (tt, wcs, bcf)  |
|--------------|---------------------:|---------------------------|-----------------------|
| hv_inv_1     |                    2 | 25, 25, 25                | 1.3, 1.2, 1.1         |
| hv_nand2_1   |                    5 | 60, 60, 60                | 5.9, 5.6, 4.6         |
| hv_andxor3_1 |                   13 | 220, 220, 220             | 76.1, 62.8, 77.8      |
| hv_dfrbp_1   |                   78 | 648, 663, 644             | 237.6, 238.0, 252.9   |
| hv_tap_1     |                    1 | 0, 0, 0                   | 0.1, 0.1, 0.1         |

The whole run took 297 processes, 2,870 transients and 965 CPU seconds
(16.1 CPU minutes). A second run on 4 workers, under `/usr/bin/time` and
beside other jobs, took 19.1 CPU minutes for char with its ngspice
processes, of which 18.9 were ngspice. The same five cells took 1,922
processes and 66.3 CPU minutes (user and system time of char,
`/usr/bin/time`) before the step rule and the shared search process, in a
run of the same day at commit fdf509d. The flip-flop's constraint searches are most of the cost, with
593, 608 and 589 trials at tt, wcs and bcf, one process for each of the
63 table points of a corner.

tests/test_dfrbp_sweep.py simulates setup and hold of D rising at tt, at
0.25 ns on both pins, again in a deck written apart from char, over offsets
0.5 ps apart. It finds where Q stops being correct and holds the tables to
one bisection step (2 ps).

The Verilog models, with specify blocks read from the middle of the built
tt tables, are written to build/verilog, compared with the committed models
by signoff's rebuilt check, and copied over them by `make specify`.

## 8 Routed block

crc8_rm is a small 3.3 V control block that places and routes the library
in the kit's rows. An 8-bit CRC register shifts one serial bit a cycle
through x^8 + x^2 + x + 1 while `en` is high, loads `data` on `load`, and is
cleared by `rst_n` without the clock. `parity` is the Reed-Muller form
s0 s1 + s2 + s3 s4 + s5 + s6 s7 of the state, built from three hv_andxor3_1
that the RTL instantiates by name.

| Port     | Direction | Width | Function                                 |
|----------|-----------|------:|------------------------------------------|
| `clk`    | input     |     1 | clock, rising edge, 10 ns in the SDC     |
| `rst_n`  | input     |     1 | asynchronous clear, active low           |
| `load`   | input     |     1 | loads `data`, wins over `en`             |
| `en`     | input     |     1 | shifts `din` into the CRC                |
| `din`    | input     |     1 | serial data                              |
| `data`   | input     |     8 | parallel load value                      |
| `crc`    | output    |     8 | register state                           |
| `parity` | output    |     1 | Reed-Muller parity of the state          |

`make block` builds it in the steps below, and `make test` runs it before
pytest and the sign-off.

1. Yosys maps block/crc8_rm.sv with the library's tt Liberty alone
   (block/synth.ys). ABC's default mapping script stops on a library with
   no buffer, so the script maps for area with `map`. block/masters.py
   fails when the netlist holds an instance of a cell that the library's
   LEF does not define.
2. block/flow.tcl reads the kit's technology LEF, SITE CoreSite copied out
   of the kit's cell LEF, lef/hvcells_site.lef and the library's LEF and
   Liberty, so no kit cell is in the database. It runs `initialize_floorplan
   -site CoreSite -additional_sites HvDoubleSite` on a square core of whole
   double rows at 35 % logic utilisation, and tapcell with hv_tap_1 as tap
   and end cap at a distance of 20 um (LU.a and LU.b, SG13G2 Layout Rules,
   section 7.2).
3. The grid has Metal1 followpins for VSS and VDD, Metal3 VDDH rails on
   both VDDH tracks of every double row (pdngen offsets 2.94 and 4.62 um,
   centre lines), 2.2 um TopMetal1 straps of VDD and VSS at 75.6 um, a
   TopMetal1 VDDH strap 4 um inside each core edge so that pdngen's rails
   reach the end caps, and TopMetal2 straps of all three nets. The script
   stops when the grid lays a stripe on Metal2 to Metal5 other than the
   VDDH rails, or any other shape outside the bands that the template keeps
   clear (block/grid_rules.tcl). check_power_grid must pass on VSS, VDD and
   VDDH.
4. Global and detailed placement, check_placement, global routing and
   detailed routing on Metal2 to Metal5, check_antennas, then the Verilog,
   DEF and odb are written. Extraction with OpenRCX comes last, because
   `extract_parasitics` re-encodes the signal wires in the database and
   drops the patches that the router adds for the layers' minimum area.
5. block/stream.py writes the GDS with KLayout from the DEF, the kit's layer
   map and the library's GDS. No LEF geometry is used for a cell, and a
   master that no GDS holds stops the run. block/masters.py checks the odb
   as it checks the netlist.
6. block/timing.py runs OpenSTA on the routed netlist and the SPEF at tt,
   wcs and bcf, and block/report.py writes the flow's figures.

The figures of the block from the run of 2026-12-20 (`make block`) are
listed below.

| Figure                                        | Value                                   |
|-----------------------------------------------|-----------------------------------------|
| Logic cells                                   | 79 (16 hv_inv_1, 50 hv_nand2_1, 5 hv_andxor3_1, 8 hv_dfrbp_1) |
| Taps                                          | 93 hv_tap_1 (34 end caps, 59 row taps)  |
| Logic cell area                               | 5,385.14 um2                            |
| Area with taps                                | 9,097.40 um2                            |
| Core                                          | 124.32 x 128.52 um (15,915.92 um2)      |
| Die                                           | 139.44 x 143.64 um                      |
| Core utilisation, logic and taps              | 57.2 %                                  |
| Metal3 tracks taken by the VDDH rails         | 102 of 307 (33.2 %)                     |
| Detailed-router violations per iteration      | 48, 11, 3, 0                            |
| Antenna violations (check_antennas)           | 0 nets, 0 pins                          |
| check_power_grid                              | passes on VSS, VDD and VDDH             |
| Flow time (flow.tcl, 2 threads)               | 16.6 s, of which detailed routing 16.2 s |

The taps take 41 % of the placed area. Every logic cell carries its own
ties, so the 59 row taps are not needed for latch-up in this block, and
they are kept because the plan places hv_tap_1 in row gaps at the LU
distance.

Wire parasitics come from OpenROAD's extraction with the kit's OpenRCX
rules, libs.tech/librelane/openrcx/IHP_rcx_patterns.rules, the file that
the OpenROAD flow's ihp-sg13g2 platform uses as rcx_patterns.rules. The
kit's LibreLane set-up uses this file for its nominal corner and leaves its
minimum and maximum rule files commented out, so one extraction serves
every corner, and the wire RC does not follow the corner. The clock
is routed as a signal net and is propagated. The slacks are listed below
(OpenSTA, run of 2026-12-20). Hold includes the removal checks of RESET_B.

| Corner | Liberty                   | Worst setup (ns) | Worst hold (ns) | Register to register setup (ns) |
|--------|---------------------------|-----------------:|----------------:|--------------------------------:|
| tt     | hvcells_tt_3p30V_25C.lib  |           5.9028 |          1.0991 |                          7.9861 |
| wcs    | hvcells_ss_2p97V_125C.lib |           4.8015 |          1.5459 |                          6.8541 |
| bcf    | hvcells_ff_3p63V_m40C.lib |           6.4841 |          0.7737 |                          8.5432 |

The worst setup path ends at `parity` at every corner, where the SDC's
2 ns output delay sets the budget. The block's highest clock frequency at
wcs is 317.9 MHz, taken as 1 / (10 ns - 6.8541 ns) over the register to
register paths alone. Every combinational arc of the wcs critical path is
read again from the wcs Liberty tables at the slew and the effective load
that OpenSTA used, and must agree within 1 ps. The u_low arc (hv_andxor3_1,
C fall to X fall) reads 0.63949 ns in both, against 0.49583 ns for the
other edge.

tests/test_block_function.py simulates the mapped netlist with the cells'
Verilog models beside the RTL and a bitwise CRC model for 2,000 cycles
with a fixed seed (0 mismatches), and the sign-off's routed check runs
the kit's DRC deck and LVS on the streamed GDS. The domain deck has not run
on the block yet (signoff/pending).

## 9 Template deck

The template deck checks each library cell and each placed layout against
spec/template.toml, on what the kit's DRC and LVS can't tell apart: which
net each rail carries and which NWell holds thick-oxide devices. `make
template` runs it on the built cells, on a placement of its own and on the
routed block, writes build/reports/template.txt and template.lyrdb (one
finding a line, with its place, its measured value and the spec's), and
fails when the count passes the locked row template_clean.

On a library cell it checks the height and site, the width on the site
grid, VSS on both outer Metal1 rails, the middle rail on VDD with nothing
joined to it, VDDH on its Metal3 rails and on no Metal1 rail, the rail and
VDDH bands with their clearance, the ThickGateOx keep-out, and the HV NWell
and the substrate ties inside ThickGateOx against the kit's NWell placed
beside the cell in both flips. Nets are traced from the labels. On a placed
layout it checks every HV NWell against every other NWell, cell by cell,
and that no row rail carries VDDH. Its own placement puts every cell in
each orientation between sg13g2_dlhq_1 and sg13g2_slgcp_1, whose NWell
reaches furthest past a side, and beside every other cell. The deck does
not compare the LEF with the GDS, spacing rules or nets against the
schematic, which are signoff's. The decks manual in doc/ gives every rule.

The CI run of commit e4e8498 (2026-12-21, `make template` in its decks
step, 3 s) found nothing on the five cells, on the deck's own placement of 1,200 cells and on crc8_rm, and
listed the 84 cells of sg13g2_stdcell as not applicable (single-height,
3.78 um). The HV NWell of hv_inv_1, hv_nand2_1, hv_andxor3_1 and hv_tap_1
lies exactly at the keep-out (1.800 um from the kit's NWell). crc8_rm holds
no kit cell, so its NWell check has nothing to measure. The planted fault
vddh_on_middle_rail (VDDH of hv_inv_1 strapped to the middle rail) gives
167 findings. The kit's DRC passes on that copy and signoff's LVS reports
VDD and VDDH shorted.

signoff can't measure the row template_clean through a [[bench]], because
a command bench must name one cell and read its extracted netlist, and the
deck reads the GDS of every cell and no netlist. The row stays open under a
'tool:' reason, `make template` in the decks step of `make test` and
tests/test_template_deck.py stand in, and the fault is a [[fault]] whose
own command is the deck against the row's max.

## 10 Open items

Every figure not yet met and every part of the plan not yet built is a row
of signoff/pending, which `make test` prints. The domain, weak-node and
upset decks with their planted faults (delete_p4p5 is caught by the restore
row, and its weak-node part waits for the deck), the paper and
critical-charge benches, and the remaining cells are open. The row
template_clean and the arcs of hv_andxor3_1 are open under 'tool:' rows, as
sections 9 and 7 explain.

A misses:case row names a test that stays in and still runs. pytest counts
it as expected only when it fails on an assertion, so a listed case that
can't run (a missing netlist, a stopped ngspice) fails the run, and one that
passes fails until its row is dropped.
