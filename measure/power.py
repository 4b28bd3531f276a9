"""Supply power"""

import numpy as np

from measure import MeasureError
from measure.checks import finite_array, increasing, window


def average_power(t, supplies, start=None, stop=None):
    """Total mean power (W) drawn from the supplies over [start, stop].

    supplies maps a name to (volts, amps). volts is an array or a scalar, and
    amps is the current flowing from the supply INTO the circuit, so a supply
    that delivers power gives a positive product.
    """
    time = increasing(t, "time", 2)
    low, high = window(time, start, stop)
    if not supplies:
        raise MeasureError("no supplies given")

    total = sum(_mean(time, _product(time, name, *pair), low, high) for name, pair in supplies.items())
    if total < 0:
        raise MeasureError(f"supplies absorb {-total:.6g} W in total: the current sign is reversed")
    return float(total)


def supply_power(t, v, i_branch, start=None, stop=None):
    """Mean power (W) delivered by one voltage source from its ngspice branch current.

    ngspice reports i(vx) flowing into the source's + terminal, so a supply
    that delivers power reads negative. The sign is turned here.
    """
    amps = -finite_array(i_branch, "i_branch")
    return average_power(t, {"supply": (v, amps)}, start, stop)


def _product(time, name, volts, amps):
    current = finite_array(amps, f"{name} current")
    if np.ndim(volts) == 0:
        voltage = np.full(time.size, float(volts))
        if not np.isfinite(voltage[0]):
            raise MeasureError(f"{name} voltage is not finite")
    else:
        voltage = finite_array(volts, f"{name} voltage")
    if voltage.size != time.size or current.size != time.size:
        raise MeasureError(f"{name}: {voltage.size} volts and {current.size} amps against {time.size} time points")
    return voltage * current


def _mean(time, values, low, high):
    inside = (time > low) & (time < high)
    points = np.concatenate([[low], time[inside], [high]])
    samples = np.interp(points, time, values)
    return np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (high - low)
