# ----------------------------------------------------------------------------
#  rules.py    SG13G2 layout rules used by the generators
# ----------------------------------------------------------------------------
# Values in um from the SG13G2 Layout Rules, sections 5.1 to 5.17. Only the
# rules that the generators place against are listed.

GRID = 0.005

# Activ
ACT_WIDTH = 0.15            # Act.a
ACT_SPACE = 0.21            # Act.b

# ThickGateOx
TGO_OVER_ACTIV = 0.27       # TGO.a
TGO_TO_ACTIV = 0.27         # TGO.b
TGO_OVER_GATE = 0.34        # TGO.c
TGO_WIDTH = 0.86            # TGO.f

# GatPoly
GAT_SPACE = 0.18            # Gat.b
GAT_SPACE_HV = 0.25         # Gat.b1
GAT_ENDCAP = 0.18           # Gat.c
GAT_TO_ACTIV = 0.07         # Gat.d

# NWell
NW_WIDTH = 0.62             # NW.a
NW_SPACE_OTHER_NET = 1.80   # NW.b1
NW_OVER_PACTIV_HV = 0.62    # NW.c1
NW_TO_NACTIV_HV = 0.62      # NW.d1
NW_OVER_TIE = 0.24          # NW.e
NW_OVER_TIE_HV = 0.62       # NW.e1
NW_TO_SUBTIE = 0.24         # NW.f
NW_TO_SUBTIE_HV = 0.62      # NW.f1

# pSD
PSD_WIDTH = 0.31            # pSD.a
PSD_OVER_PACTIV_NW = 0.18   # pSD.c
PSD_OVER_PACTIV = 0.03      # pSD.c1
PSD_TO_NACTIV = 0.18        # pSD.d
PSD_TO_NACTIV_NW = 0.03     # pSD.d1
PSD_OVER_PGATE_HV = 0.40    # pSD.i1
PSD_TO_NGATE_HV = 0.40      # pSD.j1

# Cont
CONT = 0.16                 # Cnt.a
CONT_SPACE = 0.18           # Cnt.b
ACT_OVER_CONT = 0.07        # Cnt.c
POLY_OVER_CONT = 0.07       # Cnt.d
POLY_CONT_TO_ACTIV = 0.14   # Cnt.e
CONT_TO_GATE = 0.11         # Cnt.f

# Metal1
M1_WIDTH = 0.16             # M1.a
M1_SPACE = 0.18             # M1.b
M1_ENDCAP = 0.05            # M1.c1
M1_SPACE_WIDE = 0.22        # M1.e
M1_AREA = 0.09              # M1.d

# Via1 to Via4 and Metal2 to Metal5
VIA = 0.19                  # V1.a, Vn.a
VIA_SPACE = 0.22            # V1.b, Vn.b
M1_OVER_VIA1 = 0.01         # V1.c
M1_ENDCAP_VIA1 = 0.05       # V1.c1
MN_WIDTH = 0.20             # Mn.a
MN_SPACE = 0.21             # Mn.b
MN_OVER_VIA = 0.005         # Mn.c, Vn.c
MN_ENDCAP_VIA = 0.05        # Mn.c1, Vn.c1
MN_AREA = 0.144             # Mn.d


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)
