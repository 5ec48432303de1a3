# ------------------------------------------------------------------------------
# model.py   rsil comb resistor model
# ------------------------------------------------------------------------------
"""Compact model of an rsil comb, after the comb paper's decomposition.

The film's conductance is the sum of its straight pieces between the two
electrodes (the body segments, the top and bottom strips over the inner finger
tips and the two end strips), each W / S squares of conductance, plus one
parallel term for each of the 2 N corner squares. The comb's resistance adds,
in series, the kit's rsil head term at each electrode, the contacts and the
Metal1 fingers.
"""

from dataclasses import dataclass, replace

from plumbdelay.comb import geometry as geo
from plumbdelay.comb.geometry import Comb, CombError

# Kit values. Sheet and head from the kit's ngspice rsil model (rshspec,
# rzspec, weff = w + 0.01 um); contact and Metal1 from the typical corner of
# the kit's Magic extraction deck (contact pc 15000 mohm, metal1 110 mohm/sq).
SHEET         = 7.0              # ohm/sq
HEAD          = 4.5              # ohm um at each contacted edge
WIDTH_BIAS    = 0.01             # um added to a film's width across the current
CONTACT       = 15.0             # ohm per poly contact
METAL1_SHEET  = 0.110            # ohm/sq

# Corner values in squares as the parallel element, from the solver
# (bench comb_corner); each is the value that the model uses.
CORNER = {
    "square":    1.7898,
    "chamfered": 1.9277,
}


@dataclass(frozen=True)
class Parts:
    body:       float            # conductances in squares^-1
    top_bottom: float
    ends:       float
    corners:    float

    @property
    def no_corner(self) -> float:
        return self.body + self.top_bottom + self.ends

    @property
    def total(self) -> float:
        return self.no_corner + self.corners


# ------------------------------------------------------------------------------
# Process bias
# ------------------------------------------------------------------------------

def biased(comb: Comb, gap: float = 0.0, finger: float = 0.0) -> Comb:
    """The comb as fabricated, with the gap S grown and the fingers shrunk by the given biases."""
    s, wm = comb.s + gap, comb.wm - finger
    if s <= 0 or wm <= 0:
        raise CombError(f"bias of {gap} and {finger} um leaves no gap or no finger in {comb}")
    return replace(comb, s=s, wm=wm)


def kit_biased(comb: Comb) -> Comb:
    """The kit's rsil bias: no length bias (leff = l), and the film's width across the current at its two open ends grows by WIDTH_BIAS / 2 each."""
    return replace(comb, wend=comb.wend + WIDTH_BIAS / 2)


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def body(comb: Comb) -> float:
    return comb.n * comb.l / comb.s


def top_bottom(comb: Comb) -> float:
    return (comb.n - 1) * comb.wm / comb.s


def ends(comb: Comb) -> float:
    return 2 * comb.wend / comb.s


def corners(comb: Comb, value: float | None = None) -> float:
    value = CORNER[comb.corner] if value is None else value
    if not value > 0:
        raise CombError(f"corner value {value!r} is not a positive number of squares")
    return comb.corners / value


def parts(comb: Comb, corner: float | None = None) -> Parts:
    return Parts(body(comb), top_bottom(comb), ends(comb), corners(comb, corner))


def film_squares(comb: Comb, corner: float | None = None) -> float:
    return 1 / parts(comb, corner).total


# ------------------------------------------------------------------------------
# Series terms
# ------------------------------------------------------------------------------

def head(edge: float) -> float:
    """The kit's rsil head term over a contacted edge of the given length in um."""
    if not edge > 0:
        raise CombError(f"contacted edge of {edge!r} um")
    return HEAD / edge


def contacts(count: int) -> float:
    if count < 1:
        raise CombError(f"{count} contacts")
    return CONTACT / count


def metal_fingers(lengths: list[float], width: float) -> float:
    """Fingers fed from one end that shed their current evenly: a third of each finger's resistance, all in parallel."""
    if not lengths or width <= 0 or min(lengths) <= 0:
        raise CombError(f"Metal1 fingers {lengths} by {width} um")
    return 1 / sum(3 * width / (METAL1_SHEET * length) for length in lengths)


def edges(comb: Comb) -> dict[str, float]:
    """Length of film edge on each electrode, from the drawn outline."""
    outline = geo.film(comb)
    found = {"A": 0.0, "B": 0.0}
    step = geo.GRID / 2
    for (x0, y0), (x1, y1) in zip(outline, outline[1:] + outline[:1]):
        length = ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5
        nx, ny = (y1 - y0) / length, -(x1 - x0) / length
        name = geo.electrode_at(comb, (x0 + x1) / 2 + nx * step, (y0 + y1) / 2 + ny * step)
        if name:
            found[name] += length
    if not found["A"] or not found["B"]:
        raise CombError(f"{comb} touches only {[k for k, v in found.items() if v]}")
    return found


# ------------------------------------------------------------------------------
# Comb resistance
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Resistance:
    film:     float              # ohm
    heads:    float
    contacts: float
    metal:    float

    @property
    def total(self) -> float:
        return self.film + self.heads + self.contacts + self.metal


def resistance(comb: Comb, contact_counts: dict[str, int], corner: float | None = None) -> Resistance:
    """The comb's resistance in ohm at the kit's typical sheet, its parts in series."""
    fabricated = kit_biased(comb)
    edge = edges(comb)
    finger_lengths = {name: [top - bottom for e, (_, bottom, _, top) in geo.fingers(comb) if e == name]
                      for name in ("A", "B")}
    return Resistance(
        film=SHEET * film_squares(fabricated, corner),
        heads=head(edge["A"]) + head(edge["B"]),
        contacts=contacts(contact_counts["A"]) + contacts(contact_counts["B"]),
        metal=sum(metal_fingers(finger_lengths[name], comb.wm) for name in ("A", "B")),
    )


def straight(w: float, l: float) -> float:
    """The kit's rsil bar at its typical sheet: (7 l + 9) / weff ohm."""
    if w <= 0 or l <= 0:
        raise CombError(f"rsil {w} by {l} um")
    return (SHEET * l + 2 * HEAD) / (w + WIDTH_BIAS)


def effective_width(comb: Comb) -> float:
    """A designer's estimate in squares: a strip S long whose width is the film's centre line."""
    centre = comb.n * comb.l + (comb.n - 1) * (2 * comb.s + comb.wm) + 2 * (comb.s + comb.wend)
    return comb.s / centre
