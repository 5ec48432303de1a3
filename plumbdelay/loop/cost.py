# ------------------------------------------------------------------------------
# cost.py   judging and ranking of loop candidates
# ------------------------------------------------------------------------------
"""The start's rows as a floor, two tiers of specification rows, then a weighted sum.

A candidate that misses a row at a corner where the start meets it ranks
after every candidate that does not, so the loop never keeps a candidate that
gives up a row that the start holds. Inside the rows that both meet, the
figures trade freely in the weighted sum.

Figures are keyed BENCH.FIGURE with the bench's kind (pair, pair_load, sens,
energy, pattern), one set for each corner, and are judged as the log prints
them, so that a run replayed from its log ranks as the run itself did. The
first tier is the pair and loaded mismatch: a candidate within both limits at
every corner beats any that is not, and among those that are not the smaller
worst share of the limit wins. The second tier is the pattern spread and the
VDD sensitivity, ranked by the sum of their excesses, each divided by its
limit. Then the weighted sum ranks the rest: the VDD sensitivity, the
back-gate sensitivity and the energy, the last two per ps of the candidate's
own pair delay, and the area, each over the start's value, and the worst
mismatch as a share of its limit. A short trim range, a tt pair delay outside
the band or a figure that is not finite makes a candidate one that cannot be
judged.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from plumbdelay import sizes as toml
from plumbdelay.delay.decks import short
from plumbdelay.loop.space import LoopError, Settings

CORNERS    = ("tt", "ss")
KINDS      = ("pair", "pair_load", "sens", "energy", "pattern")
MISMATCH   = ("pair.mismatch_ps", "pair_load.loaded_mismatch_ps")
TRIM       = "sens.trim_pct"
SECOND     = ("pattern.spread_ps", "sens.vdd_sens_pct")
DELAY      = "pair.delay_ps"
DECIMALS   = 4            # as the log prints figures and area


@dataclass(frozen=True)
class Row:
    name: str
    figure: str               # KIND.FIGURE
    least: float | None
    most: float | None
    unit: str = ""

    def met(self, value: float) -> bool:
        return ((self.least is None or value >= self.least - 1e-12)
                and (self.most is None or value <= self.most + 1e-12))

    def margin(self, value: float) -> float:
        """How far the value lies inside the row's nearer bound, over the bound's size; below 0 outside."""
        found = []
        if self.most is not None:
            found.append((self.most - value) / abs(self.most))
        if self.least is not None:
            found.append((value - self.least) / abs(self.least))
        return min(found)

    def excess(self, value: float) -> float:
        """How far the value lies past the row's bound, over the bound's size."""
        if self.most is not None and value > self.most:
            return (value - self.most) / abs(self.most)
        if self.least is not None and value < self.least:
            return (self.least - value) / abs(self.least)
        return 0.0


@dataclass
class Judged:
    figures: dict[str, dict[str, float]]          # corner, then KIND.FIGURE
    area: float                                   # um2
    reason: str = ""                              # why it cannot be judged
    misses: list[str] = field(default_factory=list)
    lost: list[str] = field(default_factory=list)     # rows that the start meets and it misses
    first: float = math.nan                       # worst mismatch over its limit
    second: float = math.nan                      # sum of second-tier excesses
    weighted: float = math.nan
    key: tuple = ()

    @property
    def kept(self) -> bool:
        return not self.reason


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def rows(cell: str, paths: list[Path]) -> list[Row]:
    """The specification rows of the cell's benches, from the limits and configuration files."""
    found = []
    suffix = f"_{short(cell)}"
    for path in paths:
        data = toml.load(path, LoopError, "specification file")
        for table in data.get("spec", []):
            bench, _, figure = str(table.get("figure", "")).partition(".")
            if not bench.endswith(suffix) or table.get("stretch"):
                continue
            kind = bench.removesuffix(suffix)
            if kind not in KINDS or ("min" not in table and "max" not in table):
                continue
            if table.get("corners") and set(table["corners"]) != set(CORNERS):
                continue
            found.append(Row(table["name"], f"{kind}.{figure}", table.get("min"), table.get("max"),
                             str(table.get("unit", ""))))
    for figure in MISMATCH + (TRIM,) + SECOND:
        if not any(row.figure == figure for row in found):
            raise LoopError(f"no specification row holds {cell}'s {figure}")
    return found


def row_of(rows_: list[Row], figure: str) -> Row:
    return next(row for row in rows_ if row.figure == figure)


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Scale:
    """The start's values that normalise the weighted sum."""
    vdd_sens: float
    vbn_sens: float
    energy: float
    area: float


def worst(figures: dict[str, dict[str, float]], figure: str) -> float:
    return max(abs(figures[corner][figure]) for corner in CORNERS)


def terms(figures: dict[str, dict[str, float]], area: float) -> dict[str, float]:
    """The weighted sum's terms before normalising; energy and VBN per ps of pair delay."""
    def per_ps(corner, figure):
        return figures[corner][figure] / figures[corner][DELAY]
    return {
        "vdd_sens": worst(figures, "sens.vdd_sens_pct"),
        "vbn_sens": max(abs(per_ps(corner, "sens.vbn_sens_ps")) for corner in CORNERS),
        "energy":   sum(per_ps(corner, "energy.energy_fj") for corner in CORNERS) / len(CORNERS),
        "area":     area,
    }


def as_logged(judged: Judged) -> None:
    """Round the figures and area as the log prints them."""
    judged.figures = {corner: {name: round(value, DECIMALS) for name, value in figures.items()}
                      for corner, figures in judged.figures.items()}
    judged.area = round(judged.area, DECIMALS)


def scale(start: Judged) -> Scale:
    if not start.kept:
        raise LoopError(f"the start cannot be judged: {start.reason}")
    found = terms(start.figures, start.area)
    for name, value in found.items():
        if not math.isfinite(value) or value == 0:
            raise LoopError(f"the start's {name} is {value}, so it cannot normalise the cost")
    return Scale(**found)


def unjudgeable(judged: Judged, rows_: list[Row], settings: Settings) -> str:
    """Why a candidate cannot be judged, or an empty string."""
    for corner in CORNERS:
        if corner not in judged.figures:
            return f"no figures at {corner}"
        for name, value in judged.figures[corner].items():
            if not math.isfinite(value):
                return f"{name} at {corner} is {value}"
        delay = judged.figures[corner].get(DELAY)
        if delay is None or delay <= 0:
            return f"no positive {DELAY} at {corner}"
    if not math.isfinite(judged.area) or judged.area <= 0:
        return f"area {judged.area} um2"
    delay = judged.figures["tt"][DELAY]
    low, high = settings.band_ps
    if not low <= delay <= high:
        return f"pair delay {delay:.1f} ps at tt is outside the band {low:g} to {high:g} ps"
    trim = row_of(rows_, TRIM)
    for corner in CORNERS:
        value = judged.figures[corner][TRIM]
        if not trim.met(value):
            return f"{trim.name} at {corner}: {value:.2f}{trim.unit} is short of {trim.least:g}{trim.unit}"
    return ""


def judge(judged: Judged, rows_: list[Row], settings: Settings, start: Judged | None) -> Judged:
    """Fill in the misses, the tiers and the rank key; start None judges the start itself."""
    if judged.reason:
        return judged
    as_logged(judged)
    reason = unjudgeable(judged, rows_, settings)
    if reason:
        judged.reason = reason
        return judged
    figures = judged.figures
    for row in rows_:
        for corner in CORNERS:
            value = figures[corner].get(row.figure)
            if value is None:
                judged.reason = f"no figure {row.figure} at {corner}"
                return judged
            if not row.met(value):
                judged.misses.append(f"{row.name} at {corner}: {value:.3f}{row.unit}")

    judged.first = max(figures[corner][row.figure] / row.most
                       for row in rows_ if row.figure in MISMATCH for corner in CORNERS)
    judged.second = sum(row.excess(figures[corner][row.figure])
                        for row in rows_ if row.figure in SECOND for corner in CORNERS)
    found = terms(figures, judged.area)
    base = scale(start if start is not None else judged)
    weights = settings.weights
    judged.weighted = (weights["vdd_sens"] * found["vdd_sens"] / base.vdd_sens
                       + weights["vbn_sens"] * found["vbn_sens"] / base.vbn_sens
                       + weights["mismatch"] * judged.first
                       + weights["energy"] * found["energy"] / base.energy
                       + weights["area"] * found["area"] / base.area)
    if not all(math.isfinite(value) for value in (judged.first, judged.second, judged.weighted)):
        judged.reason = "the cost is not finite"
        return judged
    judged.lost = lost_rows(judged, start, rows_) if start is not None else []
    missed = judged.first > 1 + 1e-12
    judged.key = (1 if judged.lost else 0, 1 if missed else 0, judged.first if missed else 0.0,
                  judged.second, judged.weighted)
    return judged


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def better(one: Judged, other: Judged | None) -> bool:
    """One ranks before the other; a tie keeps the other, which came first."""
    if not one.kept:
        return False
    return other is None or not other.kept or one.key < other.key


def best(judged: list[Judged]) -> Judged | None:
    """The best kept candidate; the first listed wins a tie."""
    found = None
    for item in judged:
        if better(item, found):
            found = item
    return found


def closest(judged: Judged, rows_: list[Row]) -> tuple[Row, str, float]:
    """The row and corner whose figure lies nearest its limit; the first listed wins a tie."""
    found = None
    for row in rows_:
        for corner in CORNERS:
            margin = row.margin(judged.figures[corner][row.figure])
            if found is None or margin < found[3]:
                found = (row, corner, judged.figures[corner][row.figure], margin)
    return found[:3]


def lost_rows(judged: Judged, start: Judged, rows_: list[Row]) -> list[str]:
    """The rows that the start meets at a corner and the candidate misses there."""
    return [f"{row.name} at {corner}" for row in rows_ for corner in CORNERS
            if row.met(start.figures[corner][row.figure]) and not row.met(judged.figures[corner][row.figure])]
