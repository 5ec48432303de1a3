# ------------------------------------------------------------------------------
# rules.py   kit layout rules shared by the generators
# ------------------------------------------------------------------------------
"""IHP SG13G2 layout rules that more than one generator draws to, in um.

The names follow the kit's DRC deck (sg13g2_tech_default.json in the kit's
KLayout rule decks). Only the rules that the project's own drawing code needs
are held here.
"""

# ------------------------------------------------------------------------------
# Activ, GatPoly and Cont
# ------------------------------------------------------------------------------

ACT_WIDTH         = 0.15     # Act.a
ACT_SPACE         = 0.21     # Act.b
ACT_SD_END        = 0.23     # Act.c, drain/source extension
GAT_SPACE         = 0.18     # Gat.b
GAT_END           = 0.18     # Gat.c, end cap over Activ
GAT_ACT_SPACE     = 0.07     # Gat.d
CNT_SIZE          = 0.16     # Cnt.a
CNT_SPACE         = 0.18     # Cnt.b
CNT_ACT_ENC       = 0.07     # Cnt.c
CNT_GAT_ENC       = 0.07     # Cnt.d
CNT_GAT_ACT       = 0.14     # Cnt.e, Cont on GatPoly to Activ
CNT_ACT_GAT       = 0.11     # Cnt.f, Cont on Activ to GatPoly

# ------------------------------------------------------------------------------
# Implants and wells
# ------------------------------------------------------------------------------

PSD_NWELL_ENC     = 0.18     # pSD.c
PSD_PWELL_ENC     = 0.03     # pSD.c1
PSD_N_SPACE       = 0.18     # pSD.d, to unrelated N+ Activ in PWell
PSD_NW_N_SPACE    = 0.03     # pSD.d1, to N+ Activ in NWell
PSD_PGATE_ENC     = 0.30     # pSD.i
PSD_NGATE_SPACE   = 0.30     # pSD.j
NW_WIDTH          = 0.62     # NW.a
NW_SPACE_OTHER    = 1.80     # NW.b1, different net
NW_P_ENC          = 0.31     # NW.c
NW_N_SPACE        = 0.31     # NW.d
NW_TIE_ENC        = 0.24     # NW.e
NW_PTAP_SPACE     = 0.24     # NW.f

# ------------------------------------------------------------------------------
# Isolated NMOS
# ------------------------------------------------------------------------------

NBL_SPACE_OTHER   = 3.20     # NBL.c, different net
NBL_N_SPACE       = 1.00     # NBL.e, to unrelated N+ Activ
NBL_ISO_ENC       = 1.24     # nmosi.b
NW_ISO_SPACE      = 0.39     # nmosi.c
NW_NBL_RING       = 0.62     # nmosi.d

# ------------------------------------------------------------------------------
# Silicided poly resistor
# ------------------------------------------------------------------------------

RSIL_WIDTH        = 0.50     # Rsil.a
RSIL_CNT_SPACE    = 0.12     # Rsil.b, RES to Cont
RSIL_LENGTH       = 0.50     # Rsil.f
RSIL_EXT_ENC      = 0.18     # Rsil.e
EXT_SPACE         = 0.31     # EXTB.b

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

M1_WIDTH          = 0.16     # M1.a

M1_SPACE          = 0.18     # M1.b
M1_AREA           = 0.09     # M1.d
M1_CONT_END       = 0.05     # M1.c1, end enclosure of Cont

# ------------------------------------------------------------------------------
# Via1
# ------------------------------------------------------------------------------

V1_SIZE           = 0.19     # V1.a
V1_M1_SIDE        = 0.01     # V1.c
V1_M1_END         = 0.05     # V1.c1

# ------------------------------------------------------------------------------
# Metal2
# ------------------------------------------------------------------------------

M2_WIDTH          = 0.20     # M2.a
M2_SPACE          = 0.21     # M2.b
M2_AREA           = 0.144    # Mn.d

# The deck asks 0.005 um of Metal2 around Via1 (Mn.c). Pins take Metal1's
# 0.05 um end enclosure so that a Via2 can land beside the Via1.
M2_V1_END         = 0.05

# ------------------------------------------------------------------------------
# Via2 and Metal3
# ------------------------------------------------------------------------------

V2_SIZE           = 0.19     # V2.a
M3_WIDTH          = 0.20     # M3.a
M3_SPACE          = 0.21     # M3.b

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

GRID              = 0.005


def snap_up(value: float) -> float:
    """Round a length up to the manufacturing grid."""
    steps = -(-round(value / GRID * 1000) // 1000)
    return round(steps * GRID, 6)
