# ------------------------------------------------------------------------------
# bias_nets.py   bias nets of the routed block against its netlist
# ------------------------------------------------------------------------------

import argparse
import json
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

DUMPER    = Path(__file__).resolve().with_name("odb_nets.py")
PLACED    = {"PLACED", "FIRM", "LOCKED", "COVER"}
ASPECTS   = ("signal", "bterms", "iterms", "masters", "routed", "dont_touch")
PASS      = "BIAS NETS PASS"
FAIL      = "BIAS NETS FAIL"

IDENT     = r"[A-Za-z_][A-Za-z0-9_$]*"
NET       = rf"{IDENT}(?:\s*\[\s*\d+\s*\])?|\d*'[bBoOdDhH][0-9a-fA-FxXzZ_]+"
RANGE     = r"\[\s*\d+\s*:\s*\d+\s*\]"
COMMENT   = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
TIMESCALE = re.compile(r"^[ \t]*`timescale\b[^\n]*", re.M)
HEADER    = re.compile(rf"\s*module\s+({IDENT})\s*(?:\(([^;]*)\))?\s*;", re.S)
TRAILER   = re.compile(r"\bendmodule\s*\Z")
STATEMENT = re.compile(r"[^;]*;")
PORT      = re.compile(rf"(?:(input|output|inout)\s+(?:wire\s+)?(?:{RANGE}\s*)?)?({IDENT})")
NAMES     = rf"{IDENT}(?:\s*,\s*{IDENT})*"
DECLARE   = re.compile(rf"(input|output|inout|wire)\s+(?:wire\s+)?(?:{RANGE}\s*)?({NAMES})", re.S)
INSTANCE  = re.compile(rf"({IDENT})\s+({IDENT})\s*\((.*)\)", re.S)
CONNECT   = re.compile(rf"\.\s*({IDENT})\s*\(\s*({NET})?\s*\)")
KEYWORDS  = {"assign", "reg", "always", "initial", "parameter", "localparam", "generate", "function",
             "task", "supply0", "supply1", "tri", "wand", "wor", "module", "endmodule", "defparam"}


class NetlistError(ValueError):
    pass


class DumpError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Cell:
    name:   str
    master: str
    pins:   dict[str, str | None]


@dataclass
class Netlist:
    path:   Path
    module: str
    ports:  dict[str, str | None]
    cells:  dict[str, Cell]


def blank(match: re.Match) -> str:
    return "\n" * match.group(0).count("\n")


def read_netlist(path: Path) -> Netlist:
    """One flat structural module with named connections."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist")
    text = TIMESCALE.sub("", COMMENT.sub(blank, path.read_text()))
    if not text.strip():
        raise NetlistError(f"{path}: empty netlist")

    # Module frame
    header = HEADER.match(text)
    trailer = TRAILER.search(text)
    if header is None or trailer is None:
        raise NetlistError(f"{path}: expected one module ... endmodule")
    module = header.group(1)
    body_start, body_end = header.end(), trailer.start()
    if re.search(r"\b(?:module|endmodule)\b", text[body_start:body_end]):
        raise NetlistError(f"{path}: more than one module")

    def where(offset: int) -> str:
        line = text.count("\n", 0, offset) + 1
        return f"{path}:{line}"

    # Port list
    ports: dict[str, str | None] = {}
    direction = None
    listed = header.group(2) or ""
    for item in listed.split(",") if listed.strip() else []:
        found = PORT.fullmatch(item.strip())
        if found is None:
            raise NetlistError(f"{where(header.start(2))}: cannot parse port {item.strip()!r}")
        direction = found.group(1) or direction
        if found.group(2) in ports:
            raise NetlistError(f"{where(header.start(2))}: port {found.group(2)} listed twice")
        ports[found.group(2)] = direction

    # Statements
    cells: dict[str, Cell] = {}
    offset = body_start
    for statement in STATEMENT.finditer(text, body_start, body_end):
        offset = statement.end()
        words = statement.group(0)[:-1]
        line = where(statement.start() + len(words) - len(words.lstrip()))
        words = words.strip()
        if not words:
            raise NetlistError(f"{line}: empty statement")
        first = words.split(None, 1)[0]
        if first in KEYWORDS:
            raise NetlistError(f"{line}: {first} is not supported in a gate-level netlist")

        declared = DECLARE.fullmatch(words)
        if declared is not None:
            kind = declared.group(1)
            for name in re.split(r"\s*,\s*", declared.group(2)):
                if kind == "wire":
                    continue
                if name not in ports:
                    raise NetlistError(f"{line}: {kind} {name} is not in the port list")
                ports[name] = kind
            continue

        instance = INSTANCE.fullmatch(words)
        if instance is None:
            raise NetlistError(f"{line}: cannot parse {shorten(words)!r}")
        master, name, inner = instance.groups()
        if name in cells:
            raise NetlistError(f"{line}: instance {name} appears twice")
        pins: dict[str, str | None] = {}
        if inner.strip():
            for connection in inner.split(","):
                found = CONNECT.fullmatch(connection.strip())
                if found is None:
                    raise NetlistError(f"{line}: {name} has a connection not of the form .PIN(net) "
                                       f"({shorten(connection.strip())!r})")
                pin, net = found.groups()
                if pin in pins:
                    raise NetlistError(f"{line}: {name} connects {pin} twice")
                pins[pin] = re.sub(r"\s+", "", net) if net else None
        cells[name] = Cell(name, master, pins)

    if text[offset:body_end].strip():
        raise NetlistError(f"{where(offset)}: statement without a semicolon before endmodule")
    undeclared = [name for name, kind in ports.items() if kind is None]
    if undeclared:
        raise NetlistError(f"{path}: port {undeclared[0]} has no direction")
    if not cells:
        raise NetlistError(f"{path}: module {module} has no cell instances")
    return Netlist(path, module, ports, cells)


def shorten(text: str, width: int = 60) -> str:
    text = " ".join(text.split())
    return text if len(text) <= width else text[:width - 3] + "..."


def bias_cells(netlist: Netlist, ports: list[str], pin: str) -> dict[str, dict[str, str]]:
    """Cell name to cell type for each bias port, from the netlist's own connections."""
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{netlist.path}: a bias port is given twice")
    for port in ports:
        if port not in netlist.ports:
            raise NetlistError(f"{netlist.path}: module {netlist.module} has no port {port}")
        if netlist.ports[port] != "input":
            raise NetlistError(f"{netlist.path}: {port} is an {netlist.ports[port]}, not an input")

    found: dict[str, dict[str, str]] = {port: {} for port in ports}
    for cell in netlist.cells.values():
        for name, net in cell.pins.items():
            if net in found and name != pin:
                raise NetlistError(f"{netlist.path}: {net} reaches {cell.name}/{name}, which is not a {pin} pin")
        if pin in cell.pins:
            net = cell.pins[pin]
            if net not in found:
                raise NetlistError(f"{netlist.path}: {cell.name}/{pin} on {net or 'no net'}, not on a bias port")
            found[net][cell.name] = cell.master

    for port, cells in found.items():
        if not cells:
            raise NetlistError(f"{netlist.path}: {port} reaches no cell")
    return found


# ------------------------------------------------------------------------------
# Database dump
# ------------------------------------------------------------------------------

@dataclass
class Net:
    name:       str
    special:    bool
    sig_type:   str
    dont_touch: bool
    routed:     bool
    iterms:     set[tuple[str, str]]
    bterms:     set[str]


@dataclass
class Instance:
    name:   str
    master: str
    bbox:   tuple[int, int, int, int]
    status: str
    pins:   dict[str, str | None]


@dataclass
class Dump:
    dbu_per_micron: int
    nets:           dict[str, Net]
    instances:      dict[str, Instance]


def is_text(value) -> bool:
    return isinstance(value, str) and value != ""


def is_flag(value) -> bool:
    return isinstance(value, bool)


def is_whole(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def is_pair(value) -> bool:
    return isinstance(value, list) and len(value) == 2 and all(is_text(part) for part in value)


def is_box(value) -> bool:
    return isinstance(value, list) and len(value) == 4 and all(is_whole(part) for part in value)


def is_pins(value) -> bool:
    return isinstance(value, dict) and all(is_text(key) and (net is None or is_text(net))
                                           for key, net in value.items())


NET_FIELDS = {
    "name":       is_text,
    "special":    is_flag,
    "sig_type":   is_text,
    "dont_touch": is_flag,
    "routed":     is_flag,
    "iterms":     lambda value: isinstance(value, list) and all(is_pair(term) for term in value),
    "bterms":     lambda value: isinstance(value, list) and all(is_text(term) for term in value),
}

INSTANCE_FIELDS = {
    "name":   is_text,
    "master": is_text,
    "bbox":   is_box,
    "status": is_text,
    "pins":   is_pins,
}


def fields(record, rule: dict, where: str) -> dict:
    if not isinstance(record, dict):
        raise DumpError(f"{where} is not an object")
    for key, valid in rule.items():
        if key not in record:
            raise DumpError(f"{where} has no {key}")
        if not valid(record[key]):
            raise DumpError(f"{where} has a bad {key} ({shorten(json.dumps(record[key]))})")
    return record


def read_dump(path: Path) -> Dump:
    """Nets and instances as written by odb_nets.py, checked for shape and for agreement."""
    path = Path(path)
    if not path.is_file():
        raise DumpError(f"{path}: no dump")
    text = path.read_text()
    if not text.strip():
        raise DumpError(f"{path}: empty dump")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DumpError(f"{path}: not JSON ({error.msg}, line {error.lineno})")
    if not isinstance(data, dict):
        raise DumpError(f"{path}: not a JSON object")

    # Sections
    for section in ("dbu_per_micron", "nets", "instances"):
        if section not in data:
            raise DumpError(f"{path}: no {section} section")
    if not is_whole(data["dbu_per_micron"]) or data["dbu_per_micron"] <= 0:
        raise DumpError(f"{path}: bad dbu_per_micron ({data['dbu_per_micron']!r})")
    for section in ("nets", "instances"):
        if not isinstance(data[section], list):
            raise DumpError(f"{path}: {section} section is not a list")
        if not data[section]:
            raise DumpError(f"{path}: {section} section is empty")

    # Records
    nets: dict[str, Net] = {}
    for index, record in enumerate(data["nets"]):
        record = fields(record, NET_FIELDS, f"{path}: net {index}")
        if record["name"] in nets:
            raise DumpError(f"{path}: net {record['name']} appears twice")
        nets[record["name"]] = Net(record["name"], record["special"], record["sig_type"], record["dont_touch"],
                                   record["routed"], {tuple(term) for term in record["iterms"]},
                                   set(record["bterms"]))
    instances: dict[str, Instance] = {}
    for index, record in enumerate(data["instances"]):
        record = fields(record, INSTANCE_FIELDS, f"{path}: instance {index}")
        if record["name"] in instances:
            raise DumpError(f"{path}: instance {record['name']} appears twice")
        instances[record["name"]] = Instance(record["name"], record["master"], tuple(record["bbox"]),
                                             record["status"], dict(record["pins"]))

    # Nets and pins must tell the same story
    for instance in instances.values():
        for pin, net in instance.pins.items():
            if net is not None and (net not in nets or (instance.name, pin) not in nets[net].iterms):
                raise DumpError(f"{path}: {instance.name}/{pin} names net {net}, which does not list it")
    for net in nets.values():
        for name, pin in net.iterms:
            if name not in instances or instances[name].pins.get(pin, "") != net.name:
                raise DumpError(f"{path}: net {net.name} lists {name}/{pin}, which is not on it")
    return Dump(data["dbu_per_micron"], nets, instances)


def dump_odb(odb: Path, folder: Path) -> Path:
    """Run odb_nets.py in OpenROAD's Python and return the JSON it wrote."""
    odb = Path(odb)
    if not odb.is_file():
        raise DumpError(f"{odb}: no database")
    target = Path(folder) / "nets.json"
    log_path = Path(folder) / "odb_nets.log"
    command = ["openroad", "-python", "-exit", str(DUMPER), str(odb.resolve()), str(target)]
    try:
        with open(log_path, "w") as log_file:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log_file,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise DumpError(f"openroad could not start ({error})")

    if result.returncode != 0:
        lines = [line.strip() for line in log_path.read_text(errors="replace").splitlines() if line.strip()]
        cause = [line for line in lines if re.search(r"odb_nets:|Error|\[ERROR|Signal \d+", line)]
        raise DumpError(f"openroad exited with {result.returncode} on {odb}: "
                        f"{'; '.join(cause[:3] or lines[-1:]) or 'no output'}")
    if not target.is_file():
        raise DumpError(f"openroad wrote no dump for {odb}")
    return target


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

@dataclass
class Item:
    name:   str
    passed: bool
    detail: str

    def line(self) -> str:
        return f"{'pass' if self.passed else 'fail'} {self.name}: {self.detail}"


def listing(names) -> str:
    return ", ".join("/".join(name) if isinstance(name, tuple) else name for name in sorted(names))


def carrier(dump: Dump, port: str) -> list[Net]:
    return [net for net in dump.nets.values() if port in net.bterms]


def port_items(port: str, cells: dict[str, str], dump: Dump, pin: str) -> list[Item]:
    carriers = carrier(dump, port)
    if len(carriers) != 1:
        detail = (f"{len(carriers)} nets carry the port ({listing(net.name for net in carriers)})"
                  if carriers else "no net carries the port")
        return ([Item(f"{port} net", False, detail)]
                + [Item(f"{port} {aspect}", False, "no single net to check") for aspect in ASPECTS])
    net = carriers[0]
    items = [Item(f"{port} net", True, net.name)]

    # Net kind
    signal = net.sig_type == "SIGNAL" and not net.special
    items.append(Item(f"{port} signal", signal,
                      f"{net.sig_type} net, {'special' if net.special else 'not special'}"))

    # Terminals
    extra = net.bterms - {port}
    items.append(Item(f"{port} bterms", not extra, f"also {listing(extra)}" if extra else port))

    wanted = {(name, pin) for name in cells}
    missing, extra = wanted - net.iterms, net.iterms - wanted
    problems = ([f"missing {listing(missing)}"] if missing else []) + ([f"extra {listing(extra)}"] if extra else [])
    items.append(Item(f"{port} iterms", not problems, "; ".join(problems) or listing(wanted)))

    wrong = []
    for name, master in sorted(cells.items()):
        instance = dump.instances.get(name)
        if instance is None:
            wrong.append(f"{name} not in the database")
        elif instance.master != master:
            wrong.append(f"{name} is {instance.master}, not {master}")
    masters = sorted(set(cells.values()))
    detail = "; ".join(wrong) or f"{listing(masters)} for all {len(cells)} cells"
    items.append(Item(f"{port} masters", not wrong, detail))

    # Routing and protection
    items.append(Item(f"{port} routed", net.routed, "has a wire" if net.routed else "no wire"))
    items.append(Item(f"{port} dont_touch", net.dont_touch, "set" if net.dont_touch else "not set"))
    return items


def pin_items(bias: dict[str, dict[str, str]], dump: Dump, pin: str) -> list[Item]:
    nets = {}
    for port in bias:
        carriers = carrier(dump, port)
        nets[port] = carriers[0].name if len(carriers) == 1 else None
    ports = {name: port for port, cells in bias.items() for name in cells}
    names = sorted(set(ports) | {instance.name for instance in dump.instances.values() if pin in instance.pins})
    if not names:
        return [Item(f"{pin} pins", False, f"no {pin} pin in the database")]

    items = []
    for name in names:
        instance, port = dump.instances.get(name), ports.get(name)
        label = f"{name}/{pin}"
        if instance is None:
            items.append(Item(label, False, "instance not in the database"))
        elif pin not in instance.pins:
            items.append(Item(label, False, f"{instance.master} has no {pin} pin"))
        elif port is None:
            items.append(Item(label, False, f"not a bias cell of the netlist, on {instance.pins[pin] or 'no net'}"))
        elif instance.pins[pin] is None:
            items.append(Item(label, False, f"unconnected, should be on {port}"))
        elif dump.nets[instance.pins[pin]].special:
            items.append(Item(label, False, f"on supply net {instance.pins[pin]}, should be on {port}"))
        elif nets[port] is None:
            items.append(Item(label, False, f"on {instance.pins[pin]}, but no single net carries {port}"))
        elif instance.pins[pin] != nets[port]:
            items.append(Item(label, False, f"on {instance.pins[pin]}, should be on {nets[port]}"))
        else:
            items.append(Item(label, True, f"on {nets[port]}"))
    return items


def abutment_item(bias: dict[str, dict[str, str]], dump: Dump) -> Item:
    if len(bias) < 2:
        return Item("abutment", False, "needs cells of two bias ports")
    placed = {port: [dump.instances[name] for name in sorted(cells)
                     if name in dump.instances and dump.instances[name].status in PLACED]
              for port, cells in bias.items()}

    # Same row, touching edges
    touching, nearest = [], None
    for (_, first), (_, second) in combinations(placed.items(), 2):
        for one in first:
            for other in second:
                if one.bbox[1] != other.bbox[1]:
                    continue
                gap = max(other.bbox[0] - one.bbox[2], one.bbox[0] - other.bbox[2])
                if gap == 0:
                    touching.append((one, other))
                elif gap > 0 and (nearest is None or gap < nearest[0]):
                    nearest = (gap, one, other)

    micron = dump.dbu_per_micron
    if touching:
        one, other = touching[0]
        edge = max(one.bbox[0], other.bbox[0])
        return Item("abutment", True, f"{len(touching)} pairs, first {one.name} and {other.name} "
                                      f"at x {edge / micron:g} um, y {one.bbox[1] / micron:g} um")
    if nearest is None:
        return Item("abutment", False, "no placed delay cells of different bias ports share a row")
    gap, one, other = nearest
    return Item("abutment", False, f"no pair abuts, nearest {one.name} and {other.name} "
                                   f"are {gap} dbu ({gap / micron:g} um) apart")


def check(netlist: Netlist, dump: Dump, ports: list[str], pin: str = "VBN") -> list[Item]:
    bias = bias_cells(netlist, ports, pin)
    items = []
    for port in ports:
        items += port_items(port, bias[port], dump, pin)
    items += pin_items(bias, dump, pin)
    items.append(abutment_item(bias, dump))
    return items


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def judge(args) -> list[Item]:
    netlist = read_netlist(args.netlist)
    if args.nets is not None:
        return check(netlist, read_dump(args.nets), args.port, args.pin)
    with tempfile.TemporaryDirectory(prefix="bias_nets_") as folder:
        return check(netlist, read_dump(dump_odb(args.odb, Path(folder))), args.port, args.pin)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="bias nets of the routed block against its netlist")
    parser.add_argument("--netlist", type=Path, required=True, help="gate-level Verilog of the block")
    parser.add_argument("--port", action="append", required=True, help="bias input port, once per port")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--odb", type=Path, help="routed OpenROAD database")
    source.add_argument("--nets", type=Path, help="JSON written by odb_nets.py")
    parser.add_argument("--pin", default="VBN", help="bias pin of the delay cells")
    parser.add_argument("--report", type=Path, help="also write the lines to this file")
    args = parser.parse_args(argv)

    try:
        items = judge(args)
        lines = [item.line() for item in items]
        passed = all(item.passed for item in items)
        code = 0 if passed else 1
    except (NetlistError, DumpError) as error:
        lines, passed, code = [f"fail input: {error}"], False, 2
    lines.append(PASS if passed else FAIL)

    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.report is not None:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    return code


if __name__ == "__main__":
    sys.exit(main())
