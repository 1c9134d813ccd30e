# ----------------------------------------------------------------------------
#  hv_nand2_1.py    layout of the 3.3 V two-input NAND
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pcells import cellgen, draw                      # noqa: E402
from pcells import hvcells_pcells as pc               # noqa: E402
from pcells import rules as r                         # noqa: E402

NAME = "hv_nand2_1"
SITES = 16
WN, LN = 0.44, 0.45       # each NMOS of the two stacks
WP, LP = 2.66, 0.40
TIE_W, TIE_H = 0.30, 0.42 # Act.d sets the height
PIN_REACH = 1.40          # both input pins reach into the keep-out for router access
JOG_WIDTH = 0.25          # poly of the gate jogs in the upper gap
JOG_CLEAR = 0.10          # jog to Activ, Gat.d with some margin


def build(template):
    t = template
    width = SITES * t.site_width
    cell = cellgen.Cell(NAME, t)
    mid = t.row_height

    def flip(y):
        return t.height - y

    # vertical plan
    tgo_low = max(pc.SUBTIE_HALF + r.TGO_TO_ACTIV, t.tgo_keepout)
    n_low = tgo_low + r.TGO_OVER_GATE
    n_high = n_low + WN
    well_low = n_high + r.NW_TO_NACTIV_HV
    p_low = well_low + r.NW_OVER_PACTIV_HV
    p_high = flip(p_low)
    if abs(p_high - p_low - WP) > 1e-6:
        raise ValueError(f"the PMOS spans {p_high - p_low:.3f} um between the wells, not WP = {WP}")
    rail_clear = t.rail_width / 2 + r.M1_SPACE_WIDE + r.M1_ENDCAP
    skip = (mid - rail_clear - p_low, mid + rail_clear - p_low)

    # The well tie sits in the upper gap, above the PMOS and its pSD, on a
    # tongue of the island. A tie beside the PMOS would cost a 17th site. The
    # upper NMOS stack moves right to clear the tongue, so its gates jog.
    keepout = pc.tpl.island_keepout(t)
    island = (keepout, well_low, width - keepout, flip(well_low))
    device_x = island[2] - r.NW_OVER_PACTIV_HV - pc.mos_geometry("pmos", WP, LP, 2).activ[2]
    tie_x = island[0] + r.NW_OVER_TIE_HV
    tie_low = flip(p_low - r.PSD_OVER_PGATE_HV - r.PSD_TO_NACTIV_NW)
    tongue = (island[0], island[3], tie_x + TIE_W + r.NW_OVER_TIE_HV,
              tie_low + TIE_H + r.NW_OVER_TIE_HV)
    shifted_x = tongue[2] + r.NW_TO_NACTIV_HV
    thick_oxide = (t.tgo_keepout, tgo_low, width - t.tgo_keepout, flip(tgo_low))
    if device_x < tie_x - 1e-6:
        raise ValueError("the PMOS does not fit in its NWell island")

    # devices, gate A left of gate B in every stack
    nmos_low = cell.mos(["XN0", "XN1"], device_x, n_low, "nmos", WN, LN, gates=2,
                        contacted="cnc")
    nmos_high = cell.mos(["XN2", "XN3"], shifted_x, flip(n_low), "nmos", WN, LN, gates=2,
                         contacted="cnc", mirror=True)
    pmos = cell.mos(["XP0", "XP1"], device_x, p_low, "pmos", WP, LP, gates=2, skip=skip)
    cell.place("HvNTie", tie_x, tie_low, width=TIE_W, height=TIE_H)
    if nmos_high.activ[2] + r.TGO_OVER_ACTIV > thick_oxide[2] + 1e-6:
        raise ValueError("the upper NMOS stack leaves the ThickGateOx")

    # lower gate columns on the overlap of the NMOS and PMOS gates
    columns = []
    for n_gate, p_gate in zip(nmos_low.gates, pmos.gates):
        x0, x1 = max(n_gate[0], p_gate[0]), min(n_gate[1], p_gate[1])
        cell.box("GatPoly", x0, n_high, x1, p_low)
        columns.append((x0, x1))

    # upper gate jogs, A nearer the NMOS so that the two never cross
    jog_a = flip(n_high) - JOG_CLEAR
    jog_b = p_high + JOG_CLEAR
    for n_gate, p_gate, (top, bottom) in zip(nmos_high.gates, pmos.gates,
                                             [(jog_a, jog_a - JOG_WIDTH),
                                              (jog_b + JOG_WIDTH, jog_b)]):
        cell.box("GatPoly", p_gate[0], p_high, p_gate[1], top)
        cell.box("GatPoly", p_gate[0], bottom, n_gate[1], top)
        cell.box("GatPoly", n_gate[0], bottom, n_gate[1], flip(n_high))
    if jog_a - JOG_WIDTH - (jog_b + JOG_WIDTH) < r.GAT_SPACE - 1e-6:
        raise ValueError("the upper gate jogs are too close")

    # Y drain strips on the PMOS drain
    half = r.CONT / 2 + 0.05
    drain_p = pmos.column_centre(1)
    y_x0, y_x1 = drain_p - half, drain_p + half

    # input pads inside the lower gate columns, clear of the Y strip
    pad_y = (n_high + well_low) / 2 + 0.10
    cont_a = min(columns[0][1] - r.POLY_OVER_CONT, y_x0 - r.M1_SPACE) - r.CONT
    cont_b = max(columns[1][0] + r.POLY_OVER_CONT, y_x1 + r.M1_SPACE)
    if cont_a < columns[0][0] + r.POLY_OVER_CONT - 1e-6:
        raise ValueError("the A contact does not fit in its gate column")
    if cont_b + r.CONT > columns[1][1] - r.POLY_OVER_CONT + 1e-6:
        raise ValueError("the B contact does not fit in its gate column")
    for cont_x in (cont_a, cont_b):
        cell.box("Cont", cont_x, pad_y - r.CONT / 2, cont_x + r.CONT, pad_y + r.CONT / 2)
    cell.pin("Metal1", "A", PIN_REACH, pad_y - 0.20, cont_a + r.CONT, pad_y + 0.20)
    cell.pin("Metal1", "B", cont_b, pad_y - 0.20, width - PIN_REACH, pad_y + 0.20)

    # sources to the ground rails
    (n_run,) = nmos_low.runs()
    (n_run_high,) = nmos_high.runs()
    source_x = nmos_low.column_centre(2)
    cell.box("Metal1", source_x - half, 0.0, source_x + half, n_run[1] + r.M1_ENDCAP)
    source_x = nmos_high.column_centre(2)
    cell.box("Metal1", source_x - half, n_run_high[0] - r.M1_ENDCAP, source_x + half, t.height)

    # output: NMOS drain across to the PMOS drain, in each half
    p_runs = pmos.runs()
    drain_n = nmos_low.column_centre(0)
    cell.pin("Metal1", "Y", drain_n - half, n_run[0] - r.M1_ENDCAP, y_x1, n_run[1] + r.M1_ENDCAP)
    cell.pin("Metal1", "Y", y_x0, n_run[0] - r.M1_ENDCAP, y_x1, p_runs[0][1] + r.M1_ENDCAP)
    drain_n = nmos_high.column_centre(0)
    cell.pin("Metal1", "Y", y_x0, n_run_high[0] - r.M1_ENDCAP, drain_n + half,
             n_run_high[1] + r.M1_ENDCAP)
    cell.pin("Metal1", "Y", y_x0, p_runs[1][0] - r.M1_ENDCAP, y_x1, n_run_high[1] + r.M1_ENDCAP)

    # well tie up to the left PMOS source
    left_source = pmos.column_centre(0)
    right_source = pmos.column_centre(2)
    cell.box("Metal1", tie_x + TIE_W / 2 - half, p_runs[1][1] - r.CONT, left_source + half,
             tie_low + TIE_H / 2 + r.CONT / 2 + r.M1_ENDCAP)

    # PMOS sources to the VDDH rails
    for rail in t.vddh_centres:
        for source in (left_source, right_source):
            draw.via_stack(cell.top, source, rail, top="Metal3")

    islands = [island, tongue]
    cell.place("HvFrame", 0.0, 0.0, width=width, islands=pc.format_boxes(islands),
               thick_oxide=pc.format_boxes([thick_oxide]))
    return cell


if __name__ == "__main__":
    sys.exit(cellgen.main(NAME, build))
