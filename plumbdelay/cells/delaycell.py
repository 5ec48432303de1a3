# ------------------------------------------------------------------------------
# delaycell.py   delay cell layout with klayout.db
# ------------------------------------------------------------------------------
"""Layout of a degenerated delay cell in its own isolated p-well.

The cell has three regions side by side. The output inverters sit at the left
over the substrate. The NMOS of the slow stages stand in one row in the middle,
inside a ptap ring on VBN, an NWell with an ntap ring on VDD and an nBuLay. The
slow stages' PMOS stand at the right in the upper NWell, with their rsil
degeneration resistors under them over the substrate.

Inside the cell Metal1 is local wiring, Metal2 runs vertical stubs and Metal3
carries the stage nodes and the tails on horizontal tracks beside the VBN strap.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from plumbdelay import rules as r
from plumbdelay import sizes
from plumbdelay import template as tpl

# ------------------------------------------------------------------------------
# Floor plan, in um
# ------------------------------------------------------------------------------

# The isolated well keeps the different-net margins of NBL.c and NW.b1 to a
# copy mirrored across the VSS rail, whose VDD is a separate net there.
NWELL_BOTTOM   = r.NW_SPACE_OTHER / 2              # 0.90
NBL_BOTTOM     = r.NBL_SPACE_OTHER / 2             # 1.60
TAP_HEIGHT     = 0.30                              # contacted tap strip

VSS_TAP        = (0.105, 0.405)                    # substrate tie under VSS
VDD_TAP        = (6.315, 6.615)                    # well tie under VDD
RAIL_TAP_M1    = 0.385                             # rail Metal1 over tie contacts
SD_END         = r.CNT_ACT_ENC + r.CNT_SIZE + r.CNT_ACT_GAT    # 0.34
SD_INNER       = 2 * r.CNT_ACT_GAT + r.CNT_SIZE                # 0.38
PAD            = r.CNT_SIZE + 2 * r.CNT_GAT_ENC                # 0.30
CNT_PITCH      = r.CNT_SIZE + r.CNT_SPACE                      # 0.34
LENGTH         = 0.13
OUT_LEFT       = 0.31                              # first output active from the left edge

# Isolated ring, measured from the left edge of its NWell. The kit derives
# nBuLay 1 um inside any NWell over 3 um wide, so the hole in the NWell starts
# 1 um past the drawn nBuLay edge, and the derived nBuLay of the upper half
# meets the drawn one with no NBL.b gap. The right side mirrors the left.
ISO_NTAP       = r.NW_TIE_ENC                                  # 0.24
ISO_NBL        = 0.40
ISO_HOLE       = ISO_NBL + 1.0                                 # 1.40
ISO_PTAP       = ISO_HOLE + r.NW_ISO_SPACE                     # 1.79
ISO_PTAP_BOTTOM = NBL_BOTTOM + r.NBL_ISO_ENC                   # 2.84
PNP_CLEAR      = 0.10                                          # slow PMOS past the drawn nBuLay
ISO_DEVICE_Y   = ISO_PTAP_BOTTOM + TAP_HEIGHT + r.PSD_PWELL_ENC + r.PSD_NGATE_SPACE  # 3.47

# Upper and lower halves of the substrate devices
N_TOP          = tpl.NWELL_EDGE - r.NW_N_SPACE                 # 3.05
P_BOTTOM       = tpl.NWELL_EDGE + r.NW_P_ENC                   # 3.67
MID_PAD        = (3.28, 3.44)                                  # gate contact row
C_FINGER_N_MAX = N_TOP - 0.765
# A band of nBuLay runs the full width of the cell under the VDD rail, from
# 1 um under the NWell top, where the nBuLay that the kit derives in the upper
# half of a row ends. It meets the band of a delay cell mirrored across VDD at
# any offset, where the ends of two isolated wells would leave an NBL.b notch.
# Every PMOS keeps PNP_CLEAR below it.
NBL_BAND       = tpl.rails()[1].top - 1.0                      # 6.03
C_FINGER_P_MAX = min(VDD_TAP[0] - r.PSD_NW_N_SPACE - r.PSD_PGATE_ENC, NBL_BAND - PNP_CLEAR) - P_BOTTOM

# The slow PMOS take their gate contacts 0.27 um further from the active than
# Cnt.e asks, so that a Via1 on the gate bar clears the source columns above.
P_PAD_DROP     = 0.27

# Metal3 tracks. The tails run under the isolated row from the VBN strap up,
# and the stage nodes and A over it, on the least Metal3 pitch. The first node
# track clears the first contact of a slow PMOS drain column.
M3_PITCH       = r.M3_WIDTH + r.M3_SPACE                       # 0.41
TAIL_TRACK     = tpl.VBN_Y + 0.42                              # 1.68
NODE_TRACK     = P_BOTTOM + 0.23                               # 3.90
VIA_REACH      = r.V1_SIZE / 2 + r.M2_V1_END                   # Metal2 past a via centre
M2_LEAST       = r.snap_up(r.M2_AREA / r.M2_WIDTH)             # 0.72
M1_LEAST       = r.snap_up(r.M1_AREA / r.M1_WIDTH)             # 0.565
VIA_M1         = r.V1_SIZE + 2 * r.V1_M1_SIDE                  # column under a Via1
VIA_M1_LEAST   = r.snap_up(r.M1_AREA / VIA_M1)                 # 0.43
TAIL_VIA       = ISO_DEVICE_Y - 0.05                           # Via1 under a slow NMOS source

# The pSD of every row cell runs TIE_PSD_OVERHANG past its sides. pSD.b is
# drawn to by this generator alone, so it is held here.
PSD_SPACE      = 0.31                                          # pSD.b
PSD_SIDE_LEAST = PSD_SPACE + tpl.TIE_PSD_OVERHANG              # 0.385


class LayoutError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

def snap(value: float) -> float:
    return round(round(value / r.GRID) * r.GRID, 6)


class Canvas:
    def __init__(self, name: str):
        self.layout = kdb.Layout()
        self.layout.dbu = tpl.DBU
        self.cell = self.layout.create_cell(name)
        self.metal2: list[tuple[str, tuple[float, float, float, float]]] = []

    def layer(self, name: str) -> int:
        number, datatype = tpl.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name: str, left, bottom, right, top) -> None:
        left, bottom, right, top = (snap(v) for v in (left, bottom, right, top))
        if right <= left or top <= bottom:
            raise LayoutError(f"empty {name} box ({left}, {bottom}, {right}, {top})")
        self.cell.shapes(self.layer(name)).insert(kdb.DBox(left, bottom, right, top))

    def polygon(self, name: str, region: kdb.Region) -> None:
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, name: str, text: str, x: float, y: float) -> None:
        self.cell.shapes(self.layer(name)).insert(kdb.DText(text, snap(x), snap(y)))

    def region(self, *boxes) -> kdb.Region:
        found = kdb.Region()
        for left, bottom, right, top in boxes:
            found.insert(kdb.DBox(snap(left), snap(bottom), snap(right), snap(top)).to_itype(tpl.DBU))
        return found

    def contact(self, x: float, y: float) -> None:
        x, y = snap(x), snap(y)
        half = r.CNT_SIZE / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def via1(self, x: float, y: float, vertical: bool = True) -> None:
        """Via1 with Metal1 and Metal2 landings; the end caps run along the wire."""
        x, y = snap(x), snap(y)
        half = r.V1_SIZE / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        side, end = half + r.V1_M1_SIDE, half + r.V1_M1_END
        m2_side, m2_end = r.M2_WIDTH / 2, half + r.M2_V1_END
        if vertical:
            self.box("Metal1", x - side, y - end, x + side, y + end)
            self.box("Metal2", x - m2_side, y - m2_end, x + m2_side, y + m2_end)
        else:
            self.box("Metal1", x - end, y - side, x + end, y + side)
            self.box("Metal2", x - m2_end, y - m2_side, x + m2_end, y + m2_side)

    def via2(self, x: float, y: float) -> None:
        """Via2 with a vertical Metal2 landing and a horizontal Metal3 one."""
        x, y = snap(x), snap(y)
        half = r.V2_SIZE / 2
        self.box("Via2", x - half, y - half, x + half, y + half)
        end = half + 0.05
        self.box("Metal2", x - r.M2_WIDTH / 2, y - end, x + r.M2_WIDTH / 2, y + end)
        self.box("Metal3", x - end, y - r.M3_WIDTH / 2, x + end, y + r.M3_WIDTH / 2)

    def riser(self, net: str, x: float, y0: float, y1: float, ceiling: float | None = None) -> None:
        """Via1 at y0, Via2 at y1 and the Metal2 between, at least Mn.d long.

        The Metal2 grows to Mn.d at both ends, and only downwards past a ceiling.
        """
        low, high = sorted((snap(y0), snap(y1)))
        low, high = low - VIA_REACH, high + VIA_REACH
        if high - low < M2_LEAST:
            grow = snap((M2_LEAST - (high - low)) / 2 + r.GRID / 2)
            low, high = low - grow, high + grow
            if ceiling is not None:
                drop = min(grow, max(0.0, high - snap(ceiling)))
                low, high = low - drop, high - drop
        self.via1(x, y0)
        self.via2(x, y1)
        self.metal2_box(net, x - r.M2_WIDTH / 2, low, x + r.M2_WIDTH / 2, high)

    def metal2_box(self, net: str, left, bottom, right, top, pin: bool = False) -> None:
        """Metal2 of a net, kept for the spacing check of the finished cell."""
        self.box("Metal2", left, bottom, right, top)
        if pin:
            self.box("Metal2.pin", left, bottom, right, top)
        self.metal2.append((net, (left, bottom, right, top)))

    def check_metal2(self) -> None:
        """Refuse Metal2 of two nets closer than M2.b, corners measured straight."""
        for index, (net, (l0, b0, r0, t0)) in enumerate(self.metal2):
            for other, (l1, b1, r1, t1) in self.metal2[index + 1:]:
                if other == net:
                    continue
                dx = max(l1 - r0, l0 - r1, 0.0)
                dy = max(b1 - t0, b0 - t1, 0.0)
                if math.hypot(dx, dy) < r.M2_SPACE - 1e-6:
                    raise LayoutError(f"Metal2 of {net} and {other} {math.hypot(dx, dy):.3f} um apart "
                                      f"near x = {max(l0, l1):.3f} um, under M2.b")

    def track(self, y: float, x0: float, x1: float) -> None:
        low, high = sorted((x0, x1))
        self.box("Metal3", low - 0.145, y - r.M3_WIDTH / 2, high + 0.145, y + r.M3_WIDTH / 2)

    def tap_strip(self, left, bottom, right, top, skip=(), metal: bool = True) -> list[tuple[float, float]]:
        """Contacts along a tap strip, leaving out the x or y spans in skip."""
        horizontal = (right - left) >= (top - bottom)
        start, stop = (left, right) if horizontal else (bottom, top)
        across = (bottom + top) / 2 if horizontal else (left + right) / 2
        first = start + r.CNT_ACT_ENC + r.CNT_SIZE / 2
        last = stop - r.CNT_ACT_ENC - r.CNT_SIZE / 2
        count = int(math.floor((last - first) / CNT_PITCH + 1e-9)) + 1
        offset = ((last - first) - (count - 1) * CNT_PITCH) / 2
        centres = [snap(first + offset) + k * CNT_PITCH for k in range(count)]
        keep = [c for c in centres
                if all(c + CNT_PITCH / 2 <= lo or c - CNT_PITCH / 2 >= hi for lo, hi in skip)]
        runs, run = [], []
        for c in keep:
            if run and c - run[-1] > CNT_PITCH + 1e-6:
                runs.append(run)
                run = []
            run.append(c)
        if run:
            runs.append(run)
        placed = []
        for run in runs:
            if len(run) < 2:
                continue
            for c in run:
                self.contact(c, across) if horizontal else self.contact(across, c)
            if metal:
                half = r.CNT_SIZE / 2
                low, high = run[0] - half - r.M1_CONT_END, run[-1] + half + r.M1_CONT_END
                if horizontal:
                    self.box("Metal1", low, across - half, high, across + half)
                else:
                    self.box("Metal1", across - half, low, across + half, high)
            placed.append((run[0], run[-1]))
        return placed


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

@dataclass
class Mos:
    name: str
    kind: str                  # "n" or "p"
    w: float                   # per finger
    l: float
    nets: list[str]            # source/drain columns, left to right
    gate: str
    pad: str = "top"           # gate contact row: "top", "bottom" or "none"
    x: float = 0.0
    y: float = 0.0
    margin_low: float = 0.07   # first contact from the active's bottom
    margin_high: float = 0.07  # last contact from the active's top
    pad_drop: float = 0.0      # gate contact row past Cnt.e
    drain_shift: float = 0.0   # drain column past Cnt.f, one finger only
    columns: list = field(default_factory=list)

    @property
    def fingers(self) -> int:
        return len(self.nets) - 1

    @property
    def width(self) -> float:
        return 2 * SD_END + (self.fingers - 1) * SD_INNER + self.fingers * self.l + self.drain_shift

    @property
    def top(self) -> float:
        return self.y + self.w

    def column_x(self, index: int) -> float:
        if index == 0:
            return self.x + r.CNT_ACT_ENC + r.CNT_SIZE / 2
        return (self.x + SD_END + index * self.l + (index - 1) * SD_INNER + r.CNT_ACT_GAT + r.CNT_SIZE / 2
                + self.drain_shift)

    def gate_span(self, index: int) -> tuple[float, float]:
        left = self.x + SD_END + index * (self.l + SD_INNER)
        return left, left + self.l

    def pad_row(self) -> tuple[float, float]:
        """Bottom and top of the gate contact row."""
        if self.pad == "top":
            low = self.top + r.CNT_GAT_ACT + self.pad_drop
        elif self.pad == "bottom":
            low = self.y - r.CNT_GAT_ACT - r.CNT_SIZE - self.pad_drop
        else:
            raise LayoutError(f"{self.name}: no gate contact row")
        return low, low + r.CNT_SIZE

    def pad_contacts(self, index: int) -> list[float]:
        left, right = self.gate_span(index)
        width = max(self.l, PAD)
        centre = (left + right) / 2
        count = max(1, int(math.floor((width - 2 * r.CNT_GAT_ENC + r.CNT_SPACE) / CNT_PITCH + 1e-9)))
        span = count * r.CNT_SIZE + (count - 1) * r.CNT_SPACE
        first = snap(centre - span / 2 + r.CNT_SIZE / 2)
        return [first + k * CNT_PITCH for k in range(count)]

    def contact_rows(self) -> list[float]:
        """Centres of the source and drain contacts, spread evenly on the active."""
        low = self.y + self.margin_low + r.CNT_SIZE / 2
        high = self.top - self.margin_high - r.CNT_SIZE / 2
        if high < low - 1e-9:
            raise LayoutError(f"{self.name}: W = {self.w} um leaves no room for a contact")
        count = int(math.floor((high - low) / CNT_PITCH + 1e-9)) + 1
        offset = ((high - low) - (count - 1) * CNT_PITCH) / 2
        return [snap(low + offset) + k * CNT_PITCH for k in range(count)]


def split(width: float, count, largest: float, name: str) -> float:
    """Width of each of count fingers, on the grid and under the largest."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise LayoutError(f"{name}: fingers = {count!r} is not a whole number of at least 1")
    each = width / count
    if abs(snap(each) - each) > 1e-9:
        raise LayoutError(f"{name}: W = {width} um in {count} fingers is off the {r.GRID} um grid")
    if each > largest + 1e-9:
        raise LayoutError(f"{name}: {count} fingers of {each:.3f} um are over the {largest:.3f} um "
                          f"that its place allows")
    if each < r.ACT_WIDTH - 1e-9:
        raise LayoutError(f"{name}: {count} fingers of {each:.3f} um are under Act.a")
    return snap(each)


def draw_mos(canvas: Canvas, mos: Mos) -> None:
    canvas.box("Activ", mos.x, mos.y, mos.x + mos.width, mos.top)
    if mos.kind == "p":
        canvas.box("pSD", mos.x - r.PSD_NWELL_ENC, mos.y - r.PSD_PGATE_ENC,
                   mos.x + mos.width + r.PSD_NWELL_ENC, mos.top + r.PSD_PGATE_ENC)

    # Gates and contact pads
    for index in range(mos.fingers):
        left, right = mos.gate_span(index)
        bottom, top = mos.y - r.GAT_END, mos.top + r.GAT_END
        if mos.pad != "none":
            row_low, row_high = mos.pad_row()
            pad_low, pad_high = row_low - r.CNT_GAT_ENC, row_high + r.CNT_GAT_ENC
            width = max(mos.l, PAD)
            centre = (left + right) / 2
            canvas.box("GatPoly", centre - width / 2, pad_low, centre + width / 2, pad_high)
            if mos.pad == "top":
                top = pad_low + 1e-9
                canvas.box("GatPoly", left, mos.y - r.GAT_END, right, pad_low)
            else:
                canvas.box("GatPoly", left, pad_high, right, mos.top + r.GAT_END)
            for x in mos.pad_contacts(index):
                canvas.contact(x, (row_low + row_high) / 2)
        else:
            canvas.box("GatPoly", left, bottom, right, top)

    # Source and drain contacts
    ys = mos.contact_rows()
    mos.columns = []
    for index in range(mos.fingers + 1):
        x = mos.column_x(index)
        for y in ys:
            canvas.contact(x, y)
        bottom = ys[0] - r.CNT_SIZE / 2 - r.M1_CONT_END
        top = ys[-1] + r.CNT_SIZE / 2 + r.M1_CONT_END
        canvas.box("Metal1", x - r.CNT_SIZE / 2, bottom, x + r.CNT_SIZE / 2, top)
        mos.columns.append((x, bottom, top))


def gate_bar(canvas: Canvas, mos: Mos, indices=None, extend_to: float | None = None) -> tuple[float, float, float, float]:
    """Metal1 over the gate contacts of the given fingers."""
    indices = range(mos.fingers) if indices is None else indices
    xs = [x for index in indices for x in mos.pad_contacts(index)]
    low, high = mos.pad_row()
    left = min(xs) - r.CNT_SIZE / 2 - r.M1_CONT_END
    right = max(xs) + r.CNT_SIZE / 2 + r.M1_CONT_END
    if extend_to is not None:
        left, right = min(left, extend_to - r.CNT_SIZE / 2), max(right, extend_to + r.CNT_SIZE / 2)
    canvas.box("Metal1", left, low, right, high)
    return left, low, right, high


# ------------------------------------------------------------------------------
# Isolated row
# ------------------------------------------------------------------------------

def drain_shift(mos: Mos) -> float:
    """Move the drain column of a short slow NMOS off its gate contact by M1.b."""
    gate_edge = sum(mos.gate_span(0)) / 2 + r.CNT_SIZE / 2
    return max(0.0, r.snap_up(gate_edge + r.M1_SPACE + VIA_M1 / 2 - mos.column_x(1)))


def tail_top(mos: Mos) -> float:
    """Top of the Metal1 from a slow NMOS source down to its tail via."""
    contact_top = mos.contact_rows()[-1] + r.CNT_SIZE / 2 + r.M1_CONT_END
    return max(contact_top, TAIL_VIA - VIA_REACH + M1_LEAST)


def gate_row(row: list[Mos], highest: float) -> None:
    """Set the slow NMOS gate contacts on one row, M1.b over every source column.

    The Metal1 from each drain to the next gate runs along this row across the
    next source column, and a short gate brings its contact's Metal1 within
    M1.b of its own source column corner to corner.
    """
    low = max(mos.top + r.CNT_GAT_ACT for mos in row)
    for mos in row:
        top = tail_top(mos)
        low = max(low, top + r.M1_SPACE)
        across = sum(mos.gate_span(0)) / 2 - r.CNT_SIZE / 2 - mos.column_x(0) - VIA_M1 / 2
        if across < r.M1_SPACE:
            low = max(low, top + math.sqrt(r.M1_SPACE ** 2 - across ** 2) + r.M1_CONT_END)
    low = r.snap_up(low)
    if low > highest + 1e-9:
        raise LayoutError(f"slow NMOS gate contact row at {low:.3f} um is over the {highest:.3f} um "
                          f"that Gat.d to the ptap ring allows")
    for mos in row:
        mos.pad_drop = snap(low - mos.top - r.CNT_GAT_ACT)


def column(mos: Mos, index: int) -> tuple[float, float, float]:
    return mos.columns[index]


def m1_line(canvas: Canvas, x: float, y0: float, y1: float, width: float = r.M1_WIDTH) -> None:
    low, high = sorted((y0, y1))
    canvas.box("Metal1", x - width / 2, low, x + width / 2, high)


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

def check_device(path: Path, name: str, table, keys: tuple[str, ...]) -> None:
    if not isinstance(table, dict):
        raise LayoutError(f"{path}: {name} is not a table")
    for key in keys:
        if key not in table:
            raise LayoutError(f"{path}: {name}.{key} is missing")
        value = table[key]
        if key == "fingers":
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise LayoutError(f"{path}: {name}.fingers is not a whole number of at least 1")
            continue
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise LayoutError(f"{path}: {name}.{key} is not a positive number")
        if abs(snap(value) - value) > 1e-9:
            raise LayoutError(f"{path}: {name}.{key} = {value} um is off the {r.GRID} um grid")


def read_sizes(path: Path) -> dict:
    spec = sizes.load(path, LayoutError)
    if "path" not in spec:
        raise LayoutError(f"{path}: 'path' is missing")
    if spec["path"] != "klayout.db":
        raise LayoutError(f"{path}: drawn by '{spec['path']}', not klayout.db")
    starved = spec.get("starved", {})
    if starved.get("kind") != "degenerated":
        raise LayoutError(f"{path}: only the degenerated stage has a layout generator")
    if "degeneration" not in starved:
        raise LayoutError(f"{path}: starved.degeneration is missing")
    check_device(path, "degeneration", starved["degeneration"], ("w", "l"))
    bars = starved["degeneration"].setdefault("bars", 1)
    if isinstance(bars, bool) or not isinstance(bars, int) or bars < 1 or bars % 2 == 0:
        raise LayoutError(f"{path}: degeneration.bars = {bars!r} is not an odd whole number; "
                          f"the last bar of a stage ends at the bottom, on VSS")

    stages = starved.get("stage")
    if not isinstance(stages, list) or not stages:
        raise LayoutError(f"{path}: starved.stage is not a list of stages")
    if len(stages) % 2 == 0:
        raise LayoutError(f"{path}: {len(stages)} slow stages and two output inverters would not invert")
    for index, stage in enumerate(stages, 1):
        for side in ("n", "p"):
            name = f"slow_{side}_{index}"
            if not isinstance(stage, dict) or side not in stage:
                raise LayoutError(f"{path}: {name} is missing")
            if isinstance(stage[side], dict):
                stage[side].setdefault("l", LENGTH)
            check_device(path, name, stage[side], ("w", "l", "fingers"))

    outputs = spec.get("output", [])
    if not isinstance(outputs, list) or len(outputs) != 2:
        raise LayoutError(f"{path}: the layout needs exactly two output inverters")
    for index, stage in enumerate(outputs, 1):
        check_device(path, f"out_{index}", stage, ("wn", "wp", "fingers"))
    return spec


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def node(index: int, count: int) -> str:
    """Output net of slow stage index; the last one drives the output inverters."""
    return "starved" if index == count else f"slow_{index}"


def draw(spec: dict, empty: bool = False) -> Canvas:
    name = spec["name"] + ("_iso" if empty else "")
    canvas = Canvas(name)
    stages = spec["starved"]["stage"]
    count = len(stages)
    res = spec["starved"]["degeneration"]
    vss, vdd = tpl.rails()

    # Metal3 tracks
    tracks = {f"tail_{k}": TAIL_TRACK + (k - 1) * 0.42 for k in range(1, count + 1)}

    # Stage nodes grouped by the way they switch, so that at most the last stage's
    # input and output lie on neighbouring tracks, where their coupling acts as
    # Miller capacitance. A stays on top, because a drain's Via1 there would
    # come within M1.b of the ptap ring.
    against = [node(k, count) for k in range(1, count + 1, 2)]
    along = [node(k, count) for k in range(2, count + 1, 2)] + ["A"]
    tracks |= {net: NODE_TRACK + index * M3_PITCH for index, net in enumerate(against + along)}

    # Output inverters over the substrate, Y on a pin track
    out_1 = inverter(spec["output"][0], "out_1")
    out_2 = inverter(spec["output"][1], "out_2")
    out_1_x = OUT_LEFT
    out_2_x = out_1_x + out_1["width"] + r.ACT_SPACE
    x_y = out_2_x + column_offset(out_2, 1)
    shift = tpl.nearest_track(x_y, 100 * tpl.SITE_WIDTH) - x_y
    if shift < -1e-9:
        shift += tpl.PIN_TRACK_PITCH
    out_1_x += shift
    out_2_x += shift
    iso_x = snap(out_2_x + out_2["width"] + r.NBL_N_SPACE - ISO_NBL)

    # Slow NMOS in a row in the isolated well, gate contacts on top. The hole
    # ends 1 um under the NWell top, where the derived nBuLay above it starts
    # in a row mirrored across VDD.
    ptap_top = NBL_BAND - r.NW_ISO_SPACE
    n_largest = (ptap_top - TAP_HEIGHT - r.GAT_ACT_SPACE - r.CNT_GAT_ENC - r.CNT_SIZE - r.CNT_GAT_ACT
                 - ISO_DEVICE_Y)
    x = iso_x + ISO_PTAP + TAP_HEIGHT + r.PSD_PWELL_ENC + r.PSD_N_SPACE
    slow_n = []
    for index, stage in enumerate(stages, 1):
        device, name = stage["n"], f"slow_n_{index}"
        if device["fingers"] != 1:
            raise LayoutError(f"{name}: {device['fingers']} fingers; the isolated row draws one finger a device")
        if device["l"] < LENGTH - 1e-9:
            raise LayoutError(f"{name}: L = {device['l']} um is under Gat.a, {LENGTH} um")
        gate = "A" if index == 1 else node(index - 1, count)
        mos = Mos(name, "n", split(device["w"], 1, n_largest, name), device["l"],
                  [f"tail_{index}", node(index, count)], gate, x=x, y=ISO_DEVICE_Y)
        mos.drain_shift = drain_shift(mos)
        slow_n.append(mos)
        x = mos.x + mos.width + r.ACT_SPACE
    gate_row(slow_n, ISO_DEVICE_Y + n_largest + r.CNT_GAT_ACT)

    # Isolation rings
    ptap_right = slow_n[-1].x + slow_n[-1].width + r.PSD_N_SPACE + r.PSD_PWELL_ENC + TAP_HEIGHT
    ptap = (iso_x + ISO_PTAP, ISO_PTAP_BOTTOM, ptap_right, ptap_top)
    hole = (ptap[0] - r.NW_ISO_SPACE, ptap[1] - r.NW_ISO_SPACE,
            ptap[2] + r.NW_ISO_SPACE, ptap[3] + r.NW_ISO_SPACE)
    nbl_right = hole[2] + ISO_HOLE - ISO_NBL
    iso_right = hole[2] + ISO_HOLE
    ntap_left = iso_x + ISO_NTAP
    ntap_right = hole[2] + r.NW_TIE_ENC
    ntap_bottom = NWELL_BOTTOM + r.NW_TIE_ENC

    # Slow PMOS in the upper NWell, sources outside and gate contacts below.
    # Magic reads P+ diffusion over a narrow nBuLay as a pnpMPA emitter, so
    # the PMOS keep off the drawn nBuLay.
    x = max(ntap_right + TAP_HEIGHT + r.PSD_NW_N_SPACE + r.PSD_NWELL_ENC, nbl_right + PNP_CLEAR)
    slow_p = []
    for index, stage in enumerate(stages, 1):
        device, name = stage["p"], f"slow_p_{index}"
        if device["l"] < LENGTH - 1e-9:
            raise LayoutError(f"{name}: L = {device['l']} um is under Gat.a, {LENGTH} um")
        each = split(device["w"], device["fingers"], C_FINGER_P_MAX, name)
        nets = ["VDD" if k % 2 == 0 else node(index, count) for k in range(device["fingers"] + 1)]
        gate = "A" if index == 1 else node(index - 1, count)
        mos = Mos(name, "p", each, device["l"], nets, gate, pad="bottom", x=x, y=P_BOTTOM, margin_low=0.09,
                  pad_drop=P_PAD_DROP)
        slow_p.append(mos)
        x = mos.x + mos.width + r.ACT_SPACE

    # rsil degeneration under them, one a stage
    if res["w"] < r.RSIL_WIDTH - 1e-9 or res["l"] < r.RSIL_LENGTH - 1e-9:
        raise LayoutError(f"degeneration: rsil {res['w']} x {res['l']} um is under the kit's least")
    rsil_left = iso_right + r.NW_N_SPACE + r.RSIL_EXT_ENC
    rsil_x = [rsil_left + k * (res["w"] + r.GAT_SPACE) for k in range(count * res["bars"])]
    rsil_right = rsil_x[-1] + res["w"] + r.RSIL_EXT_ENC

    last = slow_p[-1]
    p_right = last.x + last.width
    width = snap(math.ceil(max(p_right + r.NW_P_ENC, rsil_right + r.NW_N_SPACE) / tpl.SITE_WIDTH - 1e-9)
                 * tpl.SITE_WIDTH)

    # Rails and row ties
    canvas.box("Metal1", 0, vss.bottom, width, vss.top)
    canvas.box("Metal1", 0, vdd.bottom, width, vdd.top)
    canvas.box("Activ", VSS_TAP[0], VSS_TAP[0], width - VSS_TAP[0], VSS_TAP[1])
    canvas.box("pSD", *tpl.tie_psd(width))
    for low, high in canvas.tap_strip(VSS_TAP[0], VSS_TAP[0], width - VSS_TAP[0], VSS_TAP[1], metal=False):
        canvas.box("Metal1", low - r.CNT_SIZE / 2 - r.M1_CONT_END, vss.top - 0.01,
                   high + r.CNT_SIZE / 2 + r.M1_CONT_END, RAIL_TAP_M1)
    canvas.box("Activ", VSS_TAP[0], VDD_TAP[0], width - VSS_TAP[0], VDD_TAP[1])
    for low, high in canvas.tap_strip(VSS_TAP[0], VDD_TAP[0], width - VSS_TAP[0], VDD_TAP[1], metal=False):
        canvas.box("Metal1", low - r.CNT_SIZE / 2 - r.M1_CONT_END, tpl.CELL_HEIGHT - RAIL_TAP_M1,
                   high + r.CNT_SIZE / 2 + r.M1_CONT_END, vdd.bottom + 0.01)

    # Wells
    nwell = canvas.region((-0.31, tpl.NWELL_EDGE, width + 0.31, vdd.top),
                          (iso_x, NWELL_BOTTOM, iso_right, tpl.NWELL_EDGE + 0.01))
    nwell -= canvas.region(hole)
    canvas.polygon("NWell", nwell.merged())
    canvas.polygon("nBuLay", canvas.region((iso_x + ISO_NBL, NBL_BOTTOM, nbl_right, vdd.top),
                                           (0, NBL_BAND, width, vdd.top)).merged())

    # ntap ring on VDD
    canvas.box("Activ", ntap_left, ntap_bottom, ntap_left + TAP_HEIGHT, VDD_TAP[1])
    canvas.box("Activ", ntap_right, ntap_bottom, ntap_right + TAP_HEIGHT, VDD_TAP[1])
    canvas.box("Activ", ntap_left, ntap_bottom, ntap_right + TAP_HEIGHT, ntap_bottom + TAP_HEIGHT)
    for left in (ntap_left, ntap_right):
        canvas.tap_strip(left, ntap_bottom, left + TAP_HEIGHT, VDD_TAP[0] - 0.1)
        m1_line(canvas, left + TAP_HEIGHT / 2, ntap_bottom + r.CNT_ACT_ENC, vdd.bottom + 0.01)
    canvas.tap_strip(ntap_left + TAP_HEIGHT + 0.1, ntap_bottom, ntap_right - 0.1, ntap_bottom + TAP_HEIGHT)

    # ptap ring on VBN
    left, bottom, right, top = ptap
    ring = canvas.region(ptap) - canvas.region((left + TAP_HEIGHT, bottom + TAP_HEIGHT,
                                                 right - TAP_HEIGHT, top - TAP_HEIGHT))
    canvas.polygon("Activ", ring)
    psd = canvas.region((left - r.PSD_PWELL_ENC, bottom - r.PSD_PWELL_ENC,
                         right + r.PSD_PWELL_ENC, top + r.PSD_PWELL_ENC))
    psd -= canvas.region((left + TAP_HEIGHT + r.PSD_PWELL_ENC, bottom + TAP_HEIGHT + r.PSD_PWELL_ENC,
                          right - TAP_HEIGHT - r.PSD_PWELL_ENC, top - TAP_HEIGHT - r.PSD_PWELL_ENC))
    canvas.polygon("pSD", psd)
    canvas.tap_strip(left, bottom + 0.1, left + TAP_HEIGHT, top - 0.1)
    canvas.tap_strip(right - TAP_HEIGHT, bottom + 0.1, right, top - 0.1)
    canvas.tap_strip(left + TAP_HEIGHT + 0.1, bottom, right - TAP_HEIGHT - 0.1, bottom + TAP_HEIGHT)
    canvas.tap_strip(left + TAP_HEIGHT + 0.1, top - TAP_HEIGHT, right - TAP_HEIGHT - 0.1, top)
    m1_line(canvas, left + TAP_HEIGHT / 2, bottom + r.CNT_ACT_ENC, top - r.CNT_ACT_ENC)
    m1_line(canvas, right - TAP_HEIGHT / 2, bottom + r.CNT_ACT_ENC, top - r.CNT_ACT_ENC)
    ring_m1_top = top - TAP_HEIGHT / 2 - r.CNT_SIZE / 2

    # VBN strap and its drop
    strap = tpl.vbn_strap(width)
    canvas.box("Metal3", *strap)
    vbn_x = left + TAP_HEIGHT / 2
    canvas.riser("VBN", vbn_x, bottom + TAP_HEIGHT / 2 + 0.2, tpl.VBN_Y)
    canvas.box("Metal3.pin", *strap)
    canvas.label("Metal3.text", "VBN", vbn_x, tpl.VBN_Y)

    # Boundary and supply labels
    canvas.box("prBoundary", 0, 0, width, tpl.CELL_HEIGHT)
    canvas.box("Metal1.pin", 0, vss.bottom, width, vss.top)
    canvas.box("Metal1.pin", 0, vdd.bottom, width, vdd.top)
    canvas.label("Metal1.text", "VSS", width / 2, 0)
    canvas.label("Metal1.text", "VDD", width / 2, tpl.CELL_HEIGHT)
    if empty:
        return canvas

    # Devices
    for mos in slow_n + slow_p:
        draw_mos(canvas, mos)
    draw_inverter(canvas, out_1, out_1_x)
    draw_inverter(canvas, out_2, out_2_x)
    rsil = [draw_rsil(canvas, x, res) for x in rsil_x]
    points: dict[str, list[float]] = {net: [] for net in tracks}

    # Slow NMOS tails, down to their tracks
    for index, mos in enumerate(slow_n, 1):
        x = column(mos, 0)[0]
        m1_line(canvas, x, TAIL_VIA - VIA_REACH, tail_top(mos), width=VIA_M1)
        canvas.riser(f"tail_{index}", x, TAIL_VIA, tracks[f"tail_{index}"])
        points[f"tail_{index}"].append(x)

    # Slow NMOS drains to the next gate, and up to their tracks
    for index, mos in enumerate(slow_n, 1):
        net = node(index, count)
        x, low, high = column(mos, 1)
        row_low, row_high = mos.pad_row()
        y = tracks[net]
        m1_line(canvas, x, low, max(row_high, y + VIA_REACH), width=VIA_M1)
        canvas.riser(net, x, y, y)
        points[net].append(x)
        gate_x = sum(mos.gate_span(0)) / 2
        canvas.box("Metal1", gate_x - r.CNT_SIZE / 2, row_low - r.M1_CONT_END,
                   gate_x + r.CNT_SIZE / 2, row_high + r.M1_CONT_END)
        if index < count:
            following = slow_n[index]
            next_x = sum(following.gate_span(0)) / 2
            canvas.box("Metal1", x - VIA_M1 / 2, row_low, next_x + r.CNT_SIZE / 2, row_high)

    # A to the first slow NMOS, clear of the first drain's Metal2. The via's
    # Metal1 is wider than the gate contact's, so it rises past the drain
    # column's top until the two are M1.b apart corner to corner.
    first = slow_n[0]
    row_low, row_high = first.pad_row()
    gate_x = sum(first.gate_span(0)) / 2
    across = column(first, 1)[0] - gate_x - VIA_M1
    rise = math.sqrt(max(0.0, r.M1_SPACE ** 2 - across ** 2))
    y = r.snap_up(max(row_high + rise, tracks[node(1, count)] + M2_LEAST / 2 + r.M2_SPACE) + VIA_REACH)
    if y + VIA_REACH > ring_m1_top - r.M1_SPACE + 1e-9:
        raise LayoutError(f"slow_n_1: the gate contact row at {row_low:.3f} um leaves no room for the A via "
                          f"under the ptap ring by M1.b")
    canvas.box("Metal1", gate_x - r.CNT_SIZE / 2, row_low - r.M1_CONT_END, gate_x + r.CNT_SIZE / 2, y)
    canvas.riser("A", gate_x, y, tracks["A"])
    points["A"].append(gate_x)

    # Slow PMOS: sources to VDD, drains onto their tracks, gates up from below
    for index, mos in enumerate(slow_p, 1):
        net = node(index, count)
        y = tracks[net]
        for position, column_net in enumerate(mos.nets):
            x, low, high = column(mos, position)
            if column_net == "VDD":
                m1_line(canvas, x, high - 0.01, vdd.bottom + 0.01)
                continue
            if y + VIA_REACH > high + 1e-9 and high + r.M1_SPACE > VDD_TAP[0]:
                raise LayoutError(f"{mos.name}: drain track at {y:.2f} um is above its column")
            bottom = min(low, y - VIA_REACH)
            m1_line(canvas, x, low, max(high, y + VIA_REACH, bottom + VIA_M1_LEAST), width=VIA_M1)
            canvas.riser(net, x, y, y)
            points[net].append(x)
        x = column(mos, 0)[0]
        bar = gate_bar(canvas, mos, extend_to=x)
        canvas.riser(mos.gate, x, (bar[1] + bar[3]) / 2, tracks[mos.gate])
        points[mos.gate].append(x)

    # rsil bars of each stage in series, the first top to the tail and the
    # last bottom to VSS, the others joined at alternate ends. A long bar
    # brings its tail riser up under the slow PMOS gate risers, so its Metal2
    # keeps M2.b below them.
    bars = res["bars"]
    gate_m2_bottom = sum(slow_p[0].pad_row()) / 2 - VIA_REACH
    for index in range(1, count + 1):
        group = rsil[(index - 1) * bars:index * bars]
        x, y = group[0]["top"]
        canvas.riser(f"tail_{index}", x, y, tracks[f"tail_{index}"], ceiling=gate_m2_bottom - r.M2_SPACE)
        points[f"tail_{index}"].append(x)
        for k in range(bars - 1):
            end = "bottom" if k % 2 == 0 else "top"
            (x0, y0), (x1, _) = group[k][end], group[k + 1][end]
            canvas.box("Metal1", x0 - 0.145, y0 - 0.16, x1 + 0.145, y0 + 0.16)
        x, y = group[-1]["bottom"]
        m1_line(canvas, x, RAIL_TAP_M1 - 0.01, y + r.CNT_SIZE / 2, width=0.3)

    # Output inverters, starved to the first gate
    wire_inverter(canvas, out_1, vss, vdd)
    wire_inverter(canvas, out_2, vss, vdd)
    x, y = out_1["gate_contact"]
    canvas.riser("starved", x, y, tracks["starved"])
    points["starved"].append(x)
    x_d1 = out_1["drain_x"]
    x_g2 = out_2["gate_contact"][0]
    canvas.box("Metal1", x_d1 - r.CNT_SIZE / 2, MID_PAD[0], x_g2, MID_PAD[1])

    # Y pin
    x_y = out_2["drain_x"]
    canvas.via1(x_y, tpl.NWELL_EDGE)
    canvas.metal2_box("Y", x_y - r.M2_WIDTH / 2, tpl.NWELL_EDGE - M2_LEAST / 2,
                      x_y + r.M2_WIDTH / 2, tpl.NWELL_EDGE + M2_LEAST / 2, pin=True)
    canvas.label("Metal2.text", "Y", x_y, tpl.NWELL_EDGE)

    # A pin over the left side of the ring, its via at the bottom end
    pin_x = tpl.nearest_track(iso_x + ISO_HOLE / 2, width)
    y = tracks["A"]
    canvas.via2(pin_x, y)
    canvas.metal2_box("A", pin_x - r.M2_WIDTH / 2, y - VIA_REACH, pin_x + r.M2_WIDTH / 2,
                      y - VIA_REACH + M2_LEAST, pin=True)
    canvas.label("Metal2.text", "A", pin_x, y - VIA_REACH + M2_LEAST / 2)
    points["A"].append(pin_x)

    # Tracks
    for net, xs in points.items():
        if len(xs) < 2:
            raise LayoutError(f"net {net} has {len(xs)} track end")
        canvas.track(tracks[net], min(xs), max(xs))
    canvas.check_metal2()

    # pSD over the output PMOS
    canvas.box("pSD", -0.075, tpl.NWELL_EDGE, ntap_left - r.PSD_NW_N_SPACE, VDD_TAP[0] - r.PSD_NW_N_SPACE)

    # The last slow PMOS's pSD runs out past the right side as the row cells'
    # pSD does, where it would end within pSD.b of a neighbour's overhang.
    psd_right = p_right + r.PSD_NWELL_ENC
    if width - psd_right < PSD_SIDE_LEAST - 1e-9:
        canvas.box("pSD", psd_right, last.y - r.PSD_PGATE_ENC, width + tpl.TIE_PSD_OVERHANG,
                   last.top + r.PSD_PGATE_ENC)
    return canvas


# ------------------------------------------------------------------------------
# Output inverters and resistor
# ------------------------------------------------------------------------------

def inverter(sizes: dict, name: str) -> dict:
    """One output inverter; one finger, or two about a shared drain."""
    count = sizes["fingers"]
    if count not in (1, 2):
        raise LayoutError(f"{name}: {count} fingers; an output inverter draws one or two")
    wn = split(sizes["wn"], count, C_FINGER_N_MAX, f"{name} NMOS")
    wp = split(sizes["wp"], count, C_FINGER_P_MAX, f"{name} PMOS")
    nets = ["S", "D", "S"] if count == 2 else ["S", "D"]
    n = Mos(f"{name}_n", "n", wn, LENGTH, nets, name, pad="none")
    p = Mos(f"{name}_p", "p", wp, LENGTH, nets, name, pad="none")
    return {"name": name, "n": n, "p": p, "width": n.width, "count": count}


def column_offset(inv: dict, index: int) -> float:
    return inv["n"].column_x(index) - inv["n"].x


def draw_inverter(canvas: Canvas, inv: dict, x: float) -> None:
    n, p = inv["n"], inv["p"]
    n.x, n.y = x, N_TOP - n.w
    p.x, p.y = x, P_BOTTOM
    n.margin_high = p.margin_low = 0.09
    draw_mos(canvas, n)
    draw_mos(canvas, p)

    # Gates join across the middle, with the contact over the left source
    right = n.gate_span(n.fingers - 1)[1]
    pad_x = n.column_x(0)
    canvas.box("GatPoly", pad_x - PAD / 2, MID_PAD[0] - r.CNT_GAT_ENC, right, MID_PAD[1] + r.CNT_GAT_ENC)
    for index in range(n.fingers):
        a, b = n.gate_span(index)
        canvas.box("GatPoly", a, N_TOP, b, P_BOTTOM)
    canvas.contact(pad_x, sum(MID_PAD) / 2)
    canvas.box("Metal1", pad_x - 0.145, MID_PAD[0] - 0.08, pad_x + 0.145, MID_PAD[1] + 0.08)
    inv["gate_contact"] = (pad_x, sum(MID_PAD) / 2)
    inv["drain_x"] = n.column_x(1)


def wire_inverter(canvas: Canvas, inv: dict, vss: tpl.Rail, vdd: tpl.Rail) -> None:
    n, p = inv["n"], inv["p"]
    for index, net in enumerate(n.nets):
        x, low_n, high_n = column(n, index)
        _, low_p, high_p = column(p, index)
        if net == "S":
            m1_line(canvas, x, RAIL_TAP_M1 - 0.01, low_n + 0.01)
            m1_line(canvas, x, high_p - 0.01, vdd.bottom + 0.01)
        else:
            m1_line(canvas, x, high_n - 0.01, low_p + 0.01)


def draw_rsil(canvas: Canvas, left: float, sizes: dict) -> dict:
    w, l = sizes["w"], sizes["l"]
    if w < r.RSIL_WIDTH - 1e-9 or l < r.RSIL_LENGTH - 1e-9:
        raise LayoutError(f"degeneration: rsil {w} x {l} um is under the kit's least")
    head = r.RSIL_CNT_SPACE + r.CNT_SIZE + r.CNT_GAT_ENC
    bottom = 0.585 + r.EXT_SPACE + r.RSIL_EXT_ENC
    top = bottom + 2 * head + l
    if top + r.RSIL_EXT_ENC > tpl.NWELL_EDGE - r.EXT_SPACE + 1e-9:
        raise LayoutError(f"degeneration: rsil L = {l} um does not fit below the well edge")
    right = left + w
    canvas.box("GatPoly", left, bottom, right, top)
    canvas.box("RES", left, bottom + head, right, top - head)
    canvas.box("PolyRes", left, bottom + head, right, top - head)
    canvas.box("EXTBlock", left - r.RSIL_EXT_ENC, bottom - r.RSIL_EXT_ENC, right + r.RSIL_EXT_ENC, top + r.RSIL_EXT_ENC)
    x = (left + right) / 2
    low_y = bottom + r.CNT_GAT_ENC + r.CNT_SIZE / 2
    high_y = top - r.CNT_GAT_ENC - r.CNT_SIZE / 2
    for y in (low_y, high_y):
        canvas.contact(x, y)
        canvas.box("Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    return {"bottom": (x, low_y), "top": (x, high_y)}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write(spec: dict, out: Path, empty: bool = False) -> None:
    canvas = draw(spec, empty)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(out))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="draw a delay cell with klayout.db")
    parser.add_argument("sizes", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--empty", action="store_true", help="draw the isolation without devices")
    args = parser.parse_args(argv)
    try:
        write(read_sizes(args.sizes), args.out, args.empty)
    except LayoutError as error:
        print(f"delaycell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
