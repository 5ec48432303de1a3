# ------------------------------------------------------------------------------
# log.py   evaluation log of the sizing loop, written and replayed
# ------------------------------------------------------------------------------
"""The loop's CSV log: one row an evaluation, appended as it ends.

A stopped run continues from its log. The search runs again from the same
seed and start, and every evaluation that the log holds is handed back from
it, judged again, instead of being drawn and simulated. The cost judges
figures as the log prints them, so the resumed run takes the same steps as
one that never stopped.
"""

import csv
import io
import math
import re
from dataclasses import dataclass
from pathlib import Path

from plumbdelay.loop import cost, space
from plumbdelay.loop.search import Evaluation
from plumbdelay.loop.space import LoopError

FIGURES = (
    "pair.delay_ps", "pair.mismatch_ps", "pair_load.loaded_mismatch_ps", "pair_load.driver_term_ps",
    "pair_load.load_term_ps", "sens.trim_pct", "sens.vdd_sens_pct", "sens.vbn_sens_ps", "sens.body_ua",
    "sens.gm_r", "energy.energy_fj", "energy.static_ua", "pattern.spread_ps",
)
CELL_FIGURES = (("degeneration_ohm", 2), ("vbn_forward", 2))
STATUS       = ("winner", "kept", "rejected")
COMMAND      = re.compile(r"python -m plumbdelay\.loop (\S+) --evaluations (\d+) --seed (-?\d+) "
                          r"--jobs (\d+) --batch (\d+)")


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def number(value, digits: int = cost.DECIMALS) -> str:
    return "" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}f}"


def names(coordinates) -> list[str]:
    found = ["evaluation", "round", "status", "reason"] + [item.name for item in coordinates]
    found += [name for name, _ in CELL_FIGURES] + ["area_um2"]
    found += [f"{name}_{corner}" for corner in cost.CORNERS for name in FIGURES]
    return found + ["first_tier", "second_tier", "weighted", "misses", "rows_lost"]


def row(entry: Evaluation, coordinates, chosen: int | None = None) -> list[str]:
    judged = entry.judged
    status = "winner" if entry.number == chosen else ("kept" if judged.kept else "rejected")
    cells = [str(entry.number), str(entry.round), status, judged.reason]
    cells += [space.shown(item.levels[index]) for item, index in zip(coordinates, entry.point)]
    cell = judged.figures.get("cell", {})
    cells += [number(cell.get(name), digits) for name, digits in CELL_FIGURES] + [number(judged.area)]
    for corner in cost.CORNERS:
        figures = judged.figures.get(corner, {})
        cells += [number(figures.get(name)) for name in FIGURES]
    cells += [number(judged.first), number(judged.second), number(judged.weighted),
              "; ".join(judged.misses), "; ".join(judged.lost)]
    return cells


def lines(rows: list[list[str]]) -> str:
    out = io.StringIO()
    csv.writer(out, lineterminator="\n").writerows(rows)
    return out.getvalue()


def text(log: list[Evaluation], coordinates, chosen: int | None, head: list[str]) -> str:
    """The whole log in evaluation order, the winner marked."""
    ordered = sorted(log, key=lambda entry: entry.number)
    return "".join(f"# {line}\n" for line in head) + lines(
        [names(coordinates)] + [row(entry, coordinates, chosen) for entry in ordered])


def append(path: Path, entry: Evaluation, coordinates) -> None:
    with path.open("a") as out:
        out.write(lines([row(entry, coordinates)]))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    cell: str
    seed: int
    batch: int


@dataclass
class Read:
    run: Run | None                   # from the command line in the head
    columns: list[str]
    evaluations: dict                 # Logged by evaluation number


@dataclass
class Logged:
    number: int
    round: int
    point: tuple[int, ...]
    figures: dict
    area: float
    reason: str

    def judged(self) -> cost.Judged:
        """A fresh candidate with the logged figures, to be judged again."""
        return cost.Judged({corner: dict(values) for corner, values in self.figures.items()}, self.area,
                           self.reason)


def value(text: str, where: str) -> float | None:
    if text == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise LoopError(f"{where}: {text!r} is not a number")


def level(item: space.Coordinate, text: str, where: str) -> int:
    found = value(text, f"{where}, {item.name}")
    for index, each in enumerate(item.levels):
        if found is not None and math.isclose(each, found, abs_tol=1e-9):
            return index
    raise LoopError(f"{where}: {item.name} {text!r} is none of its levels")


def read(path: Path, coordinates) -> Read:
    """The run's cell, seed and batch from the log's head, and its evaluations by number."""
    try:
        content = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"{path}: no log ({error.strerror})")
    head = [line for line in content.splitlines() if line.startswith("#")]
    command = next((COMMAND.search(line) for line in head if COMMAND.search(line)), None)
    run = Run(command[1], int(command[3]), int(command[5])) if command else None

    table = list(csv.reader(line for line in content.splitlines() if line and not line.startswith("#")))
    if not table:
        raise LoopError(f"{path}: no column names")
    columns = table[0]
    wanted = ["evaluation", "round", "status", "reason", "area_um2"] + [item.name for item in coordinates]
    wanted += [f"{name}_{corner}" for corner in cost.CORNERS for name in FIGURES]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise LoopError(f"{path}: no column {', '.join(missing)}")
    sizes = columns[columns.index("reason") + 1:columns.index(CELL_FIGURES[0][0])] \
        if CELL_FIGURES[0][0] in columns else []
    if sizes != [item.name for item in coordinates]:
        raise LoopError(f"{path}: sizes {', '.join(sizes)} are not this cell's loop sizes")

    found: dict[int, Logged] = {}
    for line_number, cells in enumerate(table[1:], 2):
        where = f"{path}, row {line_number}"
        if len(cells) != len(columns):
            raise LoopError(f"{where}: {len(cells)} fields for {len(columns)} columns")
        entry = dict(zip(columns, cells))
        if not entry["evaluation"].isdigit() or not entry["round"].isdigit():
            raise LoopError(f"{where}: evaluation and round must be whole numbers")
        if entry["status"] not in STATUS or (entry["status"] == "rejected") != bool(entry["reason"]):
            raise LoopError(f"{where}: status {entry['status']!r} does not fit its reason")
        figures = {corner: {} for corner in cost.CORNERS}
        for corner in cost.CORNERS:
            for name in FIGURES:
                number_ = value(entry[f"{name}_{corner}"], f"{where}, {name} at {corner}")
                if number_ is not None:
                    figures[corner][name] = number_
        figures["cell"] = {name: value(entry[name], f"{where}, {name}") for name, _ in CELL_FIGURES
                           if entry.get(name, "") != ""}
        area = value(entry["area_um2"], f"{where}, area")
        point = tuple(level(item, entry[item.name], where) for item in coordinates)
        logged = Logged(int(entry["evaluation"]), int(entry["round"]), point, figures,
                        math.nan if area is None else area, entry["reason"])
        if logged.number in found:
            raise LoopError(f"{where}: evaluation {logged.number} is logged twice")
        found[logged.number] = logged
    if found and 0 not in found:
        raise LoopError(f"{path}: evaluations without the start (evaluation 0)")
    return Read(run, columns, found)


# ------------------------------------------------------------------------------
# Replay
# ------------------------------------------------------------------------------

def check_run(found: Read, cell: str, seed: int, batch: int, coordinates, path: Path) -> None:
    """Refuse the log of another cell, seed, batch, start or log format."""
    run = found.run
    if run is None:
        raise LoopError(f"{path}: its head names no loop command")
    for name, had, wanted in (("cell", run.cell, cell), ("seed", run.seed, seed), ("batch", run.batch, batch)):
        if had != wanted:
            raise LoopError(f"{path}: a log of {name} {had}, not {wanted}")
    if found.columns != names(coordinates):
        raise LoopError(f"{path}: its columns are not those that this loop writes")
    if 0 in found.evaluations and found.evaluations[0].point != space.start(coordinates):
        raise LoopError(f"{path}: its start is not this sizes file's start")


class Replay:
    """An evaluator that takes logged evaluations from the log and runs the rest."""

    def __init__(self, evaluator, logged: dict[int, Logged], taken=None):
        self.evaluator = evaluator
        self.logged = logged
        self.taken = taken              # called with each evaluation taken from the log
        self.replayed = 0

    def __call__(self, entries: list[Evaluation]) -> list[cost.Judged]:
        found: dict[int, cost.Judged] = {}
        for entry in entries:
            logged = self.logged.get(entry.number)
            if logged is None:
                continue
            if logged.point != entry.point:
                raise LoopError(f"the log does not follow this search at evaluation {entry.number}")
            found[entry.number] = self.evaluator.judge(entry.number, logged.judged())
            self.replayed += 1
            if self.taken:
                self.taken(Evaluation(entry.number, entry.round, entry.point, found[entry.number]))
        fresh = [entry for entry in entries if entry.number not in found]
        if fresh:
            found |= dict(zip((entry.number for entry in fresh), self.evaluator.evaluate(fresh)))
        return [found[entry.number] for entry in entries]
