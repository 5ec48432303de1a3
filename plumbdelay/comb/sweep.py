# ------------------------------------------------------------------------------
# sweep.py   comb model against the solver
# ------------------------------------------------------------------------------
"""Model error against the solver over a fixed grid, the bench comb_sweep."""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass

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


def combs(corner: str = "chamfered") -> list[Comb]:
    return [Comb(n, s, l, corner=corner) for n, s, l in itertools.product(SEGMENTS, GAPS, LENGTHS)]


def evaluate(comb: Comb) -> Point:
    solved = solver.comb_squares(comb)
    point = Point(comb, solved, model.film_squares(comb), model.effective_width(comb))
    for value in (point.solved, point.modelled, point.estimate):
        if not math.isfinite(value) or value <= 0:
            raise SweepError(f"{comb}: {value!r} squares")
    return point


def worst(points: list[Point], key) -> Point:
    """The point whose key is largest in size; the first of equals."""
    if not points:
        raise SweepError("no point")
    return max(points, key=lambda p: abs(key(p)))


def report(points: list[Point]) -> list[str]:
    lines = ["* n s_um l_um corner solver_sq model_sq error_pct estimate_sq estimate_pct"]
    for p in points:
        c = p.comb
        lines.append(f"* {c.n} {c.s:g} {c.l:g} {c.corner} {p.solved:.5f} {p.modelled:.5f} "
                     f"{p.error_pct:+.2f} {p.estimate:.5f} {p.estimate_pct:+.2f}")
    error = worst(points, lambda p: p.error_pct)
    low = min(points, key=lambda p: p.estimate_pct)
    high = max(points, key=lambda p: p.estimate_pct)
    lines += [
        f"max_error_pct = {abs(error.error_pct):.3f}",
        f"* max_error_pct at n {error.comb.n} s {error.comb.s:g} l {error.comb.l:g} {error.comb.corner}",
        f"estimate_low_pct = {-low.estimate_pct:.3f}",
        f"estimate_least_low_pct = {-high.estimate_pct:.3f}",
    ]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=geometry.CORNERS, action="append")
    args = parser.parse_args(argv)
    points = []
    try:
        for corner in args.corner or list(geometry.CORNERS):
            points += [evaluate(comb) for comb in combs(corner)]
    except (SweepError, solver.SolverError, geometry.CombError, ValueError) as error:
        print(f"comb_sweep: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(points)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
