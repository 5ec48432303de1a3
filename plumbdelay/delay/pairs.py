# ------------------------------------------------------------------------------
# pairs.py   worst driven-and-loaded pair mismatch
# ------------------------------------------------------------------------------
"""Reduce the per-point delays of pair_load_CELL to its figures.

Run after the deck, this reads the deck's log and prints loaded_mismatch_ps,
driver_term_ps, load_term_ps and in_chain_mismatch_ps. The terms are signed
(pair rise less fall) and the worst is the one of greatest size.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from plumbdelay import bench
from plumbdelay.delay.decks import LOADS, RAMPS, TRIMS

PICO = 1e12


class PairError(ValueError):
    pass


@dataclass(frozen=True)
class Worst:
    value: float
    where: str


def greatest(values: dict[str, float]) -> Worst:
    """The entry of greatest size; the first listed wins a tie."""
    if not values:
        raise PairError("no values to pick from")
    where = max(values, key=lambda name: abs(values[name]))
    return Worst(values[where], where)


def skew(values: dict[str, float], tag: str) -> float:
    """Rise less fall delay of one point, in ps."""
    edges = []
    for edge in ("rise", "fall"):
        name = f"{edge}_{tag}"
        if name not in values:
            raise PairError(f"no measure {name}")
        value = values[name]
        if not math.isfinite(value) or value <= 0:
            raise PairError(f"measure {name} = {value} is no delay")
        edges.append(value)
    return (edges[0] - edges[1]) * PICO


def reduce(values: dict[str, float]) -> dict[str, Worst]:
    points = {f"{ramp}_{load}_{trim}": skew(values, f"{ramp}_{load}_{trim}")
              for ramp in RAMPS for load in LOADS for trim in TRIMS}
    chains = {f"{ramp}_{trim}": skew(values, f"chain_{ramp}_{trim}") for ramp in RAMPS for trim in TRIMS}

    driver = {f"{ramp}_{trim}": points[f"{ramp}_c0_{trim}"] - chains[f"{ramp}_{trim}"]
              for ramp in RAMPS for trim in TRIMS}
    load = {f"{ramp}_{trim}": points[f"{ramp}_c10_{trim}"] - points[f"{ramp}_c0_{trim}"]
            for ramp in RAMPS for trim in TRIMS}

    worst = greatest(points)
    chain = greatest(chains)
    middle = f"chain_{next(iter(RAMPS))}_v0"
    return {
        "loaded_mismatch_ps":   Worst(abs(worst.value), worst.where),
        "in_chain_mismatch_ps": Worst(abs(chain.value), chain.where),
        "driver_term_ps":       greatest(driver),
        "load_term_ps":         greatest(load),
        "delay_ps":             Worst((values[f"rise_{middle}"] + values[f"fall_{middle}"]) / 2 * PICO, middle),
    }


def read(path: Path) -> dict[str, Worst]:
    return reduce(bench.log_figures(path, PairError))


def show(found: dict[str, Worst]) -> list[str]:
    return ([f"{name} = {worst.value:.4f}" for name, worst in found.items()]
            + [f"* {name} at {worst.where}" for name, worst in found.items()])


def main(argv=None):
    return bench.post(argv, read, show, PairError)


if __name__ == "__main__":
    sys.exit(main())
