# ------------------------------------------------------------------------------
# rules.py   kit layout rules shared by the generators
# ------------------------------------------------------------------------------
"""IHP SG13G2 layout rules that more than one generator draws to, in um.

The names follow the kit's DRC deck (sg13g2_tech_default.json in the kit's
KLayout rule decks). Only the rules that the project's own drawing code needs
are held here.
"""

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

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
M2_AREA           = 0.144    # Mn.d

# The deck asks 0.005 um of Metal2 around Via1 (Mn.c). Pins take Metal1's
# 0.05 um end enclosure so that a Via2 can land beside the Via1.
M2_V1_END         = 0.05

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

GRID              = 0.005


def snap_up(value: float) -> float:
    """Round a length up to the manufacturing grid."""
    steps = -(-round(value / GRID * 1000) // 1000)
    return round(steps * GRID, 6)
