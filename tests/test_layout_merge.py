"""Finger merging of extracted MOS devices"""

import pytest

from layout.merge import merge_fingers, number, well_junctions

# Two fingers of one 10 um device with drain and source swapped, and a device on another gate
NETLIST = """* ilfd, extracted by Magic
.subckt cell d g s b
X1 d g s b sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=5u l=0.13u pre_layout=0
X2 s g d b sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=2u w=5u l=0.13u pre_layout=0
X3 d other s b sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=5u l=0.13u pre_layout=0
Cw0 d s 1e-15
.ends cell
"""


def devices(lines):
    return [line.split() for line in lines if len(line.split()) > 5 and line.split()[5].startswith("sg13")]


def values(words):
    return {key: number(value) for key, value in (word.split("=") for word in words[6:])}


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers(NETLIST.splitlines()))
    assert len(merged) == 2
    pair = next(words for words in merged if words[2] == "g")
    found = values(pair)
    assert found["w"] == pytest.approx(10e-6)
    assert found["ng"] == 2
    assert found["l"] == pytest.approx(0.13e-6)

    # d collects X1's drain and X2's source, s the others
    assert pair[1] == "d" and pair[3] == "s"
    assert found["ad"] == pytest.approx(0.6e-12)
    assert found["pd"] == pytest.approx(5e-6)
    assert found["as"] == pytest.approx(0.9e-12)
    assert found["ps"] == pytest.approx(5e-6)


def test_other_gate_kept_apart():
    merged = devices(merge_fingers(NETLIST.splitlines()))
    alone = next(words for words in merged if words[2] == "other")
    assert values(alone)["w"] == pytest.approx(5e-6)
    assert values(alone)["ng"] == 1


def test_order_of_lines_does_not_matter():
    lines = NETLIST.splitlines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    first = sorted(" ".join(words[1:]) for words in devices(merge_fingers(lines)))
    second = sorted(" ".join(words[1:]) for words in devices(merge_fingers(swapped)))
    assert first == second


def test_other_lengths_and_wires_kept():
    lines = NETLIST.replace("X3 d other s b sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=5u l=0.13u",
                            "X3 d g s b sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=5u l=0.5u").splitlines()
    merged = merge_fingers(lines)
    assert len(devices(merged)) == 2
    assert "Cw0 d s 1e-15" in merged
    assert merged[1].startswith(".subckt") and merged[-1].startswith(".ends")


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        merge_fingers(["X1 d g s b sg13_lv_nmos l=0.13u"])
    with pytest.raises(ValueError):
        merge_fingers(["X1 d g s b sg13_lv_nmos w=five l=0.13u"])
    with pytest.raises(ValueError):
        merge_fingers(["X1 d g s sg13_lv_nmos w=5u l=0.13u"])


def test_well_junction_known_answer():
    lines = well_junctions([["ring1_p", "2", "5", "4", "10"]])
    well = dict((line.split()[0], line.split()[1:]) for line in lines)

    # 10 um2 and 14 um of p-well edge; 40 um2 and 28 um of nBuLay edge
    assert well["Cwell0"][:2] == ["ring1_p", "vdd18"]
    assert float(well["Cwell0"][2]) == pytest.approx(10 * 0.9672e-15 + 14 * 0.436e-15)
    assert well["Cwellsub0"][:2] == ["vdd18", "vss"]
    assert float(well["Cwellsub0"][2]) == pytest.approx(40 * 0.07013e-15 + 28 * 0.4713e-15)


def test_well_junctions_in_either_order():
    rows = [["ring1_p", "2", "5", "4", "10"], ["vfine", "3", "20", "6", "23"]]
    first = {line.split()[1]: line.split()[3] for line in well_junctions(rows) if line.startswith("Cwell") and "sub" not in line}
    second = {line.split()[1]: line.split()[3] for line in well_junctions(rows[::-1]) if "sub" not in line}
    assert first == second
    assert float(first["vfine"]) > float(first["ring1_p"])


def test_garbled_wells_fail():
    with pytest.raises(ValueError):
        well_junctions([["ring1_p", "2", "5", "4"]])
    with pytest.raises(ValueError):
        well_junctions([["ring1_p", "2", "five", "4", "10"]])
    with pytest.raises(ValueError):
        well_junctions([["ring1_p", "5", "5", "4", "10"]])
