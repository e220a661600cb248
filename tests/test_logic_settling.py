import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

STEP = 6.4e-9


def decay(tau, amplitude, final=0.0, length=12e-6):
    times = [STEP * (k + 1) for k in range(round(length / STEP))]
    return times, [final + amplitude * math.exp(-t / tau) for t in times]


@pytest.mark.parametrize("tau", [0.3e-6, 2e-6])
@pytest.mark.parametrize("amplitude", [40e-12, -40e-12])
def test_settling_of_a_decay(tau, amplitude):
    times, errors = decay(tau, amplitude, final=-3e-12)
    assert logic.settling_time(times, errors) == pytest.approx(tau, abs=STEP)


def test_settling_after_an_overshoot():
    # the error rises for 0.5 us before it decays, so the decay's 1/e point comes later
    times = [STEP * (k + 1) for k in range(round(12e-6 / STEP))]
    errors = [(1 - math.exp(-t / 0.1e-6)) * math.exp(-t / 1e-6) for t in times]
    peak = max(errors)
    expected = max(t for t, e in zip(times, errors) if e > peak / math.e)
    assert logic.settling_time(times, errors) == pytest.approx(expected)
    assert expected > 1e-6


@pytest.mark.parametrize("times, errors", [
    ([], []),
    ([1e-9, 2e-9], [1e-12, 0.0]),
    ([1e-9, 2e-9, 3e-9], [1e-12, 0.0]),
    ([1e-9, 2e-9, 3e-9], [1e-12, float("nan"), 0.0]),
    ([1e-9, 2e-9, 3e-9], [2e-12, 2e-12, 2e-12]),
])
def test_settling_garbled_fails(times, errors):
    with pytest.raises(ValueError):
        logic.settling_time(times, errors)


def test_settling_unfinished_fails():
    times, errors = decay(2e-6, 40e-12, length=1e-6)
    with pytest.raises(ValueError):
        logic.settling_time(times, errors)
