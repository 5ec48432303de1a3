# ------------------------------------------------------------------------------
# pattern.py   pattern spread of a delay-cell pair
# ------------------------------------------------------------------------------
"""Reduce the per-edge delays of pattern_CELL to its spread.

Run after the deck, this reads the deck's log and prints spread_ps, the
largest absolute change of a pair's delay on edges 2 to 4 of any train
against the lone edge of the same direction, and where it was found; the
deck prints each edge's shift itself. A missing or non-positive delay
fails, because it means a swallowed or missing edge.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from plumbdelay import bench
from plumbdelay.delay.decks import READ_EDGES, SPACINGS, TRAINS, edge_of

PICO = 1e12


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Spread:
    value: float                  # ps, the largest absolute shift
    where: str                    # spacing, train and edge of it
    shifts: dict[str, float]      # ps, signed, for every edge read


def delay(values: dict[str, float], name: str) -> float:
    if name not in values:
        raise PatternError(f"no measure {name}: an edge was swallowed or never came")
    value = values[name]
    if not math.isfinite(value) or value <= 0:
        raise PatternError(f"measure {name} = {value} is no delay")
    return value


def reduce(values: dict[str, float]) -> Spread:
    lone = {way: delay(values, f"lone_{way}") for way in ("rise", "fall")}
    shifts = {}
    for spacing in SPACINGS:
        for train in TRAINS:
            for edge in READ_EDGES:
                way, _ = edge_of(train, edge)
                tag = f"{spacing}_{train}_e{edge}"
                shifts[tag] = (delay(values, f"d_{tag}") - lone[way]) * PICO
    # The first listed wins a tie.
    where = max(shifts, key=lambda tag: abs(shifts[tag]))
    return Spread(abs(shifts[where]), where, shifts)


def read(path: Path) -> Spread:
    return reduce(bench.log_figures(path, PatternError))


def show(found: Spread) -> list[str]:
    return [f"spread_ps = {found.value:.4f}", f"* spread_ps at {found.where}"]


def main(argv=None):
    return bench.post(argv, read, show, PatternError)


if __name__ == "__main__":
    sys.exit(main())
