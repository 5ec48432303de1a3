# ------------------------------------------------------------------------------
# search.py   bounded pattern search on the size grid
# ------------------------------------------------------------------------------
"""Poll the neighbours of the best point, one coordinate at a time.

Each round polls the points one step up and one step down along every
coordinate, in an order drawn from the seeded generator, with the last
successful move first. The polls go out in batches, and the first batch that
holds a better candidate moves the search there. A round with no better
point halves every step. Once a round at single steps finds no better point,
the rounds poll pairs of coordinates moved one level each, and a round of
those with no better point ends the search. The number of evaluations bounds
it, the start included.

The search hands each batch to its evaluator as Evaluation entries with their
number, round and point, and the evaluator returns one judged candidate for
each, so that an evaluator can log every evaluation as it ends or take it
from the log of a stopped run.
"""

import random
from dataclasses import dataclass
from typing import Callable

from plumbdelay.loop import cost
from plumbdelay.loop.space import Coordinate, LoopError


@dataclass
class Evaluation:
    number: int
    round: int
    point: tuple[int, ...]
    judged: cost.Judged | None = None


def polls(coordinates: list[Coordinate], point: tuple[int, ...], steps: list[int],
          seen: set) -> list[tuple[tuple[int, ...], tuple[int, int]]]:
    """Unseen neighbours on the grid, each with its move (coordinate, signed step)."""
    found = []
    for index, item in enumerate(coordinates):
        for sign in (1, -1):
            level = point[index] + sign * steps[index]
            if 0 <= level < len(item.levels):
                moved = point[:index] + (level,) + point[index + 1:]
                if moved not in seen:
                    found.append((moved, (index, sign)))
    return found


def pair_polls(coordinates: list[Coordinate], point: tuple[int, ...], seen: set) -> list:
    """Unseen points with two coordinates moved one level each."""
    found = []
    for first in range(len(coordinates)):
        for second in range(first + 1, len(coordinates)):
            for one in (1, -1):
                for other in (1, -1):
                    moved = list(point)
                    moved[first] += one
                    moved[second] += other
                    if (0 <= moved[first] < len(coordinates[first].levels)
                            and 0 <= moved[second] < len(coordinates[second].levels)
                            and tuple(moved) not in seen):
                        found.append((tuple(moved), (first, one, second, other)))
    return found


def search(coordinates: list[Coordinate], evaluate: Callable[[list[Evaluation]], list[cost.Judged]],
           evaluations: int, seed: int, batch: int) -> tuple[list[Evaluation], bool]:
    """Every evaluation in order, and whether the search ended at single steps."""
    if evaluations < 1:
        raise LoopError(f"{evaluations} evaluations leave not even the start")
    if batch < 1:
        raise LoopError(f"batch of {batch}")
    generator = random.Random(seed)
    start = tuple(item.start for item in coordinates)
    log: list[Evaluation] = []
    seen = {start}

    def run(points, round_number):
        entries = [Evaluation(len(log) + index, round_number, point) for index, point in enumerate(points)]
        judged = evaluate(entries)
        if len(judged) != len(points):
            raise LoopError(f"{len(points)} points gave {len(judged)} results")
        for entry, item in zip(entries, judged):
            entry.judged = item
        log.extend(entries)
        return entries

    current = run([start], 0)[0]
    if not current.judged.kept:
        raise LoopError(f"the start cannot be judged: {current.judged.reason}")
    steps = [min(item.step, max(1, len(item.levels) - 1)) for item in coordinates]
    last_move = None
    round_number = 0
    settled = False           # a round at single steps found no better point

    while len(log) < evaluations:
        round_number += 1
        paired = all(step == 1 for step in steps) and settled
        found = pair_polls(coordinates, current.point, seen) if paired else polls(coordinates, current.point, steps, seen)
        generator.shuffle(found)
        found.sort(key=lambda poll: poll[1] != last_move)
        moved = False
        while found and len(log) < evaluations:
            chunk = found[:min(batch, evaluations - len(log))]
            found = found[len(chunk):]
            seen.update(point for point, _ in chunk)
            done = run([point for point, _ in chunk], round_number)
            best = cost.best([entry.judged for entry in done])
            if best is not None and cost.better(best, current.judged):
                index = next(k for k, entry in enumerate(done) if entry.judged is best)
                current, last_move = done[index], chunk[index][1]
                moved = True
                break
        if moved:
            settled = False
            continue
        if len(log) >= evaluations:
            break
        if paired:
            return log, True
        if all(step == 1 for step in steps):
            settled = True
        steps = [max(1, (step + 1) // 2) for step in steps]
        last_move = None
    return log, False
