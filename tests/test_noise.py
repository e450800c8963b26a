"""Jitter budget tests"""
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import noise  # noqa: E402
import requant  # noqa: E402

NINT, FRAC = 24, 6554
RATIO = NINT + FRAC / 2**16


@pytest.fixture(scope="module")
def nominal():
    return loop.nominal_parameters()


@pytest.fixture(scope="module")
def point(nominal):
    band = 8
    vtune = loop.vtune_for(nominal, band, RATIO * nominal.fref)
    return noise.LoopPoint(300e-6, loop.oscillator_gain(nominal, band, vtune), RATIO)


def test_flat_density_integrates_to_its_width():
    print("integrating a flat density over the band")
    frequency = np.geomspace(1e3, 1e8, 50)
    assert noise.integrate(frequency, np.full(50, 2e-30)) == pytest.approx(2e-30 * (50e6 - 10e3), rel=1e-6)
    assert noise.rms_ps(frequency, np.full(50, 1e-30)) == pytest.approx(np.sqrt(1e-30 * 49.99e6) * 1e12,
                                                                        rel=1e-6)


@pytest.mark.parametrize("frequency, density, message", [
    (np.geomspace(1e5, 1e8, 10), np.ones(10), "covers"),
    (np.geomspace(1e3, 1e8, 10), np.ones(9), "matching"),
    (np.geomspace(1e8, 1e3, 10), np.ones(10), "rise"),
    (np.geomspace(1e3, 1e8, 10), np.full(10, np.nan), "not finite"),
    (np.geomspace(1e3, 1e8, 10), -np.ones(10), "negative"),
])
def test_garbled_densities_fail(frequency, density, message):
    print(f"integrating a garbled density ({message})")
    with pytest.raises(noise.NoiseError, match=message):
        noise.integrate(frequency, density)


def test_transfers_pass_low_and_reject_high(nominal, point):
    print("checking the loop transfers at 1 kHz and 50 MHz")
    closed, error = noise.transfers(nominal, point, np.array([1e3, 50e6]))
    assert abs(closed[0]) == pytest.approx(1, abs=1e-3)
    assert abs(error[0]) < 1e-3
    assert abs(closed[1]) < 0.01
    assert abs(error[1]) == pytest.approx(1, abs=0.01)


def test_crossover_follows_the_pump_current(nominal, point):
    print("finding the crossover at 300 uA and at 75 uA")
    unity, margin = noise.crossover(nominal, point)
    gain = loop.open_loop_gain(nominal, unity, point.kvco, point.ratio, point.icp)
    assert abs(gain) == pytest.approx(1, rel=1e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(gain)), abs=0.01)
    lower, _ = noise.crossover(nominal, dataclasses.replace(point, icp=75e-6))
    assert lower < 0.6 * unity


def test_quantization_model_agrees_with_the_linear_transfer(nominal, point):
    print("comparing the model's quantization jitter with t[n] through the linear loop")
    cycles = 3 * 2**15 + 2500
    moduli = requant.fast_moduli(NINT, FRAC, cycles + 10).astype(np.int64) + NINT
    state = loop.settled_state(nominal, 8, RATIO)
    trajectory = loop.run(nominal, moduli, state, 8, cycles=cycles, first_periods=[NINT])
    errors = trajectory.vco_error(RATIO, nominal.fref)[2000:2000 + 3 * 2**15]
    frequency, density = noise.timing_density(errors, nominal.fref)
    model = noise.rms_ps(frequency, density)

    running = np.cumsum(moduli[:cycles] - RATIO)[2000:2000 + 3 * 2**15]
    frequency, density = noise.quantization_linear(running, nominal, point)
    linear = noise.rms_ps(frequency, density)
    assert model == pytest.approx(linear, rel=0.1)
    assert 3 < model < 10


def synthetic_crossings(sensitivity, charge, period=416e-12, kicks=24, spacing=8, drift=0.0):
    """Crossings of an oscillator kicked at known phases, its period settling by drift."""
    crossings = []
    shift = 0.0
    kick_times, phases = [], []
    for cycle in range(kicks * spacing + 20):
        start = cycle * period + shift + drift * period * (1 - np.exp(-cycle / 60))
        crossings.append(start)
        if cycle >= 10 and (cycle - 10) % spacing == 0 and len(kick_times) < kicks:
            phase = (len(kick_times) + 0.5) / kicks
            kick_times.append(start + phase * period)
            phases.append(phase)
            shift -= sensitivity(phase) * charge * period / (2 * np.pi)
    return np.array(crossings), np.array(kick_times), np.array(phases)


def test_kicks_recover_a_known_sensitivity():
    print("recovering a cosine sensitivity from synthetic kicks on a settling period")
    known = lambda phase: 4e11 * np.cos(2 * np.pi * phase) + 5e10  # noqa: E731
    crossings, kicks, phases = synthetic_crossings(known, 5e-15, drift=2e-3)
    quiet, _, _ = synthetic_crossings(known, 0.0, drift=2e-3)
    found_phases, found = noise.isf_from_crossings(crossings, kicks, 5e-15, reference=quiet)
    assert found_phases == pytest.approx(phases, abs=1e-4)
    assert found == pytest.approx(known(phases), rel=1e-3)

    # Without the unkicked copy the settling drift reads as a shift
    _, drifting = noise.isf_from_crossings(crossings, kicks, 5e-15)
    assert np.max(np.abs(drifting - known(phases))) > 1e10


def test_kicks_of_the_opposite_sign_read_the_opposite_sensitivity():
    print("kicking with a negative charge")
    known = lambda phase: 4e11 * np.cos(2 * np.pi * phase)  # noqa: E731
    crossings, kicks, _ = synthetic_crossings(known, -5e-15)
    _, found = noise.isf_from_crossings(crossings, kicks, 5e-15)
    _, right = noise.isf_from_crossings(crossings, kicks, -5e-15)
    assert found == pytest.approx(-right)


def test_kicks_with_garbled_records_fail():
    print("recovering the sensitivity from garbled records")
    crossings, kicks, _ = synthetic_crossings(lambda phase: 1e10, 1e-15)
    with pytest.raises(noise.NoiseError, match="rising"):
        noise.isf_from_crossings(crossings[::-1], kicks, 1e-15)
    with pytest.raises(noise.NoiseError, match="charge"):
        noise.isf_from_crossings(crossings, kicks, 0.0)
    with pytest.raises(noise.NoiseError, match="too few"):
        noise.isf_from_crossings(crossings, np.append(kicks, crossings[-1] + 1e-12), 1e-15)


def test_oscillator_density_known_answers():
    print("phase noise of a flat and a cosine sensitivity")
    phases = np.arange(16) / 16
    offsets = np.array([1e5, 1e6])
    flat = noise.oscillator_density(offsets, phases, np.full(16, 3e11), [0.0, 0.5], [1e-24, 1e-24],
                                    [0.0, 0.0], 1e6)
    assert flat == pytest.approx((3e11) ** 2 * 1e-24 / (2 * np.pi * offsets) ** 2, rel=1e-6)

    # flicker reaches the phase only through the sensitivity's mean
    cosine = 3e11 * np.cos(2 * np.pi * phases)
    quiet = noise.oscillator_density(offsets, phases, cosine, [0.0, 0.5], [0.0, 0.0],
                                     [1e-22, 1e-22], 1e6)
    loud = noise.oscillator_density(offsets, phases, cosine + 1e11, [0.0, 0.5], [0.0, 0.0],
                                    [1e-22, 1e-22], 1e6)
    assert np.all(quiet < 1e-6 * loud)
    assert loud == pytest.approx((1e11) ** 2 * 1e-22 * 1e6 / offsets / (2 * np.pi * offsets) ** 2,
                                 rel=1e-3)


def test_pump_and_reference_pass_in_band(nominal, point):
    print("pump and reference densities at 1 kHz, where the loop follows")
    frequency = np.array([1e3])
    pump = noise.pump_timing(nominal, point, frequency, 1e-22, 0.05)
    assert pump[0] == pytest.approx(1e-22 * 0.05 / (300e-6 * 100e6) ** 2, rel=1e-3)
    reference = noise.reference_timing(nominal, point, frequency, 100e-15)
    assert reference[0] == pytest.approx((100e-15) ** 2 / 50e6, rel=1e-3)
    with pytest.raises(noise.NoiseError, match="duty"):
        noise.pump_timing(nominal, point, frequency, 1e-22, 1.5)


def test_filter_noise_matches_series_source_forms(nominal, point):
    print("thermal noise of R1 and R3 at VTUNE against series-source formulas")
    frequency = np.array([2e5, 3e6])
    temperature = 300.0
    found = noise.filter_timing(nominal, point, frequency, temperature)

    p = nominal
    s = 2j * np.pi * frequency
    branch3 = p.r3 + 1 / (s * p.c3)
    rest1 = 1 / (s * p.c2 + 1 / branch3)
    vtune1 = rest1 / (p.r1 + 1 / (s * p.c1) + rest1) / (1 + s * p.r3 * p.c3)
    rest3 = 1 / (s * p.c2 + 1 / (p.r1 + 1 / (s * p.c1)))
    vtune3 = 1 / (s * p.c3 * (rest3 + p.r3) + 1)
    k = 4 * noise.BOLTZMANN * temperature
    vtune = k * p.r1 * np.abs(vtune1) ** 2 + k * p.r3 * np.abs(vtune3) ** 2
    _, error = noise.transfers(nominal, point, frequency)
    expected = vtune * (point.kvco / frequency) ** 2 * np.abs(error) ** 2 / (2 * np.pi * point.output) ** 2
    assert found == pytest.approx(expected, rel=1e-6)


def test_spread_holds_the_nominal_loop_in_its_middle(nominal, point):
    print("moving the nominal loop over RC product and loop gain")
    corners = noise.spread(nominal, point)
    assert len(corners) == 9
    assert corners[4] == pytest.approx(noise.crossover(nominal, point))
    assert corners[5][0] > corners[4][0] > corners[3][0]


def test_search_finds_a_loop_inside_the_rows_and_quieter_than_nominal(nominal, point):
    print("searching for the quietest loop on a short run")
    running = np.cumsum(requant.fast_moduli(NINT, FRAC, 1 << 17).astype(float) - FRAC / 2**16)
    frequency, density = noise.timing_density(running / point.output, nominal.fref)
    best, jitter, corners = noise.loop_search(nominal, point, frequency, density, (200e-6, 400e-6),
                                              2e-12, iterations=12)
    assert all(0.75e6 * 0.999 <= unity <= 1.25e6 * 1.001 and margin >= 54.95
               for unity, margin in corners)
    assert 200e-6 <= best.icp <= 400e-6 and best.c3 >= 2e-12
    assert jitter < noise.quantization_shaped(frequency, density, nominal, point)

    # the searched loop carries over into the model's parameters
    searched = noise.with_loop(nominal, best)
    assert (searched.r1, searched.c1) == (best.r1, best.c1)
    assert 0.5 * (searched.icp_up + searched.icp_dn) == pytest.approx(best.icp)


def test_search_refuses_a_thin_density(nominal, point):
    print("searching with a density of three points")
    with pytest.raises(noise.NoiseError, match="too few"):
        noise.loop_search(nominal, point, np.array([1e4, 1e6, 5e7]), np.ones(3), (2e-4, 4e-4), 2e-12)


def test_search_with_the_bandwidth_at_nominal_alone_goes_lower(nominal, point):
    print("searching with the bandwidth row held only at the nominal RC product and gain")
    running = np.cumsum(requant.fast_moduli(NINT, FRAC, 1 << 17).astype(float) - FRAC / 2**16)
    frequency, density = noise.timing_density(running / point.output, nominal.fref)
    strict, strict_jitter, _ = noise.loop_search(nominal, point, frequency, density, (20e-6, 2e-3),
                                                 2e-12, iterations=12)
    lenient, lenient_jitter, corners = noise.loop_search(nominal, point, frequency, density,
                                                         (20e-6, 2e-3), 2e-12, iterations=12,
                                                         bandwidth_everywhere=False)
    assert 0.75e6 * 0.999 <= corners[noise.NOMINAL_CORNER][0] <= 1.25e6 * 1.001
    assert min(unity for unity, _ in corners) < 0.75e6
    assert lenient_jitter < strict_jitter


def test_pump_gain_in_each_mode(nominal):
    print("pump gain of the nominal loop with LIN low and high, and scaled to a searched loop")
    assert noise.pump_gain(nominal) == pytest.approx(300e-6)
    assert noise.pump_gain(nominal, linear=True) == pytest.approx(600e-6)
    candidate = noise.Loop(150e-6, nominal.r1, nominal.c1, nominal.c2, nominal.r3, nominal.c3)
    scaled = noise.with_loop(nominal, candidate, linear=True)
    assert noise.pump_gain(scaled, linear=True) == pytest.approx(150e-6)
    assert noise.pump_gain(scaled) == pytest.approx(75e-6)
    assert scaled.linear_delay == nominal.linear_delay
    bare = dataclasses.replace(nominal, linear_offset=None, linear_charge=None, linear_delay=None)
    with pytest.raises(loop.ModelError, match="linear"):
        noise.pump_gain(bare, linear=True)
