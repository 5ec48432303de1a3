# ------------------------------------------------------------------------------
# test_delay_candidate.py   delay-cell sizes, netlists and bench decks
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from plumbdelay import bench
from plumbdelay.delay import candidate, decks
from plumbdelay.delay.candidate import CandidateError, Device, Resistor

ROOT     = Path(__file__).resolve().parents[1]
TOPOLOGY = ROOT / "study" / "topology"
CASES    = Path(__file__).resolve().parent / "cases" / "delay"
E3       = CASES / "e3.toml"
NMOS     = "sg13_lv_nmos"
PMOS     = "sg13_lv_pmos"

E3_DEVICES = [
    Device("switch_n", NMOS, "starved", "A",       "foot", "VBN", 1.3),
    Device("starve_n", NMOS, "foot",    "VDD",     "tail", "VBN", 1.0,  0.9),
    Device("switch_p", PMOS, "starved", "A",       "head", "VDD", 2.6),
    Device("starve_p", PMOS, "head",    "bias",    "VDD",  "VDD", 2.95, 0.3),
    Device("diode_p",  PMOS, "bias",    "bias",    "VDD",  "VDD", 1.0,  0.3),
    Device("bias_n",   NMOS, "bias",    "VDD",     "VSS",  "VBN", 0.25, 0.9),
    Device("n_out_1",  NMOS, "out_1",   "starved", "VSS",  "VSS", 0.5),
    Device("p_out_1",  PMOS, "out_1",   "starved", "VDD",  "VDD", 1.0),
    Device("n_out_2",  NMOS, "Y",       "out_1",   "VSS",  "VSS", 1.6),
    Device("p_out_2",  PMOS, "Y",       "out_1",   "VDD",  "VDD", 3.2),
]


def plain(**starved):
    """A one-stage plain cell, with starved-stage entries replaced or added."""
    table = {
        "kind":     "plain",
        "switch_n": {"w": 1.0},
        "switch_p": {"w": 0.5},
        "starve_n": {"w": 1.0, "l": 0.9},
    }
    return {"name": "T", "starved": table | starved}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_e3_devices():
    found = candidate.read(E3)
    assert found.name == "E3"
    assert found.kind == "mirror"
    assert found.stages == 3
    assert found.devices == E3_DEVICES
    assert found.resistors == [Resistor("degeneration", "tail", "VSS", 0.5, 0.5)]


@pytest.mark.parametrize("path", [E3, TOPOLOGY / "e3.toml"], ids=["frozen", "study"])
def test_e3_bodies_and_gates(path):
    devices = {device.name: device for device in candidate.read(path).devices}
    assert {"switch_n", "starve_n", "switch_p", "starve_p", "diode_p", "bias_n"} <= set(devices)
    for name in ("switch_n", "starve_n", "bias_n"):
        assert devices[name].body == "VBN"
    for device in devices.values():
        if device.model == PMOS:
            assert device.body == "VDD"
        elif device.name.startswith(("n_in_", "n_out_")):
            assert device.body == "VSS"
    assert devices["starve_n"].gate == "VDD"
    assert devices["bias_n"].gate == "VDD"


def test_e3_sums():
    found = candidate.read(E3)
    inverters = 0.5 + 1.0 + 1.6 + 3.2
    assert found.sum_w == pytest.approx(1.3 + 1.0 + 2.6 + 2.95 + 1.0 + 0.25 + inverters)
    assert found.sum_wl == pytest.approx(1.3 * 0.13 + 1.0 * 0.9 + 2.6 * 0.13 + 2.95 * 0.3
                                         + 1.0 * 0.3 + 0.25 * 0.9 + inverters * 0.13)


def test_plain_single_stage():
    found = candidate.build(plain())
    devices = {device.name: device for device in found.devices}
    assert found.stages == 1
    assert sorted(devices) == ["starve_n", "switch_n", "switch_p"]
    assert devices["switch_n"] == Device("switch_n", NMOS, "Y", "A", "foot", "VBN", 1.0)
    assert devices["starve_n"] == Device("starve_n", NMOS, "foot", "VDD", "VSS", "VBN", 1.0, 0.9)
    assert devices["switch_p"] == Device("switch_p", PMOS, "Y", "A", "VDD", "VDD", 0.5)
    assert found.resistors == []


def test_plain_with_starved_rise():
    found = candidate.build(plain(starve_p={"w": 0.6, "l": 0.3}))
    devices = {device.name: device for device in found.devices}
    assert devices["switch_p"] == Device("switch_p", PMOS, "Y", "A", "head", "VDD", 0.5)
    assert devices["starve_p"] == Device("starve_p", PMOS, "head", "VSS", "VDD", "VDD", 0.6, 0.3)


def test_even_stages_refused():
    with pytest.raises(CandidateError, match="2 stages would make the cell non-inverting"):
        candidate.read(CASES / "even.toml")


def test_odd_stages_with_input_accepted():
    found = candidate.read(CASES / "odd.toml")
    devices = {device.name: device for device in found.devices}
    assert found.stages == 3
    assert devices["n_in_1"] == Device("n_in_1", NMOS, "in_1", "A", "VSS", "VSS", 0.3)
    assert devices["p_in_1"] == Device("p_in_1", PMOS, "in_1", "A", "VDD", "VDD", 0.6)
    assert devices["switch_n"].gate == "in_1"
    assert devices["n_out_1"].drain == "Y"


def degenerated(stages=3, outputs=2, **starved):
    """A degenerated section of equal stages, with starved-stage entries replaced or added."""
    table = {
        "kind":         "degenerated",
        "degeneration": {"w": 0.5, "l": 0.5},
        "stage":        [{"n": {"w": 0.8, "l": 0.25}, "p": {"w": 3.0}} for _ in range(stages)],
    }
    return {"name": "T", "starved": table | starved, "output": [{"wn": 1.0, "wp": 2.0}] * outputs}


def test_degenerated_stages():
    found = candidate.build(degenerated())
    devices = {device.name: device for device in found.devices}
    assert found.stages == 5
    assert devices["slow_n_1"] == Device("slow_n_1", NMOS, "slow_1", "A", "tail_1", "VBN", 0.8, 0.25)
    assert devices["slow_p_1"] == Device("slow_p_1", PMOS, "slow_1", "A", "VDD", "VDD", 3.0)
    assert devices["slow_n_2"] == Device("slow_n_2", NMOS, "slow_2", "slow_1", "tail_2", "VBN", 0.8, 0.25)
    assert devices["slow_n_3"].drain == "starved" and devices["slow_n_3"].gate == "slow_2"
    assert devices["n_out_1"].gate == "starved"
    assert found.resistors == [Resistor(f"degeneration_{index}", f"tail_{index}", "VSS", 0.5, 0.5)
                               for index in (1, 2, 3)]
    assert found.first_slow == "slow_1"
    assert not any(name.startswith(("switch", "starve")) for name in devices)


def test_degeneration_bars_in_series():
    found = candidate.build(degenerated(stages=1, degeneration={"w": 0.5, "l": 1.0, "bars": 3}))
    assert found.resistors == [Resistor("degeneration_1_1", "tail_1", "tail_1_1", 0.5, 1.0),
                               Resistor("degeneration_1_2", "tail_1_1", "tail_1_2", 0.5, 1.0),
                               Resistor("degeneration_1_3", "tail_1_2", "VSS", 0.5, 1.0)]


@pytest.mark.parametrize("bars", [0, 1.5, True, "3"])
def test_degeneration_bars_must_be_a_count(bars):
    with pytest.raises(candidate.CandidateError, match="bars"):
        candidate.build(degenerated(degeneration={"w": 0.5, "l": 0.5, "bars": bars}))


def test_degenerated_single_stage_drives_y():
    found = candidate.build(degenerated(stages=1, outputs=0))
    assert found.stages == 1
    assert {device.name: device.drain for device in found.devices} == {"slow_n_1": "Y", "slow_p_1": "Y"}
    assert found.first_slow == "Y"


@pytest.mark.parametrize("stages, outputs", [(2, 2), (4, 0), (3, 1)])
def test_degenerated_even_count_refused(stages, outputs):
    with pytest.raises(CandidateError, match="non-inverting"):
        candidate.build(degenerated(stages, outputs))


@pytest.mark.parametrize("starved, message", [
    ({"stage": []},                                 "needs a list of stages"),
    ({"stage": {"n": {"w": 1}}},                    "needs a list of stages"),
    ({"stage": [{"n": {"w": 0.8}}]},                "stage 1 p is not a table"),
    ({"stage": [{"n": {"w": 0.8}, "p": {"w": 1}, "q": {"w": 1}}]}, "stage 1 takes no q"),
    ({"stage": [{"n": {"w": 0.14}, "p": {"w": 1}}]}, "under the least"),
    ({"degeneration": None},                        "needs its degeneration"),
    ({"switch_n": {"w": 1.0}},                      "takes no switch_n"),
])
def test_degenerated_refused(starved, message):
    data = degenerated(stages=1, outputs=0)
    data["starved"] |= starved
    if starved.get("degeneration", 0) is None:
        del data["starved"]["degeneration"]
    with pytest.raises(CandidateError, match=message):
        candidate.build(data)


def test_mirror_starving_order():
    data = candidate.load(E3)
    data["starved"]["order"] = "starving"
    devices = {device.name: device for device in candidate.build(data).devices}
    assert devices["starve_n"] == Device("starve_n", NMOS, "starved", "VDD", "foot", "VBN", 1.0, 0.9)
    assert devices["switch_n"] == Device("switch_n", NMOS, "foot", "A", "tail", "VBN", 1.3)
    assert devices["starve_p"] == Device("starve_p", PMOS, "starved", "bias", "head", "VDD", 2.95, 0.3)
    assert devices["switch_p"] == Device("switch_p", PMOS, "head", "A", "VDD", "VDD", 2.6)


@pytest.mark.parametrize("order, message", [("rail", "none of switch, starving")])
def test_bad_order_refused(order, message):
    data = candidate.load(E3)
    data["starved"]["order"] = order
    with pytest.raises(CandidateError, match=message):
        candidate.build(data)


def test_plain_takes_no_starving_order():
    with pytest.raises(CandidateError, match="takes no order"):
        candidate.build(plain(order="starving"))


def test_mirror_decoupled():
    data = candidate.load(E3)
    data["starved"]["decouple"] = {"w": 4.0, "l": 5.0}
    devices = {device.name: device for device in candidate.build(data).devices}
    assert devices["decouple"] == Device("decouple", PMOS, "VDD", "bias", "VDD", "VDD", 4.0, 5.0)


def test_kit_section():
    found = candidate.build({"name": "K", "starved": {"kind": "kit", "kit_cell": "sg13g2_dlygate4sd1_1"}})
    assert found.kind == "kit" and found.devices == [] and found.stages == 0


@pytest.mark.parametrize("data, message", [
    ({"starved": {"kind": "kit", "kit_cell": "nokit_dlygate"}}, "none of"),
    ({"starved": {"kind": "kit"}},                                "none of"),
    ({"starved": {"kind": "kit", "kit_cell": "sg13g2_dlygate4sd1_1"}, "output": [{"wn": 1, "wp": 2}]},
     "takes no inverters"),
])
def test_kit_section_refused(data, message):
    with pytest.raises(CandidateError, match=message):
        candidate.build({"name": "K"} | data)


def test_kit_subcircuit_read_whole():
    text = candidate.kit_subcircuit("cell_a", CASES / "kit_cells.spice")
    assert text.splitlines()[0] == ".subckt cell_a X A VDD VSS"
    assert text.splitlines()[-1] == ".ends cell_a"
    assert candidate.kit_sizes(text) == [pytest.approx((1.0, 0.5)), pytest.approx((0.42, 0.13))]


@pytest.mark.parametrize("name, message", [
    ("cell_b", "has no w or l"),
    ("cell_c", "has no .ends"),
    ("cell_d", "no subcircuit cell_d"),
])
def test_kit_subcircuit_refused(name, message):
    with pytest.raises(CandidateError, match=message):
        candidate.kit_sizes(candidate.kit_subcircuit(name, CASES / "kit_cells.spice"))


def test_kit_netlist_missing_fails(tmp_path):
    with pytest.raises(CandidateError, match="kit netlist: .* no netlist"):
        candidate.kit_subcircuit("cell_a", tmp_path / "absent.spice")


def test_kit_netlist_wraps_the_kit_cell():
    found = candidate.build({"name": "K", "starved": {"kind": "kit", "kit_cell": "sg13g2_dlygate4sd3_1"}})
    text = candidate.netlist(found)
    assert text.startswith(".subckt pd_dlys_1 A Y VBN VDD VSS\nXkit Y A VDD VSS sg13g2_dlygate4sd3_1\n")
    assert ".subckt sg13g2_dlygate4sd3_1 X A VDD VSS" in text
    # By hand from the kit's sg13g2_dlygate4sd3_1: four PMOS and four NMOS.
    assert found.sum_wl == pytest.approx(1.12 * 0.13 + 2 * 1.0 * 0.5 + 0.42 * 0.13
                                         + 0.74 * 0.13 + 2 * 0.42 * 0.5 + 0.42 * 0.13)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CandidateError, match="no sizes file"):
        candidate.read(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(CandidateError, match="garbled"):
        candidate.read(CASES / "garbled.toml")


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("starved", [
    {"switch_n": {"w": 0.15}},
    {"switch_n": {"w": 0.15, "l": 0.13}},
    {"degeneration": {"w": 0.5, "l": 0.5}},
], ids=["least_width", "least_length", "least_rsil"])
def test_sizes_at_limit_accepted(starved):
    candidate.build(plain(**starved))


@pytest.mark.parametrize("starved, message", [
    ({"switch_n": {"w": 0.14}},                 "under the least 0.15"),
    ({"switch_n": {"w": 0.15, "l": 0.12}},      "under the least 0.13"),
    ({"switch_n": {"w": 1.005}},                "off the 0.01 um grid"),
    ({"starve_n": {"w": 1.0, "l": 0.905}},      "off the 0.01 um grid"),
    ({"degeneration": {"w": 0.49, "l": 0.5}},   "under the least 0.5"),
    ({"degeneration": {"w": 0.5, "l": 0.49}},   "under the least 0.5"),
    ({"switch_n": {"w": "1.0"}},                "not a number"),
    ({"switch_n": {"w": True}},                 "not a number"),
    ({"switch_n": {"w": float("nan")}},         "not a number"),
    ({"switch_n": {"l": 0.13}},                 "has no w"),
    ({"switch_n": 1.0},                         "not a table"),
    ({"diode_p": {"w": 1.0}},                   "takes no diode_p"),
    ({"starve_p": {"w": 0.14}},                 "under the least 0.15"),
    ({"kind": "cascode"},                       "none of plain, mirror"),
    ({"kind": "mirror"},                        "starved starve_p is not a table"),
], ids=["width", "length", "grid", "length_grid", "rsil_width", "rsil_length", "text", "bool",
        "nan", "no_width", "not_table", "unknown_key", "narrow_starve_p", "unknown_kind",
        "missing_device"])
def test_bad_sizes_refused(starved, message):
    with pytest.raises(CandidateError, match=message):
        candidate.build(plain(**starved))


@pytest.mark.parametrize("inverter, message", [
    ({"wn": 0.14, "wp": 0.3},  "under the least 0.15"),
    ({"wn": 0.15, "wp": 0.14}, "under the least 0.15"),
    ({"wn": 0.15},             "has no wp"),
], ids=["wn", "wp", "no_wp"])
def test_bad_inverter_refused(inverter, message):
    data = plain() | {"input": [{"wn": 0.3, "wp": 0.6}], "output": [inverter]}
    with pytest.raises(CandidateError, match=message):
        candidate.build(data)


@pytest.mark.parametrize("key", ["name", "starved"])
def test_missing_key_refused(key):
    data = plain()
    del data[key]
    with pytest.raises(CandidateError, match=f"no {key}"):
        candidate.build(data)


def test_read_names_file_on_error(tmp_path):
    path = tmp_path / "narrow.toml"
    path.write_text('name = "N"\n[starved]\nkind = "plain"\nswitch_n = { w = 0.14 }\n'
                    'switch_p = { w = 0.5 }\nstarve_n = { w = 1.0 }\n')
    with pytest.raises(CandidateError, match="narrow.toml: starved switch_n"):
        candidate.read(path)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_kit_netlist():
    lines = candidate.netlist(candidate.read(E3)).splitlines()
    assert lines[0] == ".subckt pd_dlys_1 A Y VBN VDD VSS"
    assert lines[-1] == ".ends pd_dlys_1"
    body = lines[1:-1]
    assert all(line.startswith("X") for line in body)
    assert "Xswitch_n starved A foot VBN sg13_lv_nmos w=1.30u l=0.13u ng=1" in body
    assert "Xstarve_p head bias VDD VDD sg13_lv_pmos w=2.95u l=0.30u ng=1" in body
    assert "Xdegeneration tail VSS VSS rsil w=0.50u l=0.50u" in body
    assert len(body) == len(E3_DEVICES) + 1


def test_schematic_netlist():
    lines = candidate.netlist(candidate.read(E3), form="schematic").splitlines()
    assert lines[0] == ".subckt pd_dlys_1 A Y VBN VDD VSS"
    assert lines[-1] == ".ends pd_dlys_1"
    mos = [line for line in lines if re.search(r"sg13_lv_[np]mos", line)]
    assert len(mos) == len(E3_DEVICES)
    assert all(line.startswith("M") for line in mos)
    assert "Mbias_n bias VDD VSS VBN sg13_lv_nmos w=0.25u l=0.90u ng=1" in mos
    assert "Xdegeneration tail VSS VSS rsil w=0.50u l=0.50u" in lines


def test_unknown_form_refused():
    with pytest.raises(CandidateError, match="no netlist form"):
        candidate.netlist(candidate.read(E3), form="layout")


@pytest.mark.parametrize("name", ["e3.toml", "a.toml"])
def test_default_cell_name(name):
    found = candidate.read(TOPOLOGY / name)
    assert found.cell == "pd_dlys_1"
    assert re.findall(r"^\.(?:subckt|ends) (\S+)", candidate.netlist(found), re.M) == ["pd_dlys_1"] * 2


def test_cell_name_from_sizes():
    text = candidate.netlist(candidate.read(CASES / "odd.toml"))
    assert text.startswith(".subckt pd_dlys_2 A Y VBN VDD VSS\n")
    assert text.endswith(".ends pd_dlys_2\n")
    assert "pd_dlys_1" not in text


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

def test_driver_from_sizes():
    lines = candidate.driver(ROOT / "cells" / "pd_inv_1.toml").splitlines()
    assert lines == [
        ".subckt pd_inv_1 A Y VDD VSS",
        "Xn Y A VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=1",
        "Xp Y A VDD VDD sg13_lv_pmos w=2.30u l=0.13u ng=1",
        ".ends pd_inv_1",
    ]


def test_driver_missing_file(tmp_path):
    with pytest.raises(CandidateError, match="no sizes file"):
        candidate.driver(tmp_path / "absent.toml")


def test_driver_garbled_file():
    with pytest.raises(CandidateError, match="garbled"):
        candidate.driver(CASES / "garbled.toml")


def test_driver_narrow_refused(tmp_path):
    path = tmp_path / "narrow.toml"
    path.write_text('name = "pd_inv_1"\nwn = 0.14\nwp = 2.30\n')
    with pytest.raises(CandidateError, match="under the least 0.15"):
        candidate.driver(path)


# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

CELL  = "pd_dlys_1"
KINDS = sorted(decks.DECKS)


def deck(kind):
    return decks.DECKS[kind](CELL)


def instances(text):
    """Instance lines of the delay cell or its driver, as token lists."""
    found = []
    for line in bench.statements(text):
        tokens = line.split()
        if tokens[0].lower().startswith("x") and {CELL, decks.DRIVER} & set(tokens):
            found.append(tokens)
    return found


@pytest.mark.parametrize("kind", KINDS)
def test_deck_title_and_end(kind):
    lines = deck(kind).splitlines()
    assert lines[0].strip()
    assert not lines[0].startswith("*")
    assert lines[-1] == ".end"
    assert lines.count(".end") == 1


@pytest.mark.parametrize("kind", KINDS)
def test_deck_leaves_corner_to_signoff(kind):
    for line in bench.statements(deck(kind))[1:]:
        keyword = line.split()[0].lower()
        assert keyword not in (".lib", ".include", ".inc", ".temp"), line
        assert not re.match(r"\.param\s+vdd\s*=", line, re.I), line


@pytest.mark.parametrize("kind", KINDS)
def test_deck_supplies_at_vdd(kind):
    text = deck(kind)
    sources = {}
    for line in bench.statements(text)[1:]:
        tokens = line.split()
        if tokens[0].lower().startswith("v"):
            sources[tokens[1]] = " ".join(tokens[3:])

    # Supply pin is fourth on the delay cell and third on the driver
    supplies = {tokens[4] if CELL in tokens else tokens[3] for tokens in instances(text)}
    assert supplies
    for node in supplies:
        assert sources[node].startswith("{vdd"), node


@pytest.mark.parametrize("kind", KINDS)
def test_deck_no_multiplier(kind):
    found = instances(deck(kind))
    assert found
    for tokens in found:
        assert not any(token.lower().startswith("m=") for token in tokens), tokens


def test_pair_load_points():
    lines = bench.statements(deck("pair_load"))
    firsts = [line.split()[0].removeprefix("x1_") for line in lines if line.startswith("x1_")]
    points = {f"{ramp}_{load}_{trim}" for ramp in decks.RAMPS for load in decks.LOADS for trim in decks.TRIMS}
    chains = {f"chain_{ramp}_{trim}" for ramp in decks.RAMPS for trim in decks.TRIMS}

    assert len(firsts) == len(points) + len(chains)
    assert len(points) == len(decks.RAMPS) * len(decks.LOADS) * len(decks.TRIMS)
    assert len(chains) == len(decks.RAMPS) * len(decks.TRIMS)
    assert len(set(firsts)) == len(firsts)
    assert set(firsts) == points | chains

    measures = [re.match(r"\.meas tran (\w+)", line).group(1) for line in lines if line.startswith(".meas")]
    assert sorted(measures) == sorted(f"{edge}_{tag}" for edge in ("rise", "fall") for tag in points | chains)


def test_committed_decks_match_generator(tmp_path):
    for path in decks.write(CELL, tmp_path):
        committed = ROOT / "benches" / path.name
        assert committed.is_file(), f"{committed} is not committed"
        assert committed.read_text() == path.read_text(), f"{committed} differs from the generator"
