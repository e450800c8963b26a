"""Loop model tests"""
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import requant  # noqa: E402

BAND = 8
RATIO = 24


@pytest.fixture(scope="module")
def nominal():
    return loop.nominal_parameters()


def error_response(parameters, kvco, ratio, icp, ramp=False):
    """Closed-form linear loop: phase error at the PFD after a unit step (or ramp)."""
    r1c1, r3c3 = parameters.r1 * parameters.c1, parameters.r3 * parameters.c3
    inner = np.polyadd(np.polyadd(parameters.c2 * np.polymul([r1c1, 1], [r3c3, 1]),
                                  parameters.c1 * np.array([r3c3, 1])),
                       parameters.c3 * np.array([r1c1, 1]))
    numerator = np.polymul([1, 0, 0], inner)
    denominator = np.polyadd(numerator, icp * kvco / ratio * np.array([r1c1, 1]))
    if ramp:
        denominator = np.polymul(denominator, [1, 0])
    return signal.lti(numerator, denominator)


def settled_run(parameters, cycles, offset=0.0, shift=0.0, moduli=None):
    state = loop.settled_state(parameters, BAND, RATIO)
    start = loop.State(state.cp + shift, state.c1 + shift, state.vtune + shift, offset)
    if moduli is None:
        moduli = np.full(cycles + 2, RATIO)
    return loop.run(parameters, moduli, start, BAND, cycles=cycles, first_periods=[RATIO])


# Known answers

def test_filter_impulse_matches_partial_fractions(nominal):
    print("comparing the filter's impulse response with its partial fractions")
    charge = 1e-13
    r1c1, r3c3 = nominal.r1 * nominal.c1, nominal.r3 * nominal.c3
    inner = np.polyadd(np.polyadd(nominal.c2 * np.polymul([r1c1, 1], [r3c3, 1]),
                                  nominal.c1 * np.array([r3c3, 1])),
                       nominal.c3 * np.array([r1c1, 1]))
    residues, poles, _ = signal.residue([r1c1, 1], np.polymul(inner, [1, 0]))
    times = np.array([0.0, 2e-9, 10e-9, 50e-9, 400e-9, 5e-6])
    expected = charge * np.real(np.sum(residues[:, None] * np.exp(np.outer(poles, times)), axis=0))

    rates, vectors, inverse = nominal.eigen
    state = np.zeros(loop.STATE_SLOTS)
    loop._inject(state, charge, vectors, inverse, nominal.scalars())
    seen = [loop._node(state, rates, vectors, 2, after) for after in times]
    assert np.allclose(seen, expected, rtol=1e-6, atol=1e-9)
    total = nominal.c1 + nominal.c2 + nominal.c3
    assert loop._node(state, rates, vectors, 0, 1e-3) == pytest.approx(charge / total, rel=1e-6)


def test_phase_step_follows_linear_loop(nominal):
    print("running a 200 ps phase step against the linear loop")
    step = 200e-12
    trajectory = settled_run(nominal, 700, offset=step)
    kvco = loop.oscillator_gain(nominal, BAND, trajectory.vtune[0])
    _, response = signal.step(error_response(nominal, kvco, RATIO, 300e-6), T=trajectory.ref_time)
    assert np.max(np.abs(trajectory.offset - step * response)) < 0.04 * step
    assert abs(trajectory.offset[-1]) < 0.01 * step


def test_phase_step_with_half_the_pump_current_differs(nominal):
    print("checking that the linear comparison sees a pump at half current")
    step = 200e-12
    half = dataclasses.replace(nominal, pump_charge=nominal.pump_charge / 2,
                               icp_up=150e-6, icp_dn=150e-6)
    trajectory = settled_run(half, 700, offset=step)
    kvco = loop.oscillator_gain(nominal, BAND, trajectory.vtune[0])
    _, response = signal.step(error_response(nominal, kvco, RATIO, 300e-6), T=trajectory.ref_time)
    assert np.max(np.abs(trajectory.offset - step * response)) > 0.1 * step


def test_frequency_step_settles_on_the_table(nominal):
    print("running a 10 mV frequency step")
    shift = 0.01
    trajectory = settled_run(nominal, 1500, shift=shift)
    state = loop.settled_state(nominal, BAND, RATIO)
    kvco = loop.oscillator_gain(nominal, BAND, state.vtune)
    target = RATIO * nominal.fref
    _, ramp = signal.step(error_response(nominal, kvco, RATIO, 300e-6, ramp=True),
                          T=trajectory.ref_time)
    linear = -(kvco * shift / target) * ramp
    assert np.max(np.abs(trajectory.offset - linear)) < 0.02 * np.max(np.abs(linear))
    assert trajectory.vtune[-1] == pytest.approx(state.vtune, abs=1e-4)
    assert trajectory.frequency[-1] == pytest.approx(target, abs=100.0)


def test_divider_latency_is_honoured(nominal):
    for latency in (1, 2):
        print(f"moving one modulus with a divider latency of {latency}")
        parameters = dataclasses.replace(nominal, latency=latency)
        state = loop.settled_state(parameters, BAND, RATIO)
        moduli = np.full(80, RATIO)
        changed = moduli.copy()
        changed[30] = RATIO + 1
        first = [RATIO] * latency
        plain = loop.run(parameters, moduli, state, BAND, cycles=60, first_periods=first)
        moved = loop.run(parameters, changed, state, BAND, cycles=60, first_periods=first)
        difference = moved.div_times - plain.div_times
        edge = 30 + latency + 1
        assert np.all(difference[:edge] == 0)
        assert difference[edge] == pytest.approx(1 / (RATIO * nominal.fref), rel=0.01)


def test_moduli_one_cycle_out_are_detected(nominal):
    print("driving the model with the requantizer and checking the alignment of N")
    nint, frac = 24, 6554
    ratio = nint + frac / 2**16
    moduli = requant.fast_moduli(nint, frac, 1200).astype(np.int64) + nint
    state = loop.settled_state(nominal, BAND, ratio)
    trajectory = loop.run(nominal, moduli, state, BAND, cycles=1100, first_periods=[nint])
    aligned = trajectory.vco_error(ratio, nominal.fref)[200:]
    shifted = dataclasses.replace(trajectory, period_moduli=np.roll(trajectory.period_moduli, 1))
    misaligned = shifted.vco_error(ratio, nominal.fref)[200:]
    assert np.ptp(aligned) < 60e-12
    assert np.ptp(misaligned) > 300e-12
    assert np.ptp(trajectory.offset[200:]) > 300e-12


def test_stepping_loop_matches_batch_run(nominal):
    print("stepping the loop cycle by cycle against the batch run")
    nint, frac = 24, 6554
    moduli = requant.fast_moduli(nint, frac, 300).astype(np.int64) + nint
    state = loop.settled_state(nominal, BAND, nint + frac / 2**16)
    state = dataclasses.replace(state, offset=-300e-12)
    batch = loop.run(nominal, moduli, state, BAND, cycles=200, first_periods=[nint])
    stepping = loop.Loop(nominal, state, BAND, first_periods=[nint])
    cursor = 0
    edges = []
    for cycle in range(200):
        result = stepping.step(BAND, False, 16, 4, moduli[cursor:cursor + 3])
        cursor += result.used
        edges += result.div_times
        assert result.vtune == batch.vtune[cycle]
        assert result.offset == batch.offset[cycle] or np.isnan(batch.offset[cycle])
    assert np.array_equal(edges, batch.div_times)


def test_hold_parks_vtune_and_divides_by_19(nominal):
    print("holding the loop with VTUNE preset away from VMID")
    state = loop.State(1.2, 1.2, 1.2, 0.0)
    stepping = loop.Loop(nominal, state, 7)
    for _ in range(300):
        result = stepping.step(7, True, 16, 4, [])
        assert result.used == 0
    assert result.vtune == pytest.approx(nominal.vmid, abs=1e-3)
    period = np.diff(result.div_times) if len(result.div_times) > 1 else None
    frequency = loop.oscillator_frequency(nominal, 7, result.vtune)
    edges = []
    for _ in range(20):
        edges += stepping.step(7, True, 16, 4, []).div_times
    assert np.diff(edges) == pytest.approx(19 / frequency, rel=1e-3)
    assert period is None or period == pytest.approx(19 / frequency, rel=1e-3)


def test_early_and_pwin_follow_the_leading_edge(nominal):
    print("checking EARLY and PWIN for REF and DIV leading")
    state = loop.settled_state(nominal, BAND, RATIO)
    for offset, early, pwin in ((0.4e-9, 1, 0), (-0.4e-9, 0, 0), (2e-9, 1, 1), (-2e-9, 0, 1)):
        stepping = loop.Loop(nominal, dataclasses.replace(state, offset=offset), BAND,
                             first_periods=[RATIO])
        result = stepping.step(BAND, False, 16, 4, [RATIO] * 3)
        assert (result.early, result.pwin) == (early, pwin)
        assert result.offset == pytest.approx(offset, abs=1e-15)


def test_trim_moves_the_lock_point_against_the_up_current(nominal):
    print("settling at the lowest and highest trim codes")
    offsets = []
    for trim in (0, 31):
        state = loop.settled_state(nominal, BAND, RATIO, trim=trim)
        stepping = loop.Loop(nominal, state, BAND, first_periods=[RATIO])
        for _ in range(600):
            result = stepping.step(BAND, False, trim, 4, [RATIO] * 3)
        offsets.append(result.offset)
        assert result.offset == pytest.approx(state.offset, abs=0.5e-12)
    # Zero net charge: the lower up current must run longer, the higher one shorter
    weak, strong = 1 - 16 * 0.00621, 1 + 15 * 0.00621
    assert offsets[0] == pytest.approx((1 - weak) * 262e-12 / weak, rel=0.02)
    assert offsets[1] == pytest.approx(-(strong - 1) * 262e-12, rel=0.02)


def test_scale_speeds_the_loop(nominal):
    print("comparing phase steps at scale codes 2 and 6")
    state = loop.settled_state(nominal, BAND, RATIO)
    remaining = []
    for scale in (2, 6):
        stepping = loop.Loop(nominal, dataclasses.replace(state, offset=200e-12), BAND,
                             first_periods=[RATIO])
        for _ in range(60):
            result = stepping.step(BAND, False, 16, scale, [RATIO] * 3)
        remaining.append(result.offset)
    assert remaining[1] < 0.6 * remaining[0]


# Linear mode

def linear_run(parameters, cycles, step=0.0, trim=None):
    state = loop.settled_state(parameters, BAND, RATIO, trim=trim, linear=True)
    start = dataclasses.replace(state, offset=state.offset + step)
    return state, loop.run(parameters, np.full(cycles + 2, RATIO), start, BAND, cycles=cycles,
                           first_periods=[RATIO], trim=trim, linear=True)


def test_linear_mode_locks_half_the_delay_before_ref(nominal):
    print("settling in linear mode with the nominal straight curve")
    state, trajectory = linear_run(nominal, 300)
    assert state.offset == pytest.approx(-0.5 * nominal.linear_delay, rel=1e-6)
    assert np.all(np.abs(trajectory.offset - state.offset) < 0.05e-12)
    assert not np.any(trajectory.pwin)


def test_linear_mode_locks_with_the_slow_corner_delay(nominal):
    print("settling in linear mode with D of 5.5 ns, longer than half a period")
    delay = 5.5e-9
    offsets = np.linspace(-delay, 0.0, 31)
    slow = dataclasses.replace(nominal, linear_offset=offsets, linear_delay=delay,
                               linear_charge=600e-6 * (offsets + 0.5 * delay))
    state, trajectory = linear_run(slow, 700, step=200e-12)
    assert state.offset == pytest.approx(-0.5 * delay, rel=1e-6)
    assert trajectory.offset[-1] == pytest.approx(state.offset, abs=0.1e-12)
    assert not np.any(trajectory.pwin)


def test_linear_mode_lock_point_follows_the_current_ratio(nominal):
    print("settling in linear mode with the up current 10 % strong and then 10 % weak")
    delay = nominal.linear_delay
    for ratio in (1.1, 0.9):
        # Up and down parts of the window curve scaled apart: Q = Iup (x + D) + Idn x
        icp = 300e-6
        charge = icp * ratio * (nominal.linear_offset + delay) + icp * nominal.linear_offset
        parameters = dataclasses.replace(nominal, linear_charge=charge, icp_up=icp * ratio)
        state, trajectory = linear_run(parameters, 300)
        expected = -ratio * delay / (1 + ratio)
        assert state.offset == pytest.approx(expected, rel=1e-4)
        assert trajectory.offset[-1] == pytest.approx(expected, abs=0.1e-12)


def test_linear_mode_step_follows_a_loop_of_twice_the_gain(nominal):
    print("running a 200 ps phase step in linear mode against the linear loop")
    step = 200e-12
    state, trajectory = linear_run(nominal, 700, step=step)
    kvco = loop.oscillator_gain(nominal, BAND, trajectory.vtune[0])
    error = trajectory.offset - state.offset
    _, response = signal.step(error_response(nominal, kvco, RATIO, 600e-6), T=trajectory.ref_time)
    assert np.max(np.abs(error - step * response)) < 0.04 * step
    _, single = signal.step(error_response(nominal, kvco, RATIO, 300e-6), T=trajectory.ref_time)
    assert np.max(np.abs(error - step * single)) > 0.1 * step


def test_linear_mode_trim_moves_the_lock_point(nominal):
    print("settling in linear mode at trim codes 0 and 31")
    delay = nominal.linear_delay
    for trim in (0, 31):
        state, trajectory = linear_run(nominal, 400, trim=trim)
        # UP runs from REF to DIV + D plus the reset overlap, so the trim moves that share
        ratio = 1 + nominal.trim_step * (trim - 16)
        expected = -(ratio * delay + (ratio - 1) * nominal.overlap) / (1 + ratio)
        assert state.offset == pytest.approx(expected, rel=1e-6)
        assert trajectory.offset[-1] == pytest.approx(expected, abs=0.1e-12)


def test_linear_currents_default_to_half_the_slope(nominal):
    print("reading the linear-mode currents of the nominal curve and of a given pair")
    assert nominal.linear_currents == (pytest.approx(300e-6), pytest.approx(300e-6))
    given = dataclasses.replace(nominal, linear_icp_up=140e-6, linear_icp_dn=160e-6)
    assert given.linear_currents == (140e-6, 160e-6)
    assert given.scalars()[loop.LINEAR_ICP_UP] == 140e-6


def test_linear_curve_extends_with_both_currents_inside_the_window(nominal):
    print("cutting the nominal linear curve to its middle third and settling from 1 ns out")
    keep = np.abs(nominal.linear_offset + 0.5 * nominal.linear_delay) <= 0.5e-9
    short = dataclasses.replace(nominal, linear_offset=nominal.linear_offset[keep],
                                linear_charge=nominal.linear_charge[keep])
    scalars = short.scalars()
    for offset in (-2.9e-9, -2.2e-9, -0.6e-9, -0.1e-9):
        expected = 600e-6 * (offset + 1.5e-9)
        got = loop._pump_charge(offset, 1.0, 1.0, scalars, short.linear_offset, short.linear_charge, True)
        assert got == pytest.approx(expected, rel=1e-9)
    for offset, expected in ((0.5e-9, 300e-6 * 1.5e-9 + 300e-6 * 0.5e-9),
                             (-3.5e-9, -300e-6 * 1.5e-9 - 300e-6 * 0.5e-9)):
        got = loop._pump_charge(offset, 1.0, 1.0, scalars, short.linear_offset, short.linear_charge, True)
        assert got == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("shift, early, pwin", [
    (0.3e-9, 1, 0), (-0.3e-9, 0, 0), (1.8e-9, 1, 1), (-1.8e-9, 0, 1)])
def test_linear_mode_early_and_pwin(nominal, shift, early, pwin):
    print(f"stepping once in linear mode {shift * 1e9:+.1f} ns from the window's middle")
    state = loop.settled_state(nominal, BAND, RATIO, linear=True)
    stepping = loop.Loop(nominal, dataclasses.replace(state, offset=state.offset + shift), BAND,
                         first_periods=[RATIO])
    result = stepping.step(BAND, False, 16, 4, [RATIO] * 3, linear=True)
    assert (result.early, result.pwin) == (early, pwin)
    assert result.offset == pytest.approx(state.offset + shift, abs=1e-15)


def test_linear_mode_stepping_matches_batch_run(nominal):
    print("stepping the loop in linear mode against the batch run")
    nint, frac = 24, 6554
    moduli = requant.fast_moduli(nint, frac, 300).astype(np.int64) + nint
    state = loop.settled_state(nominal, BAND, nint + frac / 2**16, linear=True)
    batch = loop.run(nominal, moduli, state, BAND, cycles=200, first_periods=[nint], linear=True)
    stepping = loop.Loop(nominal, state, BAND, first_periods=[nint])
    cursor = 0
    edges = []
    for cycle in range(200):
        result = stepping.step(BAND, False, 16, 4, moduli[cursor:cursor + 3], linear=True)
        cursor += result.used
        edges += result.div_times
        assert result.vtune == batch.vtune[cycle]
    assert np.array_equal(edges, batch.div_times)


def test_switch_to_linear_mode_moves_the_lock_point(nominal):
    print("locking in tri-state mode, then raising LIN")
    state = loop.settled_state(nominal, BAND, RATIO)
    stepping = loop.Loop(nominal, state, BAND, first_periods=[RATIO])
    for _ in range(50):
        result = stepping.step(BAND, False, 16, 4, [RATIO] * 3)
    assert result.offset == pytest.approx(state.offset, abs=0.1e-12)
    offsets = []
    for _ in range(600):
        offsets.append(stepping.step(BAND, False, 16, 4, [RATIO] * 3, linear=True).offset)
    assert offsets[-1] == pytest.approx(-0.5 * nominal.linear_delay, abs=1e-12)
    assert min(offsets) > -nominal.linear_delay


def test_linear_mode_without_its_curve_fails(nominal):
    print("asking for linear mode from parameters with no linear curve")
    bare = dataclasses.replace(nominal, linear_offset=None, linear_charge=None, linear_delay=None)
    state = loop.settled_state(bare, BAND, RATIO)
    with pytest.raises(loop.ModelError, match="linear"):
        loop.run(bare, np.full(20, RATIO), state, BAND, cycles=10, first_periods=[RATIO], linear=True)
    with pytest.raises(loop.ModelError, match="linear"):
        loop.Loop(bare, state, BAND, first_periods=[RATIO]).step(BAND, False, 16, 4, [RATIO] * 3,
                                                                linear=True)
    with pytest.raises(loop.ModelError, match="linear"):
        loop.settled_state(bare, BAND, RATIO, linear=True)


@pytest.mark.parametrize("change, message", [
    ({"linear_delay": None}, "linear_delay"),
    ({"linear_delay": 6.5e-9}, "linear_delay"),
    ({"linear_charge": np.linspace(1e-12, -1e-12, 31)}, "increase"),
    ({"linear_charge": np.full(31, np.nan)}, "not finite"),
    ({"linear_charge": np.zeros(5)}, "shape|values"),
    ({"linear_trim": 40}, "linear_trim"),
    ({"linear_early": 1e-9}, "linear_early"),
    ({"linear_icp_up": -1.0}, "linear_icp_up"),
])
def test_garbled_linear_curves_fail(nominal, change, message):
    print(f"building parameters with {sorted(change)} garbled")
    with pytest.raises(loop.ModelError, match=message):
        dataclasses.replace(nominal, **change)


# Garbled inputs

@pytest.mark.parametrize("change, message", [
    ({"pump_offset": np.array([0.0, -1e-9, 1e-9])}, "offsets must increase"),
    ({"pump_charge": np.array([-3e-13, np.nan, 3e-13])}, "not finite"),
    ({"pump_charge": np.array([-3e-13, 3e-13])}, "shape|values"),
    ({"pump_charge": np.array([3e-13, 0.0, -3e-13])}, "increase"),
    ({"band_frequency": np.ones((2, 5))}, "shape"),
    ({"band_frequency": np.array([[2.4e9, 2.3e9]])}, "rise"),
    ({"band_vtune": np.array([0.5, 0.4])}, "increasing"),
    ({"c3": float("nan")}, "positive"),
    ({"r1": -1.0}, "positive"),
    ({"vmid": 1.5}, "window"),
])
def test_garbled_parameters_fail(change, message):
    print(f"building parameters with {sorted(change)} garbled")
    nominal = loop.nominal_parameters()
    values = {name: getattr(nominal, name) for name in
              ("fref", "pump_offset", "pump_charge", "icp_up", "icp_dn", "overlap", "table_trim",
               "table_scale", "trim_step", "r1", "c1", "c2", "r3", "c3", "band_vtune",
               "band_frequency", "vdd", "vmid", "window")}
    values.update({"pump_offset": np.array([-1e-9, 0.0, 1e-9]),
                   "pump_charge": np.array([-3e-13, 0.0, 3e-13]),
                   "band_vtune": np.array([0.4, 1.3]),
                   "band_frequency": np.array([[2.3e9, 2.4e9]])})
    values.update(change)
    with pytest.raises(loop.ModelError, match=message):
        loop.Parameters(**values)


@pytest.mark.parametrize("moduli, first, message", [
    (np.array([24, 24, 40] * 10), [24], "range"),
    (np.array([24.0, np.nan] * 10), [24], "whole"),
    (np.array([24.5] * 20), [24], "whole"),
    (np.full(20, 24), [], "first_periods"),
    (np.full(20, 24), [24, 24], "first_periods"),
    (np.full(5, 24), [24], "ran out"),
])
def test_garbled_moduli_fail(nominal, moduli, first, message):
    print(f"running with a garbled sequence ({message})")
    state = loop.settled_state(nominal, BAND, RATIO)
    with pytest.raises(loop.ModelError, match=message):
        loop.run(nominal, moduli, state, BAND, cycles=10, first_periods=first)


def test_garbled_state_and_band_fail(nominal):
    print("running from an offset beyond half a cycle, a NaN state and a missing band")
    state = loop.settled_state(nominal, BAND, RATIO)
    moduli = np.full(20, RATIO)
    with pytest.raises(loop.ModelError, match="half a reference period"):
        loop.run(nominal, moduli, dataclasses.replace(state, offset=6e-9), BAND, first_periods=[24])
    with pytest.raises(loop.ModelError, match="not finite"):
        loop.run(nominal, moduli, dataclasses.replace(state, cp=np.nan), BAND, first_periods=[24])
    with pytest.raises(loop.ModelError, match="band"):
        loop.run(nominal, moduli, state, 16, first_periods=[24])
    with pytest.raises(loop.ModelError, match="codes"):
        loop.Loop(nominal, state, BAND, first_periods=[24]).step(BAND, False, 32, 4, [24] * 3)


def free_relaxation(parameters, values, span):
    """Filter voltages after span seconds with no pump current, from the matrix exponential."""
    capacitance, conductance = loop.filter_matrices(parameters)
    rates, vectors = np.linalg.eig(-np.linalg.solve(capacitance, conductance))
    return np.real(vectors @ np.diag(np.exp(rates * span)) @ np.linalg.solve(vectors, values))


def test_state_from_quiet_relaxes_the_filter_to_ref_edge(nominal):
    print("reading the filter 3 ns before REF edge 0, with DIV 2.5 ns ahead of it")
    values = np.array([0.80, 0.70, 0.75])
    state = loop.state_from_quiet(nominal, *values, offset=-2.5e-9, at=-3e-9)
    expected = free_relaxation(nominal, values, 3e-9)
    moved = np.array([state.cp, state.c1, state.vtune])
    print(f"moved to {moved.round(5).tolist()}, expected {expected.round(5).tolist()}")
    assert np.allclose(moved, expected, atol=1e-7)
    # CP, above C1, falls towards it: a state read in place or relaxed the other way fails
    assert expected[0] < values[0] - 0.01
    assert state.offset == -2.5e-9


def test_state_from_quiet_keeps_voltages_read_at_ref_edge_when_ref_leads(nominal):
    print("reading the filter at REF edge 0, with DIV 1 ns behind it")
    state = loop.state_from_quiet(nominal, 0.8, 0.7, 0.75, offset=1e-9, at=0.0)
    assert np.allclose([state.cp, state.c1, state.vtune], [0.8, 0.7, 0.75], atol=1e-12)
    assert state.offset == 1e-9


def test_state_from_quiet_refuses_a_reading_inside_the_pulses_or_garbled(nominal):
    print("reading after the earlier edge, a period early, and with NaN")
    with pytest.raises(loop.ModelError, match="after the earlier edge"):
        loop.state_from_quiet(nominal, 0.8, 0.7, 0.75, offset=-2.5e-9, at=-2e-9)
    with pytest.raises(loop.ModelError, match="after the earlier edge"):
        loop.state_from_quiet(nominal, 0.8, 0.7, 0.75, offset=1e-9, at=0.1e-9)
    with pytest.raises(loop.ModelError, match="reference period"):
        loop.state_from_quiet(nominal, 0.8, 0.7, 0.75, offset=-2.5e-9, at=-10e-9)
    with pytest.raises(loop.ModelError, match="not finite"):
        loop.state_from_quiet(nominal, np.nan, 0.7, 0.75, offset=-2.5e-9, at=-3e-9)
