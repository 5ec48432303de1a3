# ------------------------------------------------------------------------------
# characterise.py   ngspice characterisation into Liberty
# ------------------------------------------------------------------------------
"""Characterise the library's cells from their signoff extract netlists.

One ngspice process runs each cell at each corner and steps through the whole
grid, and the processes share the cores. Each point is a transient from the
operating point with one straight input ramp, written out by wrdata and
measured here.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from plumbdelay import bench, sizes
from plumbdelay.bench import BenchError, Corner
from plumbdelay.extracted import NetlistError, subcircuit

# Thresholds in percent of the swing, as the Liberty header states them
DELAY_PCT   = 50
SLEW_LOW    = 20
SLEW_HIGH   = 80

# Limits of the index grid
TRANSITION_RANGE = (0.001, 2.5)      # ns
LOAD_RANGE       = (0.0001, 1.0)     # pF
POINTS_RANGE     = (2, 10)
SETTLE_RANGE     = (0.5, 50.0)       # ns

# Transient set-up
EDGE_START  = 0.1e-9                 # s, input flat before its ramp
MAX_STEP    = 2e-12                  # s
BIAS_STEP   = 0.01                   # V, for a bias pin's capacitance
BIAS_RAMP   = 10e-12                 # s
BIAS_WINDOW = 2e-9                   # s
SETTLED     = 0.01                   # share of the swing from the rail
OPTIONS     = ".option method=gear reltol=1e-4"

KINDS = ("logic", "tap", "fill")
EDGES = ("rise", "fall")


class CharacteriseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name: str
    kind: str = "logic"
    input: str = ""
    output: str = ""
    function: str = ""
    bias: dict = field(default_factory=dict)
    settle: float = 0.0                  # ns

    @property
    def inverting(self) -> bool:
        return self.function.startswith("!")


@dataclass(frozen=True)
class Library:
    name: str
    transitions: tuple
    loads: tuple
    reference: tuple                     # (transition, load)
    cells: tuple

    def cell(self, name: str) -> Cell:
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise CharacteriseError(f"no cell {name} in the library")


def number_list(path: Path, key: str, values, bounds: tuple, unit: str) -> tuple:
    if not isinstance(values, list):
        raise CharacteriseError(f"{path}: {key} is not a list")
    if not POINTS_RANGE[0] <= len(values) <= POINTS_RANGE[1]:
        raise CharacteriseError(
            f"{path}: {key} has {len(values)} points, not {POINTS_RANGE[0]} to {POINTS_RANGE[1]}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CharacteriseError(f"{path}: {key} holds {value!r}, which is not a number")
        if not bounds[0] <= value <= bounds[1]:
            raise CharacteriseError(
                f"{path}: {key} holds {value} {unit}, outside {bounds[0]} to {bounds[1]} {unit}")
    for first, second in zip(values, values[1:]):
        if second <= first:
            raise CharacteriseError(f"{path}: {key} does not rise at {first}, {second}")
    return tuple(float(value) for value in values)


def read_cell(path: Path, table: dict) -> Cell:
    name = table.get("name")
    if not isinstance(name, str) or not name:
        raise CharacteriseError(f"{path}: a [[cell]] has no name")
    kind = table.get("kind", "logic")
    if kind not in KINDS:
        raise CharacteriseError(f"{path}: {name} has kind {kind!r}, not one of {', '.join(KINDS)}")
    if kind != "logic":
        extra = sorted(set(table) - {"name", "kind"})
        if extra:
            raise CharacteriseError(f"{path}: {name} is a {kind} cell and takes no {', '.join(extra)}")
        return Cell(name=name, kind=kind)

    unknown = sorted(set(table) - {"name", "kind", "input", "output", "function", "bias", "settle"})
    if unknown:
        raise CharacteriseError(f"{path}: {name} has unknown keys {', '.join(unknown)}")
    missing = [key for key in ("input", "output", "function", "settle") if key not in table]
    if missing:
        raise CharacteriseError(f"{path}: {name} lacks {', '.join(missing)}")

    pin, out, function = table["input"], table["output"], table["function"]
    if function not in (pin, f"!{pin}"):
        raise CharacteriseError(
            f"{path}: {name} has function {function!r}; only one-input cells ({pin} or !{pin}) are characterised")
    settle = table["settle"]
    if isinstance(settle, bool) or not isinstance(settle, (int, float)) \
            or not SETTLE_RANGE[0] <= settle <= SETTLE_RANGE[1]:
        raise CharacteriseError(
            f"{path}: {name} has settle {settle!r}, not {SETTLE_RANGE[0]} to {SETTLE_RANGE[1]} ns")

    bias = table.get("bias", {})
    if not isinstance(bias, dict):
        raise CharacteriseError(f"{path}: {name} has a bias that is not a table")
    for port, volts in bias.items():
        if isinstance(volts, bool) or not isinstance(volts, (int, float)):
            raise CharacteriseError(f"{path}: {name} bias {port} is not a number")
        if port in (pin, out, "VDD", "VSS"):
            raise CharacteriseError(f"{path}: {name} bias {port} is a signal or supply port")
    return Cell(name=name, input=pin, output=out, function=function,
                bias={port: float(volts) for port, volts in bias.items()}, settle=float(settle))


def read_library(path: Path) -> Library:
    path = Path(path)
    data = sizes.load(path, CharacteriseError, "library file")

    for key in ("name", "transitions", "loads", "reference", "cell"):
        if key not in data:
            raise CharacteriseError(f"{path}: no {key}")
    transitions = number_list(path, "transitions", data["transitions"], TRANSITION_RANGE, "ns")
    loads = number_list(path, "loads", data["loads"], LOAD_RANGE, "pF")

    reference = data["reference"]
    if not isinstance(reference, dict) or set(reference) != {"transition", "load"}:
        raise CharacteriseError(f"{path}: reference needs exactly a transition and a load")
    if reference["transition"] not in transitions:
        raise CharacteriseError(f"{path}: reference transition {reference['transition']} is no grid point")
    if reference["load"] not in loads:
        raise CharacteriseError(f"{path}: reference load {reference['load']} is no grid point")

    cells = tuple(read_cell(path, table) for table in data["cell"])
    names = [cell.name for cell in cells]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CharacteriseError(f"{path}: cell {', '.join(twice)} is given twice")
    return Library(name=str(data["name"]), transitions=transitions, loads=loads,
                   reference=(float(reference["transition"]), float(reference["load"])), cells=cells)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    index: int
    edge: str                 # input edge
    transition: float         # ns
    load: float               # pF


def points(library: Library) -> list[Point]:
    found = []
    for edge in EDGES:
        for transition in library.transitions:
            for load in library.loads:
                found.append(Point(len(found), edge, transition, load))
    return found


def ramp_seconds(transition_ns: float) -> float:
    return transition_ns * 1e-9 * 100 / (SLEW_HIGH - SLEW_LOW)


def stop_seconds(cell: Cell, transition_ns: float) -> float:
    return EDGE_START + ramp_seconds(transition_ns) + cell.settle * 1e-9


def pwl(edge: str, transition_ns: float, vdd: float) -> str:
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    end = EDGE_START + ramp_seconds(transition_ns)
    return f"0 {low:g} {EDGE_START:.6g} {low:g} {end:.6g} {high:g} 1 {high:g}"


def node(port: str) -> str:
    return port.lower()


def deck(cell: Cell, ports: list[str], library: Library, corner: Corner) -> str:
    """A deck for bench.run: the title line, the cell, sources and the grid."""
    known = {cell.input, cell.output, "VDD", "VSS", *cell.bias}
    stray = [port for port in ports if port not in known]
    if stray:
        raise CharacteriseError(f"{cell.name}: port {', '.join(stray)} has no source")
    absent = sorted(known - set(ports))
    if absent:
        raise CharacteriseError(f"{cell.name}: the netlist has no port {', '.join(absent)}")

    vdd = corner.vdd
    pin = node(cell.input)
    lines = [
        f"* {cell.name} characterisation at {corner.name}",
        f"xdut {' '.join(node(port) for port in ports)} {cell.name}",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"v{pin} {pin} 0 pwl(0 0 1 0)",
        f"cload {node(cell.output)} 0 1f",
    ]
    for port, volts in cell.bias.items():
        lines.append(f"v{node(port)} {node(port)} 0 pwl(0 {volts:g} 1 {volts:g})")
    lines += [OPTIONS, ".control", "set wr_singlescale"]

    vectors = f"v({pin}) v({node(cell.output)}) i(v{pin}) i(vvdd)"
    for point in points(library):
        stop = stop_seconds(cell, point.transition)
        lines += [
            f"alter cload = {point.load * 1e-12:.6g}",
            f"alter @v{pin}[pwl] = [ {pwl(point.edge, point.transition, vdd)} ]",
            f"tran 1p {stop:.6g} 0 {MAX_STEP:g}",
            f"wrdata point{point.index:03d}.txt {vectors}",
            "destroy all",
        ]

    # Each bias pin steps by BIAS_STEP with the input low
    for port, volts in cell.bias.items():
        source = f"v{node(port)}"
        step = (f"0 {volts:g} {EDGE_START:.6g} {volts:g} {EDGE_START + BIAS_RAMP:.6g} "
                f"{volts + BIAS_STEP:g} 1 {volts + BIAS_STEP:g}")
        lines += [
            f"alter cload = {library.reference[1] * 1e-12:.6g}",
            f"alter @v{pin}[pwl] = [ 0 0 1 0 ]",
            f"alter @{source}[pwl] = [ {step} ]",
            f"tran 1p {EDGE_START + BIAS_WINDOW:.6g} 0 {MAX_STEP:g}",
            f"wrdata bias_{node(port)}.txt v({node(port)}) i({source})",
            "destroy all",
            f"alter @{source}[pwl] = [ 0 {volts:g} 1 {volts:g} ]",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

class MeasureError(CharacteriseError):
    pass


def read_wave(path: Path, columns: int) -> np.ndarray:
    """wrdata columns with one time column first, as rows of floats."""
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled waveform ({error})")
    if data.shape[1] != columns + 1 or data.shape[0] < 10:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"not {columns + 1} columns of a transient")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: garbled waveform, time does not rise or a value is not finite")
    return data


def crossing(time: np.ndarray, volts: np.ndarray, level: float, rising: bool, after: float) -> float:
    """First time after a given time that the wave passes a level in one direction."""
    sign = 1.0 if rising else -1.0
    offset = sign * (volts - level)
    for index in range(len(time) - 1):
        if time[index + 1] < after:
            continue
        if offset[index] < 0 <= offset[index + 1]:
            share = -offset[index] / (offset[index + 1] - offset[index])
            return float(time[index] + share * (time[index + 1] - time[index]))
    direction = "rising" if rising else "falling"
    raise MeasureError(f"the wave never passes {level:.4g} V {direction} after {after:.4g} s")


def integral(time: np.ndarray, values: np.ndarray, start: float) -> float:
    keep = time >= start
    return float(np.trapezoid(values[keep], time[keep]))


@dataclass(frozen=True)
class Measured:
    delay: float              # s
    slew: float               # s, SLEW_LOW to SLEW_HIGH
    energy: float             # J, from VDD, less static power and the load's CV2
    charge: float             # C into the input pin
    leakage: float            # W from VDD and the input, before the edge


def measure(wave: np.ndarray, vdd: float, load: float, input_rising: bool, output_rising: bool) -> Measured:
    """Figures of one transient: columns time, input, output, input and VDD source currents."""
    time, vin, vout, iin, ivdd = (wave[:, column] for column in range(5))

    final = vdd if output_rising else 0.0
    if abs(vout[-1] - final) > SETTLED * vdd:
        raise MeasureError(f"the output ends at {vout[-1]:.4g} V, not settled at {final:g} V")
    start = crossing(time, vin, DELAY_PCT / 100 * vdd, input_rising, 0.0)
    delay = crossing(time, vout, DELAY_PCT / 100 * vdd, output_rising, EDGE_START) - start

    low = crossing(time, vout, SLEW_LOW / 100 * vdd, output_rising, EDGE_START)
    high = crossing(time, vout, SLEW_HIGH / 100 * vdd, output_rising, EDGE_START)
    slew = high - low if output_rising else low - high

    # A source's current is positive into its plus node, so a supply that
    # delivers charge reads negative.
    supply = -ivdd
    static = supply[-1] * vdd
    energy = vdd * integral(time, supply, EDGE_START) - static * (time[-1] - EDGE_START)
    if output_rising:
        energy -= load * vdd ** 2
    charge = -integral(time, iin, 0.0)

    # Gate leakage is drawn from the input's driver, so it counts as well.
    leakage = supply[0] * vdd - iin[0] * vin[0]
    return Measured(delay=delay, slew=slew, energy=energy, charge=charge, leakage=leakage)


def bias_capacitance(wave: np.ndarray) -> float:
    """Charge over swing of a small step on a bias pin, less its static current."""
    time, volts, current = wave[:, 0], wave[:, 1], wave[:, 2]
    supply = -current
    charge = integral(time, supply, EDGE_START) - supply[-1] * (time[-1] - EDGE_START)
    swing = volts[-1] - volts[0]
    if abs(swing) < BIAS_STEP / 2:
        raise MeasureError(f"the bias step is {swing:.4g} V, not {BIAS_STEP} V")
    return charge / swing


# ------------------------------------------------------------------------------
# Cell at one corner
# ------------------------------------------------------------------------------

@dataclass
class Figures:
    """Tables indexed [transition][load] by output edge, in Liberty units."""
    cell: Cell
    corner: Corner
    delay: dict
    slew: dict
    energy: dict
    capacitance: dict         # input edge to pF
    leakage: dict             # input level (0 or 1) to pW
    bias: dict                # bias pin to pF


def output_edge(cell: Cell, input_edge: str) -> str:
    if not cell.inverting:
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def collect(cell: Cell, library: Library, corner: Corner, folder: Path) -> Figures:
    shape = (len(library.transitions), len(library.loads))
    delay = {edge: np.zeros(shape) for edge in EDGES}
    slew = {edge: np.zeros(shape) for edge in EDGES}
    energy = {edge: np.zeros(shape) for edge in EDGES}
    capacitance, leakage = {}, {}

    for point in points(library):
        out = output_edge(cell, point.edge)
        wave = read_wave(folder / f"point{point.index:03d}.txt", 4)
        try:
            found = measure(wave, corner.vdd, point.load * 1e-12, point.edge == "rise", out == "rise")
        except MeasureError as error:
            raise MeasureError(f"{cell.name} at {corner.name}, input {point.edge} "
                               f"{point.transition} ns into {point.load} pF: {error}")
        row, column = library.transitions.index(point.transition), library.loads.index(point.load)
        delay[out][row, column] = found.delay * 1e9
        slew[out][row, column] = found.slew * 1e9
        energy[out][row, column] = found.energy * 1e12
        if (point.transition, point.load) == library.reference:
            capacitance[point.edge] = abs(found.charge) / corner.vdd * 1e12
        if row == 0 and column == 0:
            level = 0 if point.edge == "rise" else 1
            leakage[level] = found.leakage * 1e12

    bias = {}
    for port in cell.bias:
        wave = read_wave(folder / f"bias_{node(port)}.txt", 2)
        bias[port] = bias_capacitance(wave) * 1e12
    return Figures(cell, corner, delay, slew, energy, capacitance, leakage, bias)


def characterise(cell: Cell, library: Library, corner: Corner, netlist: Path, folder: Path) -> Figures:
    # bench.run reads the whole netlist again before ngspice starts
    try:
        ports, _ = subcircuit(netlist, cell.name)
    except NetlistError as error:
        raise CharacteriseError(str(error))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    path = folder / "deck.sp"
    path.write_text(deck(cell, ports, library, corner))
    try:
        bench.run(path, [Path(netlist)], corner, folder)
    except BenchError as error:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {error}")
    return collect(cell, library, corner, folder)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def area_um2(lef: Path, cell: str) -> float:
    if not Path(lef).is_file():
        raise CharacteriseError(f"{lef}: no LEF")
    inside = False
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            try:
                return float(words[1]) * float(words[3])
            except (IndexError, ValueError):
                raise CharacteriseError(f"{lef}: garbled SIZE line '{line.strip()}'")
    raise CharacteriseError(f"{lef}: no SIZE of macro {cell}")


def figure(value: float) -> str:
    return f"{value:.6g}"


def index_line(name: str, values) -> str:
    return f'{name} ("{", ".join(figure(value) for value in values)}");'


def table(name: str, template: str, values: np.ndarray, library: Library, indent: str) -> list[str]:
    rows = ", \\\n".join(f'{indent}    "{", ".join(figure(value) for value in row)}"' for row in values)
    return [
        f"{indent}{name} ({template}) {{",
        f"{indent}  {index_line('index_1', library.transitions)}",
        f"{indent}  {index_line('index_2', library.loads)}",
        f"{indent}  values ( \\",
        f"{rows} \\",
        f"{indent}  );",
        f"{indent}}}",
    ]


def pg_pins() -> list[str]:
    return [
        "    pg_pin (VDD) {",
        "      pg_type : primary_power;",
        "      voltage_name : VDD;",
        "    }",
        "    pg_pin (VSS) {",
        "      pg_type : primary_ground;",
        "      voltage_name : VSS;",
        "    }",
    ]


def physical_cell(cell: Cell, area: float) -> list[str]:
    lines = [f"  cell ({cell.name}) {{", f"    area : {figure(area)};",
             "    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;"]
    if cell.kind == "fill":
        lines.append("    is_filler_cell : true;")
    return lines + pg_pins() + ["  }"]


def logic_cell(figures: Figures, area: float, library: Library, templates: tuple[str, str]) -> list[str]:
    cell = figures.cell
    delay_template, energy_template = templates
    states = {0: f"!{cell.input}", 1: cell.input}
    leak = figures.leakage
    lines = [f"  cell ({cell.name}) {{", f"    area : {figure(area)};",
             f"    cell_leakage_power : {figure(sum(leak.values()) / len(leak))};"]
    for level in (0, 1):
        lines += ["    leakage_power () {", f'      when : "{states[level]}";',
                  f"      value : {figure(leak[level])};", "    }"]
    lines += pg_pins()

    rise, fall = figures.capacitance["rise"], figures.capacitance["fall"]
    lines += [
        f"    pin ({cell.input}) {{",
        "      direction : input;",
        "      related_power_pin : VDD;",
        "      related_ground_pin : VSS;",
        f"      capacitance : {figure((rise + fall) / 2)};",
        f"      rise_capacitance : {figure(rise)};",
        f"      fall_capacitance : {figure(fall)};",
        f"      max_transition : {figure(library.transitions[-1])};",
        "    }",
    ]
    for port, value in figures.bias.items():
        lines += [f"    pin ({port}) {{", "      direction : input;",
                  f"      capacitance : {figure(value)};", "    }"]

    sense = "negative_unate" if cell.inverting else "positive_unate"
    lines += [
        f"    pin ({cell.output}) {{",
        "      direction : output;",
        f'      function : "{cell.function}";',
        "      related_power_pin : VDD;",
        "      related_ground_pin : VSS;",
        f"      max_capacitance : {figure(library.loads[-1])};",
        "      timing () {",
        f'        related_pin : "{cell.input}";',
        f"        timing_sense : {sense};",
        "        timing_type : combinational;",
    ]
    indent = " " * 8
    lines += table("cell_rise", delay_template, figures.delay["rise"], library, indent)
    lines += table("rise_transition", delay_template, figures.slew["rise"], library, indent)
    lines += table("cell_fall", delay_template, figures.delay["fall"], library, indent)
    lines += table("fall_transition", delay_template, figures.slew["fall"], library, indent)
    lines += ["      }", "      internal_power () {", f'        related_pin : "{cell.input}";']
    lines += table("rise_power", energy_template, figures.energy["rise"], library, indent)
    lines += table("fall_power", energy_template, figures.energy["fall"], library, indent)
    lines += ["      }", "    }", "  }"]
    return lines


def liberty(library: Library, corner: Corner, figures: dict, areas: dict) -> str:
    size = f"{len(library.transitions)}x{len(library.loads)}"
    templates = (f"delay_{size}", f"energy_{size}")
    lines = [
        "/* ------------------------------------------------------------------------------",
        f"   {library.name}_{corner.name}.lib   plumb-delay cells at {corner.name}, "
        f"{corner.vdd:g} V, {corner.temp:g} C",
        "   ------------------------------------------------------------------------------ */",
        "/* Generated by plumbdelay.characterise from the signoff extract netlists. */",
        "",
        f"library ({library.name}_{corner.name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
    ]
    for edge in EDGES:
        lines += [f"  input_threshold_pct_{edge} : {DELAY_PCT};",
                  f"  output_threshold_pct_{edge} : {DELAY_PCT};",
                  f"  slew_lower_threshold_pct_{edge} : {SLEW_LOW};",
                  f"  slew_upper_threshold_pct_{edge} : {SLEW_HIGH};"]
    lines += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    # Delay and power templates name the same transition axis differently.
    for group, name, axis in (("lu_table_template", templates[0], "input_net_transition"),
                              ("power_lut_template", templates[1], "input_transition_time")):
        lines += [
            f"  {group} ({name}) {{",
            f"    variable_1 : {axis};",
            "    variable_2 : total_output_net_capacitance;",
            f"    {index_line('index_1', library.transitions)}",
            f"    {index_line('index_2', library.loads)}",
            "  }",
        ]
    for cell in library.cells:
        if cell.kind == "logic":
            lines += logic_cell(figures[cell.name], areas[cell.name], library, templates)
        else:
            lines += physical_cell(cell, areas[cell.name])
    lines.append("}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def workers() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="characterise the library into Liberty, one file per corner")
    parser.add_argument("library", type=Path)
    parser.add_argument("--corners", type=Path, default=Path("signoff/plumb.limits.toml"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--jobs", type=int, default=workers())
    args = parser.parse_args(argv)

    library = read_library(args.library)
    corners = bench.corners(args.corners)
    areas = {cell.name: area_um2(args.lef / f"{cell.name}.lef", cell.name) for cell in library.cells}

    jobs = [(cell, corner) for corner in corners.values() for cell in library.cells if cell.kind == "logic"]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {
            (cell.name, corner.name): pool.submit(
                characterise, cell, library, corner,
                args.extracted / f"{cell.name}.spice", args.out / "work" / cell.name / corner.name)
            for cell, corner in jobs
        }
        results = {key: future.result() for key, future in futures.items()}

    args.out.mkdir(parents=True, exist_ok=True)
    for corner in corners.values():
        figures = {cell: found for (cell, name), found in results.items() if name == corner.name}
        out = args.out / f"{library.name}_{corner.name}.lib"
        out.write_text(liberty(library, corner, figures, areas))
        print(f"characterise: wrote {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, BenchError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
