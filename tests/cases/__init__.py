# ------------------------------------------------------------------------------
# __init__.py   inputs written by the project
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def dlys_netlist(folder: Path) -> Path:
    """pd_dlys_1's schematic and pd_inv_1 as kit devices, written to folder."""
    from plumbdelay.delay import candidate

    netlist = Path(folder) / "cells.spice"
    netlist.write_text(candidate.netlist(candidate.read(ROOT / "cells" / "pd_dlys_1.toml"))
                       + candidate.driver(ROOT / "cells" / "pd_inv_1.toml"))
    return netlist
