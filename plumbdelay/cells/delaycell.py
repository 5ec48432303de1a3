# ------------------------------------------------------------------------------
# delaycell.py   delay cell layout with klayout.db
# ------------------------------------------------------------------------------
"""Layout of a mirror-starved delay cell in its own isolated p-well.

The cell has three regions side by side. The output inverters and the rsil
degeneration resistor sit at the left over the substrate. The isolated NMOS
(switch, starving and bias devices) sit in the middle, inside a ptap ring on
VBN, an NWell with an ntap ring on VDD and an nBuLay. The PMOS of the starved
stage and its mirror stand at the right in an NWell that runs from 0.90 um to
the top edge, because their gates are too long for the upper half alone.

Inside the cell Metal1 is local wiring, Metal2 runs vertical stubs and Metal3
carries the four long nets on horizontal tracks beside the VBN strap.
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
SWITCH_LENGTH  = 0.13

# Horizontal Metal3 tracks (centre y) of the long nets
TRACKS = {"tail": 1.89, "starved": 2.31, "bias": 5.67, "A": 6.09}

# Isolated region, measured from the left edge of its NWell ring. The kit
# derives nBuLay 1 um inside any NWell over 3 um wide, so the hole in the NWell
# starts 1 um past the drawn nBuLay edge, and the derived nBuLay of the upper
# half meets the drawn one with no NBL.b gap.
ISO_NTAP       = r.NW_TIE_ENC                                  # 0.24
ISO_NBL        = 0.40
ISO_HOLE       = ISO_NBL + 1.0                                 # 1.40
ISO_PTAP       = ISO_HOLE + r.NW_ISO_SPACE                     # 1.79
ISO_PTAP_BOTTOM = NBL_BOTTOM + r.NBL_ISO_ENC                   # 2.84
ISO_DEVICE_Y   = ISO_PTAP_BOTTOM + TAP_HEIGHT + r.PSD_PWELL_ENC + r.PSD_NGATE_SPACE  # 3.47
FOOT_BAR       = (3.25, 3.41)

# Upper and lower halves of the substrate inverters
N_TOP          = tpl.NWELL_EDGE - r.NW_N_SPACE                 # 3.05
P_BOTTOM       = tpl.NWELL_EDGE + r.NW_P_ENC                   # 3.67
MID_PAD        = (3.28, 3.44)                                  # gate contact row
P_TALL_BOTTOM  = NWELL_BOTTOM + r.NW_P_ENC                     # 1.21
P_TALL_TOP     = 6.10
N_FINGER_MAX   = 1.315
SWITCH_P_MAX   = 2.4
C_FINGER_N_MAX = N_TOP - 0.765
C_FINGER_P_MAX = VDD_TAP[0] - r.PSD_NW_N_SPACE - r.PSD_PGATE_ENC - P_BOTTOM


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

    def stub(self, x: float, y0: float, y1: float) -> None:
        """Vertical Metal2 from a Via1 at y0 to a Via2 at y1."""
        low, high = sorted((y0, y1))
        self.box("Metal2", x - r.M2_WIDTH / 2, low - 0.145, x + r.M2_WIDTH / 2, high + 0.145)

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
    columns: list = field(default_factory=list)

    @property
    def fingers(self) -> int:
        return len(self.nets) - 1

    @property
    def width(self) -> float:
        return 2 * SD_END + (self.fingers - 1) * SD_INNER + self.fingers * self.l

    @property
    def top(self) -> float:
        return self.y + self.w

    def column_x(self, index: int) -> float:
        if index == 0:
            return self.x + r.CNT_ACT_ENC + r.CNT_SIZE / 2
        return self.x + SD_END + index * self.l + (index - 1) * SD_INNER + r.CNT_ACT_GAT + r.CNT_SIZE / 2

    def gate_span(self, index: int) -> tuple[float, float]:
        left = self.x + SD_END + index * (self.l + SD_INNER)
        return left, left + self.l

    def pad_row(self) -> tuple[float, float]:
        """Bottom and top of the gate contact row."""
        if self.pad == "top":
            low = self.top + r.CNT_GAT_ACT
        elif self.pad == "bottom":
            low = self.y - r.CNT_GAT_ACT - r.CNT_SIZE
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


def fingers(width: float, largest: float, name: str) -> tuple[int, float]:
    """Fewest fingers on the grid that keep each one under the largest width."""
    for count in range(1, 9):
        each = width / count
        if each <= largest + 1e-9 and abs(snap(each) - each) < 1e-9:
            if each < r.ACT_WIDTH * 2:
                break
            return count, snap(each)
    raise LayoutError(f"{name}: W = {width} um has no finger count on the {r.GRID} um grid "
                      f"under {largest} um a finger")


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
    low = mos.y + mos.margin_low + r.CNT_SIZE / 2
    high = mos.top - mos.margin_high - r.CNT_SIZE / 2
    if high < low - 1e-9:
        raise LayoutError(f"{mos.name}: W = {mos.w} um leaves no room for a contact")
    count = int(math.floor((high - low) / CNT_PITCH + 1e-9)) + 1
    offset = ((high - low) - (count - 1) * CNT_PITCH) / 2
    ys = [snap(low + offset) + k * CNT_PITCH for k in range(count)]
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


def column(mos: Mos, index: int) -> tuple[float, float, float]:
    return mos.columns[index]


def m1_line(canvas: Canvas, x: float, y0: float, y1: float, width: float = r.M1_WIDTH) -> None:
    low, high = sorted((y0, y1))
    canvas.box("Metal1", x - width / 2, low, x + width / 2, high)


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

def read_sizes(path: Path) -> dict:
    spec = sizes.load(path, LayoutError)
    if spec.get("path") != "klayout.db":
        raise LayoutError(f"{path}: drawn by '{spec.get('path')}', not klayout.db")
    starved = spec.get("starved", {})
    if starved.get("kind") != "mirror":
        raise LayoutError(f"{path}: only the mirror-starved stage has a layout generator")
    for key in ("switch_n", "switch_p", "starve_n", "starve_p", "diode_p", "bias_n", "degeneration"):
        if key not in starved:
            raise LayoutError(f"{path}: starved.{key} is missing")
    if len(spec.get("output", [])) != 2:
        raise LayoutError(f"{path}: the layout needs exactly two output inverters")
    for index, stage in enumerate(spec["output"]):
        for key in ("wn", "wp"):
            value = stage.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise LayoutError(f"{path}: output {index + 1} {key} is not a positive number")
            if abs(snap(value) - value) > 1e-9:
                raise LayoutError(f"{path}: output {index + 1} {key} = {value} um is off the {r.GRID} um grid")
    for key, device in starved.items():
        if key == "kind":
            continue
        if key.startswith("switch"):
            device.setdefault("l", SWITCH_LENGTH)
        for dimension in ("w", "l"):
            if dimension not in device:
                raise LayoutError(f"{path}: starved.{key}.{dimension} is missing")
            value = device[dimension]
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise LayoutError(f"{path}: starved.{key}.{dimension} is not a positive number")
            if abs(snap(value) - value) > 1e-9:
                raise LayoutError(f"{path}: starved.{key}.{dimension} = {value} um is off the {r.GRID} um grid")
    return spec


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw(spec: dict, empty: bool = False) -> Canvas:
    name = spec["name"] + ("_iso" if empty else "")
    canvas = Canvas(name)
    starved = spec["starved"]
    outputs = spec["output"]
    res = starved["degeneration"]

    vss, vdd = tpl.rails()

    # Output inverters and resistor over the substrate
    rsil_left = 0.18
    out_1 = inverter(outputs[0], "out_1")
    out_2 = inverter(outputs[1], "out_2")
    out_1_x = rsil_left + res["w"] + r.RSIL_EXT_ENC + 0.1
    out_2_x = out_1_x + out_1["width"] + r.ACT_SPACE
    x_y = out_2_x + column_offset(out_2, 1)
    track = tpl.nearest_track(x_y, 100 * tpl.SITE_WIDTH)
    shift = track - x_y
    if shift < -1e-9:
        shift += tpl.PIN_TRACK_PITCH
    out_1_x += shift
    out_2_x += shift
    c_right = out_2_x + out_2["width"]
    iso_x = snap(c_right + r.NBL_N_SPACE - ISO_NBL)

    # Isolated NMOS, left to right
    n_starve, w_starve = fingers(starved["starve_n"]["w"], N_FINGER_MAX, "starve_n")
    if n_starve != 2:
        raise LayoutError(f"starve_n: {n_starve} fingers; the drawn plan has two (foot, tail, foot)")
    _, w_switch = fingers(starved["switch_n"]["w"], N_FINGER_MAX, "switch_n")
    _, w_bias = fingers(starved["bias_n"]["w"], N_FINGER_MAX, "bias_n")
    if starved["switch_n"]["w"] > N_FINGER_MAX or starved["bias_n"]["w"] > N_FINGER_MAX:
        raise LayoutError("switch_n and bias_n must each fit one finger in the isolated well")

    iso_device_x = iso_x + ISO_PTAP + TAP_HEIGHT + r.PSD_PWELL_ENC + r.PSD_N_SPACE
    low_margin = FOOT_BAR[1] + r.M1_SPACE + r.M1_CONT_END - ISO_DEVICE_Y
    high_margin = r.M1_SPACE - r.CNT_GAT_ACT + r.M1_CONT_END
    starve_n = Mos("starve_n", "n", w_starve, starved["starve_n"]["l"], ["foot", "tail", "foot"], "VDD",
                   x=iso_device_x, y=ISO_DEVICE_Y, margin_low=low_margin, margin_high=high_margin)
    switch_n = Mos("switch_n", "n", w_switch, starved["switch_n"]["l"], ["foot", "starved"], "A",
                   x=starve_n.x + starve_n.width + r.ACT_SPACE, y=ISO_DEVICE_Y,
                   margin_low=low_margin, margin_high=high_margin)
    bias_n = Mos("bias_n", "n", w_bias, starved["bias_n"]["l"], ["VSS", "bias"], "VDD",
                 x=switch_n.x + switch_n.width + r.ACT_SPACE, y=ISO_DEVICE_Y,
                 margin_low=low_margin, margin_high=high_margin)
    iso_devices = [starve_n, switch_n, bias_n]
    device_top = max(m.top for m in iso_devices)
    ptap_right = bias_n.x + bias_n.width + r.PSD_N_SPACE + r.PSD_PWELL_ENC + TAP_HEIGHT
    # The hole ends 1 um under the NWell top, where the derived nBuLay above it
    # starts in a row mirrored across VDD.
    ptap_top = vdd.top - 1.0 - r.NW_ISO_SPACE
    pad_high = device_top + r.CNT_GAT_ACT + r.CNT_SIZE + r.CNT_GAT_ENC
    if ptap_top - TAP_HEIGHT < pad_high + r.GAT_ACT_SPACE - 1e-9:
        raise LayoutError(f"isolated devices reach {device_top:.3f} um, too high for the ptap ring")
    ptap = (iso_x + ISO_PTAP, ISO_PTAP_BOTTOM, ptap_right, ptap_top)
    hole = (ptap[0] - r.NW_ISO_SPACE, ptap[1] - r.NW_ISO_SPACE,
            ptap[2] + r.NW_ISO_SPACE, ptap[3] + r.NW_ISO_SPACE)
    ntap_left = iso_x + ISO_NTAP
    ntap_right = hole[2] + r.NW_TIE_ENC
    ntap_bottom = NWELL_BOTTOM + r.NW_TIE_ENC
    if hole[0] - (ntap_left + TAP_HEIGHT) < r.NW_TIE_ENC - 1e-9:
        raise LayoutError("the ntap ring is too close to the isolated well")

    # Tall PMOS region
    n_starve_p, w_starve_p = fingers(starved["starve_p"]["w"], P_TALL_TOP - P_TALL_BOTTOM, "starve_p")
    if n_starve_p != 2:
        raise LayoutError(f"starve_p: {n_starve_p} fingers; the drawn plan has two (VDD, head, VDD)")
    n_diode, w_diode = fingers(starved["diode_p"]["w"], P_TALL_TOP - P_TALL_BOTTOM, "diode_p")
    if n_diode != 1:
        raise LayoutError(f"diode_p: {n_diode} fingers; the drawn plan has one")
    p_x = ntap_right + TAP_HEIGHT + r.PSD_NW_N_SPACE + r.PSD_NWELL_ENC
    diode_p = Mos("diode_p", "p", w_diode, starved["diode_p"]["l"], ["bias", "VDD"], "bias", pad="bottom",
                  x=p_x, y=P_TALL_BOTTOM, margin_low=0.09)
    starve_p = Mos("starve_p", "p", w_starve_p, starved["starve_p"]["l"], ["VDD", "head", "VDD"], "bias",
                   pad="bottom", x=diode_p.x + diode_p.width + r.ACT_SPACE, y=P_TALL_BOTTOM, margin_low=0.09)
    _, w_switch_p = fingers(starved["switch_p"]["w"], SWITCH_P_MAX, "switch_p")
    switch_p = Mos("switch_p", "p", w_switch_p, starved["switch_p"]["l"], ["head", "starved"], "A",
                   x=starve_p.x + starve_p.width + r.ACT_SPACE, y=P_TALL_BOTTOM, margin_high=high_margin)
    if starved["switch_p"]["w"] > SWITCH_P_MAX:
        raise LayoutError("switch_p must fit one finger")
    p_right = switch_p.x + switch_p.width
    nwell_right = p_right + r.NW_P_ENC
    width = snap(math.ceil((nwell_right + r.NW_N_SPACE) / tpl.SITE_WIDTH - 1e-9) * tpl.SITE_WIDTH)
    nwell_right = width - r.NW_N_SPACE

    # Rails and row ties
    canvas.box("Metal1", 0, vss.bottom, width, vss.top)
    canvas.box("Metal1", 0, vdd.bottom, width, vdd.top)
    canvas.box("Activ", VSS_TAP[0], VSS_TAP[0], width - VSS_TAP[0], VSS_TAP[1])
    canvas.box("pSD", -0.075, -0.075, width + 0.075, 0.585)
    spans = canvas.tap_strip(VSS_TAP[0], VSS_TAP[0], width - VSS_TAP[0], VSS_TAP[1], metal=False)
    for low, high in spans:
        canvas.box("Metal1", low - r.CNT_SIZE / 2 - r.M1_CONT_END, vss.top - 0.01,
                   high + r.CNT_SIZE / 2 + r.M1_CONT_END, RAIL_TAP_M1)
    rail_tap_right = ntap_right + TAP_HEIGHT
    canvas.box("Activ", VSS_TAP[0], VDD_TAP[0], rail_tap_right, VDD_TAP[1])
    spans = canvas.tap_strip(VSS_TAP[0], VDD_TAP[0], rail_tap_right, VDD_TAP[1], metal=False)
    for low, high in spans:
        canvas.box("Metal1", low - r.CNT_SIZE / 2 - r.M1_CONT_END, tpl.CELL_HEIGHT - RAIL_TAP_M1,
                   high + r.CNT_SIZE / 2 + r.M1_CONT_END, vdd.bottom + 0.01)

    # Wells
    nwell = canvas.region((-0.31, tpl.NWELL_EDGE, width + 0.31, vdd.top),
                          (iso_x, NWELL_BOTTOM, nwell_right, tpl.NWELL_EDGE + 0.01))
    nwell -= canvas.region(hole)
    canvas.polygon("NWell", nwell.merged())
    canvas.box("nBuLay", iso_x + ISO_NBL, NBL_BOTTOM, nwell_right - 1.0, vdd.top)

    # ntap ring on VDD
    vss_cross = bias_n.column_x(0)
    ring_skip = [(vss_cross - 0.35, vss_cross + 0.35)]
    canvas.box("Activ", ntap_left, ntap_bottom, ntap_left + TAP_HEIGHT, VDD_TAP[1])
    canvas.box("Activ", ntap_right, ntap_bottom, ntap_right + TAP_HEIGHT, VDD_TAP[1])
    canvas.box("Activ", ntap_left, ntap_bottom, ntap_right + TAP_HEIGHT, ntap_bottom + TAP_HEIGHT)
    for left in (ntap_left, ntap_right):
        canvas.tap_strip(left, ntap_bottom, left + TAP_HEIGHT, VDD_TAP[0] - 0.1)
        m1_line(canvas, left + TAP_HEIGHT / 2, ntap_bottom + r.CNT_ACT_ENC, vdd.bottom + 0.01)
    canvas.tap_strip(ntap_left + TAP_HEIGHT + 0.1, ntap_bottom, ntap_right - 0.1, ntap_bottom + TAP_HEIGHT,
                     skip=ring_skip)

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
    gate_up = [starve_n.gate_span(0), bias_n.gate_span(0)]
    top_skip = [((a + b) / 2 - 0.4, (a + b) / 2 + 0.4) for a, b in gate_up]
    canvas.tap_strip(left, bottom + 0.1, left + TAP_HEIGHT, top - 0.1)
    canvas.tap_strip(right - TAP_HEIGHT, bottom + 0.1, right, top - 0.1)
    canvas.tap_strip(left + TAP_HEIGHT + 0.1, bottom, right - TAP_HEIGHT - 0.1, bottom + TAP_HEIGHT,
                     skip=ring_skip)
    canvas.tap_strip(left + TAP_HEIGHT + 0.1, top - TAP_HEIGHT, right - TAP_HEIGHT - 0.1, top, skip=top_skip)
    m1_line(canvas, left + TAP_HEIGHT / 2, bottom + r.CNT_ACT_ENC, top - r.CNT_ACT_ENC)
    m1_line(canvas, right - TAP_HEIGHT / 2, bottom + r.CNT_ACT_ENC, top - r.CNT_ACT_ENC)

    # VBN strap and its drop
    strap = tpl.vbn_strap(width)
    canvas.box("Metal3", *strap)
    vbn_x = left + TAP_HEIGHT / 2
    vbn_y = bottom + TAP_HEIGHT / 2 + 0.2
    canvas.via1(vbn_x, vbn_y)
    canvas.stub(vbn_x, vbn_y, tpl.VBN_Y)
    canvas.via2(vbn_x, tpl.VBN_Y)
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
    for mos in iso_devices + [diode_p, starve_p, switch_p]:
        draw_mos(canvas, mos)
    draw_inverter(canvas, out_1, out_1_x)
    draw_inverter(canvas, out_2, out_2_x)
    rsil = draw_rsil(canvas, rsil_left, res)

    # foot
    foot = [column(starve_n, 0), column(starve_n, 2), column(switch_n, 0)]
    canvas.box("Metal1", foot[0][0] - r.CNT_SIZE / 2, FOOT_BAR[0], foot[2][0] + r.CNT_SIZE / 2, FOOT_BAR[1])
    for x, low, _ in foot:
        m1_line(canvas, x, FOOT_BAR[0], low + 0.01)

    # VDD to the isolated gates
    for mos in (starve_n, bias_n):
        bar = gate_bar(canvas, mos)
        a, b = mos.gate_span(0)
        m1_line(canvas, (a + b) / 2, bar[1], vdd.bottom + 0.01, width=0.3)

    # VSS to the bias NMOS source
    x, low, _ = column(bias_n, 0)
    m1_line(canvas, x, RAIL_TAP_M1 - 0.01, low + 0.01)

    # tail
    x, low, high = column(starve_n, 1)
    y = (low + high) / 2
    canvas.via1(x, y)
    canvas.stub(x, y, TRACKS["tail"])
    canvas.via2(x, TRACKS["tail"])
    canvas.via1(rsil["top"][0], rsil["top"][1])
    canvas.stub(rsil["top"][0], rsil["top"][1], TRACKS["tail"] - 0.2)
    canvas.via2(rsil["top"][0], TRACKS["tail"])
    canvas.track(TRACKS["tail"], rsil["top"][0], x)
    m1_line(canvas, rsil["bottom"][0], RAIL_TAP_M1 - 0.01, rsil["bottom"][1] + r.CNT_SIZE / 2, width=0.3)

    # starved
    x, low, high = column(switch_n, 1)
    y = (low + high) / 2
    canvas.via1(x, y)
    canvas.stub(x, y, TRACKS["starved"])
    canvas.via2(x, TRACKS["starved"])
    xs = [x]
    x, low, high = column(switch_p, 1)
    canvas.via1(x, TRACKS["starved"])
    canvas.via2(x, TRACKS["starved"])
    canvas.stub(x, TRACKS["starved"] - 0.23, TRACKS["starved"] + 0.23)
    xs.append(x)
    x, y = out_1["gate_contact"]
    canvas.via1(x, y)
    canvas.stub(x, y, TRACKS["starved"])
    canvas.via2(x, TRACKS["starved"])
    xs.append(x)
    canvas.track(TRACKS["starved"], min(xs), max(xs))

    # A
    xs = []
    for mos in (switch_n, switch_p):
        a, b = mos.gate_span(0)
        x = (a + b) / 2
        row = mos.pad_row()
        y = row[1] + 0.3 if mos is switch_n else row[1] + 0.25
        m1_line(canvas, x, row[0], y + 0.145, width=r.CNT_SIZE + 2 * r.M1_CONT_END)
        canvas.via1(x, y)
        canvas.stub(x, y, TRACKS["A"])
        canvas.via2(x, TRACKS["A"])
        xs.append(x)
    pin_x = tpl.pin_track_x(1)
    canvas.via2(pin_x, TRACKS["A"])
    canvas.box("Metal2", pin_x - r.M2_WIDTH / 2, TRACKS["A"] - 0.6, pin_x + r.M2_WIDTH / 2, TRACKS["A"] + 0.145)
    canvas.box("Metal2.pin", pin_x - r.M2_WIDTH / 2, TRACKS["A"] - 0.6, pin_x + r.M2_WIDTH / 2, TRACKS["A"] + 0.145)
    canvas.label("Metal2.text", "A", pin_x, TRACKS["A"] - 0.3)
    canvas.track(TRACKS["A"], pin_x, max(xs))

    # bias
    bar = gate_bar(canvas, starve_p)
    diode_bar = gate_bar(canvas, diode_p, extend_to=column(diode_p, 0)[0])
    canvas.box("Metal1", diode_bar[0], bar[1], bar[2], bar[3])
    x, low, high = column(diode_p, 0)
    m1_line(canvas, x, bar[1], low + 0.01)
    y = high - 0.3
    canvas.via1(x, y)
    canvas.stub(x, y, TRACKS["bias"])
    canvas.via2(x, TRACKS["bias"])
    xs = [x]
    x, low, high = column(bias_n, 1)
    y = (low + high) / 2
    canvas.box("Metal1", x - 0.105, y - 0.23, x + 0.105, y + 0.23)
    canvas.via1(x, y)
    canvas.stub(x, y, TRACKS["bias"])
    canvas.via2(x, TRACKS["bias"])
    xs.append(x)
    canvas.track(TRACKS["bias"], min(xs), max(xs))

    # VDD to the tall PMOS sources
    for mos, index in ((diode_p, 1), (starve_p, 0), (starve_p, 2)):
        x, _, high = column(mos, index)
        m1_line(canvas, x, high - 0.01, vdd.bottom + 0.01)

    # head
    y = 1.8
    xs = [column(starve_p, 1)[0], column(switch_p, 0)[0]]
    for x in xs:
        canvas.via1(x, y, vertical=False)
    canvas.box("Metal2", xs[0], y - r.M2_WIDTH / 2, xs[1], y + r.M2_WIDTH / 2)

    # Output stage wiring and Y
    wire_inverter(canvas, out_1, vss, vdd)
    wire_inverter(canvas, out_2, vss, vdd)
    x_d1 = out_1["drain_x"]
    x_g2 = out_2["gate_contact"][0]
    canvas.box("Metal1", x_d1 - r.CNT_SIZE / 2, MID_PAD[0], x_g2, MID_PAD[1])
    x_y = out_2["drain_x"]
    canvas.via1(x_y, tpl.NWELL_EDGE)
    canvas.box("Metal2", x_y - r.M2_WIDTH / 2, tpl.NWELL_EDGE - 0.36, x_y + r.M2_WIDTH / 2, tpl.NWELL_EDGE + 0.36)
    canvas.box("Metal2.pin", x_y - r.M2_WIDTH / 2, tpl.NWELL_EDGE - 0.36, x_y + r.M2_WIDTH / 2, tpl.NWELL_EDGE + 0.36)
    canvas.label("Metal2.text", "Y", x_y, tpl.NWELL_EDGE)

    # pSD over the output PMOS
    canvas.box("pSD", -0.075, tpl.NWELL_EDGE, ntap_left - r.PSD_NW_N_SPACE, VDD_TAP[0] - r.PSD_NW_N_SPACE)
    return canvas


# ------------------------------------------------------------------------------
# Output inverters and resistor
# ------------------------------------------------------------------------------

def inverter(sizes: dict, name: str) -> dict:
    count_n, wn = fingers(sizes["wn"], C_FINGER_N_MAX, f"{name} NMOS")
    count_p, wp = fingers(sizes["wp"], C_FINGER_P_MAX, f"{name} PMOS")
    count = max(count_n, count_p)
    if count > 2 or count_n != count_p:
        count = 2
        wn, wp = snap(sizes["wn"] / 2), snap(sizes["wp"] / 2)
        if abs(wn * 2 - sizes["wn"]) > 1e-9 or abs(wp * 2 - sizes["wp"]) > 1e-9:
            raise LayoutError(f"{name}: widths do not split into two fingers on the grid")
    nets = ["S", "D", "S"] if count == 2 else ["S", "D"]
    n = Mos(f"{name}_n", "n", wn, SWITCH_LENGTH, nets, name, pad="none")
    p = Mos(f"{name}_p", "p", wp, SWITCH_LENGTH, nets, name, pad="none")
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
    write(read_sizes(args.sizes), args.out, args.empty)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        print(f"delaycell: {error}", file=sys.stderr)
        sys.exit(1)
