# ------------------------------------------------------------------------------
# evaluate.py   draw, extract and simulate loop candidates
# ------------------------------------------------------------------------------
"""One loop evaluation, from its sizes to its figures.

Each candidate has its own folder. Its sizes file is the start's with the
moved values, and its layout, LEF and schematic are all written from that
file. signoff's drc check and signoff extract read them through
signoff/sizing.toml with -D candidate=FOLDER, so parallel evaluations never
share a netlist. The benches run on the extracted netlist, with pd_inv_1's
extracted netlist as the driver, at tt and ss, one ngspice thread a run.
"""

import json
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from plumbdelay import bench
from plumbdelay import sizes as toml
from plumbdelay.cells import delaycell
from plumbdelay.comb import model
from plumbdelay.comb.geometry import CombError
from plumbdelay.delay import candidate as netlists
from plumbdelay.delay import decks, pairs, pattern, sens, study
from plumbdelay.loop import cost, search, space
from plumbdelay.loop.space import LoopError
from plumbdelay.views import lef

ROOT     = Path(__file__).resolve().parents[2]
CONFIG   = ROOT / "signoff" / "sizing.toml"
LIMITS   = ROOT / "signoff" / "plumb.limits.toml"
PROJECT  = ROOT / "signoff" / "plumb.toml"
DRIVER   = ROOT / "build" / "extracted" / "pd_inv_1.spice"
TOOLS    = ("signoff", "ngspice", "klayout", "magic", "netgen")
TIMEOUT  = 600                # s for one signoff command, against a hung tool
WROTE    = re.compile(r"^wrote\s+(\S+)")
REFUSED  = re.compile(r"^FAIL\s+(\S+):\s*(.*)$")


@dataclass
class Candidate:
    number: int
    folder: Path
    netlists: list[Path] = field(default_factory=list)
    judged: cost.Judged = field(default_factory=lambda: cost.Judged({}, math.nan))
    forward: float = math.nan
    degeneration_ohm: float = math.nan


class Rejected(Exception):
    pass


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def tools() -> dict[str, str]:
    found = {name: shutil.which(name) for name in TOOLS}
    missing = [name for name, path in found.items() if path is None]
    if missing:
        raise LoopError(f"{', '.join(missing)} not on PATH")
    return found


def signoff(command: list[str], log: Path) -> subprocess.CompletedProcess:
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Rejected(f"{' '.join(command[:2])} ran over {TIMEOUT} s")
    except OSError as error:
        raise LoopError(f"{command[0]} could not start ({error})")
    log.write_text(done.stdout + done.stderr)
    return done


def last_line(done: subprocess.CompletedProcess) -> str:
    lines = (done.stdout + done.stderr).strip().splitlines()
    return lines[-1] if lines else "no output"


def drc_verdict(report: Path, cell: str) -> str:
    """The reason the cell fails signoff's drc check, or an empty string."""
    if not report.is_file():
        raise Rejected(f"drc: signoff wrote no {report.name}")
    try:
        check = json.loads(report.read_text())["checks"]["drc"]
        items = [item for item in check["items"] if item["name"] == cell or item["name"].startswith(cell + "/")]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise Rejected(f"drc: unreadable report ({error})")
    if not items:
        return f"the report holds no item for {cell}"
    failed = [f"{item['name']} {item['text']}" for item in items if item.get("status") != "pass"]
    return "; ".join(failed)


def extract_verdict(text: str, cell: str) -> tuple[Path | None, str]:
    """The netlist that signoff extract wrote, or its reason for refusing the cell."""
    for line in text.splitlines():
        wrote, refused = WROTE.match(line.strip()), REFUSED.match(line.strip())
        if wrote and Path(wrote[1]).stem == cell:
            return Path(wrote[1]), ""
        if refused and refused[1] == cell:
            return None, refused[2]
    return None, "signoff extract gave no verdict"


def outline(gds: Path, cell: str) -> tuple[float, float]:
    """Width and height of the cell's boundary, in um."""
    layout, top = lef.read_layout(gds, cell)
    box = lef.boundary(layout, top)
    return box.width(), box.height()


# ------------------------------------------------------------------------------
# Evaluator
# ------------------------------------------------------------------------------

class Evaluator:
    def __init__(self, cell: str, sizes_path: Path, folder: Path, jobs: int):
        self.cell = cell
        self.paths = tools()
        self.sizes_path = Path(sizes_path)
        self.text = self.sizes_path.read_text() if self.sizes_path.is_file() else ""
        data = toml.load(self.sizes_path, LoopError)
        self.coordinates, self.settings = space.read(data, str(self.sizes_path))
        self.function = str(data.get("function", ""))
        self.rows = cost.rows(cell, [LIMITS, PROJECT])
        self.corners = bench.corners(LIMITS)
        if not DRIVER.is_file():
            raise LoopError(f"{DRIVER.relative_to(ROOT)}: no driver netlist; run make extract")
        self.folder = Path(folder)
        self.jobs = jobs
        self.start: cost.Judged | None = None
        self.candidates: dict[int, Candidate] = {}
        self.ended = None             # called with each evaluation as it ends

    # Candidate files
    def write(self, item: Candidate, point: tuple[int, ...]) -> Path:
        shutil.rmtree(item.folder, ignore_errors=True)
        item.folder.mkdir(parents=True)
        sizes_file = item.folder / f"{self.cell}.toml"
        sizes_file.write_text(space.rewrite(self.text, space.changes(self.coordinates, point)))

        try:
            spec = delaycell.read_sizes(sizes_file)
            delaycell.write(spec, item.folder / f"{self.cell}.gds")
        except delaycell.LayoutError as error:
            raise Rejected(f"layout: {error}")
        gds = item.folder / f"{self.cell}.gds"
        try:
            lef.write_cell(gds, self.cell, ROOT / "cells" / f"{self.cell}.v", self.function,
                           item.folder / f"{self.cell}.lef")
            width, height = outline(gds, self.cell)
        except lef.LefError as error:
            raise Rejected(f"lef: {error}")
        item.judged.area = width * height

        try:
            found = netlists.read(sizes_file)
        except netlists.CandidateError as error:
            raise Rejected(f"schematic: {error}")
        header = f"* {self.cell} of loop evaluation {item.number}, written by plumbdelay.loop from its sizes file\n"
        (item.folder / f"{self.cell}.spice").write_text(header + netlists.netlist(found, "schematic"))
        item.degeneration_ohm = self.degeneration(spec)
        return sizes_file

    @staticmethod
    def degeneration(spec: dict) -> float:
        """One stage's degeneration by the comb model's straight bar, in ohm."""
        bars = spec["starved"]["degeneration"]
        try:
            return bars.get("bars", 1) * model.straight(bars["w"], bars["l"])
        except CombError as error:
            raise Rejected(f"degeneration: {error}")

    # signoff
    def check(self, item: Candidate) -> None:
        folder = item.folder.relative_to(ROOT) if item.folder.is_relative_to(ROOT) else item.folder
        where = f"candidate={folder}"
        done = signoff([self.paths["signoff"], "run", str(CONFIG), "--only", "drc", "-D", where, "-j", "1",
                        "--out", str(item.folder / "drc")], item.folder / "drc.log")
        if done.returncode not in (0, 1):
            raise Rejected(f"drc: signoff exited with {done.returncode}: {last_line(done)}")
        failed = drc_verdict(item.folder / "drc" / "report.json", self.cell)
        if failed:
            raise Rejected(f"drc: {failed}")

        done = signoff([self.paths["signoff"], "extract", str(CONFIG), self.cell, "-D", where, "-j", "1",
                        "--to", str(item.folder / "extracted"), "--out", str(item.folder / "extract")],
                       item.folder / "extract.log")
        netlist, refused = extract_verdict(done.stdout, self.cell)
        if netlist is None:
            raise Rejected(f"lvs: {refused or last_line(done)}")
        netlist = netlist if netlist.is_absolute() else ROOT / netlist
        if not netlist.is_file():
            raise Rejected(f"lvs: {netlist} was reported but not written")
        item.netlists = [netlist, DRIVER]

    # Benches
    def run(self, item: Candidate, deck: Path, corner: str, tag: str, params: dict | None = None) -> dict:
        try:
            return bench.run(deck, item.netlists, self.corners[corner], item.folder / "runs" / f"{tag}_{corner}",
                             params)
        except bench.BenchError as error:
            raise Rejected(f"{tag} at {corner}: {error}")

    def body(self, item: Candidate) -> None:
        deck = item.folder / "body.sp"
        deck.write_text(study.body_deck(self.cell))
        found = self.run(item, deck, "ss", "body")
        if "limit_lo" not in found or "limit_hi" not in found:
            raise Rejected("body: no 1 uA crossing under the sweep's end")
        try:
            item.forward = study.forward_end(min(found["limit_lo"], found["limit_hi"]))
        except study.StudyError as error:
            raise Rejected(f"body: {error}")

    def pair(self, item: Candidate, corner: str) -> dict:
        deck = item.folder / "decks" / decks.file_name("pair", self.cell)
        deck.parent.mkdir(exist_ok=True)
        if not deck.is_file():
            deck.write_text(decks.pair(self.cell))
        return {f"pair.{name}": value for name, value in self.run(item, deck, corner, "pair").items()}

    def prepare(self, item: Candidate, point: tuple[int, ...]) -> None:
        try:
            sizes_file = self.write(item, point)
            self.check(item)
            self.body(item)
            tt = self.pair(item, "tt")
            if "pair.delay_ps" not in tt:
                raise Rejected("pair at tt: no delay_ps")
            item.judged.figures["tt"] = tt
            stage = decks.stage_of(netlists.read(sizes_file))
            decks.write(self.cell, item.folder / "decks", stage, round(tt["pair.delay_ps"]))
        except Rejected as error:
            item.judged.reason = str(error)

    def bench(self, item: Candidate, corner: str, kind: str) -> dict:
        """One bench's figures at one corner, keyed KIND.FIGURE."""
        params = {"vbn_forward": f"{item.forward:g}"}
        deck = item.folder / "decks" / decks.file_name(kind, self.cell)
        if kind == "pair":
            return self.pair(item, corner)
        if kind == "pair_load":
            try:
                loaded = pairs.reduce(self.run(item, deck, corner, kind, params))
            except pairs.PairError as error:
                raise Rejected(f"pair_load at {corner}: {error}")
            return {f"pair_load.{name}": worst.value for name, worst in loaded.items()}
        if kind == "pattern":
            try:
                return {"pattern.spread_ps": pattern.reduce(self.run(item, deck, corner, kind)).value}
            except Rejected as error:
                if study.SWALLOWED.search(str(error)):
                    raise Rejected(f"pattern at {corner}: a swallowed edge")
                raise
            except pattern.PatternError as error:
                raise Rejected(f"pattern at {corner}: {error}")
        found = self.run(item, deck, corner, kind, params)
        if kind == "sens":
            try:
                found = sens.figures(found)
            except sens.SensError as error:
                raise Rejected(f"sens at {corner}: {error}")
        return {f"{kind}.{name}": value for name, value in found.items()}

    def judge(self, number: int, judged: cost.Judged) -> cost.Judged:
        """Judge a candidate against the start; evaluation 0 is the start."""
        cost.judge(judged, self.rows, self.settings, self.start)
        if number == 0:
            cost.scale(judged)
            self.start = judged
        return judged

    def finish(self, item: Candidate, entry: search.Evaluation) -> None:
        item.judged.figures.setdefault("cell", {}).update(
            {"vbn_forward": item.forward, "degeneration_ohm": item.degeneration_ohm})
        entry.judged = self.judge(item.number, item.judged)
        if self.ended:
            self.ended(entry)

    def evaluate(self, entries: list[search.Evaluation]) -> list[cost.Judged]:
        """Each entry's candidate drawn, checked and simulated; each is judged and reported as it ends."""
        items = [Candidate(entry.number, self.folder / f"{entry.number:04d}") for entry in entries]
        for item in items:
            self.candidates[item.number] = item
        with ThreadPoolExecutor(max(1, min(len(items), self.jobs))) as threads:
            list(threads.map(self.prepare, items, [entry.point for entry in entries]))
        for item, entry in zip(items, entries):
            if not item.judged.kept:
                self.finish(item, entry)

        # Longest runs first, so that the short ones fill the cores at the end
        ready = [(item, entry) for item, entry in zip(items, entries) if item.judged.kept]
        runs = [(item, entry, corner, kind) for kind in ("pattern", "pair_load", "sens", "energy", "pair")
                for item, entry in ready for corner in cost.CORNERS if (kind, corner) != ("pair", "tt")]
        left = {item.number: sum(1 for run in runs if run[0] is item) for item, _ in ready}
        with ThreadPoolExecutor(self.jobs) as threads:
            jobs = {threads.submit(self.bench, item, corner, kind): (item, entry, corner)
                    for item, entry, corner, kind in runs}
            for job in as_completed(jobs):
                item, entry, corner = jobs[job]
                try:
                    item.judged.figures.setdefault(corner, {}).update(job.result())
                except Rejected as error:
                    item.judged.reason = item.judged.reason or str(error)
                left[item.number] -= 1
                if left[item.number] == 0:
                    self.finish(item, entry)
        return [item.judged for item in items]
