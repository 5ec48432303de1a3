# ------------------------------------------------------------------------------
# pattern.py   pattern spread of a delay-cell pair
# ------------------------------------------------------------------------------
"""Reduce the per-edge delays of pattern_CELL to its spread.

Run after the deck, this reads the deck's log and prints spread_ps, the
largest absolute change of a pair's delay on edges 2 to 4 of any train
against the lone edge of the same direction, and the shift of each edge.
A missing or non-positive delay fails, because it means a swallowed or
missing edge.
"""

import math
import os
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
    path = Path(path)
    if not path.is_file():
        raise PatternError(f"{path}: no log")
    try:
        values = bench.figures(path.read_text(errors="replace"))
    except bench.BenchError as error:
        raise PatternError(f"{path}: {error}")
    return reduce(values)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("error: name a log, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = read(path)
    except PatternError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"spread_ps = {found.value:.4f}")
    print(f"* spread_ps at {found.where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
