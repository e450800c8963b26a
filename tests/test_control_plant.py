# Control bench plant tables

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches" / "control"), str(ROOT / "model")]

import loop  # noqa: E402
import plant  # noqa: E402


@pytest.fixture(scope="module")
def nominal():
    return loop.nominal_parameters()


def test_window_limited_keeps_the_window_and_flattens_beyond(nominal):
    print("window limit: same frequency inside the window, under 1 kHz/V outside")
    limited = plant.window_limited(nominal)
    low, high = nominal.window
    for band in (0, 7, 15):
        for vtune in np.linspace(low, high, 9):
            assert abs(loop.oscillator_frequency(limited, band, vtune)
                       - loop.oscillator_frequency(nominal, band, vtune)) < 1.0
        edge = loop.oscillator_frequency(limited, band, high)
        assert loop.oscillator_frequency(limited, band, nominal.vdd) - edge < 1e3
        assert edge - loop.oscillator_frequency(limited, band, 0.0) > 10e6


@pytest.mark.parametrize("sign", [1, -1])
def test_pushed_counts_take_their_extreme(nominal, sign):
    print(f"push {sign:+d}: every band's count at VMID becomes its {'ceiling' if sign > 0 else 'floor'}")
    pushed = plant.pushed(nominal, sign)
    for band in range(nominal.bands):
        before = plant.count_of(nominal, loop.oscillator_frequency(nominal, band, nominal.vmid))
        after = plant.count_of(pushed, loop.oscillator_frequency(pushed, band, nominal.vmid))
        assert abs(after - round(after)) < 1e-6
        assert round(after) == (math.ceil(before) if sign > 0 else math.floor(before))


def test_fast_step_matches_loop_step(nominal):
    print("plant: the fast step is checked against Loop.step when it is built")
    stepper = plant.Plant(nominal, loop.State(0.85, 0.85, 0.85), 8)
    step = stepper.step(8, False, 16, 4, 24, 24)
    assert len(step.div_times) in (1, 2)
    assert 0.0 < step.vtune < nominal.vdd
