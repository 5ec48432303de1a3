# ------------------------------------------------------------------------------
# lvs.py   rsil combs as Magic extracts them
# ------------------------------------------------------------------------------
"""Test combs through signoff extract and the kit's KLayout deck.

Each schematic holds one rsil whose l / w is the model's film squares at w
equal to the comb's outer width. signoff extract refuses a layout whose rsil
differs from that by more than 1%, and then writes no netlist, so the rsil
line is read from the netlist that Magic wrote in signoff's own job folder.

A violation that the kit's DRC finds on any comb makes the command exit 1
after the report is written, so that the counts stay on record.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from plumbdelay import extracted
from plumbdelay.bench import statements
from plumbdelay.cells import stacked
from plumbdelay.comb import draw, model
from plumbdelay.comb import geometry as geo
from plumbdelay.comb.geometry import Comb, CombError
from plumbdelay.delay.study import commit

REPORT   = Path("runs/comb_extract.md")
COMMAND  = "python -m plumbdelay.comb.lvs"
TIMEOUT  = 300                                  # s for one signoff or DRC run
DRC      = {"run_mode": "flat", "threads": "1", "no_recommended": "false"}

# At S = 0.5 um the default chamfer is shortened to a leg of 0.55 S, which is
# the largest that keeps Rsil.a across a bend on the solver's grid.
COMBS = {
    "pd_comb_n2_square":      Comb(2, 1.0, 2.0, corner="square"),
    "pd_comb_n4_square":      Comb(4, 1.0, 2.0, corner="square"),
    "pd_comb_n2_s05_square":  Comb(2, 0.5, 4.0, corner="square"),
    "pd_comb_n3_square":      Comb(3, 1.0, 2.0, corner="square"),
    "pd_comb_n2_chamfered":   Comb(2, 1.0, 2.0, corner="chamfered"),
    "pd_comb_n4_chamfered":   Comb(4, 0.5, 2.0, corner="chamfered"),
}


class ExtractError(ValueError):
    pass


@dataclass(frozen=True)
class Rsil:
    line:    str                                # as Magic wrote it
    w:       float                              # um
    l:       float
    squares: float | None                       # l / w, None where w is no width of the comb


@dataclass(frozen=True)
class Result:
    name:    str
    comb:    Comb
    rsil:    list[Rsil]
    verdict: str                                # signoff extract's line for the comb
    drc:     Counter


# ------------------------------------------------------------------------------
# Test cells
# ------------------------------------------------------------------------------

def outer_width(comb: Comb) -> float:
    left, _, right, _ = geo.bounds(comb)
    return right - left


def schematic(name: str, comb: Comb) -> str:
    w = outer_width(comb)
    return (f"* {name}   rsil comb at the model's film squares\n"
            f".subckt {name} A B\n"
            f"X1 A B sub rsil w={w:.4f}u l={model.film_squares(comb) * w:.4f}u\n"
            f".ends {name}\n")


def config(out: Path) -> str:
    names = ", ".join(f'"{name}"' for name in COMBS)
    return ("# Written by plumbdelay.comb.lvs on every run\n"
            'kind = "analog"\n'
            'kit  = "ihp-sg13g2"\n\n'
            "[library]\n"
            f"cells     = [{names}]\n"
            f'layout    = "{out.as_posix()}/{{cell}}.gds"\n'
            f'schematic = "{out.as_posix()}/{{cell}}.spice"\n')


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def verdicts(text: str, names) -> dict[str, str]:
    """signoff extract's line for each cell: 'wrote PATH' or 'FAIL  CELL: reason'."""
    found = {}
    for line in text.splitlines():
        failed = re.match(r"FAIL\s+(\S+):", line)
        if failed:
            found[failed[1]] = line.strip()
        elif line.startswith("wrote "):
            found[Path(line.split()[1]).stem] = line.strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractError(f"signoff extract gave no verdict for {', '.join(missing)}")
    return found


def extract(signoff: str, config_file: Path, out: Path) -> dict[str, str]:
    command = [signoff, "extract", str(config_file), *COMBS, "--out", str(out / "signoff"), "--to", str(out / "extracted")]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"signoff extract ran over {TIMEOUT} s") from None
    (out / "extract.log").write_text(done.stdout + done.stderr)

    # signoff exits 1 where the sizes differ, which is expected here
    if done.returncode not in (0, 1):
        last = (done.stderr or done.stdout).strip().splitlines() or ["no output"]
        raise ExtractError(f"signoff extract exited with {done.returncode}: {last[-1]}")
    return verdicts(done.stdout, COMBS)


def magic_netlist(out: Path, name: str) -> Path:
    return out / "signoff" / "cells" / name / "flat.spice"


def rsil_lines(netlist: Path, comb: Comb) -> list[Rsil]:
    if not Path(netlist).is_file():
        raise ExtractError(f"{netlist}: no netlist")
    left, bottom, right, top = geo.bounds(comb)
    largest = max(right - left, top - bottom)
    try:
        sized = extracted.rsil_sizes(statements(Path(netlist).read_text()), str(netlist))
    except extracted.NetlistError as error:
        raise ExtractError(str(error)) from None
    found = []
    for line, w, l in sized:
        # On an odd-N or chamfered comb Magic's w changes from run to run and
        # has no unit or a minus sign, so only a w inside the comb is taken.
        usable = 0 < w <= largest + 1e-6 and l > 0
        found.append(Rsil(line, w, l, l / w if usable else None))
    if not found:
        raise ExtractError(f"{netlist}: no rsil line")
    return found


# ------------------------------------------------------------------------------
# Kit DRC
# ------------------------------------------------------------------------------

# The kit's main deck and its maximal deck, which holds the rsil width rules
# across a bend (Rsil.a, Rsil.f) that the main deck passed at 0.495 um.
DECKS = (stacked.DECK, "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc")


def kit_drc(gds: Path, cell: str, pdk_root: Path) -> Counter:
    found = Counter()
    for deck in DECKS:
        found += deck_drc(gds, cell, pdk_root / stacked.KIT / deck)
    return found


def deck_drc(gds: Path, cell: str, deck: Path) -> Counter:
    if not deck.is_file():
        raise ExtractError(f"the kit's DRC deck {deck} is missing")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise ExtractError("klayout is not on PATH")
    report = gds.with_name(f"{gds.stem}.{deck.stem}.lyrdb").resolve()
    report.unlink(missing_ok=True)
    values = {"input": gds.resolve(), "topcell": cell, "report": report, "log": os.devnull} | DRC
    command = [klayout, "-b", "-r", str(deck)] + [word for key, value in values.items() for word in ("-rd", f"{key}={value}")]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"the kit's DRC of {cell} ran over {TIMEOUT} s") from None
    report.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ExtractError(f"the kit's DRC of {cell} exited with {done.returncode}; see {report.with_suffix('.log')}")
    try:
        return Counter(rule for rule, _ in stacked.violations(report))
    except stacked.StackError as error:
        raise ExtractError(str(error)) from None


def drc_failures(results: list[Result]) -> list[str]:
    """Each comb with a violation, its rules and their counts in parentheses."""
    found = []
    for result in results:
        rules = sorted((+result.drc).items())
        if rules:
            found.append(f"{result.name} ({', '.join(f'{rule} {count}' for rule, count in rules)})")
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def squares(value: float | None) -> str:
    return "undefined" if value is None else f"{value:.4f}"


def escaped(text: str) -> str:
    return text.replace("|", "\\|")


def report(results: list[Result], command: str, made: str = "") -> str:
    lines = [
        f"<!-- Generated by {COMMAND}; rerun it, do not edit by hand. -->",
        "",
        "# rsil combs read by Magic",
        "",
        f"Generated by `{command}` at commit {made or commit()}. This file must not be edited by hand.",
        "",
        "Each test comb is drawn by `plumbdelay.comb.draw` as a cell of its own, with Metal1 pins A and B on its",
        "spines. Its schematic holds one rsil from A to B at the model's film squares (`model.film_squares`),",
        "with w set to the comb's outer width. Magic reads the GDS through `signoff extract`, and the rsil line",
        "quoted is the one in Magic's netlist of that run. The implied squares are l / w. A w written",
        "without a unit is read in metres, as SPICE reads it. A w that is not positive, or is larger than",
        "the comb's outer size, is no width of the comb, so its squares are undefined.",
        "",
        "## 1 Extracted rsil",
        "",
        "The test combs and Magic's rsil are listed below (lengths in um, films in squares).",
        "",
        "| cell | N | S | L | corner | chamfer leg | model | extracted rsil | implied |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        comb = result.comb
        head = (f"| {result.name} | {comb.n} | {comb.s:g} | {comb.l:g} | {comb.corner} | {comb.cut:g} | "
                f"{model.film_squares(comb):.4f} |")
        extracted_lines = "<br>".join(f"`{escaped(one.line)}`" for one in result.rsil)
        implied = "<br>".join(squares(one.squares) for one in result.rsil)
        lines.append(f"{head} {extracted_lines} | {implied} |")
    lines += [
        "",
        "## 2 Sign-off verdict",
        "",
        "`signoff extract` writes a netlist only where the extracted sizes agree with the schematic within 1%.",
        "Its line for each comb is given below.",
        "",
        "| cell | signoff extract |",
        "|---|---|",
    ]
    lines += [f"| {result.name} | {escaped(result.verdict)} |" for result in results]
    lines += [
        "",
        "## 3 Kit DRC",
        "",
        f"Each comb was run alone through the kit's decks ({', '.join(Path(deck).name for deck in DECKS)},",
        "flat mode, recommended rules on). The violations of each comb are counted by rule below.",
        "",
        "| cell | rule | violations |",
        "|---|---|---|",
    ]
    for result in results:
        rows = sorted(result.drc.items()) or [("every rule", 0)]
        lines += [f"| {result.name} | {rule} | {count} |" for rule, count in rows]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(out: Path, pdk_root: Path) -> list[Result]:
    signoff = shutil.which("signoff")
    if signoff is None:
        raise ExtractError("signoff is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    for name, comb in COMBS.items():
        draw.write(comb, name, out / f"{name}.gds")
        (out / f"{name}.spice").write_text(schematic(name, comb))
    config_file = out / "comb.toml"
    config_file.write_text(config(out))

    found = extract(signoff, config_file, out)
    return [Result(name, comb, rsil_lines(magic_netlist(out, name), comb), found[name],
                   kit_drc(out / f"{name}.gds", name, pdk_root))
            for name, comb in COMBS.items()]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="rsil combs through signoff extract and the kit's DRC")
    parser.add_argument("--out", type=Path, default=Path("build/comb"), help="run folder")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])
    try:
        if args.pdk_root is None:
            raise ExtractError("PDK_ROOT is not set and no --pdk-root was given")
        results = run(args.out, args.pdk_root)
    except (ExtractError, CombError) as error:
        print(f"comb_lvs: {error}", file=sys.stderr)
        return 1
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(results, command))

    failed = drc_failures(results)
    if failed:
        print(f"comb_lvs: the kit's DRC finds violations on {', '.join(failed)}, see {args.report}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
