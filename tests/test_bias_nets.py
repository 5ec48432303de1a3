# ------------------------------------------------------------------------------
# test_bias_nets.py   bias-net check on hand-made database dumps
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

from plumbdelay.block import bias_nets as bn
from plumbdelay.block.bias_nets import DumpError, NetlistError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases" / "block"
NETLIST = CASES / "plumb_block.v"
GOOD    = CASES / "good.json"
PORTS   = ["VBN_CLK", "VBN_DATA"]
CLOCK   = [f"clk_dly_{index}" for index in range(4)]
DATA    = [f"data_dly_{index}" for index in range(4)]


def run(capsys, *source: str, netlist: Path = NETLIST, ports=PORTS) -> tuple[int, list[str]]:
    argv = ["--netlist", str(netlist)] + [word for port in ports for word in ("--port", port)] + list(source)
    code = bn.main(argv)
    return code, capsys.readouterr().out.splitlines()


def failed(lines: list[str]) -> set[str]:
    return {line[len("fail "):].split(": ", 1)[0] for line in lines if line.startswith("fail ")}


def dump_variant(tmp_path: Path, change) -> Path:
    data = json.loads(GOOD.read_text())
    change(data)
    path = tmp_path / "nets.json"
    path.write_text(json.dumps(data))
    return path


def netlist_variant(tmp_path: Path, old: str, new: str) -> Path:
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "block.v"
    path.write_text(text.replace(old, new))
    return path


def record(data: dict, section: str, name: str) -> dict:
    return next(item for item in data[section] if item["name"] == name)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_project_netlist_reads():
    netlist = bn.read_netlist(ROOT / "block" / "plumb_block.v")
    bias = bn.bias_cells(netlist, PORTS, "VBN")
    assert netlist.module == "plumb_block"
    assert sorted(bias["VBN_CLK"]) == CLOCK
    assert sorted(bias["VBN_DATA"]) == DATA
    assert set(bias["VBN_CLK"].values()) == {"pd_dlys_1"}


def test_case_netlist_reads():
    netlist = bn.read_netlist(NETLIST)
    assert netlist.ports["VBN_CLK"] == "input"
    assert netlist.ports["clk_out"] == "output"
    assert netlist.cells["clk_dly_2"].pins == {"A": "clk_3", "VBN": "VBN_CLK", "Y": "clk_4"}
    assert len(netlist.cells) == 14


def test_ansi_header_reads(tmp_path):
    path = tmp_path / "ansi.v"
    path.write_text("module top (input VBN_CLK, input VBN_DATA, input a, output y);\n"
                    "  pd_dlys_1 one (.A(a), .VBN(VBN_CLK), .Y(mid));\n"
                    "  pd_dlys_1 two (.A(mid), .VBN(VBN_DATA), .Y(y));\n"
                    "endmodule\n")
    bias = bn.bias_cells(bn.read_netlist(path), PORTS, "VBN")
    assert bias == {"VBN_CLK": {"one": "pd_dlys_1"}, "VBN_DATA": {"two": "pd_dlys_1"}}


@pytest.mark.parametrize("old, new, message", [
    (".VBN(VBN_CLK), .Y(clk_1)", "VBN_CLK, .Y(clk_1)", "clk_dly_0 has a connection not of the form"),
    ("    // clock path\n", "    assign clk_x = clk_in;\n", "assign is not supported"),
    (".Y(clk_1));", ".Y(clk_1))", "clk_dly_0 has a connection not of the form"),
    ("pd_inv_1  clk_inv_out  (.A(clk_5), .Y(clk_out));", "pd_inv_1  (.A(clk_5), .Y(clk_out));", "cannot parse"),
    ("endmodule", "endmodule\nmodule other (a);\n    input a;\nendmodule", "more than one module"),
    ("    input  VBN_DATA;\n", "", "port VBN_DATA has no direction"),
    ("    input  VBN_DATA;\n", "    input  VBN_SPARE;\n", "VBN_SPARE is not in the port list"),
    ("pd_inv_1  clk_inv_mid  (", "pd_inv_1  clk_dly_1  (", "clk_dly_1 appears twice"),
])
def test_netlist_refused(tmp_path, old, new, message):
    with pytest.raises(NetlistError, match=message):
        bn.read_netlist(netlist_variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("clk_inv_mid  (.A(clk_2)", "clk_inv_mid  (.A(VBN_CLK)", "clk_inv_mid/A, which is not a VBN pin"),
    (".A(clk_4), .VBN(VBN_CLK)", ".A(clk_4), .VBN(clk_3)", "clk_dly_3/VBN on clk_3, not on a bias port"),
    (".A(clk_4), .VBN(VBN_CLK)", ".A(clk_4), .VBN()", "clk_dly_3/VBN on no net"),
    ("    input  VBN_DATA;", "    output VBN_DATA;", "VBN_DATA is an output"),
])
def test_bias_connections_refused(tmp_path, old, new, message):
    netlist = bn.read_netlist(netlist_variant(tmp_path, old, new))
    with pytest.raises(NetlistError, match=message):
        bn.bias_cells(netlist, PORTS, "VBN")


def test_port_reaching_no_cell_refused(tmp_path):
    path = netlist_variant(tmp_path, "    input  VBN_DATA;\n", "    input  VBN_DATA;\n    input  VBN_SPARE;\n")
    path.write_text(path.read_text().replace("VBN_DATA, clk_out", "VBN_DATA, VBN_SPARE, clk_out"))
    with pytest.raises(NetlistError, match="VBN_SPARE reaches no cell"):
        bn.bias_cells(bn.read_netlist(path), PORTS + ["VBN_SPARE"], "VBN")


def test_unlisted_bias_port_refused():
    with pytest.raises(NetlistError, match="data_dly_0/VBN on VBN_DATA, not on a bias port"):
        bn.bias_cells(bn.read_netlist(NETLIST), ["VBN_CLK"], "VBN")


def test_port_given_twice_refused():
    with pytest.raises(NetlistError, match="given twice"):
        bn.bias_cells(bn.read_netlist(NETLIST), ["VBN_CLK", "VBN_CLK"], "VBN")


# ------------------------------------------------------------------------------
# Dump
# ------------------------------------------------------------------------------

def test_good_dump_reads():
    dump = bn.read_dump(GOOD)
    assert dump.dbu_per_micron == 1000
    assert dump.nets["VBN_CLK"].iterms == {(name, "VBN") for name in CLOCK}
    assert dump.instances["data_dly_0"].bbox == (36480, 13440, 67200, 20160)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("instances"), "no instances section"),
    (lambda data: data.pop("dbu_per_micron"), "no dbu_per_micron section"),
    (lambda data: data.update(nets=[]), "nets section is empty"),
    (lambda data: data.update(dbu_per_micron=0), "bad dbu_per_micron"),
    (lambda data: record(data, "instances", "clk_dly_0").pop("pins"), "has no pins"),
    (lambda data: record(data, "nets", "VBN_CLK").update(routed="yes"), "bad routed"),
    (lambda data: record(data, "instances", "clk_dly_0").update(bbox=[0, 0, 1]), "bad bbox"),
    (lambda data: data["nets"].append(dict(record(data, "nets", "clk_0"))), "net clk_0 appears twice"),
    (lambda data: record(data, "instances", "clk_dly_0")["pins"].update(VBN="VBN_DATA"),
     "clk_dly_0/VBN names net VBN_DATA"),
    (lambda data: record(data, "nets", "VBN_CLK")["iterms"].append(["data_dly_0", "VBN"]),
     "VBN_CLK lists data_dly_0/VBN"),
])
def test_dump_refused(tmp_path, change, message):
    with pytest.raises(DumpError, match=message):
        bn.read_dump(dump_variant(tmp_path, change))


# ------------------------------------------------------------------------------
# Good case
# ------------------------------------------------------------------------------

def test_good_case_passes(capsys, tmp_path):
    report = tmp_path / "reports" / "bias_nets.txt"
    code, lines = run(capsys, "--nets", str(GOOD), "--report", str(report))
    assert code == 0
    assert lines[-1] == "BIAS NETS PASS"
    assert all(line.startswith("pass ") for line in lines[:-1])
    assert len(lines) - 1 == 2 * 7 + 8 + 1
    assert "pass VBN_CLK iterms: clk_dly_0/VBN, clk_dly_1/VBN, clk_dly_2/VBN, clk_dly_3/VBN" in lines
    assert report.read_text().splitlines() == lines


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

PINS_CLOCK = {f"{name}/VBN" for name in CLOCK}


@pytest.mark.parametrize("case, items", [
    ("buffer.json",         {"VBN_CLK iterms"} | PINS_CLOCK),
    ("vbn_on_vss.json",     {"VBN_CLK iterms", "clk_dly_1/VBN"}),
    ("clk_on_data.json",    {"VBN_CLK iterms", "VBN_DATA iterms", "clk_dly_3/VBN"}),
    ("unconnected.json",    {"VBN_CLK iterms", "clk_dly_2/VBN"}),
    ("extra_bterm.json",    {"VBN_CLK bterms"}),
    ("extra_iterm.json",    {"VBN_CLK iterms"}),
    ("unrouted.json",       {"VBN_DATA routed"}),
    ("no_dont_touch.json",  {"VBN_CLK dont_touch"}),
    ("one_site_apart.json", {"abutment"}),
    ("one_dbu_apart.json",  {"abutment"}),
])
def test_fault_case_fails(capsys, case, items):
    code, lines = run(capsys, "--nets", str(CASES / case))
    assert code == 1
    assert lines[-1] == "BIAS NETS FAIL"
    assert failed(lines) == items


def test_fault_details(capsys):
    _, lines = run(capsys, "--nets", str(CASES / "vbn_on_vss.json"))
    assert "fail clk_dly_1/VBN: on supply net VSS, should be on VBN_CLK" in lines
    _, lines = run(capsys, "--nets", str(CASES / "buffer.json"))
    assert "fail clk_dly_0/VBN: on VBN_CLK_buffered, should be on VBN_CLK" in lines
    assert any(line.startswith("fail VBN_CLK iterms:") and "extra bias_inv_0/A" in line for line in lines)
    _, lines = run(capsys, "--nets", str(CASES / "one_dbu_apart.json"))
    assert "1 dbu" in next(line for line in lines if line.startswith("fail abutment"))


def test_special_bias_net_fails(capsys, tmp_path):
    def supply(data):
        record(data, "nets", "VBN_DATA").update(special=True, sig_type="POWER")
    code, lines = run(capsys, "--nets", str(dump_variant(tmp_path, supply)))
    assert code == 1
    assert failed(lines) == {"VBN_DATA signal"} | {f"{name}/VBN" for name in DATA}


def test_port_without_net_fails_every_port_item(capsys, tmp_path):
    code, lines = run(capsys, "--nets", str(dump_variant(tmp_path, lambda data: record(data, "nets", "VBN_DATA")
                                                        .update(bterms=[]))))
    assert code == 1
    assert {f"VBN_DATA {aspect}" for aspect in ("net",) + bn.ASPECTS} <= failed(lines)


def test_wrong_master_fails(capsys, tmp_path):
    def swap(data):
        record(data, "instances", "data_dly_2")["master"] = "pd_dlys_2"
    code, lines = run(capsys, "--nets", str(dump_variant(tmp_path, swap)))
    assert code == 1
    assert failed(lines) == {"VBN_DATA masters"}


def test_stray_delay_cell_fails(capsys, tmp_path):
    def stray(data):
        cell = dict(record(data, "instances", "clk_dly_0"), name="clk_dly_9", pins={"VBN": "VBN_CLK"})
        data["instances"].append(cell)
        record(data, "nets", "VBN_CLK")["iterms"].append(["clk_dly_9", "VBN"])
    code, lines = run(capsys, "--nets", str(dump_variant(tmp_path, stray)))
    assert code == 1
    assert failed(lines) == {"VBN_CLK iterms", "clk_dly_9/VBN"}


# ------------------------------------------------------------------------------
# Abutment limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step, passes", [(0, True), (1, False), (-1, False), (480, False)])
def test_abutment_limit(tmp_path, step, passes):
    def shift(data):
        for name in DATA:
            box = record(data, "instances", name)["bbox"]
            box[0] += step
            box[2] += step
    dump = bn.read_dump(dump_variant(tmp_path, shift))
    item = bn.abutment_item(bn.bias_cells(bn.read_netlist(NETLIST), PORTS, "VBN"), dump)
    assert item.passed == passes


def test_unplaced_cells_do_not_abut(tmp_path):
    def unplace(data):
        for name in DATA:
            record(data, "instances", name)["status"] = "NONE"
    dump = bn.read_dump(dump_variant(tmp_path, unplace))
    item = bn.abutment_item(bn.bias_cells(bn.read_netlist(NETLIST), PORTS, "VBN"), dump)
    assert not item.passed


def test_one_port_cannot_show_abutment():
    bias = bn.bias_cells(bn.read_netlist(NETLIST), PORTS, "VBN")
    item = bn.abutment_item({"VBN_CLK": bias["VBN_CLK"]}, bn.read_dump(GOOD))
    assert not item.passed


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

def refused(capsys, *source: str, netlist: Path = NETLIST, ports=PORTS) -> str:
    code, lines = run(capsys, *source, netlist=netlist, ports=ports)
    assert code == 2
    assert lines[-1] == "BIAS NETS FAIL"
    assert len(lines) == 2 and lines[0].startswith("fail input: ")
    return lines[0]


def test_missing_dump_fails(capsys, tmp_path):
    assert "no dump" in refused(capsys, "--nets", str(tmp_path / "none.json"))


def test_empty_dump_fails(capsys, tmp_path):
    path = tmp_path / "empty.json"
    path.write_text("")
    assert "empty dump" in refused(capsys, "--nets", str(path))


def test_garbled_dump_fails(capsys):
    assert "not JSON" in refused(capsys, "--nets", str(CASES / "garbled.json"))


def test_dump_without_nets_fails(capsys):
    assert "no nets section" in refused(capsys, "--nets", str(CASES / "no_nets.json"))


def test_missing_netlist_fails(capsys, tmp_path):
    assert "no netlist" in refused(capsys, "--nets", str(GOOD), netlist=tmp_path / "none.v")


def test_garbled_netlist_fails(capsys):
    assert "expected one module" in refused(capsys, "--nets", str(GOOD), netlist=CASES / "garbled.v")


def test_netlist_without_port_fails(capsys):
    line = refused(capsys, "--nets", str(GOOD), netlist=CASES / "no_vbn_data.v")
    assert "has no port VBN_DATA" in line


def test_refusal_reaches_report(capsys, tmp_path):
    report = tmp_path / "bias_nets.txt"
    refused(capsys, "--nets", str(tmp_path / "none.json"), "--report", str(report))
    assert report.read_text().splitlines()[-1] == "BIAS NETS FAIL"


# ------------------------------------------------------------------------------
# OpenROAD run
# ------------------------------------------------------------------------------

def fake_openroad(tmp_path: Path, monkeypatch, script: str) -> Path:
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "openroad"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    odb = tmp_path / "block.odb"
    odb.write_bytes(b"odb")
    return odb


def test_missing_openroad_fails(capsys, tmp_path, monkeypatch):
    odb = fake_openroad(tmp_path, monkeypatch, "exit 0\n")
    (tmp_path / "bin" / "openroad").unlink()
    assert "openroad could not start" in refused(capsys, "--odb", str(odb))


def test_openroad_crash_fails(capsys, tmp_path, monkeypatch):
    odb = fake_openroad(tmp_path, monkeypatch, "echo 'odb_nets: cannot read'\nexit 1\n")
    line = refused(capsys, "--odb", str(odb))
    assert "openroad exited with 1" in line and "odb_nets: cannot read" in line


def test_openroad_without_dump_fails(capsys, tmp_path, monkeypatch):
    odb = fake_openroad(tmp_path, monkeypatch, "exit 0\n")
    assert "wrote no dump" in refused(capsys, "--odb", str(odb))


def test_openroad_garbled_dump_fails(capsys, tmp_path, monkeypatch):
    odb = fake_openroad(tmp_path, monkeypatch, 'echo "{" > "$5"\n')
    assert "not JSON" in refused(capsys, "--odb", str(odb))


def test_missing_database_fails(capsys, tmp_path):
    assert "no database" in refused(capsys, "--odb", str(tmp_path / "none.odb"))


def test_dumper_stays_out_of_package():
    assert "plumbdelay.block.odb_nets" not in sys.modules
    assert "odb" not in sys.modules
    assert bn.DUMPER.is_file()
