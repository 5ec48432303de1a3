# ------------------------------------------------------------------------------
# extracted.py   figures read from extracted netlists
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from plumbdelay.bench import statements

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SIZE = re.compile(rf"^({NUMBER})([fpnum]?)$")
CAPACITOR = re.compile(rf"^[cC]\S*\s+(\S+)\s+(\S+)\s+({NUMBER})([fpnum]?)[fF]?\s*$")


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def subcircuit(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    """Ports and body lines of one subcircuit, continuation lines joined."""
    if not Path(netlist).is_file():
        raise NetlistError(f"{netlist}: no netlist")
    ports, body = None, []
    for line in statements(Path(netlist).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and words[0].lower() == ".ends":
            return ports, body
        elif ports is not None:
            body.append(line)
    if ports is None:
        raise NetlistError(f"{netlist}: no subcircuit {cell}")
    raise NetlistError(f"{netlist}: subcircuit {cell} has no .ends")


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

def rsil_sizes(lines: list[str], where: str) -> list[tuple[str, float, float]]:
    """Each rsil among netlist lines as its line, w and l in um."""
    found = []
    for line in lines:
        words = line.split()
        if "rsil" not in [word.lower() for word in words[1:] if "=" not in word]:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        sized = []
        for key in ("w", "l"):
            match = SIZE.match(sizes.get(key, ""))
            if not match:
                raise NetlistError(f"{where}: {words[0]} has no number for {key}= in '{line}'")
            sized.append(float(match[1]) * SCALE[match[2]] * 1e6)
        found.append((line, *sized))
    return found


# ------------------------------------------------------------------------------
# Coupling
# ------------------------------------------------------------------------------

def coupling_fF(netlist: Path, cell: str, first: str, second: str) -> float:
    """Total capacitance drawn between two nets of a cell, in fF."""
    ports, body = subcircuit(netlist, cell)
    for net in (first, second):
        if net not in ports:
            raise NetlistError(f"{netlist}: {net} is no port of {cell}")
    total = 0.0
    for line in body:
        if line[0] not in "cC":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise NetlistError(f"{netlist}: unread capacitor line '{line}'")
        if {match[1], match[2]} == {first, second}:
            total += float(match[3]) * SCALE[match[4].lower()] * 1e15
    return total


def check_coupling(netlist: Path, cell: str, first: str, second: str, limit_fF: float) -> float:
    """The coupling, or NetlistError where it is over the limit."""
    value = coupling_fF(netlist, cell, first, second)
    if value > limit_fF:
        raise NetlistError(f"{cell}: {first} to {second} coupling is {value:.3f} fF, over {limit_fF} fF")
    return value


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="coupling capacitance between two nets of an extracted cell")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("first")
    parser.add_argument("second")
    args = parser.parse_args(argv)
    value = coupling_fF(args.netlist, args.cell, args.first, args.second)
    print(f"{args.cell}.{args.first}_{args.second}_coupling_ff = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        print(f"extracted: {error}", file=sys.stderr)
        sys.exit(1)
