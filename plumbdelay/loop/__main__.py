# ------------------------------------------------------------------------------
# __main__.py   command line of the sizing loop
# ------------------------------------------------------------------------------
"""python -m plumbdelay.loop CELL --evaluations N --seed S

Reads cells/CELL.toml, searches its [loop] sizes, and writes every evaluation
to the log and the best kept candidate to the winner's sizes file. A candidate
that is worse than the start on any specification figure ranks after the
start, so the start is written back when no candidate beats it.
"""

import argparse
import csv
import io
import math
import os
import sys
from pathlib import Path

from plumbdelay.delay.study import commit
from plumbdelay.loop import cost, search, space
from plumbdelay.loop.evaluate import ROOT, Evaluator
from plumbdelay.loop.space import LoopError

FIGURES = (
    "pair.delay_ps", "pair.mismatch_ps", "pair_load.loaded_mismatch_ps", "pair_load.driver_term_ps",
    "pair_load.load_term_ps", "sens.trim_pct", "sens.vdd_sens_pct", "sens.vbn_sens_ps", "sens.body_ua",
    "sens.gm_r", "energy.energy_fj", "energy.static_ua", "pattern.spread_ps",
)
NOTE = "# The sizes below are the sizing loop's winner, written by python -m plumbdelay.loop."


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def number(value: float, digits: int = 4) -> str:
    return "" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}f}"


def row(entry: search.Evaluation, coordinates, chosen: int) -> list[str]:
    judged = entry.judged
    status = "winner" if entry.number == chosen else ("kept" if judged.kept else "rejected")
    cells = [str(entry.number), str(entry.round), status, judged.reason]
    cells += [space.shown(item.levels[index]) for item, index in zip(coordinates, entry.point)]
    cell = judged.figures.get("cell", {})
    cells += [number(cell.get("degeneration_ohm"), 2), number(judged.area, 3), number(cell.get("vbn_forward"), 2)]
    for corner in cost.CORNERS:
        figures = judged.figures.get(corner, {})
        cells += [number(figures.get(name)) for name in FIGURES]
    cells += [number(judged.first), number(judged.second), number(judged.weighted),
              "; ".join(judged.misses), "; ".join(judged.worse)]
    return cells


def log_text(log: list[search.Evaluation], coordinates, chosen: int, head: list[str]) -> str:
    out = io.StringIO()
    for line in head:
        out.write(f"# {line}\n")
    writer = csv.writer(out, lineterminator="\n")
    names = ["evaluation", "round", "status", "reason"] + [item.name for item in coordinates]
    names += ["degeneration_ohm", "area_um2", "vbn_forward"]
    names += [f"{name}_{corner}" for corner in cost.CORNERS for name in FIGURES]
    names += ["first_tier", "second_tier", "weighted", "misses", "worse_than_start"]
    writer.writerow(names)
    for entry in log:
        writer.writerow(row(entry, coordinates, chosen))
    return out.getvalue()


# ------------------------------------------------------------------------------
# Winner
# ------------------------------------------------------------------------------

def winner_text(text: str, coordinates, entry: search.Evaluation) -> str:
    """The start's sizes file with the winner's sizes, forward end and tt pair delay."""
    moved = space.changes(coordinates, entry.point)
    moved["vbn_forward"] = entry.judged.figures["cell"]["vbn_forward"]
    moved["pair_delay_tt_ps"] = int(round(entry.judged.figures["tt"]["pair.delay_ps"]))
    lines = space.rewrite(text, moved).splitlines()
    lines = [line for line in lines if line != NOTE]
    ruled = [index for index, line in enumerate(lines[:4]) if line.startswith("# ---")]
    at = ruled[1] + 1 if len(ruled) > 1 else 0
    return "\n".join(lines[:at] + ["", NOTE] + lines[at:]).replace("\n\n\n", "\n\n") + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m plumbdelay.loop", description="size a delay cell")
    parser.add_argument("cell")
    parser.add_argument("--evaluations", type=int, required=True, help="evaluations, the start included")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    parser.add_argument("--batch", type=int, help="candidates evaluated at once (default: jobs / 2)")
    parser.add_argument("--sizes", type=Path, help="sizes file (default cells/CELL.toml)")
    parser.add_argument("--out", type=Path, help="evaluation folders (default build/loop/CELL)")
    parser.add_argument("--log", type=Path, help="evaluation log (default runs/loop/CELL.csv)")
    parser.add_argument("--winner", type=Path, help="winner's sizes file (default the sizes file)")
    args = parser.parse_args(argv)

    sizes = args.sizes or ROOT / "cells" / f"{args.cell}.toml"
    out = args.out or ROOT / "build" / "loop" / args.cell
    log_path = args.log or ROOT / "runs" / "loop" / f"{args.cell}.csv"
    winner_path = args.winner or sizes
    batch = args.batch or max(1, args.jobs // 2)
    made = commit()
    try:
        evaluator = Evaluator(args.cell, sizes, out, args.jobs)
        log, converged = search.search(evaluator.coordinates, evaluator.evaluate, args.evaluations, args.seed, batch)
        chosen = cost.best([entry.judged for entry in log])
        entry = next(item for item in log if item.judged is chosen)
        text = winner_text(evaluator.text, evaluator.coordinates, entry)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    shown = sizes.relative_to(ROOT) if sizes.is_relative_to(ROOT) else sizes
    command = (f"python -m plumbdelay.loop {args.cell} --evaluations {args.evaluations} --seed {args.seed} "
               f"--jobs {args.jobs} --batch {batch}")
    head = [
        "Generated by python -m plumbdelay.loop; rerun the command below, do not edit.",
        f"{command}, at commit {made}, from {shown}.",
        f"{len(log)} evaluations in {log[-1].round} rounds" + (", ended at single steps." if converged else "."),
        f"Winner: evaluation {entry.number}. A candidate worse than the start (evaluation 0) on a specification "
        "figure as printed ranks after it.",
        "Figures are on each candidate's extracted netlist at tt and ss; a rejected candidate's reason says why it "
        "could not be judged.",
    ]
    log_path.parent.mkdir(parents=True, exist_ok=True)
    log_path.write_text(log_text(log, evaluator.coordinates, entry.number, head))
    winner_path.parent.mkdir(parents=True, exist_ok=True)
    winner_path.write_text(text)
    rejected = sum(1 for item in log if not item.judged.kept)
    print(f"loop: {len(log)} evaluations, {rejected} rejected; winner evaluation {entry.number} "
          f"written to {winner_path}; log in {log_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
