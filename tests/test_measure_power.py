"""Supply power tests"""

import numpy as np
import pytest

from measure import MeasureError
from measure.power import average_power, supply_power
from measure.waves import read_raw

TIME = np.linspace(0, 2e-9, 201)


def test_constant_supply():
    assert average_power(TIME, {"vdd": (1.2, np.full(201, 10e-3))}) == pytest.approx(12e-3)


def test_two_supplies_add():
    supplies = {"vin": (np.full(201, 2.5), np.full(201, 4e-3)), "vdd": (1.2, np.full(201, 2e-3))}
    assert average_power(TIME, supplies) == pytest.approx(12.4e-3)


def test_ramp_between_samples():
    current = 1e-3 + 5e6 * TIME
    expected = 1.2 * (1e-3 + 5e6 * (0.333e-9 + 1.517e-9) / 2)
    assert average_power(TIME, {"vdd": (1.2, current)}, 0.333e-9, 1.517e-9) == pytest.approx(expected, rel=1e-12)


def test_window_selects_the_step():
    current = np.where(TIME < 1e-9, 2e-3, 10e-3)
    assert average_power(TIME, {"vdd": (1.0, current)}, 1.01e-9, 2e-9) == pytest.approx(10e-3)
    assert average_power(TIME, {"vdd": (1.0, current)}, 0, 0.99e-9) == pytest.approx(2e-3)


def test_delivered_power_from_branch_current():
    branch = np.full(201, -10e-3)
    assert supply_power(TIME, 1.2, branch) == pytest.approx(12e-3)
    with pytest.raises(MeasureError, match="sign"):
        supply_power(TIME, 1.2, -branch)
    with pytest.raises(MeasureError, match="sign"):
        average_power(TIME, {"vdd": (1.2, branch)})


def test_rc_step_energy(cases):
    vectors = read_raw(cases / "rc_step.raw")
    start, stop, tau = 0.2e-9, 3e-9, 1e-9

    # Source power is 1 V across the 1 kOhm charging path plus the 20 kOhm divider
    delay = 5e-12
    charging = 1e-3 * tau * (np.exp(-(start - delay) / tau) - np.exp(-(stop - delay) / tau))
    expected = (charging + 1 / 20e3 * (stop - start)) / (stop - start)
    result = supply_power(vectors["time"], vectors["v(in)"], vectors["i(v1)"], start, stop)
    assert result == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize(
    "supplies, start, stop",
    [
        ({}, None, None),
        ({"vdd": (1.2, np.ones(200))}, None, None),
        ({"vdd": (np.ones(200), np.ones(201))}, None, None),
        ({"vdd": (float("nan"), np.ones(201))}, None, None),
        ({"vdd": (1.2, np.where(TIME > 1e-9, np.nan, 1.0))}, None, None),
        ({"vdd": (1.2, np.ones(201))}, -1e-12, None),
        ({"vdd": (1.2, np.ones(201))}, None, 2.1e-9),
        ({"vdd": (1.2, np.ones(201))}, 1e-9, 1e-9),
    ],
)
def test_bad_input_raises(supplies, start, stop):
    with pytest.raises(MeasureError):
        average_power(TIME, supplies, start, stop)
