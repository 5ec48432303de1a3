# ------------------------------------------------------------------------------
# bench.py   ngspice runner for the project's benches
# ------------------------------------------------------------------------------
"""Run a bench deck on given netlists at one corner and return its figures.

The kit is found through PDK_ROOT only, because PDK names another kit on the
project's machines. Sign-off runs the same decks with its own runner.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from plumbdelay import sizes

KIT         = "ihp-sg13g2"
MODELS      = "libs.tech/ngspice/models"
OSDI        = "libs.tech/ngspice/osdi"
OSDI_FILES  = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
TIMEOUT     = 900
SETTINGS    = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")

FIGURE      = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
MEAS_ERROR  = re.compile(r"^\s*error:\s*measure\s+(\w+)", re.I)
MEAS_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!\s*$", re.I)
SUBCKT      = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS        = re.compile(r"^\s*\.ends\b\s*(\S*)", re.I)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


# ------------------------------------------------------------------------------
# Corners and models
# ------------------------------------------------------------------------------

def corners(path: Path) -> dict[str, Corner]:
    path = Path(path)
    data = sizes.load(path, BenchError, "corner file")

    tables = data.get("corner", [])
    if not isinstance(tables, list) or not tables:
        raise BenchError(f"{path}: no [[corner]] tables")

    found = {}
    for index, table in enumerate(tables, 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in table]
        if missing:
            raise BenchError(f"{path}: corner {index} lacks {', '.join(missing)}")
        for key in ("vdd", "temp"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise BenchError(f"{path}: corner {table['name']} has a {key} that is not a number")
        corner = Corner(
            name=str(table["name"]),
            process=str(table["process"]),
            vdd=float(table["vdd"]),
            temp=float(table["temp"]),
            res=str(table.get("res", "typ")),
            cap=str(table.get("cap", "typ")),
        )
        if corner.name in found:
            raise BenchError(f"{path}: corner {corner.name} is given twice")
        found[corner.name] = corner
    return found


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    return Path(root) / KIT


def model_folder() -> Path:
    folder = kit_root() / MODELS
    if not folder.is_dir():
        raise BenchError(f"{folder}: no model folder")
    return folder


def number(value: float) -> str:
    return f"{value:.10g}"


def header(corner: Corner) -> str:
    folder = model_folder()
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {folder}/cornerMOShv.lib mos_{corner.process}",
        f".lib {folder}/cornerRES.lib res_{corner.res}",
        f".lib {folder}/cornerCAP.lib cap_{corner.cap}",
        f".lib {folder}/cornerHBT.lib hbt_typ",
        f".lib {folder}/cornerDIO.lib dio_{diode}",
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit() -> str:
    folder = kit_root() / OSDI
    lines = list(SETTINGS) + [f"osdi {folder}/{name}" for name in OSDI_FILES]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def figures(text: str) -> dict[str, float]:
    found = {}
    for line in text.splitlines():
        failed = MEAS_ERROR.match(line) or MEAS_FAILED.match(line)
        if failed:
            raise BenchError(f"measure {failed.group(1).lower()} failed: {line.strip()}")

        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if value.lower() == "failed":
            raise BenchError(f"measure {name} failed")
        if not is_number(value):
            raise BenchError(f"figure {name} is not a number: {value}")
        found[name] = float(value)
    return found


# ------------------------------------------------------------------------------
# Netlists and instances
# ------------------------------------------------------------------------------

def statements(text: str) -> list[str]:
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuits(path: Path, text: str) -> set[str]:
    names = set()
    open_names = []
    for line in statements(text):
        opened = SUBCKT.match(line)
        closed = ENDS.match(line)
        if opened:
            open_names.append(opened.group(1).lower())
            names.add(opened.group(1).lower())
        elif closed:
            if not open_names:
                raise BenchError(f"{path}: garbled netlist, .ends without .subckt")
            name = open_names.pop()
            if closed.group(1) and closed.group(1).lower() != name:
                raise BenchError(f"{path}: garbled netlist, .ends {closed.group(1)} closes .subckt {name}")
    if open_names:
        raise BenchError(f"{path}: garbled netlist, .subckt {open_names[-1]} has no .ends")
    return names


def read_netlist(path: Path) -> set[str]:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no netlist")
    names = subcircuits(path, path.read_text())
    if not names:
        raise BenchError(f"{path}: garbled netlist, no subcircuit")
    return names


def instances(path: Path, text: str) -> set[str]:
    names = set()
    in_control = False
    for line in statements(text):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        if in_control or word[0] != "x":
            continue

        # Expressions may hold spaces, and parameters may be written "w = 1u".
        line = re.split(r"\s;|\s\$\s|//", line)[0]
        line = re.sub(r"\{[^}]*\}|'[^']*'", "0", line)
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()[1:]
        lowered = [token.lower() for token in tokens]
        if "params:" in lowered:
            tokens = tokens[:lowered.index("params:")]
        candidates = [token for token in tokens if "=" not in token]
        if not candidates:
            raise BenchError(f"{path}: instance {word} names no subcircuit")
        names.add(candidates[-1].lower())
    return names


@lru_cache
def kit_subcircuits(folder: Path) -> frozenset[str]:
    names = set()
    for library in sorted(folder.glob("*.lib")):
        text = library.read_text(errors="replace")
        names.update(name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M))
    return frozenset(names)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def deck_body(text: str) -> str:
    lines = text.splitlines()[1:]
    for index, line in enumerate(lines):
        if line.strip().lower() == ".end":
            lines = lines[:index]
            break
    return "\n".join(lines) + "\n"


def error_lines(log: str) -> list[str]:
    found = []
    for line in log.splitlines():
        lowered = line.strip().lower()
        if FIGURE.match(line):
            continue
        if lowered.startswith("error") or "error:" in lowered:
            found.append(line.strip())
    return found


def run(
    deck: Path,
    netlists: list[Path],
    corner: Corner,
    folder: Path,
    params: dict[str, str] | None = None,
    expect: list[str] | None = None,
) -> dict[str, float]:
    deck = Path(deck)
    folder = Path(folder)
    if not deck.is_file():
        raise BenchError(f"{deck}: no deck")
    text = deck.read_text()

    # Netlists and cells
    defined = set()
    for netlist in netlists:
        defined |= read_netlist(netlist)
    defined |= subcircuits(deck, text)

    # Kit devices such as sg13_lv_nmos are subcircuits of the model libraries,
    # so a deck may call them directly.
    models = model_folder()
    defined |= kit_subcircuits(models)

    unknown = sorted(instances(deck, text) - defined)
    if unknown:
        raise BenchError(f"{deck}: no netlist defines {', '.join(unknown)}")

    # Write deck and settings
    parts = [f"{deck.stem} at corner {corner.name}\n", header(corner)]
    parts += [f".include {Path(netlist).resolve()}\n" for netlist in netlists]
    parts.append(deck_body(text))
    parts += [f".param {name}={value}\n" for name, value in (params or {}).items()]
    parts.append(".end\n")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("".join(parts))
    (folder / ".spiceinit").write_text(spiceinit())

    # Simulate
    log_path = folder / "run.log"
    environment = dict(os.environ, HOME=str(folder.resolve()))
    try:
        with open(log_path, "w") as log_file:
            result = subprocess.run(
                ["stdbuf", "-oL", "ngspice", "-b", "run.sp"],
                cwd=folder,
                env=environment,
                stdout=log_file,
                stderr=subprocess.STDOUT,
                timeout=TIMEOUT,
            )
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran over {TIMEOUT} s, see {log_path}")
    except OSError as error:
        raise BenchError(f"ngspice could not start ({error})")

    # Check log
    log = log_path.read_text(errors="replace")
    errors = error_lines(log)
    if errors:
        raise BenchError(f"{errors[0]}, see {log_path}")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}")

    # Figures
    found = figures(log)
    missing = [name for name in (expect or []) if name.lower() not in found]
    if missing:
        raise BenchError(f"{deck}: no figure {', '.join(missing)}, see {log_path}")
    return found


# ------------------------------------------------------------------------------
# Posts
# ------------------------------------------------------------------------------

def log_figures(path: Path, error: type[Exception]) -> dict[str, float]:
    """The figures of a deck's log, or the given error for a missing or failed one."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no log")
    try:
        return figures(path.read_text(errors="replace"))
    except BenchError as problem:
        raise error(f"{path}: {problem}")


def post(argv: list[str] | None, read, show, error: type[Exception]) -> int:
    """A signoff post: read the named log, or run.log in SIGNOFF_DIR, and print its lines."""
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
    except error as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for line in show(found):
        print(line)
    return 0
