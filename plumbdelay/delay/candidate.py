# ------------------------------------------------------------------------------
# candidate.py   delay-cell sizes and their netlists
# ------------------------------------------------------------------------------
"""A delay cell holds a slow section between even numbers of inverters.

The sizes file names the slow section's kind and devices and lists the
inverters in front of it and behind it. Widths and lengths are in um on the
0.01 um grid that the sizing loop moves on.

A plain or mirror section is one starved stage, whose pull-down is a switch
and a starving NMOS in series. A degenerated section is one or more
inverters whose NMOS sits in the isolated p-well and returns to VSS through
its own rsil degeneration, with no series switch, so none of its nodes
floats. A kit section wraps one of the kit's cells, read from the kit at
run time, as a reference.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from plumbdelay import bench, extracted, sizes

PORTS       = ("A", "Y", "VBN", "VDD", "VSS")
NMOS        = "sg13_lv_nmos"
PMOS        = "sg13_lv_pmos"
RESISTOR    = "rsil"
LENGTH      = 0.13
LEAST_WIDTH = 0.15       # least lv MOS width of the kit's models
LEAST_RSIL  = 0.5        # Rsil.a and Rsil.f
GRID        = 0.01

KINDS = {
    "plain":       ("switch_n", "switch_p", "starve_n"),
    "mirror":      ("switch_n", "switch_p", "starve_n", "starve_p", "diode_p", "bias_n"),
    "degenerated": (),
    "kit":         (),
}

# A plain stage may starve its rise too, through a PMOS whose gate is on VSS.
# A mirror stage may hold a PMOS capacitor on its mirror node.
OPTIONAL = {"plain": ("starve_p",), "mirror": ("decouple",), "degenerated": (), "kit": ()}

# Other entries of each kind's table, besides kind and degeneration
SETTINGS = {"plain": (), "mirror": ("order",), "degenerated": ("stage",), "kit": ("kit_cell",)}
ORDERS   = ("switch", "starving")     # which device of a starved stage meets the starved node

KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_CELLS   = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd3_1")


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
    kit_cell: str = ""
    first_slow: str = ""      # the first slow stage's output, held in the gm R measure

    def sizes(self) -> list[tuple[float, float]]:
        """Width and length of every transistor, in um; a kit cell's from the kit."""
        if self.kind == "kit":
            return kit_sizes(kit_subcircuit(self.kit_cell))
        return [(device.w, device.l) for device in self.devices]

    @property
    def sum_w(self) -> float:
        return sum(w for w, _ in self.sizes())

    @property
    def sum_wl(self) -> float:
        return sum(w * l for w, l in self.sizes())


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
    unknown = sorted(set(starved) - set(KINDS[kind]) - set(OPTIONAL[kind]) - set(SETTINGS[kind])
                     - {"kind", "degeneration"})
    if unknown:
        raise CandidateError(f"starved stage of kind {kind} takes no {', '.join(unknown)}")

    inputs = inverters("input", data.get("input", []))
    outputs = inverters("output", data.get("output", []))
    slow = slow_stages(starved) if kind == "degenerated" else []
    stages = len(inputs) + max(len(slow), 1) + len(outputs)
    if kind == "kit":
        if inputs or outputs:
            raise CandidateError("a kit section takes no inverters")
        stages = 0
    elif stages % 2 == 0:
        raise CandidateError(f"{stages} stages would make the cell non-inverting")

    candidate = Candidate(
        name=str(data["name"]),
        cell=str(data.get("cell", "pd_dlys_1")),
        about=str(data.get("about", "")),
        kind=kind,
        stages=stages,
    )
    if kind == "kit":
        candidate.kit_cell = kit_cell(starved)
        return candidate
    devices, resistors = candidate.devices, candidate.resistors

    # Input inverters
    node = "A"
    for index, (wn, wp) in enumerate(inputs, 1):
        out = f"in_{index}"
        devices.append(Device(f"n_in_{index}", NMOS, out, node, "VSS", "VSS", wn))
        devices.append(Device(f"p_in_{index}", PMOS, out, node, "VDD", "VDD", wp))
        node = out

    starved_out = "starved" if outputs else "Y"
    degeneration = resistor(starved)
    if kind == "degenerated":
        if degeneration is None:
            raise CandidateError("a degenerated section needs its degeneration")
        for index, ((wn, ln), (wp, lp)) in enumerate(slow, 1):
            out = starved_out if index == len(slow) else f"slow_{index}"
            tail = f"tail_{index}"
            devices.append(Device(f"slow_n_{index}", NMOS, out, node, tail, "VBN", wn, ln))
            devices.append(Device(f"slow_p_{index}", PMOS, out, node, "VDD", "VDD", wp, lp))
            resistors += series(f"degeneration_{index}", tail, *degeneration)
            node = out
        candidate.first_slow = "slow_1" if len(slow) > 1 else starved_out
    else:
        starved_stage(candidate, kind, starved, node, starved_out, degeneration)
        candidate.first_slow = starved_out

    # Output inverters
    node = starved_out
    for index, (wn, wp) in enumerate(outputs, 1):
        out = "Y" if index == len(outputs) else f"out_{index}"
        devices.append(Device(f"n_out_{index}", NMOS, out, node, "VSS", "VSS", wn))
        devices.append(Device(f"p_out_{index}", PMOS, out, node, "VDD", "VDD", wp))
        node = out
    return candidate


def resistor(starved: dict) -> tuple[float, float, int] | None:
    """Width and length of each rsil bar, and the number of bars in series."""
    degeneration = starved.get("degeneration")
    if degeneration is None:
        return None
    if not isinstance(degeneration, dict):
        raise CandidateError("starved degeneration is not a table")
    unknown = sorted(set(degeneration) - {"w", "l", "bars"})
    if unknown:
        raise CandidateError(f"starved degeneration takes no {', '.join(unknown)}")
    bars = degeneration.get("bars", 1)
    if isinstance(bars, bool) or not isinstance(bars, int) or bars < 1:
        raise CandidateError(f"starved degeneration: bars = {bars!r} is not a whole number of at least 1")
    return (size("starved degeneration", degeneration, LEAST_RSIL, "w"),
            size("starved degeneration", degeneration, LEAST_RSIL, "l"), bars)


def series(name: str, tail: str, w: float, l: float, bars: int) -> list[Resistor]:
    """Equal rsil bars in series from the tail to VSS; one bar keeps the plain name."""
    if bars == 1:
        return [Resistor(name, tail, "VSS", w, l)]
    nodes = [tail] + [f"{tail}_{k}" for k in range(1, bars)] + ["VSS"]
    return [Resistor(f"{name}_{k}", nodes[k - 1], nodes[k], w, l) for k in range(1, bars + 1)]


def slow_stages(starved: dict) -> list[tuple[tuple[float, float], tuple[float, float]]]:
    """The NMOS and PMOS sizes of each degenerated stage."""
    tables = starved.get("stage")
    if not isinstance(tables, list) or not tables:
        raise CandidateError("a degenerated section needs a list of stages")
    found = []
    for index, table in enumerate(tables, 1):
        if not isinstance(table, dict):
            raise CandidateError(f"starved stage {index} is not a table")
        unknown = sorted(set(table) - {"n", "p"})
        if unknown:
            raise CandidateError(f"starved stage {index} takes no {', '.join(unknown)}")
        found.append((mos(f"starved stage {index} n", table.get("n")),
                      mos(f"starved stage {index} p", table.get("p"))))
    return found


def kit_cell(starved: dict) -> str:
    name = starved.get("kit_cell")
    if name not in KIT_CELLS:
        raise CandidateError(f"kit cell {name!r} is none of {', '.join(KIT_CELLS)}")
    return name


def starved_stage(candidate: Candidate, kind: str, starved: dict, node: str, out: str,
                  degeneration: tuple[float, float, int] | None):
    """A plain or mirror stage: switch and starving device in series on each edge."""
    devices = candidate.devices
    sizes = {key: mos(f"starved {key}", starved.get(key)) for key in KINDS[kind] + OPTIONAL[kind]
             if key in KINDS[kind] or key in starved}
    order = starved.get("order", "switch")
    if order not in ORDERS:
        raise CandidateError(f"starved order {order!r} is none of {', '.join(ORDERS)}")
    if order == "starving" and kind != "mirror":
        raise CandidateError("only a mirror stage takes the starving order")
    tail = "VSS"
    if degeneration is not None:
        tail = "tail"
        candidate.resistors += series("degeneration", tail, *degeneration)

    # Pull-down. The switch order puts the switch at the starved node, the
    # starving order puts the starving device there and the switch at the rail.
    if order == "switch":
        devices.append(Device("switch_n", NMOS, out, node, "foot", "VBN", *sizes["switch_n"]))
        devices.append(Device("starve_n", NMOS, "foot", "VDD", tail, "VBN", *sizes["starve_n"]))
    else:
        devices.append(Device("starve_n", NMOS, out, "VDD", "foot", "VBN", *sizes["starve_n"]))
        devices.append(Device("switch_n", NMOS, "foot", node, tail, "VBN", *sizes["switch_n"]))

    # Pull-up
    if kind == "plain" and "starve_p" not in sizes:
        devices.append(Device("switch_p", PMOS, out, node, "VDD", "VDD", *sizes["switch_p"]))
        return
    gate = "VSS" if kind == "plain" else "bias"
    if order == "switch":
        devices.append(Device("switch_p", PMOS, out, node, "head", "VDD", *sizes["switch_p"]))
        devices.append(Device("starve_p", PMOS, "head", gate, "VDD", "VDD", *sizes["starve_p"]))
    else:
        devices.append(Device("starve_p", PMOS, out, gate, "head", "VDD", *sizes["starve_p"]))
        devices.append(Device("switch_p", PMOS, "head", node, "VDD", "VDD", *sizes["switch_p"]))
    if kind == "mirror":
        devices.append(Device("diode_p", PMOS, "bias", "bias", "VDD", "VDD", *sizes["diode_p"]))
        devices.append(Device("bias_n", NMOS, "bias", "VDD", "VSS", "VBN", *sizes["bias_n"]))
        if "decouple" in sizes:
            devices.append(Device("decouple", PMOS, "VDD", "bias", "VDD", "VDD", *sizes["decouple"]))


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
    if candidate.kind == "kit":
        # VBN is left open: the kit's cell has no back-gate pin.
        lines += [f"Xkit Y A VDD VSS {candidate.kit_cell}", f".ends {candidate.cell}", ""]
        return "\n".join(lines) + kit_subcircuit(candidate.kit_cell)
    for device in candidate.devices:
        letter = "X" if form == "kit" else "M"
        lines.append(f"{letter}{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{device.model} w={micron(device.w)} l={micron(device.l)} ng=1")
    for resistor in candidate.resistors:
        lines.append(f"X{resistor.name} {resistor.plus} {resistor.minus} VSS {RESISTOR} "
                     f"w={micron(resistor.w)} l={micron(resistor.l)}")
    lines.append(f".ends {candidate.cell}")
    return "\n".join(lines) + "\n"


def kit_subcircuit(name: str, path: Path | None = None) -> str:
    """One subcircuit of the kit's standard-cell netlist, continuation lines joined."""
    try:
        path = bench.kit_root() / KIT_NETLIST if path is None else path
        ports, body = extracted.subcircuit(path, name)
    except (bench.BenchError, extracted.NetlistError) as error:
        raise CandidateError(f"kit netlist: {error}")
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"]) + "\n"


def metres(text: str) -> float:
    match = re.fullmatch(rf"({extracted.NUMBER})([fpnum]?)", text, re.I)
    if not match:
        raise CandidateError(f"kit netlist: size {text!r} is not a number")
    return float(match[1]) * extracted.SCALE[match[2].lower()]


def kit_sizes(text: str) -> list[tuple[float, float]]:
    """Width and length in um of each transistor of a kit subcircuit."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() not in "XM" or not any(model in words for model in (NMOS, PMOS)):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise CandidateError(f"kit netlist: {words[0]} has no w or l")
        found.append((metres(values["w"]) * 1e6, metres(values["l"]) * 1e6))
    if not found:
        raise CandidateError("kit netlist: no transistor")
    return found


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
