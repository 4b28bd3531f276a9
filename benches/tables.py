# Ring and VCO tables of the locktime bench

from benches.calibrate import ring_frequency, vco_frequency
from tb.tables import TableError, describe, measure, write

__all__ = ["TableError", "bench_tables"]


def bench_tables(corner, folder):
    """The tables of a bench's own run at its corner, written to folder/CORNER.csv."""
    table = measure(corner.name, lambda code: ring_frequency(corner, code),
                    lambda band, trim, volts: vco_frequency(corner, band, trim, volts))
    for line in describe(table):
        print(f"tables: {line}", flush=True)
    print("tables: the logic's model interpolates the ring linearly between codes while the fine DAC settles, takes a "
          "quadratic through each band's three points and a straight line beyond 0.30 and 0.85 V", flush=True)
    write(table, folder / f"{corner.name}.csv", "the locktime bench's own runs")
    return folder / f"{corner.name}.csv"
