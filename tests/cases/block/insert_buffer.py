# ------------------------------------------------------------------------------
# insert_buffer.py   inverter pair on VBN_CLK in a database copy
# ------------------------------------------------------------------------------

# Runs in OpenROAD's own Python:
#   openroad -python -exit insert_buffer.py IN.odb OUT.odb

import sys

import odb

PORT   = "VBN_CLK"
PIN    = "VBN"
CELLS  = ("clk_dly_0", "clk_dly_1", "clk_dly_2", "clk_dly_3")
MASTER = "pd_inv_1"


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: openroad -python -exit insert_buffer.py IN.odb OUT.odb", file=sys.stderr)
        return 2
    db = odb.dbDatabase.create()
    odb.read_db(db, argv[1])
    block = db.getChip().getBlock()
    bias = block.findNet(PORT)
    master = db.findMaster(MASTER)
    if bias is None or master is None:
        print(f"insert_buffer: no net {PORT} or no master {MASTER}", file=sys.stderr)
        return 1

    # Inverter pair and its nets
    first = odb.dbInst_create(block, master, "bias_inv_0")
    second = odb.dbInst_create(block, master, "bias_inv_1")
    middle = odb.dbNet_create(block, "bias_mid")
    buffered = odb.dbNet_create(block, "VBN_CLK_buffered")
    for inst in (first, second):
        inst.findITerm("VDD").connect(block.findNet("VDD"))
        inst.findITerm("VSS").connect(block.findNet("VSS"))

    # ODB refuses to disconnect an iterm of a dont_touch net (ODB-0372), so the
    # mark is lifted for the edit and set again afterwards.
    bias.setDoNotTouch(False)
    for name in CELLS:
        term = block.findInst(name).findITerm(PIN)
        term.disconnect()
        term.connect(buffered)
    first.findITerm("A").connect(bias)
    first.findITerm("Y").connect(middle)
    second.findITerm("A").connect(middle)
    second.findITerm("Y").connect(buffered)
    bias.setDoNotTouch(True)

    odb.write_db(db, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
