"""Waveform reader tests"""

import numpy as np
import pytest

from measure import MeasureError
from measure.waves import read_raw, read_table

NAMES = ["time", "v(in)", "v(out)", "v(xf.half)", "i(v1)"]
TAU = 1e-9


def check_rc_step(vectors):
    assert list(vectors) == NAMES
    time = vectors["time"]

    # Compare with the RC response to a step at the ramp midpoint
    late = time > 0.2e-9
    expected = 1 - np.exp(-(time[late] - 5e-12) / TAU)
    assert np.max(np.abs(vectors["v(out)"][late] - expected)) < 5e-4

    # Check the divider and the source current sign
    assert vectors["v(xf.half)"][-1] == pytest.approx(0.5, abs=1e-9)
    drawn = (1 - vectors["v(out)"][-1]) / 1e3 + 1 / 20e3
    assert vectors["i(v1)"][-1] == pytest.approx(-drawn, rel=1e-4)


def test_binary_raw(cases):
    check_rc_step(read_raw(cases / "rc_step.raw"))


def test_ascii_raw_matches_binary(cases):
    ascii_vectors = read_raw(cases / "rc_step_ascii.raw")
    check_rc_step(ascii_vectors)
    binary_vectors = read_raw(cases / "rc_step.raw")
    for name in NAMES:
        assert np.allclose(ascii_vectors[name], binary_vectors[name], rtol=1e-12, atol=1e-18)


def test_table_matches_raw(cases):
    table = read_table(cases / "rc_step.txt")
    check_rc_step(table)
    binary_vectors = read_raw(cases / "rc_step.raw")
    for name in NAMES:
        assert np.allclose(table[name], binary_vectors[name], rtol=1e-8, atol=1e-15)


def test_raw_plot_choice(cases, tmp_path):
    operating_point = (
        "Title: * op\nDate: x\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\tv(in)\tvoltage\n\t1\tv(out)\tvoltage\nValues:\n 0\t0.25\n\t0.75\n\n"
    )
    path = tmp_path / "two_plots.raw"
    path.write_bytes(operating_point.encode() + (cases / "rc_step.raw").read_bytes())

    # Pick the transient by default and the operating point by name
    check_rc_step(read_raw(path))
    assert read_raw(path, plot="operating") == {"v(in)": pytest.approx([0.25]), "v(out)": pytest.approx([0.75])}
    with pytest.raises(MeasureError):
        read_raw(path, plot="ac analysis")


def test_two_transients_are_ambiguous(cases, tmp_path):
    path = tmp_path / "twice.raw"
    path.write_bytes((cases / "rc_step.raw").read_bytes() * 2)
    with pytest.raises(MeasureError, match="plots"):
        read_raw(path)


@pytest.mark.parametrize("reader", [read_raw, read_table])
def test_missing_file(reader, tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        reader(tmp_path / "absent.raw")


@pytest.mark.parametrize("reader", [read_raw, read_table])
def test_empty_file(reader, tmp_path):
    path = tmp_path / "empty"
    path.write_bytes(b"")
    with pytest.raises(MeasureError):
        reader(path)


@pytest.mark.parametrize("name", ["rc_step.raw", "rc_step_ascii.raw", "rc_step.txt"])
@pytest.mark.parametrize("keep", [0.3, 0.97])
def test_truncated(cases, tmp_path, name, keep):
    data = (cases / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[: int(len(data) * keep)])
    reader = read_table if name.endswith(".txt") else read_raw
    with pytest.raises(MeasureError):
        reader(path)


def test_binary_with_trailing_bytes(cases, tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes((cases / "rc_step.raw").read_bytes() + b"\0" * 16)
    with pytest.raises(MeasureError, match="beyond"):
        read_raw(path)


def test_interrupted_binary_run(cases, tmp_path):
    # Mimic a run stopped before ngspice fixed the point count in its header
    data = (cases / "rc_step.raw").read_bytes()
    assert b"No. Points: 75      \n" in data
    path = tmp_path / "interrupted.raw"
    path.write_bytes(data.replace(b"No. Points: 75      \n", b"No. Points: 0       \n"))
    with pytest.raises(MeasureError, match="interrupted"):
        read_raw(path)


@pytest.mark.parametrize(
    "old, new",
    [
        ("No. Variables: 5", "No. Variables: 6"),
        ("No. Points: 75", "No. Points: 76"),
        ("Flags: real", "Flags: complex"),
        ("\t3\tv(xf.half)", "\t3\tv(out)"),
        ("Plotname: Transient Analysis", "Plotname Transient Analysis"),
        ("1.000000000000000e-13", "1.0000000000O0000e-13"),
        ("\n1\t", "\n7\t"),
    ],
)
def test_garbled_ascii_raw(cases, tmp_path, old, new):
    text = (cases / "rc_step_ascii.raw").read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError):
        read_raw(path)


def test_nan_in_binary_raw(cases, tmp_path):
    data = bytearray((cases / "rc_step.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8 * 7 : start + 8 * 8] = np.array([np.nan]).tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(MeasureError, match="NaN"):
        read_raw(path)


def table_text(header, rows):
    return header + "\n" + "".join(" ".join(row) + "\n" for row in rows)


GOOD_ROWS = [["0", "0.0", "1.0"], ["1e-12", "0.5", "1.0"], ["2e-12", "1.0", "1.0"]]


def test_table_known_values(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(table_text(" time  V(A)  v(b) ", GOOD_ROWS))
    vectors = read_table(path)
    assert list(vectors) == ["time", "v(a)", "v(b)"]
    assert vectors["v(a)"] == pytest.approx([0.0, 0.5, 1.0])


@pytest.mark.parametrize(
    "header, rows, message",
    [
        ("v(a) time v(b)", GOOD_ROWS, "not time"),
        ("time v(a) time", GOOD_ROWS, "repeated"),
        ("time v(a) v(b)", GOOD_ROWS[:2] + [["2e-12", "1.0"]], "line 4"),
        ("time v(a) v(b)", GOOD_ROWS[:2] + [["2e-12", "1.0", "x"]], "unreadable"),
        ("time v(a) v(b)", GOOD_ROWS[:2] + [["2e-12", "nan", "1.0"]], "NaN"),
        ("time v(a) v(b)", [GOOD_ROWS[1], GOOD_ROWS[0], GOOD_ROWS[2]], "increasing"),
        ("time v(a) v(b)", GOOD_ROWS[:1], "at least 2"),
    ],
)
def test_garbled_table(tmp_path, header, rows, message):
    path = tmp_path / "table.txt"
    path.write_text(table_text(header, rows))
    with pytest.raises(MeasureError, match=message):
        read_table(path)
