# ------------------------------------------------------------------------------
# sweep.py   comb model against the solver
# ------------------------------------------------------------------------------
"""Model error against the solver, the bench comb_sweep.

The combs of a fixed grid are compared in film squares. With --netlist, each
rsil bar of the cell in that extracted netlist is compared too, as the kit
models it: the model's (7 l + 9) / weff ohm against the solver's film on the
bar's effective width plus the kit's head term at each end.
"""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from plumbdelay import extracted
from plumbdelay.comb import geometry, model, solver
from plumbdelay.comb.geometry import Comb

SEGMENTS = (2, 4, 6, 8)
GAPS     = (0.5, 1.0, 1.5, 2.0)             # S, um
LENGTHS  = (1.0, 2.0, 4.0, 6.0)             # L, um


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    comb:     Comb
    solved:   float                         # squares
    modelled: float
    estimate: float                         # the centre-line estimate

    @property
    def error_pct(self) -> float:
        return (self.modelled - self.solved) / self.solved * 100

    @property
    def estimate_pct(self) -> float:
        return (self.estimate - self.solved) / self.solved * 100


@dataclass(frozen=True)
class Bar:
    name:     str                           # instance in the netlist
    w:        float                         # um
    l:        float
    solved:   float                         # ohm
    modelled: float

    @property
    def error_pct(self) -> float:
        return (self.modelled - self.solved) / self.solved * 100


# ------------------------------------------------------------------------------
# Combs of the grid
# ------------------------------------------------------------------------------

def combs(corner: str = "chamfered") -> list[Comb]:
    return [Comb(n, s, l, corner=corner) for n, s, l in itertools.product(SEGMENTS, GAPS, LENGTHS)]


def evaluate(comb: Comb) -> Point:
    solved = solver.comb_squares(comb)
    point = Point(comb, solved, model.film_squares(comb), model.effective_width(comb))
    for value in (point.solved, point.modelled, point.estimate):
        if not math.isfinite(value) or value <= 0:
            raise SweepError(f"{comb}: {value!r} squares")
    return point


# ------------------------------------------------------------------------------
# Bars of the cell
# ------------------------------------------------------------------------------

def cell_bars(netlist: Path, cell: str) -> list[tuple[str, float, float]]:
    """Each rsil of the cell as its instance, w and l in um."""
    _, body = extracted.subcircuit(netlist, cell)
    found = [(line.split()[0], w, l) for line, w, l in extracted.rsil_sizes(body, str(netlist))]
    if not found:
        raise SweepError(f"{netlist}: {cell} holds no rsil")
    return found


def evaluate_bar(name: str, w: float, l: float) -> Bar:
    if not (w > 0 and l > 0):
        raise SweepError(f"{name}: rsil of {w} by {l} um")
    weff = w + model.WIDTH_BIAS
    solved = model.SHEET * solver.bar_squares(l, weff) + 2 * model.head(weff)
    found = Bar(name, w, l, solved, model.straight(w, l))
    for value in (found.solved, found.modelled):
        if not math.isfinite(value) or value <= 0:
            raise SweepError(f"{name}: {value!r} ohm")
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def worst(points: list, key):
    """The point whose key is largest in size; the first of equals."""
    if not points:
        raise SweepError("no point")
    return max(points, key=lambda p: abs(key(p)))


def where(point) -> str:
    if isinstance(point, Bar):
        return f"bar {point.name} w {point.w:g} l {point.l:g}"
    return f"n {point.comb.n} s {point.comb.s:g} l {point.comb.l:g} {point.comb.corner}"


def report(points: list[Point], bars: list[Bar] = ()) -> list[str]:
    lines = ["* n s_um l_um corner solver_sq model_sq error_pct estimate_sq estimate_pct"]
    for p in points:
        c = p.comb
        lines.append(f"* {c.n} {c.s:g} {c.l:g} {c.corner} {p.solved:.5f} {p.modelled:.5f} "
                     f"{p.error_pct:+.2f} {p.estimate:.5f} {p.estimate_pct:+.2f}")
    if bars:
        lines.append("* bar w_um l_um solver_ohm model_ohm error_pct")
    for b in bars:
        lines.append(f"* {b.name} {b.w:g} {b.l:g} {b.solved:.4f} {b.modelled:.4f} {b.error_pct:+.3f}")
    error = worst(list(points) + list(bars), lambda p: p.error_pct)
    low = min(points, key=lambda p: p.estimate_pct)
    high = max(points, key=lambda p: p.estimate_pct)
    lines += [
        f"max_error_pct = {abs(error.error_pct):.3f}",
        f"* max_error_pct at {where(error)}",
        f"estimate_low_pct = {-low.estimate_pct:.3f}",
        f"estimate_least_low_pct = {-high.estimate_pct:.3f}",
    ]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=geometry.CORNERS, action="append")
    parser.add_argument("--netlist", type=Path, help="extracted netlist whose rsil bars are compared too")
    parser.add_argument("--cell", help="the subcircuit of --netlist")
    args = parser.parse_args(argv)
    if (args.netlist is None) != (args.cell is None):
        print("comb_sweep: --netlist and --cell go together", file=sys.stderr)
        return 1
    points, bars = [], []
    try:
        if args.netlist:
            bars = [evaluate_bar(*found) for found in cell_bars(args.netlist, args.cell)]
        for corner in args.corner or list(geometry.CORNERS):
            points += [evaluate(comb) for comb in combs(corner)]
    except (SweepError, extracted.NetlistError, solver.SolverError, geometry.CombError, ValueError) as error:
        print(f"comb_sweep: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(points, bars)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
