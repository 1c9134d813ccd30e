# ----------------------------------------------------------------------------
#  hv_tap_1.py    layout of the substrate and VDDH well tap
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pcells import cellgen, draw                      # noqa: E402
from pcells import hvcells_pcells as pc               # noqa: E402
from pcells import rules as r                         # noqa: E402

NAME = "hv_tap_1"
SITES = 11
TIE_W = 0.30


def build(template):
    t = template
    width = SITES * t.site_width
    cell = cellgen.Cell(NAME, t)
    mid = t.row_height
    keepout = pc.tpl.island_keepout(t)

    # The tie has no gate, so it carries no ThickGateOx and NW.e sets its
    # enclosure. That keeps the tap at 11 sites. The tie column crosses the
    # middle rail, with contacts under both VDDH rails.
    rail_clear = t.rail_width / 2 + r.M1_SPACE_WIDE + r.M1_ENDCAP
    tie_low = t.vddh_centres[0] - 0.54
    tie_high = t.height - tie_low
    tie_x = width / 2 - TIE_W / 2
    island = (keepout, tie_low - r.NW_OVER_TIE, width - keepout, tie_high + r.NW_OVER_TIE)
    skip = (mid - rail_clear - tie_low, mid + rail_clear - tie_low)
    cell.place("HvNTie", tie_x, tie_low, width=TIE_W, height=tie_high - tie_low,
               skip_from=skip[0], skip_to=skip[1])

    for rail in t.vddh_centres:
        draw.via_stack(cell.top, width / 2, rail, top="Metal3")

    cell.place("HvFrame", 0.0, 0.0, width=width, islands=pc.format_boxes([island]))
    return cell


if __name__ == "__main__":
    sys.exit(cellgen.main(NAME, build))
