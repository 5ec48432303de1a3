# ------------------------------------------------------------------------------
# study.py   schematic study of delay-cell topologies
# ------------------------------------------------------------------------------
"""Run every candidate's benches at tt and ss and tabulate the figures.

Each candidate is written from its sizes file, with pd_inv_1 from its own
sizes, and runs the decks that plumbdelay.delay.decks writes for its kind
and its tt pair delay. One ngspice process runs each deck at each corner,
single-threaded, and the runs share the cores.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from plumbdelay import bench
from plumbdelay.delay import candidate as sizes
from plumbdelay.delay import decks, pairs, pattern, sens

ROOT         = Path(__file__).resolve().parents[2]
LIMITS       = ROOT / "signoff" / "plumb.limits.toml"
DRIVER       = ROOT / "cells" / "pd_inv_1.toml"
CORNERS      = ("tt", "ss")
BODY_LIMIT   = 1e-6        # body current per cell at the forward end, at ss
FORWARD_STEP = 0.05        # the forward end is a whole number of steps
FORWARD_MOST = 0.8         # end of the body-current sweep
FINE_STEP    = "0.1p"
LOST         = math.inf     # the pulse train never reached the pair's output
KIT_FORWARD  = 0.5          # a kit cell has no back-gate, so any forward end serves
SWALLOWED    = re.compile(r"measure\s+d_s\d+_(up|dn)_e\d\b", re.I)   # an edge's delay found no crossing
BASE_OFF     = 0.10         # largest share by which the spacing base may miss the tt pair delay


class StudyError(RuntimeError):
    pass


@dataclass
class Result:
    candidate: sizes.Candidate
    source: Path
    pair_tt: float = math.nan       # ps, the spacing base from the sizes file
    forward: float = math.nan
    forward_limit: float = math.nan
    figures: dict[str, dict[str, float]] = field(default_factory=dict)
    where: dict[str, dict[str, str]] = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Candidates and sweeps
# ------------------------------------------------------------------------------

def walk(data: dict, key: str, parts: list[str]):
    """The entry that the dotted parts name, list indices as numbers."""
    node = data
    for part in parts:
        if isinstance(node, list) and part.isdigit() and int(part) < len(node):
            node = node[int(part)]
        elif isinstance(node, dict) and part in node:
            node = node[part]
        else:
            raise StudyError(f"sweep key {key}: no entry {part}")
    return node


def set_path(data: dict, key: str, value):
    parts = key.split(".")
    node = walk(data, key, parts[:-1])
    last = parts[-1]
    if isinstance(node, list) and last.isdigit() and int(last) < len(node):
        node[int(last)] = value
        return
    if not isinstance(node, dict) or last not in node:
        raise StudyError(f"sweep key {key}: no size {last}")
    node[last] = value


def spacing_base(path: Path, data: dict) -> float:
    try:
        return decks.in_range(f"{path}: {data.get('name', '')}", data, "pair_delay_tt_ps", 0, 10000, "delay in ps")
    except ValueError as error:
        raise StudyError(str(error))


def load(path: Path) -> list[tuple[sizes.Candidate, Path, float]]:
    """A sizes file gives one candidate; a sweep file gives one for each variant."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no file")
    try:
        data = sizes.load(path)
    except sizes.CandidateError as error:
        raise StudyError(str(error))
    if "base" not in data:
        return [(sizes.read(path), path, spacing_base(path, data))]

    base_path = path.parent / data["base"]
    if not base_path.is_file():
        raise StudyError(f"{path}: no base {base_path}")
    found = []
    for index, variant in enumerate(data.get("variant", []), 1):
        if "name" not in variant:
            raise StudyError(f"{path}: variant {index} has no name")
        base = sizes.load(base_path)
        base["name"] = variant["name"]
        base["about"] = variant.get("about", base.get("about", ""))
        for key, value in variant.items():
            if key not in ("name", "about"):
                set_path(base, key, value)
        try:
            found.append((sizes.build(base), path, spacing_base(path, base)))
        except sizes.CandidateError as error:
            raise StudyError(f"{path}: variant {variant['name']}: {error}")
    if not found:
        raise StudyError(f"{path}: no [[variant]]")
    return found


# ------------------------------------------------------------------------------
# Body current
# ------------------------------------------------------------------------------

def body_deck(cell: str) -> str:
    return "\n".join([
        f"{cell} body current over forward back-gate bias",
        "vsupply vdd  0 {vdd}",
        "vground vss  0 0",
        "vbody   body 0 0",
        "vsee_lo body body_lo 0",
        "vsee_hi body body_hi 0",
        f"xlo vss out_lo body_lo vdd vss {cell}",
        f"xhi vdd out_hi body_hi vdd vss {cell}",
        f".dc vbody 0 {FORWARD_MOST} 5m",
        f".meas dc limit_lo when i(vsee_lo)={BODY_LIMIT}",
        f".meas dc limit_hi when i(vsee_hi)={BODY_LIMIT}",
        ".end",
    ]) + "\n"


def forward_end(limit: float) -> float:
    """The greatest whole step under the body-current limit."""
    steps = math.floor(limit / FORWARD_STEP + 1e-9)
    if steps < 1:
        raise StudyError(f"the body current reaches {BODY_LIMIT * 1e6:g} uA at {limit:.3f} V, under one step")
    end = steps * FORWARD_STEP
    if math.isclose(end, limit, abs_tol=1e-9):
        end -= FORWARD_STEP
    return round(end, 3)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runner:
    def __init__(self, folder: Path, jobs: int):
        self.folder = Path(folder)
        self.jobs = jobs
        self.corners = bench.corners(LIMITS)
        self.driver = sizes.driver(DRIVER)

    def netlist(self, result: Result) -> Path:
        return self.folder / result.candidate.name / "cells.spice"

    def deck(self, result: Result, kind: str) -> Path:
        return self.folder / result.candidate.name / "decks" / decks.file_name(kind, result.candidate.cell)

    def write(self, result: Result):
        # Written once before any run, because runs of one candidate at both
        # corners read them at the same time.
        self.netlist(result).parent.mkdir(parents=True, exist_ok=True)
        self.netlist(result).write_text(sizes.netlist(result.candidate) + self.driver)
        decks.write(result.candidate.cell, self.deck(result, "pair").parent, decks.stage_of(result.candidate),
                    result.pair_tt)

    def run(self, result: Result, deck: Path, corner: str, tag: str, params: dict | None = None) -> dict[str, float]:
        place = self.folder / result.candidate.name / f"{tag}_{corner}"
        return bench.run(deck, [self.netlist(result)], self.corners[corner], place, params)

    def body(self, result: Result):
        if result.candidate.kind == "kit":
            result.forward = KIT_FORWARD
            return
        deck = self.folder / result.candidate.name / "body.sp"
        deck.write_text(body_deck(result.candidate.cell))
        found = self.run(result, deck, "ss", "body")
        result.forward_limit = min(found["limit_lo"], found["limit_hi"])
        result.forward = forward_end(result.forward_limit)

    def benches(self, result: Result, corner: str):
        params = {"vbn_forward": f"{result.forward:g}"}
        loaded = self.run(result, self.deck(result, "pair_load"), corner, "pair_load", params)
        reduced = pairs.reduce(loaded)
        figures = {name: worst.value for name, worst in reduced.items()}
        where = {name: worst.where for name, worst in reduced.items()}
        supply = self.run(result, self.deck(result, "sens"), corner, "sens", params)
        worst = sens.reduce(supply)
        figures |= {f"sens_{name}": value for name, value in supply.items()}
        figures |= {f"sens_{name}": found.value for name, found in worst.items()}
        where |= {f"sens_{name}": found.where for name, found in worst.items()}
        figures |= {f"energy_{name}": value for name, value in
                    self.run(result, self.deck(result, "energy"), corner, "energy", params).items()}
        spread = self.pattern(result, corner)
        figures["pattern_spread_ps"] = spread.value
        where["pattern_spread_ps"] = spread.where
        result.figures[corner] = figures
        result.where[corner] = where

    def pattern(self, result: Result, corner: str) -> pattern.Spread:
        # A cell too slow for a train swallows its edges, and a measure then
        # finds no crossing. That is a result of its own.
        try:
            values = self.run(result, self.deck(result, "pattern"), corner, "pattern")
        except bench.BenchError as error:
            if not ("out of interval" in str(error) and SWALLOWED.search(str(error))):
                raise
            return pattern.Spread(LOST, "a swallowed edge", {})
        return pattern.reduce(values)

    def fine(self, result: Result) -> float:
        """Largest change of any loaded-pair delay between a 1 ps and a 0.1 ps step, in ps."""
        deck = self.deck(result, "pair_load")
        params = {"vbn_forward": f"{result.forward:g}"}
        coarse = self.run(result, deck, "tt", "pair_load", params)
        fine = self.run(result, deck, "tt", "pair_load_fine", params | {"tmax": FINE_STEP})
        names = [name for name in coarse if name.startswith(("rise_", "fall_"))]
        if not names or set(names) - set(fine):
            raise StudyError("the fine run lacks delays of the coarse run")
        return max(abs(coarse[name] - fine[name]) for name in names) * pairs.PICO

    def study(self, results: list[Result]):
        for result in results:
            self.write(result)
        with ThreadPoolExecutor(self.jobs) as pool:
            list(pool.map(self.body, results))
        with ThreadPoolExecutor(self.jobs) as pool:
            jobs = [pool.submit(self.benches, result, corner) for result in results for corner in CORNERS]
            for job in jobs:
                job.result()


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLUMNS = (
    ("pair delay (ps)",                   "delay_ps",             "{:.1f}"),
    ("in-chain mismatch (ps)",            "in_chain_mismatch_ps", "{:.2f}"),
    ("loaded mismatch (ps)",              "loaded_mismatch_ps",   "{:.2f}"),
    ("driver term (ps)",                  "driver_term_ps",       "{:+.2f}"),
    ("load term (ps)",                    "load_term_ps",         "{:+.2f}"),
    ("trim (%)",                          "sens_trim_pct",        "{:.1f}"),
    ("pattern spread (ps)",               "pattern_spread_ps",    "{:.2f}"),
    ("VDD sensitivity (%/%)",             "sens_vdd_sens_pct",    "{:.2f}"),
    ("VDD sensitivity at 0 V (ps/10 mV)", "sens_vdd_sens_ps",     "{:.2f}"),
    ("back-gate sensitivity (ps/10 mV)",  "sens_vbn_sens_ps",     "{:.2f}"),
    ("body current (uA)",                 "sens_body_ua",         "{:.3f}"),
    ("energy per edge (fJ)",              "energy_energy_fj",     "{:.1f}"),
    ("static current (uA)",               "energy_static_ua",     "{:.2f}"),
)


def shown(form: str, value: float) -> str:
    """A figure as printed, without the sign of a value that rounds to zero."""
    if value == LOST:
        return "lost"
    text = form.format(value)
    return text[1:] if text.startswith(("-", "+")) and not text.strip("+-0.") else text


def table(results: list[Result], corner: str) -> list[str]:
    head = ["candidate"] + [title for title, _, _ in COLUMNS]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for result in results:
        figures = result.figures[corner]
        cells = [result.candidate.name] + [shown(form, figures[key]) for _, key, form in COLUMNS]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def worst_points(results: list[Result], corner: str) -> list[str]:
    lines = ["| candidate | loaded mismatch at | driver term at | load term at | pattern spread at "
             "| VDD sensitivity at |",
             "|---|---|---|---|---|---|"]
    for result in results:
        where = result.where[corner]
        lines.append(f"| {result.candidate.name} | {where['loaded_mismatch_ps']} | "
                     f"{where['driver_term_ps']} | {where['load_term_ps']} | {where['pattern_spread_ps']} | "
                     f"{where['sens_vdd_sens_pct']} |")
    return lines


def base_misses(results: list[Result]) -> list[str]:
    """Candidates whose spacing base is off their measured tt pair delay by more than BASE_OFF."""
    return [result.candidate.name for result in results
            if abs(result.figures["tt"]["delay_ps"] / result.pair_tt - 1) > BASE_OFF]


def size_table(results: list[Result]) -> list[str]:
    lines = ["| candidate | stages | sizes file | sum of W (um) | sum of W L (um2) | spacing base (ps) | "
             "forward end (V) | 1 uA at ss (V) | about |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        source = result.source.resolve()
        source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
        limit = "" if math.isnan(result.forward_limit) else f"{result.forward_limit:.3f}"
        lines.append(f"| {result.candidate.name} | {result.candidate.stages} | {source} | {result.candidate.sum_w:.2f} | "
                     f"{result.candidate.sum_wl:.3f} | {result.pair_tt:g} | {result.forward:.2f} | {limit} | "
                     f"{result.candidate.about} |")
    return lines


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def report(results: list[Result], command: str, fine: tuple[str, float] | None, made: str = "",
           title: str = "Delay-cell study") -> str:
    lines = [
        "<!-- Generated by plumbdelay.delay.study; rerun the command below, do not edit. -->",
        "",
        f"# {title}, schematic",
        "",
        f"Made by `{command}` at commit {made or commit()}, on schematic netlists written from the sizes",
        "files with the kit's devices (no layout, no extraction); a kit cell's netlist is read from the",
        "kit at run time. pd_inv_1 drives every pair with its sizes from cells/pd_inv_1.toml. The trim",
        "span runs from -0.4 V to the forward end, which is the greatest 50 mV step at which the body",
        "current of one cell stays under 1 uA at ss; a kit cell has no back-gate and takes 0.5 V. The",
        "pattern bench spaces its edges 1.5, 2, 3 and 6 times the spacing base, the same ps at both",
        "corners.",
        "",
        "## 1 Candidates",
        "",
        "The candidates and their sizes are listed below.",
        "",
    ]
    lines += size_table(results)
    missed = base_misses(results)
    lines += ["", f"The spacing base of {', '.join(missed)} is more than {BASE_OFF:.0%} off the measured tt pair delay."
              if missed else f"Every spacing base is within {BASE_OFF:.0%} of the measured tt pair delay."]
    for number, corner in enumerate(CORNERS, 2):
        lines += ["", f"## {number} Figures at {corner}", "",
                  f"The figures below were taken at {corner}. Terms are pair rise less fall, in ps.", ""]
        lines += table(results, corner)
        lines += ["", "A pattern spread reads lost where an edge of a train never reached the pair's output."]
        lines += ["", f"The worst points at {corner} are listed below (ramp, load, back-gate bias; spacing, train,",
                  "edge).", ""]
        lines += worst_points(results, corner)
    if fine:
        name, change = fine
        lines += ["", f"## {len(CORNERS) + 2} Step check", "",
                  f"Candidate {name} was run again at tt with a 0.1 ps maximum step. The largest change of any",
                  f"pair delay in pair_load_dlys was {change:.3f} ps."]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="run the delay-cell topology study")
    parser.add_argument("files", nargs="+", type=Path, help="sizes or sweep files")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--fine", help="candidate to run again at a 0.1 ps step")
    parser.add_argument("--title", default="Delay-cell study", help="the report's title")
    args = parser.parse_args(argv)

    made = commit()
    try:
        results = [Result(candidate, source, pair_tt)
                   for path in args.files for candidate, source, pair_tt in load(path)]
        names = [result.candidate.name for result in results]
        if len(set(names)) != len(names):
            raise StudyError("two candidates share a name")
        runner = Runner(args.out, args.jobs)
        runner.study(results)
        fine = None
        if args.fine:
            chosen = [result for result in results if result.candidate.name == args.fine]
            if not chosen:
                raise StudyError(f"no candidate {args.fine}")
            fine = (args.fine, runner.fine(chosen[0]))
    except (StudyError, sizes.CandidateError, bench.BenchError, pairs.PairError, sens.SensError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    command = "python -m plumbdelay.delay.study " + " ".join(
        str(path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path) for path in args.files)
    if args.fine:
        command += f" --fine {args.fine}"
    command += f" --title '{args.title}'" if args.title != "Delay-cell study" else ""
    text = report(results, command, fine, made, args.title)
    if args.report:
        args.report.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
