# ------------------------------------------------------------------------------
# corner.py   comb corner values from the solver
# ------------------------------------------------------------------------------
"""Print the square and chamfered corner values, the bench comb_corner.

With --limits, each specification row on a comb_corner figure is checked too,
and a value outside its row, a row with no printed value or a file with no such
row exits 1.
"""

import argparse
import sys
from pathlib import Path

from plumbdelay import sizes
from plumbdelay.comb import geometry, solver

BENCH = "comb_corner"


class LimitError(ValueError):
    pass


def rows(limits: Path) -> list[dict]:
    table = sizes.load(limits, LimitError, "limits file")
    found = [row for row in table.get("spec", []) if str(row.get("figure", "")).startswith(BENCH + ".")]
    if not found:
        raise LimitError(f"{limits}: no row on a {BENCH} figure")
    return found


def judge(values: dict[str, float], limits: Path) -> list[str]:
    """A line for each row, or LimitError at the first row that fails."""
    lines = []
    for row in rows(limits):
        name = row["figure"].split(".", 1)[1]
        if name not in values:
            raise LimitError(f"{row.get('name')}: {BENCH} prints no {name}")
        low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
        if not all(isinstance(bound, (int, float)) for bound in (low, high)):
            raise LimitError(f"{row.get('name')}: limits {low!r} and {high!r} are not both numbers")
        if not low <= values[name] <= high:
            raise LimitError(f"{row.get('name')}: {name} = {values[name]:.5f} is outside {low} to {high}")
        lines.append(f"* {row.get('name')} holds, {name} = {values[name]:.5f} within {low} to {high}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", type=Path, help="specification whose comb_corner rows are checked")
    args = parser.parse_args(argv)
    try:
        values = {f"{kind}_sq": solver.corner_squares(kind) for kind in geometry.CORNERS}
        checked = judge(values, args.limits) if args.limits else []
    except (LimitError, solver.SolverError, geometry.CombError, ValueError) as error:
        print(f"comb_corner: {error}", file=sys.stderr)
        return 1
    print(f"* bend legs of {solver.CORNER_LEGS} S, pitch S x {solver.CORNER_PITCH} and half of it, "
          f"chamfer legs {geometry.CHAMFER} S")
    for name, value in values.items():
        print(f"{name} = {value:.5f}")
    for line in checked:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
