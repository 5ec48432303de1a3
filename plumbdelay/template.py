# ------------------------------------------------------------------------------
# template.py   row template shared by generators and views
# ------------------------------------------------------------------------------
"""Dimensions of the plumb-delay row template, in um.

Every generator, the LEF writer and the block flow read these values, so a
change here moves the whole library.
"""

from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Row and site
# ------------------------------------------------------------------------------

TRACK_PITCH    = 0.42
TRACKS         = 16
CELL_HEIGHT    = 6.72
SITE_NAME      = "plumb_site"
SITE_WIDTH     = 0.48
SITE_SYMMETRY  = "Y"

# ------------------------------------------------------------------------------
# Rails and wells
# ------------------------------------------------------------------------------

RAIL_WIDTH     = 0.62
NWELL_EDGE     = 3.36

# pSD over the substrate ties along VSS, run past both side edges. Every row
# cell draws it, fill too, so that a fill meeting a tie diagonally across VSS
# leaves no pSD sliver under pSD.a.
TIE_PSD_OVERHANG = 0.075
TIE_PSD_TOP      = 0.585

# ------------------------------------------------------------------------------
# Pins and bias strap
# ------------------------------------------------------------------------------

PIN_TRACK_OFFSET = 0.24
PIN_TRACK_PITCH  = 0.48
PIN_LAYER        = "Metal2"

VBN_LAYER        = "Metal3"
VBN_WIDTH        = 0.20
VBN_Y            = 1.26
VBN_SIDE_GAP     = 0.16

# ------------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "RES":        (24, 0),
    "NWell":      (31, 0),
    "nBuLay":     (32, 0),
    "EXTBlock":   (111, 0),
    "PolyRes":    (128, 0),
    "prBoundary": (189, 4),
}

DBU = 0.001


@dataclass(frozen=True)
class Rail:
    net: str
    bottom: float
    top: float


def check_width(width: float) -> int:
    """Return the cell width in sites, refusing a width off the site grid."""
    if not width > 0:
        raise ValueError(f"cell width {width} um is not positive")
    sites = round(width / SITE_WIDTH)
    if abs(sites * SITE_WIDTH - width) > DBU / 2:
        raise ValueError(f"cell width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return sites


def rails() -> tuple[Rail, Rail]:
    """The two Metal1 rails, centred on the bottom and top cell edges."""
    half = RAIL_WIDTH / 2
    return (Rail("VSS", -half, half), Rail("VDD", CELL_HEIGHT - half, CELL_HEIGHT + half))


def tie_psd(width: float) -> tuple[float, float, float, float]:
    """Box (left, bottom, right, top) of the pSD band over the VSS ties."""
    return (-TIE_PSD_OVERHANG, -TIE_PSD_OVERHANG, width + TIE_PSD_OVERHANG, TIE_PSD_TOP)


def pin_track_x(index: int) -> float:
    """Centre of vertical Metal2 pin track `index`, counted from the cell's left edge."""
    if index < 0:
        raise ValueError(f"pin track {index} is negative")
    return round(PIN_TRACK_OFFSET + index * PIN_TRACK_PITCH, 6)


def pin_tracks(width: float) -> list[float]:
    """Every pin track that lies inside a cell of the given width."""
    return [pin_track_x(k) for k in range(check_width(width))]


def nearest_track(x: float, width: float) -> float:
    """The pin track closest to x inside a cell of the given width."""
    tracks = pin_tracks(width)
    return min(tracks, key=lambda t: (abs(t - x), t))


def vbn_strap(width: float) -> tuple[float, float, float, float]:
    """Box (left, bottom, right, top) of the Metal3 bias strap of a delay cell."""
    check_width(width)
    half = VBN_WIDTH / 2
    return (VBN_SIDE_GAP, VBN_Y - half, width - VBN_SIDE_GAP, VBN_Y + half)


assert abs(TRACKS * TRACK_PITCH - CELL_HEIGHT) < DBU / 2
