# ----------------------------------------------------------------------------
#  hv_dfrbp_1.py    layout of the 3.3 V flip-flop with reset
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pcells import cellgen, draw                      # noqa: E402
from pcells import hvcells_pcells as pc               # noqa: E402
from pcells import rules as r                         # noqa: E402

NAME = "hv_dfrbp_1"
SITES = 43
N_WIDTH, N_LENGTH = 0.44, 0.45    # every NMOS, and each finger of XNQ and XNQN
P_WIDTH, P_LENGTH = 1.00, 0.40    # every PMOS but the output pair
Q_WIDTH = 2.66                    # XPQ and XPQN, spanning the middle rail
BAR = pc.RING_BAR
RING_GAP = r.ACT_SPACE    # ring bar to the devices it holds, across the stacks
WIDEN = 0.04              # on a PMOS diffusion whose Metal2 runs beside a gate's
END = 0.03                # on an end diffusion, for the same reason
STRIP_W = 0.30            # poly that carries a net past the middle rail

# vertical plan (um)
N_RING_LOW = (0.70, 2.61)           # master NMOS ring
N_ROW_LOW = 1.43
N_RING_HIGH = (3.78, 6.86)          # slave and clock NMOS ring
N_ROW_SLAVE = 5.68
N_ROW_CLOCK = 4.51
P_RING = (1.52, 6.04)
P_ROW_LOW = 2.26
P_ROW_HIGH = 4.30
Q_LOW = 2.45                        # output PMOS, as in hv_inv_1
OUT_N_LOW = 0.77

# wiring heights (um)
RESET_LOW = 1.05          # RESET_B under the PMOS ring
MB_LOW = 1.47             # MB under the PMOS ring
RESET_TOP = 2.52          # RESET_B over the master NMOS ring
RESET_HIGH = 6.56         # RESET_B strip's top contact, between MB and SF
MB_TOP = 2.94             # MB over the master NMOS ring
XPK1_CONTACT = 2.76       # XPK1's gate contact, below the middle rail
Q_BEND = (1.60, 6.55)     # Q strap in each half
QN_BEND = (1.60, 5.80)    # Q_N strap in each half
JOGS = {"SB": 1.40, "SA": 1.98}

# Metal2 to Metal5 keep 0.24 um clear of the rail bands, and Metal4 and
# Metal5 of the VDDH bands too, so a half holds five Metal3 levels: four
# tracks and a row of stacked clock vias. Each clock has a Metal4 trunk a
# half, CLK_N's by the middle rail and CLK_P's over the gap between two outer
# tracks, and a via on the row reaches its own trunk without crossing the
# other. CLK_N vias where the level of the CLK_N trunk is free sit on it.
LOW_TRACKS  = {"MF": 0.65, "MA": 1.06, "D_N": 1.47, "D": 2.38}
HIGH_TRACKS = {"CLK": 5.18, "SA": 6.135, "SB": 6.545, "RB": 6.955}
ROWS        = (1.925, 5.635)
LOW_METAL4  = {"CLK_P": 0.855, "CLK_N": 2.38}
HIGH_METAL4 = {"CLK_N": 5.18, "CLK_P": 6.75}

# Metal3 under a Via3 at the least area, as (left, bottom, right, top) about it
ROW_PAD    = (0.25, 0.145, 0.25, 0.145)
TRUNK_PAD  = (0.36, 0.10, 0.36, 0.10)
SQUARE_PAD = (0.19, 0.19, 0.19, 0.19)


# ============================================================================
#  Layout
# ============================================================================

def build(template):
    t = template
    width = SITES * t.site_width
    cell = cellgen.Cell(NAME, t)
    mid = t.row_height
    half = r.CONT / 2 + 0.05
    cap = r.CONT / 2 + r.POLY_OVER_CONT

    def flip(y):
        return t.height - y

    rail_clear = t.rail_width / 2 + r.M1_SPACE_WIDE + r.M1_ENDCAP

    def skip(y0):
        return (mid - rail_clear - y0, mid + rail_clear - y0)

    # ------------------------------------------------------------------------
    #  Stacks
    # ------------------------------------------------------------------------

    master_n = pc.mos_geometry("nmos", N_WIDTH, N_LENGTH, 6, "ccccncc",
                               stretch=(0, 0, 0, 0, 0.05, 0, 0))
    slave_n = pc.mos_geometry("nmos", N_WIDTH, N_LENGTH, 5, "cncccc", stretch=(0, 0.05, 0, 0, 0, 0))
    # Only diffusions whose Metal2 meets a gate contact's Metal2 are widened.
    # The master's VDDH beside XPM0 is widened as well, to hold MB 2.04 um from MA.
    master_wide = (0, WIDEN, WIDEN, WIDEN, WIDEN, 0, END)
    front_wide = (0, WIDEN, WIDEN, 0, END)
    back_wide = (0, WIDEN, 0, 0)
    master_p = pc.mos_geometry("pmos", P_WIDTH, P_LENGTH, 6, stretch=master_wide)
    front_p = pc.mos_geometry("pmos", P_WIDTH, P_LENGTH, 4, stretch=front_wide)
    back_p = pc.mos_geometry("pmos", P_WIDTH, P_LENGTH, 3, stretch=back_wide)
    out_p = pc.mos_geometry("pmos", Q_WIDTH, P_LENGTH, 2)
    out_n = pc.mos_geometry("nmos", N_WIDTH, N_LENGTH, 2)

    # Substrate rings of the NMOS, one a half. A ring is a substrate tie inside
    # ThickGateOx, so NW.f1 holds it off the NWell that a kit neighbour brings
    # past its side, not only the ThickGateOx keep-out.
    n_left = pc.tpl.neighbour_overhang(t) + t.tie_to_neighbour
    n_inner = n_left + BAR + RING_GAP
    n_right = n_inner + max(master_n.activ[2], slave_n.activ[2]) + RING_GAP + BAR

    # well ring of the PMOS, across the middle rail
    p_left = n_right + r.NW_TO_SUBTIE_HV + r.NW_OVER_TIE_HV
    p_inner = p_left + BAR + RING_GAP
    upper_p = front_p.activ[2] + r.ACT_SPACE + back_p.activ[2]
    p_right = p_inner + max(master_p.activ[2], upper_p) + RING_GAP + BAR

    # output inverters beside the ring, their NMOS in the keep-out
    x_out = p_right + r.ACT_SPACE
    well_right = x_out + out_p.activ[2] + r.NW_OVER_PACTIV_HV
    x_out_n = p_right + r.NW_OVER_TIE_HV + r.NW_TO_NACTIV_HV
    keepout = pc.tpl.island_keepout(t)
    if width - well_right < keepout - 1e-6:
        raise ValueError(f"the NWell ends {width - well_right:.3f} um from the right side")
    if x_out_n + out_n.activ[2] > width - t.tgo_keepout - r.TGO_OVER_ACTIV + 1e-6:
        raise ValueError("the output NMOS leaves the ThickGateOx")

    islands = [(p_left - r.NW_OVER_TIE_HV, P_RING[0] - r.NW_OVER_TIE_HV,
                p_right + r.NW_OVER_TIE_HV, P_RING[1] + r.NW_OVER_TIE_HV),
               (x_out - r.NW_OVER_PACTIV_HV, Q_LOW - r.NW_OVER_PACTIV_HV,
                well_right, Q_LOW + Q_WIDTH + r.NW_OVER_PACTIV_HV)]
    thick_oxide = (t.tgo_keepout, t.tgo_keepout, width - t.tgo_keepout, flip(t.tgo_keepout))

    # ------------------------------------------------------------------------
    #  Devices
    # ------------------------------------------------------------------------

    master_nmos = cell.mos(["XND", "XNT1", "XNT2", "XNM1", "XNM2", "XNM0"], n_inner, N_ROW_LOW,
                           "nmos", N_WIDTH, N_LENGTH, 6, "ccccncc",
                           stretch=(0, 0, 0, 0, 0.05, 0, 0),
                           nets=["VSS", "D_N", "MA", "MF", "MN", "VSS", "MB"])
    x = n_right - BAR - RING_GAP - slave_n.activ[2]
    slave_nmos = cell.mos(["XNS1", "XNS2", "XNS0", "XNT4", "XNT3"], x, N_ROW_SLAVE, "nmos",
                          N_WIDTH, N_LENGTH, 5, "cncccc", stretch=(0, 0.05, 0, 0, 0, 0),
                          nets=["SB", "SN", "VSS", "SF", "SA", "MB"])
    # CLK_P stands apart from the CLK_N gate beside it, so that both take stacked vias
    clock_nmos = cell.mos(["XNK0", "XNK1"], n_inner, N_ROW_CLOCK, "nmos", N_WIDTH, N_LENGTH, 2,
                          stretch=(0, 0, 0.18), nets=["CLK_N", "VSS", "CLK_P"])

    master_pmos = cell.mos(["XPM0", "XPD", "XPT1", "XPT2", "XPM1", "XPM2"], p_inner, P_ROW_LOW,
                           "pmos", P_WIDTH, P_LENGTH, 6, stretch=master_wide,
                           skip=skip(P_ROW_LOW),
                           nets=["MB", "VDDH", "D_N", "MA", "MF", "VDDH", "MF"])
    front_pmos = cell.mos(["XPT3", "XPT4", "XPS0", "XPK0"], p_inner, P_ROW_HIGH, "pmos",
                          P_WIDTH, P_LENGTH, 4, stretch=front_wide, skip=skip(P_ROW_HIGH),
                          nets=["MB", "SA", "SF", "VDDH", "CLK_N"])
    x = p_inner + front_p.activ[2] + r.ACT_SPACE
    back_pmos = cell.mos(["XPS2", "XPS1", "XPK1"], x, P_ROW_HIGH, "pmos", P_WIDTH, P_LENGTH, 3,
                         stretch=back_wide, skip=skip(P_ROW_HIGH),
                         nets=["VDDH", "SB", "VDDH", "CLK_P"])

    output_pmos = cell.mos(["XPQ", "XPQN"], x_out, Q_LOW, "pmos", Q_WIDTH, P_LENGTH, 2,
                           skip=skip(Q_LOW))
    qn_low = cell.mos(["XNQ", "XNQN"], x_out_n, OUT_N_LOW, "nmos", N_WIDTH, N_LENGTH, 2)
    cell.mos(["XNQ", "XNQN"], x_out_n, flip(OUT_N_LOW), "nmos", N_WIDTH, N_LENGTH, 2, mirror=True)

    # one pSD over both PMOS rows, whose own pSD would leave a narrow slot
    cell.box("pSD", p_inner - r.PSD_OVER_PACTIV_NW, P_ROW_LOW + P_WIDTH,
             p_right - BAR - RING_GAP + r.PSD_OVER_PACTIV_NW, P_ROW_HIGH)

    # ------------------------------------------------------------------------
    #  Guard rings
    # ------------------------------------------------------------------------

    # The substrate rings take contacts only where no gate contact lies near
    # their bars, and the well ring only on its right side and over two of
    # its sources, so that wires can cross the bare bars on Metal1.
    ring_width = n_right - n_left
    cell.place("HvGuardRing", n_left, N_RING_LOW[0], kind="p", width=ring_width,
               height=N_RING_LOW[1] - N_RING_LOW[0], contacts="b")
    low = N_RING_HIGH[0]
    cell.place("HvGuardRing", n_left, low, kind="p", width=ring_width,
               height=N_RING_HIGH[1] - low, contacts="l", skip_from=0.0,
               skip_to=mid + rail_clear - low)
    low = P_RING[0]
    cell.place("HvGuardRing", p_left, low, kind="n", width=p_right - p_left,
               height=P_RING[1] - low, contacts="r", skip_from=0.0,
               skip_to=mid + rail_clear - low)
    for x in (front_pmos.column_centre(3), back_pmos.column_centre(2)):
        draw.square(cell.top, "Cont", x, P_RING[1] - BAR / 2, r.CONT)
        cell.box("Metal1", x - r.CONT / 2, P_RING[1] - BAR / 2 - 0.13, x + r.CONT / 2,
                 P_RING[1] - BAR / 2 + 0.47)

    # ------------------------------------------------------------------------
    #  Wiring helpers
    # ------------------------------------------------------------------------

    wire_half = r.MN_WIDTH / 2
    reach = r.VIA / 2 + r.MN_ENDCAP_VIA         # wire end past a via centre
    low_landing = (0.105, 0.29, 0.105, 0.145)
    small_landing = (0.08, 0.13, 0.08, 0.13)

    def m1(x0, y0, x1, y1, width=0.21):
        """Metal1 path on one axis between two points."""
        w = width / 2
        return cell.box("Metal1", min(x0, x1) - w, min(y0, y1) - w, max(x0, x1) + w,
                        max(y0, y1) + w)

    def run(layer, x0, y0, x1, y1, grow=0):
        """Metal2 to Metal4 wire between two via centres, with end caps past both.

        A short wire is lengthened to the least area past its second end where
        grow is 1, past its first where -1, else past both."""
        if abs(x1 - x0) < 1e-9:
            extra = max(0.0, r.MN_AREA / r.MN_WIDTH - abs(y1 - y0) - 2 * reach)
            upward = (y1 >= y0) == (grow > 0)
            below = extra / 2 if not grow else (0.0 if upward else extra)
            above = extra / 2 if not grow else (extra if upward else 0.0)
            low, high = sorted((y0, y1))
            box = cell.box(layer, x0 - wire_half, low - reach - below, x0 + wire_half,
                           high + reach + above)
        else:
            low, high = sorted((x0, x1))
            extra = max(0.0, (r.MN_AREA / r.MN_WIDTH - (high - low) - 2 * reach) / 2)
            box = cell.box(layer, low - reach - extra, y0 - wire_half, high + reach + extra,
                           y0 + wire_half)
        return box

    # Unlike draw.via1 and draw.via2 these draw no Metal2 pad, because the
    # wires give the enclosure and a pad would crowd the next column's wire.
    def via1(x, y, landing=draw.UPRIGHT):
        draw.square(cell.top, "Via1", x, y, r.VIA)
        draw.around(cell.top, "Metal1", x, y, landing)

    def via2(x, y):
        draw.square(cell.top, "Via2", x, y, r.VIA)

    def gate_pad(gate, edge, y, landing=None):
        """Poly from the gate's edge to a contact at y, with its Metal1 landing."""
        x = draw.centre(gate)
        low, high = sorted((edge, y + (cap if y > edge else -cap)))
        cell.box("GatPoly", gate[0], low, gate[1], high)
        draw.square(cell.top, "Cont", x, y, r.CONT)
        if landing is None:
            # NMOS landings reach back over the row, PMOS ones away from it
            toward, away = (0.29, 0.145) if gate[1] - gate[0] > P_LENGTH + 1e-6 else (0.145, 0.285)
            landing = ((0.105, toward, 0.105, away) if y > edge else (0.105, away, 0.105, toward))
        draw.around(cell.top, "Metal1", x, y, landing)
        return x

    def drop(x, y, track, landing=draw.UPRIGHT, grow=1):
        """Via1 at a pin, Metal2 to a Metal3 level, Via2 there; grow as in run."""
        via1(x, y, landing)
        via2(x, track)
        run("Metal2", x, track, x, y, grow=grow)

    def column(x, y0, y1):
        """Narrow Metal1 down or up a diffusion, clear of the gate contacts beside it."""
        m1(x, y0, x, y1, 0.20)

    def strip(x, contacts):
        """Poly strip past the middle rail with a contact at each height."""
        cell.box("GatPoly", x - STRIP_W / 2, min(contacts) - cap, x + STRIP_W / 2,
                 max(contacts) + cap)
        for y in contacts:
            draw.square(cell.top, "Cont", x, y, r.CONT)
            draw.around(cell.top, "Metal1", x, y, small_landing)

    # ------------------------------------------------------------------------
    #  Lower half: master latch and the D inverter
    # ------------------------------------------------------------------------

    # gate contacts above the NMOS row and below the PMOS row
    n_pad = N_ROW_LOW + N_WIDTH + r.POLY_CONT_TO_ACTIV + r.CONT / 2
    p_pad = P_ROW_LOW - r.POLY_CONT_TO_ACTIV - r.CONT / 2
    n_gate = {net: gate_pad(master_nmos.gates[i], N_ROW_LOW + N_WIDTH, n_pad)
              for i, net in enumerate(["D", "CLK_N", "CLK_P", "MB", "RB", "MA"])}
    p_gate = {net: gate_pad(master_pmos.gates[i], P_ROW_LOW, p_pad)
              for i, net in enumerate(["MA", "D", "CLK_P", "CLK_N", "MB", "RB"])}
    n_mid = draw.centre(master_nmos.runs()[0])
    p_via = P_ROW_LOW + 0.24

    # sources to VSS through the ring's contacted bar
    bar_y = N_RING_LOW[0] + BAR / 2
    for index in (0, 5):
        column(master_nmos.column_centre(index), bar_y, n_mid)
    for x in (n_left + 0.5, n_right - 0.5):
        cell.box("Metal1", x - half, 0.0, x + half, bar_y)

    # sources to VDDH
    for index in (1, 5):
        x = master_pmos.column_centre(index)
        via1(x, p_via + 0.35)
        via2(x, t.vddh_centres[0])
        run("Metal2", x, p_via + 0.35, x, t.vddh_centres[0])

    # gates and diffusions down to their tracks
    low_ends = {net: [] for net in LOW_TRACKS}
    high_ends = {net: [] for net in HIGH_TRACKS}
    low_vias = {net: [] for net in LOW_METAL4}
    high_vias = {net: [] for net in HIGH_METAL4}
    for net in ("D", "MA"):
        drop(n_gate[net], n_pad, LOW_TRACKS[net])
        drop(p_gate[net], p_pad, LOW_TRACKS[net])
        low_ends[net] += [n_gate[net], p_gate[net]]
    for net, index in (("D_N", 1), ("MA", 2), ("MF", 3)):
        x = master_nmos.column_centre(index)
        column(x, n_mid - 0.25, n_mid)
        drop(x, n_mid, LOW_TRACKS[net])
        low_ends[net].append(x)
    for net, index in (("D_N", 2), ("MA", 3), ("MF", 4), ("MF", 6)):
        x = master_pmos.column_centre(index)
        drop(x, p_via, LOW_TRACKS[net])
        low_ends[net].append(x)

    # clock gates to the Via3 row, or past the end of the D track to CLK_N's trunk
    for x, y, net in ((n_gate["CLK_N"], n_pad, "CLK_N"), (n_gate["CLK_P"], n_pad, "CLK_P"),
                      (p_gate["CLK_P"], p_pad, "CLK_P")):
        drop(x, y, ROWS[0])
        low_vias[net].append((x, ROWS[0], ROW_PAD))
    x = p_gate["CLK_N"]
    drop(x, p_pad, LOW_METAL4["CLK_N"])
    low_vias["CLK_N"].append((x, LOW_METAL4["CLK_N"], TRUNK_PAD))

    # MB on Metal1: under the PMOS row, across its strip, over the NMOS ring
    mb_strip = n_right + 0.30
    rb_strip = p_left - 0.30
    x = master_pmos.column_centre(0)
    column(x, MB_LOW, p_via)
    m1(master_nmos.column_centre(6), MB_LOW, p_gate["MB"], MB_LOW)
    m1(p_gate["MB"], MB_LOW, p_gate["MB"], p_pad)
    m1(n_gate["MB"], n_pad, n_gate["MB"], MB_TOP)
    m1(n_gate["MB"], MB_TOP, mb_strip, MB_TOP)

    # RESET_B on Metal1 from the NMOS gate to its strip, and on to the PMOS gate
    m1(n_gate["RB"], n_pad, n_gate["RB"], RESET_TOP)
    m1(p_gate["RB"], RESET_LOW, p_gate["RB"], p_pad)
    m1(rb_strip, RESET_LOW, p_gate["RB"], RESET_LOW)

    # ------------------------------------------------------------------------
    #  Upper half: slave latch and the clock inverters
    # ------------------------------------------------------------------------

    s_pad = N_ROW_SLAVE + N_WIDTH + r.POLY_CONT_TO_ACTIV + r.CONT / 2
    k_pad = N_ROW_CLOCK + N_WIDTH + r.POLY_CONT_TO_ACTIV + r.CONT / 2
    upper_pad = P_ROW_HIGH + P_WIDTH + r.POLY_CONT_TO_ACTIV + r.CONT / 2
    s_gate = {net: gate_pad(slave_nmos.gates[i], N_ROW_SLAVE + N_WIDTH, s_pad)
              for i, net in enumerate(["SA", "RB", "SB", "CLK_N", "CLK_P"])}
    k_gate = {net: gate_pad(clock_nmos.gates[i], N_ROW_CLOCK + N_WIDTH, k_pad)
              for i, net in enumerate(["CLK", "CLK_N"])}
    upper_gate = {}
    for geometry, nets in ((front_pmos, ["CLK_N", "CLK_P", "SB", "CLK"]),
                           (back_pmos, ["RB", "SA"])):
        for gate, net in zip(geometry.gates, nets):
            upper_gate.setdefault(net, []).append(gate_pad(gate, P_ROW_HIGH + P_WIDTH, upper_pad))

    # XPK1's gate runs down past the middle rail inside the well ring, beyond
    # the end of the master row. Contacted below the rail and above its row,
    # it carries CLK_N between the halves, so CLK_N needs no strip.
    xpk1_x = gate_pad(back_pmos.gates[2], P_ROW_HIGH, XPK1_CONTACT)
    gate_pad(back_pmos.gates[2], P_ROW_HIGH + P_WIDTH, upper_pad)
    for y, vias, trunk in ((XPK1_CONTACT, low_vias, LOW_METAL4["CLK_N"]),
                           (upper_pad, high_vias, HIGH_METAL4["CLK_N"])):
        drop(xpk1_x, y, trunk)
        vias["CLK_N"].append((xpk1_x, trunk, TRUNK_PAD))

    s_mid = draw.centre(slave_nmos.runs()[0])
    k_mid = draw.centre(clock_nmos.runs()[0])
    upper_via = P_ROW_HIGH + P_WIDTH - 0.30

    # VSS: the slave source through a contact on the ring's top bar, the clock
    # source under its row to the ring's contacted left bar
    x = slave_nmos.column_centre(2)
    top_bar = N_RING_HIGH[1] - BAR / 2
    column(x, s_mid, top_bar)
    draw.square(cell.top, "Cont", x, top_bar, r.CONT)
    cell.box("Metal1", x - half, top_bar - 0.13, x + half, top_bar + 0.13)
    under = mid + t.rail_width / 2 + r.M1_SPACE_WIDE + r.M1_WIDTH / 2
    x = clock_nmos.column_centre(1)
    column(x, under, k_mid)
    m1(n_left + BAR / 2, under, x, under, r.M1_WIDTH)
    cell.box("Metal1", n_left + BAR / 2 - half, under, n_left + BAR / 2 + half, t.height)

    # VDDH: sources and the well ring. A source's Metal2 takes its least area
    # below its vias, widened, so that CLK's drop beside XPK0 can reach down
    # to the CLK track.
    y = t.vddh_centres[1]
    band_edge = mid + t.rail_width / 2 + t.band_clearance
    for x in (front_pmos.column_centre(3), back_pmos.column_centre(0), back_pmos.column_centre(2)):
        via1(x, upper_via - 0.35)
        via2(x, y)
        top = upper_via - 0.35 + reach
        side = math.ceil(r.MN_AREA / (top - band_edge) / 2 / r.GRID) * r.GRID
        cell.box("Metal2", x - side, band_edge, x + side, top)
    x = p_right - BAR / 2
    via1(x, y)
    via2(x, y)
    run("Metal2", x, y, x, y)

    def high_drop(x, y, net, pad=ROW_PAD, grow=1):
        """Drop to a track, or for a clock to the Via3 row."""
        if net in HIGH_TRACKS:
            drop(x, y, HIGH_TRACKS[net], grow=grow)
            high_ends[net].append(x)
        else:
            drop(x, y, ROWS[1], grow=grow)
            high_vias[net].append((x, ROWS[1], pad))

    # The row pads of XNK1's gate and drain, 0.60 um apart, lean away from
    # each other. CLK's Metal2 at XPK0 takes its least area below the track,
    # to leave the pin's Metal1 bare.
    for net, x in s_gate.items():
        high_drop(x, s_pad, net)
    lean_left, lean_right = (0.355, 0.145, 0.145, 0.145), (0.145, 0.145, 0.355, 0.145)
    high_drop(k_gate["CLK"], k_pad, "CLK")
    high_drop(k_gate["CLK_N"], k_pad, "CLK_N", lean_left)
    for net, xs in upper_gate.items():
        for x in xs:
            high_drop(x, upper_pad, net, grow=-1 if net == "CLK" else 1)
    for geometry, index, net, y in ((slave_nmos, 0, "SB", s_mid), (slave_nmos, 4, "SA", s_mid),
                                    (clock_nmos, 0, "CLK_N", k_mid + 0.04),
                                    (clock_nmos, 2, "CLK_P", k_mid),
                                    (front_pmos, 1, "SA", upper_via),
                                    (front_pmos, 4, "CLK_N", upper_via),
                                    (back_pmos, 1, "SB", upper_via),
                                    (back_pmos, 3, "CLK_P", upper_via)):
        x = geometry.column_centre(index)
        if geometry is back_pmos and index == 3:
            x = xpk1_x + r.MN_WIDTH + r.MN_SPACE      # a Metal2 pitch from XPK1's gate
        if geometry is clock_nmos:
            column(x, y, y + 0.30)
        elif geometry is slave_nmos:
            column(x, y, y + 0.25)
        high_drop(x, y, net, lean_right if geometry is clock_nmos and index == 2 else ROW_PAD)

    # SF on Metal1 over both rings, MB on Metal1 across its strip
    sf_y = t.height - t.rail_width / 2 - r.M1_SPACE_WIDE - 0.105
    x0, x1 = slave_nmos.column_centre(3), front_pmos.column_centre(2)
    column(x0, s_mid, sf_y)
    m1(x0, sf_y, x1, sf_y)
    column(x1, upper_via, sf_y)
    x = front_pmos.column_centre(0)
    m1(slave_nmos.column_centre(5), s_mid, x, s_mid)
    column(x, upper_via, s_mid)

    # ------------------------------------------------------------------------
    #  Strips across the middle rail
    # ------------------------------------------------------------------------

    # MB and RESET_B between the rings, CLK_P beyond the output NMOS
    strip(mb_strip, (MB_LOW, MB_TOP, s_mid))
    strip(rb_strip, (RESET_LOW, RESET_TOP, RESET_HIGH))
    m1(n_gate["RB"], RESET_TOP, rb_strip, RESET_TOP)
    drop(rb_strip, RESET_HIGH, HIGH_TRACKS["RB"], low_landing)
    high_ends["RB"].append(rb_strip)

    # The CLK_P strip lies past the ends of the CLK_N trunks, so its vias come
    # as near the middle rail as a square pad may sit beside the VDDH rails.
    x = x_out_n + out_n.activ[2] + r.GAT_TO_ACTIV + STRIP_W / 2 + 0.02
    near = t.vddh_width / 2 + r.MN_SPACE + SQUARE_PAD[1]
    ys = (t.vddh_centres[0] - near, t.vddh_centres[1] + near)
    strip(x, ys)
    for y, vias in zip(ys, (low_vias, high_vias)):
        via1(x, y, draw.TALL)
        via2(x, y)
        run("Metal2", x, y, x, y)
        vias["CLK_P"].append((x, y, SQUARE_PAD))

    # ------------------------------------------------------------------------
    #  Output inverters
    # ------------------------------------------------------------------------

    # Each gate jogs from the PMOS to its NMOS fingers, SB below SA so that
    # the two never cross.
    for index, net in enumerate(("SB", "SA")):
        p_gate_x, n_gate_x = output_pmos.gates[index], qn_low.gates[index]
        for low_half in (True, False):
            def y(value):
                return value if low_half else flip(value)
            jog = JOGS[net]
            thick = 0.20 if low_half else 0.30
            cell.box("GatPoly", p_gate_x[0], y(jog), p_gate_x[1], y(Q_LOW))
            cell.box("GatPoly", p_gate_x[0], y(jog), n_gate_x[1], y(jog + thick))
            cell.box("GatPoly", n_gate_x[0], y(OUT_N_LOW + N_WIDTH), n_gate_x[1], y(jog + thick))

    # SB and SA contacts on the upper jogs
    for net, x in (("SB", draw.centre(output_pmos.gates[0]) + 0.03),
                   ("SA", output_pmos.gates[1][0] + 0.20)):
        y = flip(JOGS[net] + 0.15)
        draw.square(cell.top, "Cont", x, y, r.CONT)
        drop(x, y, HIGH_TRACKS[net], low_landing)
        high_ends[net].append(x)

    q_x, vss_x, qn_x = (qn_low.column_centre(i) for i in range(3))
    pq_x, vddh_x, pqn_x = (output_pmos.column_centre(i) for i in range(3))
    low_run, high_run = output_pmos.runs()
    n_run = draw.centre(qn_low.runs()[0])
    for half_index, low_half in enumerate((True, False)):
        def y(value):
            return value if low_half else flip(value)
        q_bend, qn_bend = Q_BEND[half_index], QN_BEND[half_index]
        cell.pin("Metal1", "Q", q_x - 0.105, min(y(n_run), q_bend) - 0.105, q_x + 0.105,
                 max(y(n_run), q_bend) + 0.105)
        cell.pin("Metal1", "Q", pq_x - 0.105, q_bend - 0.105, q_x + 0.105, q_bend + 0.105)
        run_y = low_run[0] if low_half else high_run[1]
        cell.pin("Metal1", "Q", pq_x - 0.105, min(q_bend, run_y) - 0.105, pq_x + 0.105,
                 max(q_bend, run_y) + 0.105)
        cell.pin("Metal1", "Q_N", qn_x - 0.105, min(y(n_run), qn_bend) - 0.105, qn_x + 0.105,
                 max(y(n_run), qn_bend) + 0.105)
        cell.pin("Metal1", "Q_N", pqn_x - 0.105, qn_bend - 0.105, qn_x + 0.105, qn_bend + 0.105)
        cell.pin("Metal1", "Q_N", pqn_x - 0.105, min(qn_bend, run_y) - 0.105, pqn_x + 0.105,
                 max(qn_bend, run_y) + 0.105)
        cell.box("Metal1", vss_x - half, min(y(n_run), y(0.0)), vss_x + half, max(y(n_run), y(0.0)))
    for y in t.vddh_centres:
        via1(vddh_x, y)
        via2(vddh_x, y)
        run("Metal2", vddh_x, y, vddh_x, y)

    # ------------------------------------------------------------------------
    #  Tracks
    # ------------------------------------------------------------------------

    for tracks, found in ((LOW_TRACKS, low_ends), (HIGH_TRACKS, high_ends)):
        for net, y in tracks.items():
            xs = sorted(found[net])
            run("Metal3", xs[0], y, xs[-1], y)

    # Clock trunks. A via's Metal4 stops at the far edge of its trunk, since an
    # end cap past it would reach into the band clearance.
    for trunks, found in ((LOW_METAL4, low_vias), (HIGH_METAL4, high_vias)):
        for net, trunk in trunks.items():
            for x, y, pad in found[net]:
                draw.around(cell.top, "Metal3", x, y, pad)
                draw.square(cell.top, "Via3", x, y, r.VIA)
                if y > trunk + 1e-6:
                    cell.box("Metal4", x - wire_half, trunk - wire_half, x + wire_half, y + reach)
                elif y < trunk - 1e-6:
                    cell.box("Metal4", x - wire_half, y - reach, x + wire_half, trunk + wire_half)
            xs = sorted(x for x, _, _ in found[net])
            run("Metal4", xs[0], trunk, xs[-1], trunk)

    # ------------------------------------------------------------------------
    #  Pins and storage labels
    # ------------------------------------------------------------------------

    x = n_gate["D"]
    cell.pin("Metal1", "D", n_left + 0.40, n_pad - 0.10, x + 0.105, n_pad + 0.10)
    cell.pin("Metal1", "RESET_B", n_gate["MA"] - 0.10, RESET_TOP - 0.10, rb_strip, RESET_TOP + 0.10)
    x = upper_gate["CLK"][0]
    cell.pin("Metal1", "CLK", x - 0.105, upper_pad - 0.145, x + 0.105, upper_pad + 0.70)
    for net, geometry, index, y in (("MA", master_nmos, 2, n_mid), ("MF", master_nmos, 3, n_mid),
                                    ("MB", master_nmos, 6, n_mid), ("SB", slave_nmos, 0, s_mid),
                                    ("SF", slave_nmos, 3, s_mid), ("SA", slave_nmos, 4, s_mid)):
        draw.label(cell.top, "Metal1", net, geometry.column_centre(index), y)

    cell.place("HvFrame", 0.0, 0.0, width=width, islands=pc.format_boxes(islands),
               thick_oxide=pc.format_boxes([thick_oxide]))
    return cell


if __name__ == "__main__":
    sys.exit(cellgen.main(NAME, build))
