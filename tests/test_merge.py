"""Merging of extracted netlists."""
import pathlib

import pytest

from trisco import merge

CASES = pathlib.Path(__file__).parent / "cases"


def devices(lines):
    return {line.split()[0]: line for line in lines if "sg13_lv" in line}


def field(line, name):
    for word in line.split():
        if word.startswith(name + "="):
            return merge.value(word.split("=", 1)[1])
    raise KeyError(name)


def test_parallel_fingers_merge_in_either_orientation():
    lines = (CASES / "merge_pair.spice").read_text().splitlines()
    out, count, merged = merge.merge_fingers(lines)
    found = devices(out)
    assert set(found) == {"X0", "X2", "X3", "X4"}
    assert merged == 4 and count == 6
    assert field(found["X0"], "w") == pytest.approx(4e-6)
    assert field(found["X0"], "ng") == 2
    assert field(found["X0"], "ad") == pytest.approx(1.06e-12)
    assert field(found["X0"], "as") == pytest.approx(0.76e-12)
    assert field(found["X2"], "w") == pytest.approx(3e-6)


def test_multiplier_counts_as_fingers():
    out, _, _ = merge.merge_fingers((CASES / "merge_pair.spice").read_text().splitlines())
    tail = devices(out)["X3"]
    assert field(tail, "w") == pytest.approx(2e-6)
    assert field(tail, "ng") == 2
    assert " m=" not in tail
    assert field(devices(out)["X4"], "ng") == 1


def test_other_lines_kept():
    out, _, _ = merge.merge_fingers((CASES / "merge_pair.spice").read_text().splitlines())
    assert "C0 outp outn 5e-15" in out
    assert "X5 outp outn cap_cmim l=11u w=11u" in out
    assert out[-1] == ".ends"


def test_garbled_device_fails():
    with pytest.raises(merge.MergeError):
        merge.merge_fingers(["X0 a b c d sg13_lv_nmos l=0.13u"])
    with pytest.raises(merge.MergeError):
        merge.merge_fingers(["X0 a b c d sg13_lv_nmos w=2q l=0.13u"])


def test_netlist_without_devices_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt a b\n.ends\n")
    assert merge.main([str(empty), str(tmp_path / "out.spice")]) == 1


CHAIN = """* bias resistor in three pieces, and its twin
.subckt bank p n off vss
X1 p j1 vss rppd l=7.6u w=0.5u
X2 j2 j1 vss rppd l=7.6u w=0.5u
X3 j2 off vss rppd l=7.6u w=0.5u
X4 n k1 vss rppd l=7.6u w=0.5u
X5 k1 off vss rppd l=7.6u w=0.5u
X6 p off vss rppd l=15.2u w=0.5u
X7 off vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 j1 vss 4e-15
Cw1 j2 p 2e-15
Cw2 p vss 1e-15
.ends
"""


def resistors(lines):
    return {line.split()[0]: line for line in lines if " rppd " in line}


def test_series_pieces_join_and_parallel_ones_share_a_line():
    out, joints, count = merge.merge_resistors(CHAIN.splitlines())
    found = resistors(out)
    assert joints == 3 and count == 3
    assert found["X1"].split()[1:3] == ["p", "off"] and "l=22.8u" in found["X1"]
    assert found["X4"].split()[1:3] == ["n", "off"] and "l=15.2u" in found["X4"]
    assert "m=" not in found["X4"] and set(found) == {"X1", "X4", "X6"}


def test_joint_capacitance_goes_half_to_each_end():
    out, _, _ = merge.merge_resistors(CHAIN.splitlines())
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3])
            for line in out if line.startswith("C")}
    assert caps[("p", "vss")] == pytest.approx(1e-15 + 2e-15)
    assert caps[("off", "vss")] == pytest.approx(2e-15)
    assert caps[("off", "p")] == pytest.approx(1e-15)
    assert sum(caps.values()) == pytest.approx(7e-15 - 1e-15)
    assert out[-1] == ".ends"


def test_equal_parallel_pieces_count_as_copies():
    lines = [".subckt r a b vss", "X1 a b vss rppd l=7.6u w=0.5u", "X2 b a vss rppd l=7.6u w=0.5u",
             "X3 a b vss rppd l=5u w=0.5u", ".ends"]
    out, joints, count = merge.merge_resistors(lines)
    found = resistors(out)
    assert joints == 0 and count == 2
    assert found["X1"].endswith("m=2") and "m=" not in found["X3"]


def test_port_or_device_stops_a_join():
    lines = [".subckt r a j vss", "X1 a j vss rppd l=7.6u w=0.5u", "X2 j b vss rppd l=7.6u w=0.5u",
             "X3 b c vss rppd l=7.6u w=0.5u", "X4 b c vss vss sg13_lv_nmos w=1u l=0.13u", ".ends"]
    _, joints, count = merge.merge_resistors(lines)
    assert joints == 0 and count == 3


def test_bent_piece_fails():
    with pytest.raises(merge.MergeError):
        merge.merge_resistors([".subckt r a b vss", "X1 a b vss rppd l=7.6u w=0.5u b=1", ".ends"])


def test_capacitor_between_two_joints_leaves_no_joint():
    lines = [".subckt t p off vss", "X1 p a vss rppd l=1u w=0.5u", "X2 a b vss rppd l=1u w=0.5u",
             "X3 b off vss rppd l=1u w=0.5u", "C1 a b 1e-15", "C2 b off 1e-15", "C3 a vss 1e-15", ".ends"]
    out, joints, _ = merge.merge_resistors(lines)
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3])
            for line in out if line.startswith("C")}
    assert joints == 2
    assert caps == pytest.approx({("off", "p"): 0.75e-15, ("p", "vss"): 0.75e-15,
                                  ("off", "vss"): 0.25e-15})


def test_floating_node_leaves_its_series_capacitance():
    lines = [".subckt t a b c vss", "X1 a b vss rppd l=1u w=0.5u", "Rfloat0 f 0 1e15",
             "Cw0 f a 2e-15", "Cw1 f b 2e-15", "Cw2 f vss 4e-15", "Cw3 a b 1e-15", ".ends"]
    out, count = merge.eliminate_floating(lines)
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3])
            for line in out if line.startswith("C")}
    assert count == 1 and not any(line.startswith("R") for line in out)
    assert caps == pytest.approx({("a", "b"): 1e-15 + 0.5e-15, ("a", "vss"): 1e-15,
                                  ("b", "vss"): 1e-15})
    assert out[-1] == ".ends"


def test_node_on_a_device_is_kept():
    lines = [".subckt t a vss", "X1 a f vss rppd l=1u w=0.5u", "Rfloat0 f 0 1e15",
             "Cw0 f vss 2e-15", ".ends"]
    out, count = merge.eliminate_floating(lines)
    assert count == 0 and "Rfloat0 f 0 1e15" in out and out[-1] == ".ends"
