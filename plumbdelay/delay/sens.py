# ------------------------------------------------------------------------------
# sens.py   VDD sensitivity over the trim span
# ------------------------------------------------------------------------------
"""Reduce the VDD sensitivities of sens_CELL to vdd_sens_pct.

The deck measures the pair's VDD sensitivity at the reverse end, the middle
and the forward end of the trim span (vdd_sens_pct_vm, _v0 and _vf). Run
after the deck, this reads the deck's log and prints vdd_sens_pct, the one of
greatest size with its sign, and the trim point where it was found. A missing
or non-finite point fails.
"""

import math
import sys
from pathlib import Path

from plumbdelay import bench
from plumbdelay.delay.decks import SUPPLY_POINTS
from plumbdelay.delay.pairs import Worst, greatest, show


class SensError(ValueError):
    pass


def reduce(values: dict[str, float]) -> dict[str, Worst]:
    points = {}
    for trim in SUPPLY_POINTS:
        name = f"vdd_sens_pct_{trim}"
        if name not in values:
            raise SensError(f"no measure {name}")
        if not math.isfinite(values[name]):
            raise SensError(f"measure {name} = {values[name]} is no sensitivity")
        points[trim] = values[name]
    return {"vdd_sens_pct": greatest(points)}


def figures(values: dict[str, float]) -> dict[str, float]:
    """The deck's own figures with the reduced ones beside them."""
    return values | {name: worst.value for name, worst in reduce(values).items()}


def read(path: Path) -> dict[str, Worst]:
    return reduce(bench.log_figures(path, SensError))


def main(argv=None):
    return bench.post(argv, read, show, SensError)


if __name__ == "__main__":
    sys.exit(main())
