# ------------------------------------------------------------------------------
# __init__.py   inputs written by the project
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def dlys_netlist(folder: Path, sizes: Path = ROOT / "cells" / "pd_dlys_1.toml") -> Path:
    """A pd_dlys_1 schematic and pd_inv_1 as kit devices, written to folder."""
    from plumbdelay.delay import candidate

    netlist = Path(folder) / "cells.spice"
    netlist.write_text(candidate.netlist(candidate.read(sizes))
                       + candidate.driver(ROOT / "cells" / "pd_inv_1.toml"))
    return netlist


def run_module(module: str, *arguments) -> subprocess.CompletedProcess:
    """A project command as make runs it, from the checkout."""
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def edited_log(good: Path, folder: Path, name: str, new: str | None) -> Path:
    """A copy of a good log with one measure's line replaced, or dropped when new is None."""
    lines = Path(good).read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.split(" ", 1)[0] == name)
    lines[index:index + 1] = [] if new is None else [new]
    path = Path(folder) / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path
