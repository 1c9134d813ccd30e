# etch-warden: hvcells

hvcells is a 3.3 V cell library for IHP SG13G2. Its cells are built on the
thick-oxide devices sg13_hv_nmos and sg13_hv_pmos, run from VDDH = 3.3 V and
are two rows of the kit's CoreSite tall, so they sit in the 1.2 V rows of a
block beside the kit's own sg13g2_stdcell cells. The library is meant for
3.3 V control logic on a radiation-exposed board. Four KLayout decks, which
check what the kit's DRC and LVS decks cannot see, are planned beside it.

## 1 Commands

Both commands are run from the repository's root and do their own set-up.

| Command     | Does                                                                                  |
|-------------|---------------------------------------------------------------------------------------|
| `make`      | builds every view: GDS, LEF, extracted netlists, Liberty at tt, wcs and bcf, Verilog models |
| `make test` | builds, runs pytest, runs the FO4 and cin benches, prints signoff/pending, and runs the sign-off |

Both read `$PDK_ROOT` (the folder that holds ihp-sg13g2) and `$PYTHON_EXE`
from the environment and stop when either is unset. `make test` prints a
`== step NAME SECONDS` line for each step (gds, lef, extract, lib, pytest,
fo4, cin and signoff) and fails when the sign-off fails. `.ci/run` checks the
tools and calls `make test`.

## 2 Tools

The tools below must be on the machine. The Python packages for the tests
are pinned in requirements-test.txt and installed by `make test` into
build/venv.

| Tool                     | Used for                                                       |
|--------------------------|----------------------------------------------------------------|
| IHP SG13G2 PDK           | rules, models, the kit's cells, under `$PDK_ROOT/ihp-sg13g2`   |
| KLayout (Python klayout) | the PCells and layout generators, the LEF writer, the tests    |
| ngspice 45               | characterisation and benches, with the kit's OSDI models       |
| Magic and Netgen         | extraction and LVS, called by `signoff`                        |
| `signoff`                | the project's sign-off                                          |
| Python 3.11, GNU make    | `$PYTHON_EXE`, a Python with klayout, runs the scripts         |

## 3 Sign-off

`signoff run signoff/hvcells.toml` is the project's sign-off. It runs the
kit's KLayout DRC deck, LVS by Magic extraction and Netgen (not the kit's
LVS deck), the abutment, LEF, Liberty and arc checks, the benches and the
planted faults. Its last line states the verdict, and only a line
that reads SIGNOFF PASS means the library is signed off. While rows remain
in signoff/pending the verdict is SIGNOFF OPEN, and no release is cut.

The files signoff/hvcells.limits.toml, signoff/pending and spec/*.toml are
the locked specification. The project may drop or narrow pending rows, and
may add only rows whose reason starts with 'tool:'.

## 4 Cells

The cells drawn so far are listed below. Areas are from the sign-off run of
2026-12-19 (signoff 1.6c, SIGNOFF OPEN), and the kit's figure is the area of
sg13g2_inv_1 in the kit's LEF.

| Cell         | Function | Sites | Size (um)   | Area (um2) | Ratio to sg13g2_inv_1 (5.44 um2) |
|--------------|----------|------:|-------------|-----------:|---------------------------------:|
| hv_inv_1     | Y = !A   |    15 | 7.20 x 7.56 |      54.43 |                             10.0 |
| hv_tap_1     | ties     |    11 | 5.28 x 7.56 |      39.92 |                              7.3 |

hv_inv_1 has two NMOS fingers of 0.44/0.45 um, one near each VSS rail, and
one PMOS of 2.66/0.40 um that crosses under the middle rail. Its switching
threshold is near VDDH/2 at tt. Every logic cell carries its own substrate
ties under both VSS rails and a VDDH NWell tie in its island, as the kit's
cells do. hv_tap_1 holds the same ties with no devices and is placed at the
ends of HV row segments and in gaps wider than the tie distance of the
SG13G2 Layout Rules (section 7.2, LU.a and LU.b).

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

| Item            | Value                                                                   |
|-----------------|-------------------------------------------------------------------------|
| Site            | HvDoubleSite, 0.48 x 7.56 um, SYMMETRY X Y (lef/hvcells_site.lef)      |
| VSS rails       | Metal1, 0.44 um, centred on y = 0 and 7.56 um, substrate ties below    |
| VDD rail        | Metal1, 0.44 um, centred on y = 3.78 um, touched by nothing in the cell |
| VDDH rails      | Metal3, 0.44 um, centred on y = 2.94 and 4.62 um                       |
| Rail bands      | y = 0, 3.78 and 7.56 um, each +-0.22 um, free of Metal2 to Metal5      |
| NWell keep-out  | 2.10 um from the left and right edges                                   |
| ThickGateOx     | 0.43 um from every edge                                                 |

The NWell keep-out is NW.b1 (1.80 um) plus the 0.30 um by which the kit's
NWell reaches past a kit cell's side, measured on the kit's GDS at build
time. The ThickGateOx keep-out is held at the top and bottom edges too,
because two double rows meet there and TGO.e (0.86 um) applies across the
edge. Nets cross the middle rail only in GatPoly or Activ, because the rail
band holds no Metal2 to Metal5.

## 6 Characterisation

char/ writes NLDM Liberty from ngspice runs on the netlists of `signoff
extract`, one ngspice process with one thread for each pass of an arc at a
corner, and as many workers as the machine has cores. The corners are those of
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
slowest state and hold analysis the fastest. A cell whose side inputs carry
channel current (hv_andxor3_1) will be characterised with those inputs
driven through hv_inv_1. Leakage is written for every input state, and the
cell's figure is the largest of them.

The time step follows the output edge. Each point is first run with a
largest step of 1/25 of the input ramp (at most 20 ps), and a point whose
step is coarser than 1/16 of its faster output edge (20 % to 80 %) is run
again at 1/20 of it, in three passes at most. A point still too coarse
after them stops the run. Every transient carries a bound of accepted time
points (ngspice's `stop after`, four per largest step of the run plus
2,000), and a run that reaches it fails.

Each edge is read from the waveform between the start of its own input
edge and the start of the next one. Inside that window the input must
cross 50 % once, and the output must cross 20 %, 50 % and 80 % of VDDH once
each, in the expected sense. An output that moves before its input edge is
therefore not taken for the edge, and any second crossing stops the run.

The Verilog models, with specify blocks read from the middle of the built
tt tables, are written to build/verilog, compared with the committed models
by signoff's rebuilt check, and copied over them by `make specify`.

## 7 Open items

Every figure not yet met and every part of the plan not yet built is a row
of signoff/pending, which `make test` prints. The routed block, the four
decks with their planted faults, the paper and critical-charge benches, and
the remaining cells are open.
