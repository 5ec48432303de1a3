# ------------------------------------------------------------------------------
# test_bias_nets_built.py   bias-net check on the routed block database
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from plumbdelay.block import bias_nets as bn

pytestmark = pytest.mark.built

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases" / "block"
ODB     = ROOT / "build" / "block" / "6_final.odb"
NETLIST = ROOT / "block" / "plumb_block.v"
PORTS   = ["VBN_CLK", "VBN_DATA"]


def run(capsys, odb: Path) -> tuple[int, list[str]]:
    argv = ["--netlist", str(NETLIST), "--odb", str(odb)] + [word for port in PORTS for word in ("--port", port)]
    code = bn.main(argv)
    return code, capsys.readouterr().out.splitlines()


def failed(lines: list[str]) -> set[str]:
    return {line[len("fail "):].split(": ", 1)[0] for line in lines if line.startswith("fail ")}


def test_routed_block_passes(capsys):
    assert ODB.is_file(), f"{ODB} is not built"
    code, lines = run(capsys, ODB)
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "BIAS NETS PASS"
    assert failed(lines) == set()
    assert any(line.startswith("pass abutment:") for line in lines)


def test_buffered_copy_fails(capsys, tmp_path):
    assert ODB.is_file(), f"{ODB} is not built"
    copy = tmp_path / "buffered.odb"
    log = tmp_path / "insert_buffer.log"
    with open(log, "w") as log_file:
        command = ["openroad", "-python", "-exit", str(CASES / "insert_buffer.py"), str(ODB), str(copy)]
        result = subprocess.run(command, cwd=tmp_path, stdin=subprocess.DEVNULL, stdout=log_file,
                                stderr=subprocess.STDOUT)
    assert result.returncode == 0 and copy.is_file(), log.read_text()[-2000:]

    code, lines = run(capsys, copy)
    assert code == 1
    assert lines[-1] == "BIAS NETS FAIL"
    assert failed(lines) == {"VBN_CLK iterms"} | {f"clk_dly_{index}/VBN" for index in range(4)}
    assert all("VBN_CLK" in line for line in lines if line.startswith("fail "))
