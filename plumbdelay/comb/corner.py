# ------------------------------------------------------------------------------
# corner.py   comb corner values from the solver
# ------------------------------------------------------------------------------
"""Print the square and chamfered corner values, the bench comb_corner."""

import sys

from plumbdelay.comb import geometry, solver


def main(argv: list[str] | None = None) -> int:
    try:
        values = {kind: solver.corner_squares(kind) for kind in geometry.CORNERS}
    except (solver.SolverError, geometry.CombError, ValueError) as error:
        print(f"comb_corner: {error}", file=sys.stderr)
        return 1
    print(f"* bend legs of {solver.CORNER_LEGS} S, pitch S x {solver.CORNER_PITCH} and half of it, "
          f"chamfer legs {geometry.CHAMFER} S")
    for kind, value in values.items():
        print(f"{kind}_sq = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
