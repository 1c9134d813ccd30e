# ----------------------------------------------------------------------------
#  hv_inv_1.py    layout of the 3.3 V inverter
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pcells import cellgen, draw                      # noqa: E402
from pcells import hvcells_pcells as pc               # noqa: E402
from pcells import rules as r                         # noqa: E402

NAME = "hv_inv_1"
SITES = 15
WN, LN = 0.44, 0.45       # each of the two NMOS fingers
WP, LP = 2.66, 0.40
PIN_A_LEFT = 1.40         # the input pin reaches into the keep-out for router access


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

    # horizontal plan
    keepout = pc.tpl.island_keepout(t)
    island = (keepout, well_low, width - keepout, flip(well_low))

    # tie column and devices, with 0.05 um of slack spread between them
    tie_x = island[0] + r.NW_OVER_TIE_HV + 0.03
    tie_w = 0.30
    device_x = tie_x + tie_w + r.PSD_TO_NACTIV_NW + r.PSD_OVER_PACTIV_NW + 0.02
    thick_oxide = (t.tgo_keepout, tgo_low, width - t.tgo_keepout, flip(tgo_low))

    # devices
    nmos_low = cell.mos("XN0", device_x, n_low, "nmos", WN, LN)
    nmos_high = cell.mos("XN1", device_x, flip(n_low), "nmos", WN, LN, mirror=True)
    pmos = cell.mos("XP0", device_x, p_low, "pmos", WP, LP, skip=skip)
    cell.place("HvNTie", tie_x, p_low, width=tie_w, height=WP,
               skip_from=skip[0], skip_to=skip[1])
    if pmos.activ[2] + r.NW_OVER_PACTIV_HV > island[2] + 1e-6:
        raise ValueError("the PMOS does not fit in its NWell island")

    # gate column joining the three devices
    gate_x0 = pmos.gates[0][0]
    gate_x1 = pmos.gates[0][1]
    cell.box("GatPoly", gate_x0, n_high, gate_x1, p_low)
    cell.box("GatPoly", gate_x0, p_high, gate_x1, flip(n_high))

    # input pad on the gate, in the gap below the PMOS
    pad_y = (n_high + well_low) / 2 + 0.10
    cont_x = gate_x0 - r.CONT
    cell.box("GatPoly", cont_x - r.POLY_OVER_CONT, pad_y - 0.15, gate_x1, pad_y + 0.15)
    cell.box("Cont", cont_x, pad_y - r.CONT / 2, cont_x + r.CONT, pad_y + r.CONT / 2)
    cell.pin("Metal1", "A", PIN_A_LEFT, pad_y - 0.20, cont_x + r.CONT + r.M1_ENDCAP, pad_y + 0.20)

    # sources to the ground rails
    source_x = nmos_low.column_centre(0)
    half = r.CONT / 2 + 0.05
    (n_run,) = nmos_low.runs()
    (n_run_high,) = nmos_high.runs()
    cell.box("Metal1", source_x - half, 0.0, source_x + half, n_run[1] + r.M1_ENDCAP)
    cell.box("Metal1", source_x - half, n_run_high[0] - r.M1_ENDCAP, source_x + half, t.height)

    # output: NMOS drain to PMOS drain, in each half
    p_runs = pmos.runs()
    drain_n = nmos_low.column_centre(1)
    drain_p = pmos.column_centre(1)
    y_x0 = min(drain_n, drain_p) - half
    y_x1 = max(drain_n, drain_p) + half
    cell.pin("Metal1", "Y", y_x0, n_run[0] - r.M1_ENDCAP, y_x1, p_runs[0][1] + r.M1_ENDCAP)
    cell.pin("Metal1", "Y", y_x0, p_runs[1][0] - r.M1_ENDCAP, y_x1, n_run_high[1] + r.M1_ENDCAP)

    # PMOS sources and well tie to the VDDH rails
    for (low, high), rail in zip(p_runs, t.vddh_centres):
        cell.box("Metal1", tie_x + tie_w / 2 - half, low - r.M1_ENDCAP, source_x + half,
                 high + r.M1_ENDCAP)
        via_x = (tie_x + tie_w / 2 + source_x) / 2
        draw.via_stack(cell.top, via_x, rail, top="Metal3")

    cell.place("HvFrame", 0.0, 0.0, width=width, islands=pc.format_boxes([island]),
               thick_oxide=pc.format_boxes([thick_oxide]))
    return cell


if __name__ == "__main__":
    sys.exit(cellgen.main(NAME, build))
