# ------------------------------------------------------------------------------
# space.py   sizes that the loop moves, and sizes files
# ------------------------------------------------------------------------------
"""The loop's coordinates and the sizes file of each point.

The [loop] table of a cell's sizes file names the sizes that move. Each
[[loop.size]] holds one or more keys that move together, and either explicit
levels or a least, a most and a step on the 0.01 um grid. A point is one
level index for each coordinate. A candidate's sizes file is the start's
text with the moved numbers replaced, so its comments and layout stay.
"""

import copy
import math
import re
import tomllib
from dataclasses import dataclass

from plumbdelay.delay import study

GRID       = 0.01
FIRST_STEP = 2            # levels moved at the first poll of a coordinate


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Coordinate:
    name: str
    keys: tuple[str, ...]
    levels: tuple[float, ...]
    start: int                 # index of the start's value
    step: int                  # levels moved at the first poll

    def value(self, index: int):
        return self.levels[index]


@dataclass(frozen=True)
class Settings:
    band_ps: tuple[float, float]          # tt pair delay that a candidate must keep
    weights: dict[str, float]


WEIGHTS = ("vdd_sens", "vbn_sens", "mismatch", "energy", "area")


# ------------------------------------------------------------------------------
# Values in nested tables
# ------------------------------------------------------------------------------

def get(data: dict, key: str):
    try:
        return study.walk(data, key, key.split("."))
    except study.StudyError as error:
        raise LoopError(str(error).replace("sweep key", "sizes key"))


def put(data: dict, key: str, value) -> None:
    try:
        study.set_path(data, key, value)
    except study.StudyError as error:
        raise LoopError(str(error))


# ------------------------------------------------------------------------------
# Coordinates
# ------------------------------------------------------------------------------

def number(where: str, table: dict, key: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{where}: {key} is not a number")
    return value


def grid_levels(where: str, start: float, table: dict) -> tuple[float, ...]:
    least, most, step = (number(where, table, key) for key in ("least", "most", "step"))
    if not least <= start <= most:
        raise LoopError(f"{where}: the start's {start} is outside {least} to {most}")
    if step <= 0 or not math.isclose(step / GRID, round(step / GRID), abs_tol=1e-6):
        raise LoopError(f"{where}: step {step} is not a positive multiple of {GRID} um")
    below = math.floor((start - least) / step + 1e-9)
    above = math.floor((most - start) / step + 1e-9)
    return tuple(round(start + k * step, 2) for k in range(-below, above + 1))


def coordinate(where: str, table: dict, data: dict) -> Coordinate:
    if not isinstance(table, dict):
        raise LoopError(f"{where} is not a table")
    name = table.get("name")
    keys = table.get("keys")
    if not isinstance(name, str) or not name:
        raise LoopError(f"{where} has no name")
    where = f"loop size {name}"
    if not isinstance(keys, list) or not keys or not all(isinstance(key, str) for key in keys):
        raise LoopError(f"{where}: keys is not a list of sizes keys")
    starts = [get(data, key) for key in keys]
    for key, value in zip(keys, starts):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LoopError(f"{where}: {key} holds {value!r}, not a number")
    if any(not math.isclose(value, starts[0], abs_tol=1e-9) for value in starts):
        raise LoopError(f"{where}: its keys hold unequal values {starts}")
    start = starts[0]

    if "levels" in table:
        levels = table["levels"]
        if not isinstance(levels, list) or any(
                isinstance(value, bool) or not isinstance(value, (int, float)) for value in levels):
            raise LoopError(f"{where}: levels is not a list of numbers")
        if len(levels) < 2:
            raise LoopError(f"{where}: {len(levels)} level leaves nothing to move")
        if sorted(levels) != levels or len(set(levels)) != len(levels):
            raise LoopError(f"{where}: levels do not rise")
        levels = tuple(levels)
    else:
        levels = grid_levels(where, start, table)
    found = [index for index, value in enumerate(levels) if math.isclose(value, start, abs_tol=1e-9)]
    if not found:
        raise LoopError(f"{where}: the start's {start} is none of its levels")

    step = table.get("first_step", FIRST_STEP)
    if isinstance(step, bool) or not isinstance(step, int) or step < 1:
        raise LoopError(f"{where}: first_step is not a whole number of levels")
    return Coordinate(name, tuple(keys), levels, found[0], step)


def read(data: dict, where: str) -> tuple[list[Coordinate], Settings]:
    """The coordinates and settings of a sizes file's [loop] table."""
    table = data.get("loop")
    if not isinstance(table, dict):
        raise LoopError(f"{where}: no [loop] table")
    sizes = table.get("size")
    if not isinstance(sizes, list) or not sizes:
        raise LoopError(f"{where}: no [[loop.size]]")
    coordinates = [coordinate(f"{where}: loop size {index}", entry, data) for index, entry in enumerate(sizes, 1)]
    names = [item.name for item in coordinates]
    if len(set(names)) != len(names):
        raise LoopError(f"{where}: two loop sizes share a name")
    keys = [key for item in coordinates for key in item.keys]
    if len(set(keys)) != len(keys):
        raise LoopError(f"{where}: a key is moved by two loop sizes")

    band = table.get("band_ps")
    if (not isinstance(band, list) or len(band) != 2
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in band)
            or not 0 < band[0] < band[1]):
        raise LoopError(f"{where}: band_ps is not a rising pair of delays")
    weights = table.get("weights")
    if not isinstance(weights, dict) or set(weights) != set(WEIGHTS):
        raise LoopError(f"{where}: weights must name exactly {', '.join(WEIGHTS)}")
    for name, value in weights.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise LoopError(f"{where}: weight {name} is not a number of at least 0")
    return coordinates, Settings((float(band[0]), float(band[1])), {k: float(v) for k, v in weights.items()})


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def start(coordinates: list[Coordinate]) -> tuple[int, ...]:
    return tuple(item.start for item in coordinates)


def changes(coordinates: list[Coordinate], point: tuple[int, ...]) -> dict[str, float]:
    """Every sizes key of a point and its value."""
    if len(point) != len(coordinates):
        raise LoopError(f"point {point} has {len(point)} of {len(coordinates)} coordinates")
    found = {}
    for item, index in zip(coordinates, point):
        if not 0 <= index < len(item.levels):
            raise LoopError(f"{item.name}: level {index} is outside its {len(item.levels)} levels")
        for key in item.keys:
            found[key] = item.levels[index]
    return found


def sizes(data: dict, moved: dict) -> dict:
    """The sizes data with the moved values set."""
    found = copy.deepcopy(data)
    for key, value in moved.items():
        put(found, key, value)
    return found


# ------------------------------------------------------------------------------
# Sizes file text
# ------------------------------------------------------------------------------

TABLE    = re.compile(r"^\s*\[\s*([\w.]+)\s*\]\s*(#.*)?$")
ARRAY    = re.compile(r"^\s*\[\[\s*([\w.]+)\s*\]\]\s*(#.*)?$")
ENTRY    = re.compile(r"^(\s*)([A-Za-z_]\w*)(\s*=\s*)(.*?)(\s*#.*)?$")
SCALAR   = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def shown(value) -> str:
    """A number as the sizes files write it: whole counts bare, sizes with a decimal point."""
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    text = f"{value:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def inline(text: str, path: str, moved: dict, done: set) -> str:
    """An inline table with the moved numbers of its keys replaced."""
    inner = text.strip()
    if not (inner.startswith("{") and inner.endswith("}")):
        return text
    for key, value in moved.items():
        head, _, last = key.rpartition(".")
        entry = re.compile(rf"(\b{re.escape(last)}\s*=\s*)([-+\w.]+)")
        if head == path and entry.search(inner):
            inner = entry.sub(lambda match: match[1] + shown(value), inner, count=1)
            done.add(key)
    return inner


def rewrite(text: str, moved: dict) -> str:
    """The sizes file's text with the moved values, checked by reading it back."""
    try:
        before = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LoopError(f"garbled sizes file ({error})")
    expected = sizes(before, moved)

    prefix, counts, done, lines = "", {}, set(), []
    for line in text.splitlines():
        array, table = ARRAY.match(line), TABLE.match(line)
        if array:
            name = array[1]
            counts[name] = counts.get(name, -1) + 1
            prefix = f"{name}.{counts[name]}"
        elif table:
            prefix = table[1]
        else:
            entry = ENTRY.match(line)
            if entry and not line.lstrip().startswith("#"):
                path = f"{prefix}.{entry[2]}" if prefix else entry[2]
                value = entry[4]
                if path in moved and SCALAR.match(value.strip()):
                    value = shown(moved[path])
                    done.add(path)
                else:
                    value = inline(value, path, moved, done)
                line = entry[1] + entry[2] + entry[3] + value + (entry[5] or "")
        lines.append(line)

    missed = sorted(set(moved) - done)
    if missed:
        raise LoopError(f"the sizes file has no line for {', '.join(missed)}")
    after = "\n".join(lines) + ("\n" if text.endswith("\n") else "")
    if tomllib.loads(after) != expected:
        raise LoopError("the rewritten sizes file reads back otherwise than its sizes")
    return after

