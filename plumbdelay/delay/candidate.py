# ------------------------------------------------------------------------------
# candidate.py   delay-cell sizes and their netlists
# ------------------------------------------------------------------------------
"""A delay cell holds one starved stage between even numbers of inverters.

The sizes file names the starved stage's kind and devices and lists the
inverters in front of it and behind it. Widths and lengths are in um on the
0.01 um grid that the sizing loop moves on.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from plumbdelay import sizes

PORTS       = ("A", "Y", "VBN", "VDD", "VSS")
NMOS        = "sg13_lv_nmos"
PMOS        = "sg13_lv_pmos"
RESISTOR    = "rsil"
LENGTH      = 0.13
LEAST_WIDTH = 0.15       # least lv MOS width of the kit's models
LEAST_RSIL  = 0.5        # Rsil.a and Rsil.f
GRID        = 0.01

KINDS = {
    "plain":  ("switch_n", "switch_p", "starve_n"),
    "mirror": ("switch_n", "switch_p", "starve_n", "starve_p", "diode_p", "bias_n"),
}

# A plain stage may starve its rise too, through a PMOS whose gate is on VSS.
OPTIONAL = {"plain": ("starve_p",), "mirror": ()}


class CandidateError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float = LENGTH


@dataclass(frozen=True)
class Resistor:
    name: str
    plus: str
    minus: str
    w: float
    l: float


@dataclass
class Candidate:
    name: str
    cell: str
    about: str
    kind: str
    devices: list[Device] = field(default_factory=list)
    resistors: list[Resistor] = field(default_factory=list)
    stages: int = 0

    @property
    def sum_w(self) -> float:
        return sum(device.w for device in self.devices)

    @property
    def sum_wl(self) -> float:
        return sum(device.w * device.l for device in self.devices)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def on_grid(value: float) -> bool:
    return math.isclose(value / GRID, round(value / GRID), abs_tol=1e-6)


def size(where: str, table, least: float, key: str) -> float:
    if key not in table:
        raise CandidateError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CandidateError(f"{where}: {key} is not a number")
    if value < least - 1e-9:
        raise CandidateError(f"{where}: {key} = {value} um is under the least {least} um")
    if not on_grid(value):
        raise CandidateError(f"{where}: {key} = {value} um is off the {GRID} um grid")
    return float(value)


def mos(where: str, table) -> tuple[float, float]:
    if not isinstance(table, dict):
        raise CandidateError(f"{where} is not a table")
    width = size(where, table, LEAST_WIDTH, "w")
    length = size(where, {"l": LENGTH} | table, LENGTH, "l")
    return width, length


def inverters(where: str, tables) -> list[tuple[float, float]]:
    if not isinstance(tables, list):
        raise CandidateError(f"{where} is not a list of tables")
    found = []
    for index, table in enumerate(tables, 1):
        if not isinstance(table, dict):
            raise CandidateError(f"{where} {index} is not a table")
        found.append((size(f"{where} {index}", table, LEAST_WIDTH, "wn"),
                      size(f"{where} {index}", table, LEAST_WIDTH, "wp")))
    return found


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path: Path) -> dict:
    return sizes.load(path, CandidateError)


def read(path: Path) -> Candidate:
    data = load(path)
    try:
        return build(data)
    except CandidateError as error:
        raise CandidateError(f"{path}: {error}")


def build(data: dict) -> Candidate:
    for key in ("name", "starved"):
        if key not in data:
            raise CandidateError(f"no {key}")
    starved = data["starved"]
    if not isinstance(starved, dict):
        raise CandidateError("starved is not a table")
    kind = starved.get("kind")
    if kind not in KINDS:
        raise CandidateError(f"starved kind {kind!r} is none of {', '.join(KINDS)}")
    unknown = sorted(set(starved) - set(KINDS[kind]) - set(OPTIONAL[kind]) - {"kind", "degeneration"})
    if unknown:
        raise CandidateError(f"starved stage of kind {kind} takes no {', '.join(unknown)}")

    inputs = inverters("input", data.get("input", []))
    outputs = inverters("output", data.get("output", []))
    stages = len(inputs) + 1 + len(outputs)
    if stages % 2 == 0:
        raise CandidateError(f"{stages} stages would make the cell non-inverting")

    candidate = Candidate(
        name=str(data["name"]),
        cell=str(data.get("cell", "pd_dlys_1")),
        about=str(data.get("about", "")),
        kind=kind,
        stages=stages,
    )
    devices, resistors = candidate.devices, candidate.resistors

    # Input inverters
    node = "A"
    for index, (wn, wp) in enumerate(inputs, 1):
        out = f"in_{index}"
        devices.append(Device(f"n_in_{index}", NMOS, out, node, "VSS", "VSS", wn))
        devices.append(Device(f"p_in_{index}", PMOS, out, node, "VDD", "VDD", wp))
        node = out

    # Starved stage
    sizes = {key: mos(f"starved {key}", starved.get(key)) for key in KINDS[kind] + OPTIONAL[kind]
             if key in KINDS[kind] or key in starved}
    starved_out = "starved" if outputs else "Y"
    tail = "tail"
    devices.append(Device("switch_n", NMOS, starved_out, node, "foot", "VBN", *sizes["switch_n"]))
    degeneration = starved.get("degeneration")
    if degeneration is not None:
        if not isinstance(degeneration, dict):
            raise CandidateError("starved degeneration is not a table")
        width = size("starved degeneration", degeneration, LEAST_RSIL, "w")
        length = size("starved degeneration", degeneration, LEAST_RSIL, "l")
        resistors.append(Resistor("degeneration", tail, "VSS", width, length))
    else:
        tail = "VSS"
    devices.append(Device("starve_n", NMOS, "foot", "VDD", tail, "VBN", *sizes["starve_n"]))

    if kind == "plain" and "starve_p" not in sizes:
        devices.append(Device("switch_p", PMOS, starved_out, node, "VDD", "VDD", *sizes["switch_p"]))
    elif kind == "plain":
        devices.append(Device("switch_p", PMOS, starved_out, node, "head", "VDD", *sizes["switch_p"]))
        devices.append(Device("starve_p", PMOS, "head", "VSS", "VDD", "VDD", *sizes["starve_p"]))
    else:
        devices.append(Device("switch_p", PMOS, starved_out, node, "head", "VDD", *sizes["switch_p"]))
        devices.append(Device("starve_p", PMOS, "head", "bias", "VDD", "VDD", *sizes["starve_p"]))
        devices.append(Device("diode_p", PMOS, "bias", "bias", "VDD", "VDD", *sizes["diode_p"]))
        devices.append(Device("bias_n", NMOS, "bias", "VDD", "VSS", "VBN", *sizes["bias_n"]))

    # Output inverters
    node = starved_out
    for index, (wn, wp) in enumerate(outputs, 1):
        out = "Y" if index == len(outputs) else f"out_{index}"
        devices.append(Device(f"n_out_{index}", NMOS, out, node, "VSS", "VSS", wn))
        devices.append(Device(f"p_out_{index}", PMOS, out, node, "VDD", "VDD", wp))
        node = out
    return candidate


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def micron(value: float) -> str:
    return f"{value:.2f}u"


def netlist(candidate: Candidate, form: str = "kit") -> str:
    """The cell as a subcircuit: X lines of the kit's devices, or M lines for signoff."""
    if form not in ("kit", "schematic"):
        raise CandidateError(f"no netlist form {form!r}")
    lines = [f".subckt {candidate.cell} {' '.join(PORTS)}"]
    for device in candidate.devices:
        letter = "X" if form == "kit" else "M"
        lines.append(f"{letter}{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{device.model} w={micron(device.w)} l={micron(device.l)} ng=1")
    for resistor in candidate.resistors:
        lines.append(f"X{resistor.name} {resistor.plus} {resistor.minus} VSS {RESISTOR} "
                     f"w={micron(resistor.w)} l={micron(resistor.l)}")
    lines.append(f".ends {candidate.cell}")
    return "\n".join(lines) + "\n"


def inverter(name: str, wn: float, wp: float) -> str:
    """A kit-device inverter with pd_inv_1's ports, for schematic benches."""
    return "\n".join([
        f".subckt {name} A Y VDD VSS",
        f"Xn Y A VSS VSS {NMOS} w={micron(wn)} l={micron(LENGTH)} ng=1",
        f"Xp Y A VDD VDD {PMOS} w={micron(wp)} l={micron(LENGTH)} ng=1",
        f".ends {name}",
    ]) + "\n"


def driver(path: Path) -> str:
    """pd_inv_1 from its sizes file."""
    data = load(path)
    where = str(path)
    return inverter(str(data.get("name", "pd_inv_1")),
                    size(where, data, LEAST_WIDTH, "wn"), size(where, data, LEAST_WIDTH, "wp"))
