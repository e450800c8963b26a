"""Output buffer bench measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_outbuf as bench  # noqa: E402
from loopmeasure import MeasurementError  # noqa: E402

PERIOD = 1 / 2.46e9
TIME = np.arange(0, 12 * PERIOD, PERIOD / 200)


def square(high_share, amplitude=0.5, sharpness=12.0):
    """Smoothed square wave that is positive for high_share of each period."""
    phase = (TIME / PERIOD) % 1.0
    level = np.cos(np.pi * high_share)
    return amplitude * np.tanh(sharpness * (np.cos(2 * np.pi * (phase - high_share / 2)) - level))


def test_swing_of_a_sine_is_twice_its_amplitude():
    print("reading the swing of a 0.6 V sine")
    wave = 0.6 * np.sin(2 * np.pi * TIME / PERIOD)
    assert abs(bench.least_swing(TIME, wave, 2 * PERIOD) - 1.2) < 1e-3


@pytest.mark.parametrize("order", ["growing", "shrinking"])
def test_swing_picks_the_least_cycle(order):
    print(f"reading the swing of a sine whose amplitude is {order}")
    envelope = np.interp(TIME, [0, TIME[-1]], [0.4, 0.6] if order == "growing" else [0.6, 0.4])
    wave = envelope * np.sin(2 * np.pi * TIME / PERIOD)
    swing = bench.least_swing(TIME, wave, 2 * PERIOD)

    # The least cycle is the first whole one when growing and the last when shrinking
    cycle = 2 if order == "growing" else 10
    least = np.interp((cycle + 0.25) * PERIOD, TIME, envelope) + np.interp((cycle + 0.75) * PERIOD, TIME, envelope)
    assert abs(swing - least) < 1e-3


@pytest.mark.parametrize("share", [0.3, 0.5, 0.62])
def test_duty_of_a_known_square(share):
    print(f"reading the duty of a wave high for {share:.0%} of each period")
    assert abs(bench.mean_duty(TIME, square(share), 2 * PERIOD) - share) < 2e-3


def test_duty_sees_a_swapped_sign():
    print("reading the duty of a 30 % wave with its sign swapped")
    assert abs(bench.mean_duty(TIME, -square(0.3), 2 * PERIOD) - 0.7) < 2e-3


def test_missing_or_garbled_waves_fail():
    print("reading a flat wave, a NaN, a start past the end and a glitch")
    wave = 0.6 * np.sin(2 * np.pi * TIME / PERIOD)
    with pytest.raises(MeasurementError):
        bench.least_swing(TIME, np.zeros_like(TIME), 0.0)
    broken = wave.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError):
        bench.least_swing(TIME, broken, 0.0)
    with pytest.raises(MeasurementError):
        bench.mean_duty(TIME, wave, TIME[-1])
    glitch = wave.copy()
    glitch[(TIME > 5.2 * PERIOD) & (TIME < 5.25 * PERIOD)] = 0.3
    glitch[(TIME > 5.25 * PERIOD) & (TIME < 5.3 * PERIOD)] = -0.3
    glitch[(TIME > 5.3 * PERIOD) & (TIME < 5.35 * PERIOD)] = 0.3
    with pytest.raises(MeasurementError):
        bench.mean_duty(TIME, glitch, 2 * PERIOD)
    with pytest.raises(MeasurementError):
        bench.least_swing(TIME, glitch, 2 * PERIOD)
