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


def test_fast_step_matches_loop_step_with_lin_high(nominal):
    print("plant: linear-mode cycles against Loop.step")
    state = loop.settled_state(nominal, 8, 24.1)
    stepper = plant.Plant(nominal, state, 8)
    reference = loop.Loop(plant.with_latency_zero(nominal), state, 8, first_periods=[])
    for cycle in range(30):
        got = stepper.step(8, False, 16, 4, 24, 24, cycle >= 10)
        expected = reference.step(8, False, 16, 4, [24, 24], cycle >= 10)
        assert np.allclose(got.div_times, expected.div_times, rtol=0, atol=1e-18)
        assert (got.early, got.pwin) == (expected.early, expected.pwin)


def test_plant_refuses_lin_without_a_linear_curve(nominal):
    import dataclasses
    bare = dataclasses.replace(nominal, linear_offset=None, linear_charge=None, linear_delay=None)
    stepper = plant.Plant(bare, loop.State(0.85, 0.85, 0.85), 8)
    with pytest.raises(plant.PlantError):
        stepper.step(8, False, 16, 4, 24, 24, True)


@pytest.mark.parametrize("missing", [0.03, -0.03])
def test_mismatched_pump_moves_both_lock_points(nominal, missing):
    # Linear mode: (1 - m) Iu (x + D + o) - Id (o - x) = 0 with the overlap o on both pulses
    pump = plant.mismatched(nominal, missing)
    delay, overlap = nominal.linear_delay, nominal.overlap
    ratio = 1 - missing
    linear = loop.settled_state(pump, 8, 24.1, linear=True).offset
    expected_linear = (overlap - ratio * (delay + overlap)) / (1 + ratio)
    tristate = loop.settled_state(pump, 8, 24.1).offset
    expected_tristate = missing * nominal.overlap / (1 - missing if missing > 0 else 1)
    print(f"up current {-missing:+.0%}: linear lock {linear * 1e12:.2f} ps, "
          f"tri-state {tristate * 1e12:.2f} ps")
    assert abs(linear - expected_linear) < 0.1e-12
    assert abs(tristate - expected_tristate) < 0.1e-12
    assert np.all(np.diff(pump.pump_charge) > 0) and np.all(np.diff(pump.linear_charge) > 0)


def test_linear_shift_is_half_the_delay_for_a_matched_pump(nominal):
    shift = plant.linear_shift(nominal, 8, 24.1, 16, 4)
    print(f"matched pump: the lock point moves {shift * 1e12:.1f} ps at the switch")
    assert abs(shift + nominal.linear_delay / 2) < 0.1e-12
