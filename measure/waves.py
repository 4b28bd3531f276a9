"""ngspice waveform readers"""

import numpy as np

from measure import MeasureError
from measure.checks import increasing


def read_table(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, keyed by lower-case name."""
    text = _read(path).decode("ascii", errors="replace")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated (last row has no line end)")

    # Check the header
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names (set wr_singlescale)")

    # Parse the rows
    rows = lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(row)} values, header has {len(names)}")
    try:
        table = np.array(rows, dtype=float).reshape(len(rows), len(names))
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable value ({error})") from None
    return _vectors(path, names, table)


def read_raw(path, plot=None):
    """Vectors of an ngspice raw file (binary or ASCII, real), keyed by lower-case name.

    A file with several plots (an operating point ahead of a transient, say)
    gives the plot whose name contains `plot`, or by default its only plot
    with a time scale.
    """
    data = _read(path)
    plots = []
    position = 0
    while position < len(data):
        header, position = _raw_header(path, data, position)
        table, position = _raw_values(path, data, position, header)
        plots.append((header, table))
    if not plots:
        raise MeasureError(f"{path}: empty")

    header, table = _choose(path, plots, plot)
    return _vectors(path, header["names"], table)


def _read(path):
    try:
        with open(path, "rb") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def _vectors(path, names, table):
    needed = 2 if names[0] == "time" else 1
    if table.shape[0] < needed:
        raise MeasureError(f"{path}: {table.shape[0]} rows, at least {needed} needed")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: contains NaN or infinite values")
    if names[0] == "time":
        try:
            increasing(table[:, 0], "time")
        except MeasureError:
            raise MeasureError(f"{path}: time is not strictly increasing") from None
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _raw_header(path, data, position):
    header = {"names": []}
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before its data")
        line = data[position:end].decode("ascii", errors="replace").strip()
        position = end + 1
        if line in ("Binary:", "Values:"):
            header["format"] = line[:-1].lower()
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: garbled header line {line[:40]!r}")
        header[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            position = _raw_names(path, data, position, header)

    # Check counts and flags
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks variable or point counts") from None
    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data is not supported")
    if variables < 1 or len(header["names"]) != variables:
        raise MeasureError(f"{path}: {len(header['names'])} variables listed, header says {variables}")
    header["points"] = points
    return header, position


def _raw_names(path, data, position, header):
    count = int(header.get("no. variables", "0") or 0)
    for index in range(count):
        end = data.find(b"\n", position)
        fields = data[position:end].decode("ascii", errors="replace").split()
        if end < 0 or len(fields) < 3 or fields[0] != str(index):
            raise MeasureError(f"{path}: garbled variable list at entry {index}")
        header["names"].append(fields[1].lower())
        position = end + 1
    if len(set(header["names"])) != len(header["names"]):
        raise MeasureError(f"{path}: repeated variable names")
    return position


def _raw_values(path, data, position, header):
    variables, points = len(header["names"]), header["points"]
    if header["format"] == "binary":
        end = position + 8 * variables * points
        if end > len(data):
            raise MeasureError(f"{path}: truncated ({len(data) - position} data bytes, {end - position} expected)")
        table = np.frombuffer(data[position:end], dtype="<f8").reshape(points, variables)
    else:
        end = data.find(b"\nTitle:", position)
        end = len(data) if end < 0 else end + 1
        table = _ascii_values(path, data[position:end], variables, points)

    # The next plot, if any, must follow directly
    if end < len(data) and not data.startswith(b"Title:", end):
        extra = len(data) - end
        raise MeasureError(f"{path}: {extra} bytes beyond the {points} points of its header (interrupted run?)")
    return table, end


def _ascii_values(path, block, variables, points):
    tokens = block.decode("ascii", errors="replace").split()
    if len(tokens) != points * (variables + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, header implies {points * (variables + 1)} (truncated?)")
    rows = np.array(tokens, dtype=object).reshape(points, variables + 1)
    if list(rows[:, 0]) != [str(index) for index in range(points)]:
        raise MeasureError(f"{path}: point indices out of sequence")
    try:
        return rows[:, 1:].astype(float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable value ({error})") from None


def _choose(path, plots, plot):
    if plot is not None:
        chosen = [entry for entry in plots if plot.lower() in entry[0].get("plotname", "").lower()]
    elif len(plots) == 1:
        chosen = plots
    else:
        chosen = [entry for entry in plots if entry[0]["names"][0] == "time"]
    if len(chosen) != 1:
        names = ", ".join(entry[0].get("plotname", "?") for entry in plots)
        raise MeasureError(f"{path}: {len(chosen)} plots match {plot or 'a time scale'} among: {names}")
    return chosen[0]
