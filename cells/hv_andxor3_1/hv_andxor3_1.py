# ----------------------------------------------------------------------------
#  hv_andxor3_1.py    layout of the 16T hybrid AND/XOR
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pcells import cellgen, draw                      # noqa: E402
from pcells import hvcells_pcells as pc               # noqa: E402
from pcells import rules as r                         # noqa: E402

NAME = "hv_andxor3_1"
SITES = 20
WN, LN = 0.44, 0.45       # every NMOS, and each finger of XNX
WP, LP = 1.00, 0.40       # every PMOS but XPX
WX = 2.66                 # XPX, spanning the middle rail
TIE_W = 0.30
TIE_H = 0.42              # least Activ area at TIE_W
STRIP_W = 0.30            # poly that carries a net past the middle rail
STRIP_SPACE = 0.24
LANE_W = 0.24

# wiring heights (um)
M_LOW = 0.56              # M, under the lower NMOS row
TAP_MID = 1.93            # gate contacts between the lower rows
C_N_LOW = 2.10            # on Metal3
A_N_LANE = 2.15           # A_N to P4, under the middle rail
A_PIN_TOP = 2.25
C_N_STEP = (2.22, 2.40)   # C_N strap steps left between these
A_N_LOW = 2.39
P4_B = 4.80
B_HIGH = 5.07
P2_VIA = 5.25             # below P2's contact, to let C_N pass above
TIE_VIA = 5.65
C_N_HIGH = 5.66
Q_HIGH = 5.74

# ============================================================================
#  Layout
# ============================================================================

def build(template):
    t = template
    width = SITES * t.site_width
    cell = cellgen.Cell(NAME, t)
    mid = t.row_height

    def flip(y):
        return t.height - y

    def skip(y0):
        return (mid - rail_clear - y0, mid + rail_clear - y0)

    # vertical plan, as hv_inv_1
    tgo_low = max(pc.SUBTIE_HALF + r.TGO_TO_ACTIV, t.tgo_keepout)
    n_low = tgo_low + r.TGO_OVER_GATE
    n_high = n_low + WN
    well_low = n_high + r.NW_TO_NACTIV_HV
    p_low = well_low + r.NW_OVER_PACTIV_HV
    p_high = flip(p_low)
    if abs(p_high - p_low - WX) > 1e-6:
        raise ValueError(f"XPX spans {p_high - p_low:.3f} um between the wells, not {WX}")
    rail_clear = t.rail_width / 2 + r.M1_SPACE_WIDE + r.M1_ENDCAP
    row_low = p_low
    row_high = p_high - WP

    # horizontal plan, from the right edge of the island
    keepout = pc.tpl.island_keepout(t)
    island = (keepout, well_low, width - keepout, flip(well_low))
    p_right = island[2] - r.NW_OVER_PACTIV_HV
    out_geo = pc.mos_geometry("pmos", WX, LP)
    core_geo = pc.mos_geometry("pmos", WP, LP, 2, "ccn")
    restore_geo = pc.mos_geometry("pmos", WP, LP, 2, "cnn")
    p1_geo = pc.mos_geometry("pmos", WP, LP, 1, "cn")
    inv_geo = pc.mos_geometry("pmos", WP, LP, 2, "ccc")
    pair_geo = pc.mos_geometry("nmos", WN, LN, 2, "ccc")
    single_geo = pc.mos_geometry("nmos", WN, LN)

    # P2 and P1 end on XPX's source, and P5 on the drain of P3
    x_out = p_right - out_geo.activ[2]
    x_core = x_out - r.GAT_TO_ACTIV - core_geo.gates[-1][1]
    x_restore = x_core + r.ACT_OVER_CONT - r.CONT_TO_GATE - restore_geo.gates[-1][1]
    x_p1 = x_out - r.GAT_TO_ACTIV - p1_geo.gates[0][1]
    x_inv = x_p1 - r.ACT_SPACE - inv_geo.activ[2]
    if x_restore < island[0] + r.NW_OVER_PACTIV_HV - 1e-6:
        raise ValueError("P4 does not fit in the NWell island")

    # No PMOS row has room for the well tie, so it sits in a notch of the well
    # above P4, where the upper NMOS row is empty.
    x_tie = island[0] + r.NW_OVER_TIE_HV
    tie_low = p_high + r.PSD_OVER_PGATE_HV + r.PSD_TO_NACTIV_NW
    notch = (island[0], island[3] - r.NW_WIDTH, x_tie + TIE_W + r.NW_OVER_TIE_HV,
             tie_low + TIE_H + r.NW_OVER_TIE_HV)

    # NMOS: inverters under their PMOS, XNX under XPX, N4 and N5 left, N3 right
    x_pair = x_inv
    x_nx = x_out
    x_pass = x_pair - r.ACT_SPACE - pair_geo.activ[2]
    x_n3 = x_nx + single_geo.activ[2] + r.ACT_SPACE
    x_chain = max(x_core, notch[2] + r.NW_TO_NACTIV_HV)

    thick_oxide = (t.tgo_keepout, tgo_low, width - t.tgo_keepout, flip(tgo_low))

    # ------------------------------------------------------------------------
    #  Devices
    # ------------------------------------------------------------------------

    xpx = cell.mos("XPX", x_out, p_low, "pmos", WX, LP, skip=skip(p_low))
    core = cell.mos(["XP3", "XP2"], x_core, row_high, "pmos", WP, LP, 2, "ccn",
                    skip=skip(row_high))
    p1 = cell.mos("XP1", x_p1, row_low, "pmos", WP, LP, 1, "cn", skip=skip(row_low))
    inv = cell.mos(["XPA", "XPC"], x_inv, row_low, "pmos", WP, LP, 2, "ccc",
                   skip=skip(row_low))
    cell.place("HvNTie", x_tie, tie_low, width=TIE_W, height=TIE_H)

    pair = cell.mos(["XNA", "XNC"], x_pair, n_low, "nmos", WN, LN, 2, "ccc")
    nx_low = cell.mos("XNX", x_nx, n_low, "nmos", WN, LN)
    passing = cell.mos(["XN4", "XN5"], x_pass, n_low, "nmos", WN, LN, 2, "ccc")
    n3 = cell.mos("XN3", x_n3, n_low, "nmos", WN, LN)
    chain = cell.mos(["XN1", "XN2", "XNX"], x_chain, flip(n_low), "nmos", WN, LN, 3, "cncc",
                     mirror=True)

    # PU joins P1 to P3 and P2 in diffusion under the middle rail
    cell.box("Activ", max(p1.columns[0][0], core.gates[0][1] + r.GAT_TO_ACTIV), row_low + WP,
             min(core.columns[1][1], core.gates[1][0] - r.GAT_TO_ACTIV), row_high)

    # ------------------------------------------------------------------------
    #  Gate columns
    # ------------------------------------------------------------------------

    # A, C and Q of the inverters, and C of P3 with N1
    for upper, lower, low, high in ((inv.gates[0], pair.gates[0], n_high, p_low),
                                    (inv.gates[1], pair.gates[1], n_high, p_low),
                                    (xpx.gates[0], nx_low.gates[0], n_high, p_low),
                                    (core.gates[0], chain.gates[0], p_high, flip(n_high)),
                                    (xpx.gates[0], chain.gates[2], p_high, flip(n_high))):
        cell.box("GatPoly", max(upper[0], lower[0]), low, min(upper[1], lower[1]), high)

    # C from PC to P3, kept below the endcaps of the upper row
    jog_low = row_low + WP + r.GAT_TO_ACTIV
    jog_high = row_high - r.GAT_ENDCAP - r.GAT_SPACE
    pc_gate, p3_gate = inv.gates[1], core.gates[0]
    cell.box("GatPoly", pc_gate[0], row_low + WP, pc_gate[1], jog_high)
    cell.box("GatPoly", pc_gate[0], jog_low, p3_gate[1], jog_high)
    cell.box("GatPoly", p3_gate[0], jog_low, p3_gate[1], row_high)

    # ------------------------------------------------------------------------
    #  Supplies
    # ------------------------------------------------------------------------

    half = r.CONT / 2 + 0.05
    cap = r.CONT / 2 + r.POLY_OVER_CONT
    vddh_low, vddh_high = t.vddh_centres

    # VDDH: inverter sources and XPX, whose source P1 and P2 share
    for x in (inv.column_centre(1), xpx.column_centre(0)):
        draw.via_stack(cell.top, x, vddh_low, top="Metal3", pad_height=0.30, pad_width=0.50)
    draw.via_stack(cell.top, xpx.column_centre(0), vddh_high, top="Metal3")

    # VDDH: the tie, by a stub of Metal3 down to the upper rail
    tie_x = x_tie + TIE_W / 2
    cell.box("Metal1", tie_x - half, TIE_VIA - 0.145, tie_x + half, tie_low + TIE_H - 0.10)
    draw.via_stack(cell.top, tie_x, TIE_VIA, top="Metal3", pad_height=0.30, pad_width=0.48)
    cell.box("Metal3", tie_x - 0.10, vddh_high, tie_x + 0.10, TIE_VIA + 0.145)

    # VSS
    (n_run,) = pair.runs()
    (c_run,) = chain.runs()
    for x in (pair.column_centre(1), nx_low.column_centre(0)):
        cell.box("Metal1", x - half, 0.0, x + half, n_run[1] + r.M1_ENDCAP)
    x = chain.column_centre(2)
    cell.box("Metal1", x - half, c_run[0] - r.M1_ENDCAP, x + half, t.height)

    # ------------------------------------------------------------------------
    #  Straps between the rows
    # ------------------------------------------------------------------------

    n_top = n_run[1] + r.M1_ENDCAP
    c_bottom = c_run[0] - r.M1_ENDCAP
    p_bottom = inv.runs()[0][0] - r.M1_ENDCAP
    p_top = core.runs()[0][1] + r.M1_ENDCAP

    # A_N, and X in both halves
    a_n_strap = pair.column_centre(0)
    cell.box("Metal1", a_n_strap - half, n_top - 0.2, a_n_strap + half, p_bottom + 0.2)
    for nmos_x, low, high in ((nx_low.column_centre(1), n_top, p_bottom),
                              (chain.column_centre(3), p_top, c_bottom)):
        pmos_x = xpx.column_centre(1)
        cell.pin("Metal1", "X", min(nmos_x, pmos_x) - half, low - 0.2,
                 max(nmos_x, pmos_x) + half, high + 0.2)

    # C_N steps left, clear of P1's contacts
    c_n_strap = pair.column_centre(2)
    x = inv.column_centre(2)
    cell.box("Metal1", c_n_strap - half, n_top - 0.2, c_n_strap + half, C_N_STEP[1])
    cell.box("Metal1", x - half, C_N_STEP[0], x + half, p_bottom + 0.2)

    # Q, labelled so that the net keeps its name for the testbench's probe
    x_q = core.column_centre(0)
    x_q_chain = chain.column_centre(0)
    cell.box("Metal1", min(x_q, x_q_chain) - half, p_top - 0.2, max(x_q, x_q_chain) + half,
             c_bottom + 0.2)
    draw.label(cell.top, "Metal1", "Q", x_q, (p_top + c_bottom) / 2)

    # ------------------------------------------------------------------------
    #  Signals below the middle rail
    # ------------------------------------------------------------------------

    tap_low = n_high + r.POLY_CONT_TO_ACTIV + r.CONT / 2
    n_mid = draw.centre(n_run)

    # B: N4's gate runs on as the strip that takes B to P2
    b_x = draw.centre(passing.gates[0])
    strip_half = STRIP_W / 2 + 0.025
    cell.box("GatPoly", b_x - strip_half, n_high, b_x + strip_half, B_HIGH + cap)
    draw.square(cell.top, "Cont", b_x, tap_low, r.CONT)
    n5_b = passing.column_centre(2)
    cell.box("Metal1", n5_b - half, n_run[0] - r.M1_ENDCAP, n5_b + half, tap_low + half)
    cell.pin("Metal1", "B", b_x - r.CONT / 2, tap_low - half, n5_b + half, tap_low + half)

    # C: PC and NC, N5's gate and N4's drain
    n4_c = passing.column_centre(0)
    draw.via1(cell.top, n4_c, n_mid, draw.ACROSS, across=True)
    cell.box("Metal1", n4_c - half, n_run[0] - 0.13, n4_c + half, n_top)
    n5_gate = passing.gates[1]
    n5_x = draw.centre(n5_gate)
    cell.box("GatPoly", n5_gate[0], n_high, n5_gate[1], TAP_MID + cap)
    draw.poly_via(cell.top, n5_x, TAP_MID, draw.TALL)
    c_x = draw.centre((pair.gates[1][0], inv.gates[1][1]))
    draw.poly_via(cell.top, c_x, TAP_MID)
    cell.pin("Metal1", "C", c_x - 0.105, tap_low - 0.03, c_x + 0.105, TAP_MID + 0.145)
    draw.wire(cell.top, "Metal2", n4_c, n_mid, n5_x, n_mid)
    draw.wire(cell.top, "Metal2", n5_x, n_mid, n5_x, TAP_MID)
    draw.wire(cell.top, "Metal2", n5_x, TAP_MID, c_x, TAP_MID)

    # A: PA and NA, P1 and N3
    a_x = inv.gates[0][1] - cap
    draw.poly_via(cell.top, a_x, tap_low)
    cell.pin("Metal1", "A", a_x - 0.105, tap_low - 0.145, a_x + 0.105, A_PIN_TOP)
    p1_x = draw.centre(p1.gates[0])
    cell.box("GatPoly", p1.gates[0][0], tap_low - cap, p1.gates[0][1], row_low)
    draw.poly_via(cell.top, p1_x, tap_low, draw.TALL)
    n3_x = draw.centre(n3.gates[0])
    cell.box("GatPoly", n3.gates[0][0], n_high, n3.gates[0][1], tap_low + cap)
    draw.poly_via(cell.top, n3_x, tap_low, draw.TALL)
    draw.wire(cell.top, "Metal2", a_x, tap_low, n3_x, tap_low)

    # Q to N3, over the X strap
    q_x = xpx.gates[0][0] + 0.16
    draw.poly_via(cell.top, q_x, TAP_MID, draw.TALL)
    n3_q = n3.column_centre(0)
    cell.box("Metal1", n3_q - half, n_run[0] - r.M1_ENDCAP, n3_q + half, TAP_MID + 0.145)
    draw.via1(cell.top, n3_q, TAP_MID)
    draw.wire(cell.top, "Metal2", q_x, TAP_MID, n3_q, TAP_MID)

    # M from N4 and N5 to N3
    for x in (passing.column_centre(1), n3.column_centre(1)):
        cell.box("Metal1", x - half, M_LOW - 0.15, x + half, n_run[1])
        draw.via1(cell.top, x, M_LOW, draw.ACROSS, across=True)
    draw.wire(cell.top, "Metal2", passing.column_centre(1), M_LOW, n3.column_centre(1), M_LOW)

    # A_N from the strap to the strip that takes it to N2
    a_n_x = b_x - strip_half - STRIP_SPACE - STRIP_W / 2
    a_n_top = flip(n_high) - r.POLY_CONT_TO_ACTIV - r.CONT / 2
    cell.box("GatPoly", a_n_x - STRIP_W / 2, A_N_LOW - cap, a_n_x + STRIP_W / 2, a_n_top + cap)
    draw.poly_via(cell.top, a_n_x, A_N_LOW, draw.TALL)
    draw.via1(cell.top, a_n_strap, A_N_LOW)
    draw.wire(cell.top, "Metal2", a_n_x, A_N_LOW, a_n_strap, A_N_LOW)

    # ------------------------------------------------------------------------
    #  Signals above the middle rail
    # ------------------------------------------------------------------------

    # B from the strip to P2
    p2_gate = core.gates[1]
    p2_x = p2_gate[0] + cap + 0.01
    p2_y = p_high + r.POLY_CONT_TO_ACTIV + r.CONT / 2
    cell.box("GatPoly", p2_gate[0], p_high, p2_gate[1], p2_y + cap)
    draw.square(cell.top, "Cont", p2_x, p2_y, r.CONT)
    draw.via1(cell.top, p2_x, P2_VIA, (0.17, 0.105, 0.15, p2_y + 0.13 - P2_VIA), across=True)
    draw.poly_via(cell.top, b_x, B_HIGH, (0.145, 0.22, 0.145, 0.21), across=True)
    draw.wire(cell.top, "Metal2", b_x, B_HIGH, p2_x, B_HIGH)
    draw.wire(cell.top, "Metal2", p2_x, B_HIGH, p2_x, P2_VIA)

    # A_N from the strip to N2
    n2_x = draw.centre(chain.gates[1])
    cell.box("GatPoly", chain.gates[1][0], a_n_top - cap, chain.gates[1][1], flip(n_high))
    draw.poly_via(cell.top, n2_x, a_n_top, (0.195, 0.105, 0.195, 0.13), across=True)
    draw.poly_via(cell.top, a_n_x, a_n_top, (0.145, 0.20, 0.145, 0.13), across=True)
    draw.wire(cell.top, "Metal2", a_n_x, a_n_top, n2_x, a_n_top)

    # Q from the strap to the gates of the output inverter
    q_tap = xpx.gates[0][0] + 0.16
    draw.square(cell.top, "Cont", q_tap, Q_HIGH, r.CONT)
    draw.around(cell.top, "Metal1", q_tap, Q_HIGH, (0.08, 0.13, 0.08, 0.13))
    cell.box("Metal1", x_q - half, Q_HIGH - r.CONT / 2, q_tap, Q_HIGH + r.CONT / 2)

    # ========================================================================
    #  Restoring path: P4, P5, net PR and the wiring only they use
    # ========================================================================

    restore = cell.mos(["XP4", "XP5"], x_restore, row_high, "pmos", WP, LP, 2, "cnn",
                       skip=skip(row_high))

    # B to P4
    p4_b = restore.column_centre(0)
    draw.via1(cell.top, p4_b, P4_B)
    draw.wire(cell.top, "Metal2", p4_b, P4_B, p4_b, B_HIGH)

    # A_N to P4: under the upper row, down beside PA, onto the strap
    p4_gate = restore.gates[0]
    exit_high = row_high - r.GAT_TO_ACTIV
    exit_low = row_low + WP + r.GAT_ENDCAP + r.GAT_SPACE
    lane = (x_inv - r.GAT_TO_ACTIV - LANE_W, x_inv - r.GAT_TO_ACTIV)
    cell.box("GatPoly", p4_gate[0], exit_low, p4_gate[1], row_high)
    cell.box("GatPoly", lane[0], exit_low, p4_gate[1], exit_high)
    cell.box("GatPoly", lane[0], A_N_LANE - cap, lane[1], exit_high)
    lane_x = draw.centre(lane)
    cell.box("GatPoly", lane_x - STRIP_W / 2, A_N_LANE - cap, lane_x + STRIP_W / 2,
             A_N_LANE + cap)
    draw.square(cell.top, "Cont", lane_x, A_N_LANE, r.CONT)
    cell.box("Metal1", lane_x - half, A_N_LANE - half, a_n_strap, A_N_LANE + half)

    # C_N to P5 by a strip of its own at the right, on Metal3 below the rail
    p5_gate = restore.gates[1]
    p5_x = p5_gate[0] + cap
    c_n_x = n3.gates[0][1] + r.GAT_SPACE + STRIP_W / 2
    cell.box("GatPoly", p5_gate[0], row_high + WP, p5_gate[1], C_N_HIGH + cap)
    draw.poly_via(cell.top, p5_x, C_N_HIGH, (0.105, 0.145, 0.105, 0.30), across=True)
    cell.box("GatPoly", c_n_x - STRIP_W / 2, C_N_LOW - cap, c_n_x + STRIP_W / 2, C_N_HIGH + cap)
    draw.poly_via(cell.top, c_n_x, C_N_HIGH, (0.145, 0.20, 0.145, 0.13), across=True)
    draw.wire(cell.top, "Metal2", c_n_x, C_N_HIGH, p5_x, C_N_HIGH)
    draw.poly_via(cell.top, c_n_x, C_N_LOW, draw.TALL)
    draw.via2(cell.top, c_n_x, C_N_LOW)
    draw.via1(cell.top, c_n_strap, C_N_LOW)
    draw.via2(cell.top, c_n_strap, C_N_LOW)
    draw.wire(cell.top, "Metal3", c_n_x, C_N_LOW, c_n_strap, C_N_LOW)

    # ========================================================================

    cell.place("HvFrame", 0.0, 0.0, width=width, islands=pc.format_boxes([island, notch]),
               thick_oxide=pc.format_boxes([thick_oxide]))
    return cell


if __name__ == "__main__":
    sys.exit(cellgen.main(NAME, build))
