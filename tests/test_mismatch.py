import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import mismatch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RULES = [mismatch.Rule("outp", "outn"), mismatch.Rule("inp", "inn", "gate")]


def case_pairs(name, rules=RULES):
    devices = mismatch.read_cell("pair", [CASES / name])
    return devices, mismatch.pairs(devices, rules, "pair")


def shifts(lines):
    """delvto shift and mulu0 of each device path, at leak_side = 1"""
    found = {}
    for line in lines:
        match = re.fullmatch(r"alter @m\.x\.(\S+)\.msky130_fd_pr__\w+\[(\w+)\]=\{(.*)\*leak_side\}", line)
        path, parameter, value = match.groups()
        value = re.sub(r"^@\S+\[delvto\]", "", value)
        found.setdefault(path, {})[parameter] = float(eval(value))
    return found


# READING
def test_sizes_come_from_the_instance_parameters():
    devices, _ = case_pairs("mismatch_pair.spice")
    sizes = {device.path: (device.model, device.w, device.l, device.nf) for device in devices}
    assert sizes["xsp.xn"] == ("sky130_fd_pr__nfet_01v8", 2, 0.15, 1)
    assert sizes["xsn.xp"] == ("sky130_fd_pr__pfet_01v8", 4, 0.15, 1)
    assert sizes["xm2"] == ("sky130_fd_pr__pfet_01v8_lvt", 10, 0.5, 2)


def test_nets_are_seen_from_the_cell():
    devices, _ = case_pairs("mismatch_pair.spice")
    switch = next(device for device in devices if device.path == "xsn.xn")
    assert (switch.drain, switch.gate, switch.source, switch.bulk) == ("outn", "en", "ref", "vss")


# PAIRING
def test_known_pairs():
    _, found = case_pairs("mismatch_pair.spice")
    assert {(p.path, n.path) for p, n in found} == {("xsp.xn", "xsn.xn"), ("xsp.xp", "xsn.xp"), ("xm1", "xm2")}


def test_unequal_fingers_do_not_pair():
    with pytest.raises(mismatch.NetlistError, match="0 devices mirror xm1"):
        case_pairs("mismatch_unpaired.spice", [mismatch.Rule("inp", "inn", "gate")])


def test_rule_on_an_absent_net_fails():
    with pytest.raises(mismatch.NetlistError, match="no device"):
        case_pairs("mismatch_pair.spice", [mismatch.Rule("busp", "busn")])


# ERRORS
def test_known_three_sigma_numbers():
    _, found = case_pairs("mismatch_pair.spice")
    values = shifts(mismatch.alter_lines("x.", found, "*leak_side"))
    # 3 sqrt(2)/2 sigma per side, from the kit's slopes over sqrt(W L), worked by hand
    expected = {
        "xsp.xn": (-0.01300, 1.01333), "xsn.xn": (0.01300, 0.98667),
        "xsp.xp": (0.01604, 1.01217), "xsn.xp": (-0.01604, 0.98783),
        "xm1": (0.01318, 1.00350), "xm2": (-0.01318, 0.99650),
    }
    for path, (delvto, mulu0) in expected.items():
        assert values[path]["delvto"] == pytest.approx(delvto, rel=0.01), path
        assert values[path]["mulu0"] == pytest.approx(mulu0, rel=1e-4), path


def test_error_is_added_to_the_kit_shift():
    _, found = case_pairs("mismatch_pair.spice")
    line = mismatch.alter_lines("x.", found[:1])[0]
    assert line == ("alter @m.x.xsp.xn.msky130_fd_pr__nfet_01v8[delvto]="
                    "{@m.x.xsp.xn.msky130_fd_pr__nfet_01v8[delvto]-0.01300}")


# FAILURES
def test_missing_netlist_fails():
    with pytest.raises(mismatch.NetlistError, match="can't read"):
        mismatch.read_cell("pair", [CASES / "no_such_netlist.spice"])


def test_garbled_netlist_fails():
    with pytest.raises(mismatch.NetlistError, match="has no .ends"):
        mismatch.read_cell("pair", [CASES / "mismatch_garbled.spice"])


def test_unfinished_expression_fails(tmp_path):
    netlist = tmp_path / "closed.spice"
    netlist.write_text((CASES / "mismatch_garbled.spice").read_text() + ".ends pair\n")
    with pytest.raises(mismatch.NetlistError, match="can't read the expression"):
        mismatch.read_cell("pair", [netlist])


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt pair a b\nxu a b other_cell\n.ends pair\n")
    with pytest.raises(mismatch.NetlistError, match="no netlist defines"):
        mismatch.read_cell("pair", [netlist])


def test_main_writes_nothing_for_a_missing_netlist(tmp_path):
    with pytest.raises(mismatch.NetlistError):
        mismatch.main(tmp_path / "out", tmp_path / "no_spice")
    assert not (tmp_path / "out" / "mismatch_hold.inc").exists()


# PROJECT NETLISTS
@pytest.mark.parametrize("cell", sorted(mismatch.CELLS))
def test_project_pairs_match_in_size(cell):
    found = mismatch.cell_pairs(cell)
    assert found
    for p_device, n_device in found:
        assert (p_device.model, p_device.w, p_device.l, p_device.nf) == \
            (n_device.model, n_device.w, n_device.l, n_device.nf)


# GROUP RUNS
def test_groups_split_the_element_pairs():
    groups = mismatch.group_pairs()
    named = [pair for name, found in groups.items() if name not in ("ota_inner", "drivers") for pair in found]
    assert len(named) == len(set(named)) == len(mismatch.cell_pairs("element"))
    assert {(p.path, n.path) for p, n in groups["s7"]} == {("xs7p.xn", "xs7n.xn"), ("xs7p.xp", "xs7n.xp")}
    assert ("xota.xms1", "xota.xms2") in {(p.path, n.path) for p, n in groups["ota_inner"]}
    assert all(p.path != "xota.xm1" for p, _ in groups["ota_inner"])


def test_group_file_scales_each_group_alone(tmp_path):
    target = tmp_path / "groups.inc"
    mismatch.write_groups(target)
    text = target.read_text()
    assert ".param pair_bottom=0 " in text and ".csparam pair_drivers={pair_drivers}" in text
    driver = [line for line in text.splitlines() if "xe0.xctl.xm55." in line]
    assert driver and all(line.endswith("*pair_drivers}") for line in driver)
    switch = [line for line in text.splitlines() if ".xs7n.xn." in line and "[delvto]" in line]
    assert len(switch) == 1 and re.search(r"\+0\.\d+\*pair_s7\}$", switch[0])


def test_groups_fail_without_element_ctl(tmp_path):
    for name in ("element.spice", "otacal.spice"):
        (tmp_path / name).write_text((mismatch.SPICE / name).read_text())
    with pytest.raises(mismatch.NetlistError):
        mismatch.group_pairs(tmp_path)


# EXTRACTED NETLISTS
def extracted(name, rules=RULES):
    return mismatch.simulated_pairs("pair", CASES / name, [CASES / "mismatch_pair.spice"], rules)


def test_extracted_pairs_follow_the_schematic():
    found = extracted("mismatch_extracted.spice")
    assert [(p.fingers, n.fingers) for p, n in found] == [
        (("x0",), ("x2",)), (("x1",), ("x3",)), (("x4", "x5"), ("x6", "x7"))]


def test_fingers_merge_to_the_schematic_width():
    found = extracted("mismatch_extracted.spice")
    p_device, n_device = found[2]
    assert (p_device.model, p_device.w, p_device.l, p_device.mult) == ("sky130_fd_pr__pfet_01v8_lvt", 10, 0.5, 1)
    assert n_device.w == 10


def test_every_finger_gets_the_error_of_the_whole_device():
    values = shifts(mismatch.alter_lines("x.", extracted("mismatch_extracted.spice"), "*leak_side"))
    # the schematic's figures: 10/0.5 um in two fingers reads as one 10/0.5 um device, not as 5/0.5 um
    expected = {
        "x0": (-0.01300, 1.01333), "x2": (0.01300, 0.98667),
        "x1": (0.01604, 1.01217), "x3": (-0.01604, 0.98783),
        "x4": (0.01318, 1.00350), "x5": (0.01318, 1.00350),
        "x6": (-0.01318, 0.99650), "x7": (-0.01318, 0.99650),
    }
    assert set(values) == set(expected)
    for path, (delvto, mulu0) in expected.items():
        assert values[path]["delvto"] == pytest.approx(delvto, rel=0.01), path
        assert values[path]["mulu0"] == pytest.approx(mulu0, rel=1e-4), path


def test_schematic_netlist_keeps_its_paths():
    found = mismatch.simulated_pairs("pair", CASES / "mismatch_pair.spice", [CASES / "mismatch_pair.spice"], RULES)
    assert {(p.path, n.path) for p, n in found} == {("xsp.xn", "xsn.xn"), ("xsp.xp", "xsn.xp"), ("xm1", "xm2")}
    assert all(not p.fingers and not n.fingers for p, n in found)


def test_missing_partner_fails():
    with pytest.raises(mismatch.NetlistError, match="no extracted device for xsn.xp"):
        extracted("mismatch_extracted_missing.spice")


def test_garbled_extraction_fails():
    with pytest.raises(mismatch.NetlistError, match="x5 has 3 pins"):
        extracted("mismatch_extracted_garbled.spice")


def test_fingers_short_of_the_schematic_width_fail(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text((CASES / "mismatch_extracted.spice").read_text().replace(
        "X7 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt", "X7 dn inn tail vdd sky130_fd_pr__pfet_01v8"))
    with pytest.raises(mismatch.NetlistError, match="fingers of xm2 add up to W = 5"):
        mismatch.simulated_pairs("pair", netlist, [CASES / "mismatch_pair.spice"], RULES)


def test_parallel_schematic_devices_are_ambiguous(tmp_path):
    # two input pairs of different widths side by side: their fingers can't be told apart once extracted
    schematic = tmp_path / "twins.spice"
    schematic.write_text((CASES / "mismatch_pair.spice").read_text().replace(
        "xtail tail", "xm1b dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5\n"
                      "xm2b dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5\nxtail tail"))
    assert len(mismatch.pairs(mismatch.read_cell("pair", [schematic]), RULES, "pair")) == 4
    with pytest.raises(mismatch.NetlistError, match="xm1 is ambiguous, 2 schematic devices"):
        mismatch.simulated_pairs("pair", CASES / "mismatch_extracted.spice", [schematic], RULES)


def test_element_netlist_as_signoff_writes_it_gives_the_same_includes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((mismatch.SPICE / name).read_text() for name in ("element.spice", "otacal.spice")))
    mismatch.write_includes(tmp_path / "netlist", netlist=netlist)
    mismatch.main(tmp_path / "schematic")
    for name in ("mismatch_hold.inc", "mismatch_ripple.inc"):
        assert (tmp_path / "netlist" / name).read_bytes() == (tmp_path / "schematic" / name).read_bytes()



# MODEL GROUPS
def element_netlist(tmp_path):
    netlist = tmp_path / "element.spice"
    netlist.write_text("".join((mismatch.SPICE / name).read_text() for name in ("element.spice", "otacal.spice")))
    return netlist


def test_element_groups_follow_the_simulated_netlist(tmp_path):
    names = ("cf_p1", "sh", "s7", "ota_inner")
    found = mismatch.element_groups(element_netlist(tmp_path), names)
    expected = mismatch.group_pairs()
    for name in names:
        assert [(p.path, n.path) for p, n in found[name]] == [(p.path, n.path) for p, n in expected[name]]


def test_element_group_file_has_one_multiplier_a_group(tmp_path):
    path = tmp_path / "groups.inc"
    mismatch.write_element_groups(path, element_netlist(tmp_path), ("cf_p1", "sh"))
    text = path.read_text()
    assert ".param pair_cf_p1=0 pair_sh=0" in text
    # two transmission gates a side on cf_p1, each an n and a p device, two alter lines a device
    assert len(re.findall(r"\*pair_cf_p1\}", text)) == 8


def test_unknown_element_group_fails(tmp_path):
    with pytest.raises(mismatch.NetlistError):
        mismatch.element_groups(element_netlist(tmp_path), ("no_such_group",))
