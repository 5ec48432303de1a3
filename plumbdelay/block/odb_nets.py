# ------------------------------------------------------------------------------
# odb_nets.py   nets and instances of an OpenROAD database as JSON
# ------------------------------------------------------------------------------

# This script runs only inside OpenROAD's own Python, where odb is importable:
#   openroad -python -exit plumbdelay/block/odb_nets.py IN.odb OUT.json
# The venv cannot import odb, so no other module of the package imports this one.

import json
import sys
from pathlib import Path

import odb


def net_record(net) -> dict:
    wire = net.getWire()
    return {
        "name":       net.getName(),
        "special":    bool(net.isSpecial()),
        "sig_type":   str(net.getSigType()),
        "dont_touch": bool(net.isDoNotTouch()),
        "routed":     wire is not None and wire.length() > 0,
        "iterms":     sorted([term.getInst().getName(), term.getMTerm().getName()] for term in net.getITerms()),
        "bterms":     sorted(term.getName() for term in net.getBTerms()),
    }


def instance_record(inst) -> dict:
    box = inst.getBBox()
    pins = {}
    for term in inst.getITerms():
        net = term.getNet()
        pins[term.getMTerm().getName()] = net.getName() if net is not None else None
    return {
        "name":   inst.getName(),
        "master": inst.getMaster().getName(),
        "bbox":   [box.xMin(), box.yMin(), box.xMax(), box.yMax()],
        "status": str(inst.getPlacementStatus()),
        "pins":   pins,
    }


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: openroad -python -exit odb_nets.py IN.odb OUT.json", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])

    # Check the file first because read_db aborts the process on a missing one
    if not source.is_file():
        print(f"odb_nets: {source}: no database", file=sys.stderr)
        return 1
    db = odb.dbDatabase.create()
    odb.read_db(db, str(source))
    chip = db.getChip()
    block = chip.getBlock() if chip is not None else None
    if block is None:
        print(f"odb_nets: {source}: no block", file=sys.stderr)
        return 1

    # One net or instance a line
    dump = {
        "block":          block.getName(),
        "dbu_per_micron": block.getDbUnitsPerMicron(),
        "nets":           [net_record(net) for net in block.getNets()],
        "instances":      [instance_record(inst) for inst in block.getInsts()],
    }
    lines = ["{"]
    lines.append(f'"block": {json.dumps(dump["block"])},')
    lines.append(f'"dbu_per_micron": {dump["dbu_per_micron"]},')
    for section in ("nets", "instances"):
        records = [json.dumps(record) for record in dump[section]]
        closing = "]," if section == "nets" else "]"
        lines.append(f'"{section}": [')
        lines.append(",\n".join(records))
        lines.append(closing)
    lines.append("}")
    target.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
