"""Netlist flattening and lv stress tests"""

import numpy as np
import pytest

from measure import MeasureError
from measure.netlist import flatten, lv_stress, read_netlist
from measure.waves import read_raw

BUFFER = """* two-stage buffer
.SUBCKT inv A Y vdd vss PARAMS: w=1u
* pull-down
XMN y a vss vss sg13_lv_nmos w={w} l=0.13u
+ as=0.34p ad=0.34p
* pull-up, continued after a comment
+ ps=2.68u pd=2.68u
xmp y a vdd vdd sg13_lv_pmos w = {2 * w} l=0.13u $ inline comment
cw_y y vss {1f*wire} ; wire load
.ends inv

.subckt buf in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv params: w=2u
xr mid vss vss rppd w=1u l=5u
.ends
"""


def test_two_level_buffer():
    devices = flatten(BUFFER + "xdut a b vdd 0 buf\n")
    assert devices == [
        ("xdut.x1.xmn", "sg13_lv_nmos", ["xdut.mid", "a", "0", "0"]),
        ("xdut.x1.xmp", "sg13_lv_pmos", ["xdut.mid", "a", "vdd", "vdd"]),
        ("xdut.x1.cw_y", "c", ["xdut.mid", "0"]),
        ("xdut.x2.xmn", "sg13_lv_nmos", ["b", "xdut.mid", "0", "0"]),
        ("xdut.x2.xmp", "sg13_lv_pmos", ["b", "xdut.mid", "vdd", "vdd"]),
        ("xdut.x2.cw_y", "c", ["b", "0"]),
        ("xdut.xr", "rppd", ["xdut.mid", "0", "0"]),
    ]


def test_internal_nodes_and_globals():
    text = """.global vss
.subckt cell in out
r1 in inner 1k
r2 inner vss 1k
m1 out inner gnd gnd nch w=1u l=1u
q1 out inner vss npn 2
.ends
.subckt wrapper in out
xc in out cell
.ends
xtop a b wrapper
"""
    devices = flatten(text)
    assert devices[0] == ("xtop.xc.r1", "r", ["a", "xtop.xc.inner"])
    assert devices[1] == ("xtop.xc.r2", "r", ["xtop.xc.inner", "vss"])
    assert devices[2] == ("xtop.xc.m1", "nch", ["b", "xtop.xc.inner", "0", "0"])
    assert devices[3] == ("xtop.xc.q1", "npn", ["b", "xtop.xc.inner", "vss"])
    assert flatten("q2 1 2 0 5 npn 2.0\n") == [("q2", "npn", ["1", "2", "0", "5"])]


def test_kit_devices_stop_even_when_defined():
    text = ".subckt sg13_lv_nmos d g s b\nn1 d g s b psp\n.ends\nxm1 1 2 0 0 sg13_lv_nmos w=1u\n"
    assert flatten(text) == [("xm1", "sg13_lv_nmos", ["1", "2", "0", "0"])]


def test_undefined_subcircuit_is_a_leaf():
    assert flatten("xu1 a b 0 vdd sg13g2_inv_1\n") == [("xu1", "sg13g2_inv_1", ["a", "b", "0", "vdd"])]


def test_prefix_selects_top_instances():
    text = BUFFER + "xdut a b vdd 0 buf\nxload b 0 0 0 sg13_lv_nmos w=1u\nvdd vdd 0 1.2\n"
    assert len(flatten(text)) == 9
    paths = [device[0] for device in flatten(text, "XDUT")]
    assert len(paths) == 7 and all(path.startswith("xdut.") for path in paths)


def test_deck_title_line():
    text = "inverter bench\n" + BUFFER + "xdut a b vdd 0 buf\n.end\nxafter a b vdd 0 buf\n"
    assert len(flatten(text, title_line=True)) == 7
    with pytest.raises(MeasureError):
        flatten(text)


def test_read_netlist_inlines_includes(tmp_path):
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "buf.sp").write_text(BUFFER)
    (tmp_path / "bench.sp").write_text("buffer bench\n.include blocks/buf.sp\nxdut a b vdd 0 buf\n")
    assert len(flatten(read_netlist(tmp_path / "bench.sp"), title_line=True)) == 7
    with pytest.raises(MeasureError, match="cannot read"):
        read_netlist(tmp_path / "absent.sp")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no devices"),
        ("* only a comment\n", "no devices"),
        (BUFFER, "no devices"),
        (BUFFER + "xdut a b vdd buf\n", "3 nodes for the 4 ports"),
        (".subckt open a b\nr1 a b 1k\n", "no .ends"),
        (".ends\n", "without"),
        (".subckt loop a\nx1 a loop\n.ends\nx0 n loop\n", "itself"),
        ("+ w=1u\nr1 a b 1k\n", "continuation"),
        ("a1 in out model\n", "unsupported"),
        ("xonly\n", "nodes"),
        (".subckt twice a\nr1 a 0 1k\n.ends\n.subckt twice a\nr1 a 0 2k\n.ends\n", "twice"),
        ("m1 d g s b\n", "model"),
        ("q1 c b e\n", "model"),
        ("q1 1 2 0 3 4 npn\n", "model"),
        ("r1 a\n", "1 nodes"),
    ],
)
def test_bad_netlists(text, message):
    with pytest.raises(MeasureError, match=message):
        flatten(text)


DEVICES = [
    ("xa.xmn", "sg13_lv_nmos", ["na", "ga", "0", "0"]),
    ("xb.xmp", "sg13_lv_pmos", ["nb", "gb", "vhigh", "vhigh"]),
    ("xc.xhv", "sg13_hv_nmos", ["nc", "gc", "0", "0"]),
]


def synthetic_waves():
    ramp = np.linspace(0, 1, 11)
    return {
        "time": ramp * 1e-9,
        "v(na)": 1.30 * ramp,
        "v(ga)": 0.5 * np.ones(11),
        "v(nb)": 0.0 * ramp,
        "v(gb)": 1.45 - 0.2 * ramp,
        "vhigh": np.full(11, 1.40),
        "v(nc)": np.full(11, 3.0),
        "v(gc)": np.zeros(11),
    }


def test_lv_stress_picks_the_worst_in_either_order():
    waves = synthetic_waves()
    assert lv_stress(DEVICES, waves) == (pytest.approx(1.45), "xb.xmp", ("d", "g"))
    assert lv_stress(DEVICES[::-1], waves) == (pytest.approx(1.45), "xb.xmp", ("d", "g"))

    waves["v(na)"] = 1.50 * np.linspace(0, 1, 11)
    assert lv_stress(DEVICES, waves) == (pytest.approx(1.50), "xa.xmn", ("d", "s"))
    assert lv_stress(DEVICES[::-1], waves) == (pytest.approx(1.50), "xa.xmn", ("d", "s"))


def test_lv_stress_pair_order_within_a_device():
    waves = synthetic_waves()
    waves["vhigh"] = np.full(11, 1.0)
    assert lv_stress(DEVICES[1:2], waves) == (pytest.approx(1.45), "xb.xmp", ("d", "g"))
    waves["v(gb)"] = np.full(11, 0.2)
    waves["v(nb)"] = np.full(11, -0.5)
    assert lv_stress(DEVICES[1:2], waves) == (pytest.approx(1.5), "xb.xmp", ("d", "s"))


@pytest.mark.parametrize("missing", ["v(na)", "v(gb)", "vhigh"])
def test_lv_stress_missing_node(missing):
    waves = synthetic_waves()
    del waves[missing]
    with pytest.raises(MeasureError, match="not among"):
        lv_stress(DEVICES, waves)


def test_lv_stress_bad_waves():
    waves = synthetic_waves()
    waves["v(gb)"] = waves["v(gb)"][:-1]
    with pytest.raises(MeasureError, match="samples"):
        lv_stress(DEVICES, waves)
    waves = synthetic_waves()
    waves["v(ga)"][3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        lv_stress(DEVICES, waves)
    with pytest.raises(MeasureError, match="no sg13_lv"):
        lv_stress(DEVICES[2:], synthetic_waves())


def test_lv_stress_on_kit_inverters(cases):
    devices = flatten(read_netlist(cases / "lv_chain.sp"), "xtop", title_line=True)
    assert [device[0] for device in devices] == ["xtop.xa.xmn", "xtop.xa.xmp", "xtop.xb.xmn", "xtop.xb.xmp"]
    waves = read_raw(cases / "lv_chain.raw")

    # The second inverter runs from the 1.4 V rail, so it holds the worst pair
    middle, out, high = waves["v(xtop.mid)"], waves["v(out)"], waves["v(vhigh)"]
    candidates = {
        ("xtop.xb.xmn", ("d", "s")): np.max(np.abs(out)),
        ("xtop.xb.xmn", ("g", "s")): np.max(np.abs(middle)),
        ("xtop.xb.xmn", ("d", "g")): np.max(np.abs(out - middle)),
        ("xtop.xb.xmp", ("d", "s")): np.max(np.abs(out - high)),
        ("xtop.xb.xmp", ("g", "s")): np.max(np.abs(middle - high)),
        ("xtop.xb.xmp", ("d", "g")): np.max(np.abs(out - middle)),
    }
    worst, path, pair = lv_stress(devices, waves)
    assert worst == pytest.approx(max(candidates.values()), abs=1e-12)
    assert 1.4 < worst < 1.5
    assert candidates[(path, pair)] == pytest.approx(worst, abs=1e-12)


def test_repeated_identical_definition_is_kept_once():
    print("a shared cell defined twice, as a bench netlist repeats it")
    cell = ".subckt inv a y vdd vss\nxn y a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    devices = flatten(cell + cell + "x1 in out vdd 0 inv\n")
    assert [path for path, _, _ in devices] == ["x1.xn"]
