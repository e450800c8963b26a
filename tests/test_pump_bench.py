"""Pump bench measurement tests"""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import bench_pump as bp  # noqa: E402
from benchlib import BenchError  # noqa: E402
from waves import pulses, stepped  # noqa: E402

VDD = 1.8
CURRENT = 300e-6


def lock_record(offsets, widths, early, pwin, drop=None):
    """A lock run with REF and DIV edges, a known current pulse a cycle and known levels."""
    count = len(offsets)
    refs = bp.ref_edges(count) + bp.REF_RAMP / 2
    time = np.linspace(0, bp.stop_time(count), 400001)
    divs = [ref + offset for ref, offset in zip(refs, offsets)]
    if drop is not None:
        divs.pop(drop)
    refck_falls = refs + 5.2e-9
    current = np.zeros_like(time)
    for ref, width in zip(refs, widths):
        sign = 1.0 if width >= 0 else -1.0
        current += sign * CURRENT * ((time >= ref) & (time < ref + abs(width)))
    return {
        "time": time,
        "v(ref)": pulses(time, refs, 5e-9),
        "v(div)": pulses(time, divs, 5e-9),
        "v(refck)": pulses(time, refs + 0.2e-9, 5e-9),
        "i(vsense)": current,
        "v(early)": stepped(time, 0.0, [(ref + 0.3e-9, VDD * level) for ref, level in zip(refs, early)]),
        "v(pwin)": stepped(time, 0.0, [(ref + 0.3e-9, VDD * level) for ref, level in zip(refs, pwin)]),
        "falls": refck_falls,
    }


# Cycle figures

def test_cycle_figures_read_a_known_record():
    print("reading offsets, charges, EARLY and PWIN from a record with known cycles")
    offsets = [0.0, 37e-12, -250e-12, 1.2e-9]
    widths = [0.0, 37e-12, -250e-12, 1.2e-9]
    record = lock_record(offsets, widths, [0, 1, 0, 1], [0, 0, 0, 1])
    figures = bp.cycle_figures(record, VDD, range(4))
    assert figures["offsets"] == pytest.approx(offsets, abs=0.2e-12)
    assert figures["charges"] == pytest.approx(CURRENT * np.array(widths), abs=0.1e-15)
    assert list(figures["early"]) == [0, 1, 0, 1]
    assert list(figures["pwin"]) == [0, 0, 0, 1]

    print("reading the same record for cycles 3 and 1 only")
    part = bp.cycle_figures(record, VDD, [3, 1])
    assert part["offsets"] == pytest.approx([1.2e-9, 37e-12], abs=0.2e-12)
    assert part["charges"] == pytest.approx([CURRENT * 1.2e-9, CURRENT * 37e-12], abs=0.1e-15)


def test_cycle_figures_keep_a_long_pulse_in_its_own_cycle():
    print("reading a 5.2 ns UP pulse and a 2 ns DN pulse in the next cycle, each in its own window")
    record = lock_record([-1.86e-9, -1.86e-9, -1.86e-9], [5.2e-9, -2e-9, 1e-9], [0, 0, 0], [0, 0, 0])
    figures = bp.cycle_figures(record, VDD, range(3))
    assert figures["charges"] == pytest.approx(CURRENT * np.array([5.2e-9, -2e-9, 1e-9]), abs=0.1e-15)


def test_cycle_figures_fail_on_a_missing_edge_or_a_halfway_level():
    print("reading a record with one DIV edge missing")
    record = lock_record([0.0, 0.0, 0.0], [0.0] * 3, [0] * 3, [0] * 3, drop=2)
    with pytest.raises(BenchError):
        bp.cycle_figures(record, VDD, range(3))

    print("reading a record with EARLY at half the supply")
    record = lock_record([0.0, 0.0], [0.0] * 2, [0, 0.5], [0, 0])
    with pytest.raises(BenchError):
        bp.cycle_figures(record, VDD, range(2))


def test_window_charges_of_a_triangle_and_bad_records():
    print("integrating a 1 ns triangle of 200 uA peak, then windows outside the record and NaN")
    time = np.linspace(0, 30e-9, 3001)
    current = np.interp(time, [0, 5e-9, 5.5e-9, 6e-9, 30e-9], [0, 0, 200e-6, 0, 0])
    charges = bp.window_charges(time, current, [1e-9, 11e-9])
    assert charges == pytest.approx([100e-15, 0.0], abs=1e-19)
    with pytest.raises(BenchError):
        bp.window_charges(time, current, [25e-9])
    current[10] = np.nan
    with pytest.raises(BenchError):
        bp.window_charges(time, current, [1e-9])


def test_levels():
    print("reading 0.1, 0.9 of VDD as logic levels, then 0.5 and NaN")
    assert list(bp.levels([0.1, 0.9], "EARLY")) == [0, 1]
    for value in (0.5, float("nan")):
        with pytest.raises(BenchError):
            bp.levels([0.1, value], "EARLY")


def test_pulse_widths_of_known_pulses():
    print("measuring a 400 ps UP and a 250 ps DN in cycle 1")
    refs = bp.ref_edges(2) + bp.REF_RAMP / 2
    time = np.linspace(0, bp.stop_time(2), 200001)
    vectors = {"time": time, "v(up)": pulses(time, refs, 400e-12), "v(dn)": pulses(time, refs + 150e-12, 250e-12)}
    assert bp.pulse_widths(vectors, VDD, 1) == pytest.approx([400e-12, 250e-12], abs=0.2e-12)
    print("measuring a 5.3 ns UP that ends past its charge window")
    vectors["v(up)"] = pulses(time, refs, 5.3e-9)
    assert bp.pulse_widths(vectors, VDD, 1)[0] == pytest.approx(5.3e-9, abs=0.2e-12)
    vectors["v(dn)"] = np.zeros_like(time)
    with pytest.raises(BenchError):
        bp.pulse_widths(vectors, VDD, 1)


# Curve and search

def test_zero_crossing_and_settled_offset():
    print("finding where a 300 uA line crosses zero, from two points and from one point with a slope")
    offsets = np.array([-40e-12, 40e-12])
    charges = CURRENT * (offsets - 7e-12)
    assert bp.zero_crossing(offsets, charges) == pytest.approx(7e-12)
    assert bp.zero_crossing(offsets[::-1], charges[::-1]) == pytest.approx(7e-12)
    offset, slope = bp.settled_offset(offsets, charges)
    assert (offset, slope) == pytest.approx((7e-12, CURRENT))
    offset, _ = bp.settled_offset([0.0], [CURRENT * -3e-12], CURRENT)
    assert offset == pytest.approx(3e-12)

    print("rejecting a falling line, one point without a slope, and one point only")
    with pytest.raises(BenchError):
        bp.zero_crossing(offsets, -charges)
    with pytest.raises(BenchError):
        bp.settled_offset([0.0], [1e-15])
    with pytest.raises(BenchError):
        bp.zero_crossing([0.0], [1e-15])


@pytest.mark.parametrize("null, expected", [(20.4, 20), (9.6, 9), (0.5, 0), (31.5, 31), (16.2, 16)])
def test_trim_search_lands_below_the_null(null, expected):
    print(f"searching T for a loop whose null meets EARLY's threshold at code {null}")
    calls = []

    def early_at(code):
        calls.append(code)
        return code < null

    code, history = bp.trim_search(early_at)
    assert code == expected
    assert len(calls) == 5 and calls[0] == 16
    assert [trial for trial, _ in history] == calls


def test_line_departure_of_a_known_bend():
    print("fitting a 300 uA line with a known even bend, in both orders")
    offsets = np.linspace(-1e-9, 1e-9, 21)
    bend = offsets ** 2 - np.mean(offsets ** 2)
    bend *= 4e-12 / np.max(np.abs(bend))
    charges = CURRENT * (offsets + bend) + 2e-15
    slope, intercept, departure = bp.line_departure(offsets, charges)
    assert slope == pytest.approx(CURRENT)
    assert intercept == pytest.approx(2e-15)
    assert departure == pytest.approx(4e-12)
    assert bp.line_departure(offsets[::-1], charges[::-1])[2] == pytest.approx(4e-12)

    print("rejecting two points, a NaN charge and a falling line")
    with pytest.raises(BenchError):
        bp.line_departure(offsets[:2], charges[:2])
    bad = charges.copy()
    bad[3] = np.nan
    with pytest.raises(BenchError):
        bp.line_departure(offsets, bad)
    with pytest.raises(BenchError):
        bp.line_departure(offsets, -charges)


def test_curve_order():
    print("ordering offsets outwards with alternating sign")
    order = bp.curve_order([-0.2e-9, -0.1e-9, 0.0, 0.1e-9, 0.2e-9])
    assert list(order) == pytest.approx([0.0, 0.1e-9, -0.1e-9, 0.2e-9, -0.2e-9])


@pytest.mark.parametrize("mirror", [False, True], ids=["as_built", "mirrored"])
def test_threshold_probe_reaches_then_halves(mirror):
    print(f"probing for EARLY's threshold from one side, then inside a bracket, {'mirrored' if mirror else 'as built'}")

    def ordered(*values):
        return [value[::-1] for value in values] if mirror else list(values)

    offsets, early = ordered([-10e-12, 30e-12], [1, 1])
    assert bp.threshold_probe(offsets, early, 64e-12) == pytest.approx(-74e-12)
    offsets, early = ordered([-10e-12, 30e-12], [0, 0])
    assert bp.threshold_probe(offsets, early, 64e-12) == pytest.approx(94e-12)
    offsets, early = ordered([-40e-12, -20e-12, 10e-12, 30e-12], [0, 0, 1, 1])
    assert bp.threshold_probe(offsets, early) == pytest.approx(-5e-12)

    print("doubling the search span while every read stays on one side")
    offsets, early = ordered([-3.34e-9, -3.30e-9, -3.20e-9], [0, 0, 0])
    assert bp.threshold_probe(offsets, early, 64e-12) == pytest.approx(-3.20e-9 + 0.14e-9)


def test_threshold_probe_fails():
    print("rejecting reads of unequal length, no reads, and EARLY set below a late read")
    with pytest.raises(BenchError):
        bp.threshold_probe([0.0, 1e-12], [1])
    with pytest.raises(BenchError):
        bp.threshold_probe([], [])
    with pytest.raises(BenchError):
        bp.threshold_probe([-20e-12, 20e-12], [1, 0])


def test_approach_step_walks_to_a_known_null():
    print("walking to the null of a 340 uA line at -1.31 ns from -1.86 ns, then through two cycles")
    null, slope = -1.31e-9, 340e-6

    def charge(offset):
        return slope * (offset - null)

    first = bp.approach_step([(-1.86e-9, charge(-1.86e-9))], guess=250e-6)
    assert first == pytest.approx(-1.86e-9 + 0.55e-9 * 340 / 250)
    walked = [(-1.86e-9, charge(-1.86e-9)), (first, charge(first))]
    assert bp.approach_step(walked) == pytest.approx(null)
    assert bp.approach_step(walked[::-1]) == pytest.approx(null)

    print("clamping a slope read from two noisy cycles, and walking from nothing")
    noisy = [(-1.40e-9, 30e-15), (-1.37e-9, 31e-15)]
    assert bp.approach_step(noisy, least=150e-6, most=500e-6) == pytest.approx(-1.37e-9 - 31e-15 / 150e-6)
    with pytest.raises(BenchError):
        bp.approach_step([])


class LineRun:
    """A lock run whose cycles carry the charge of a straight line, with EARLY set past a threshold."""

    def __init__(self, null, slope, threshold=-1.855e-9, delay=150e-12):
        self.null, self.slope, self.threshold = null, slope, threshold
        self.delay = delay
        self.pairing = bp.PAIRING
        self.rises = []

    lowest = bp.LockRun.lowest
    placeable = bp.LockRun.placeable

    def cycles(self, offsets, commands=()):
        if not all(self.placeable(offset) for offset in offsets):
            raise BenchError("a DIV edge was asked for outside the placement range")
        self.rises += list(offsets)
        offsets = np.asarray(offsets, dtype=float)
        return {"offsets": offsets, "charges": self.slope * (offsets - self.null),
                "early": (offsets > self.threshold).astype(int)}


def test_walk_stops_at_a_null_it_can_place():
    print("walking to a null at -1.90 ns, then to one at -6 ns that lies beyond the placement range")
    estimate, placed, reads = bp.walk_to_null(LineRun(-1.90e-9, 300e-6), -1.86e-9)
    assert placed and estimate == pytest.approx(-1.90e-9, abs=1e-12)
    assert [read for _, read in reads] == [0] * len(reads)
    estimate, placed, reads = bp.walk_to_null(LineRun(-6e-9, 600e-6), -1.86e-9)
    assert not placed and estimate < -(bp.PERIOD - bp.SAMPLE_AFTER)
    assert len(reads) <= 2

    print("a walk that never closes in fails")
    run = LineRun(-1.90e-9, 300e-6)
    run.cycles = lambda offsets, commands=(): {"offsets": np.asarray(offsets), "charges": np.array([10e-15]),
                                               "early": np.array([0])}
    with pytest.raises(BenchError):
        bp.walk_to_null(run, -1.86e-9)


def test_placement_range_follows_the_buffer_delay():
    print("a DIV edge 4.2 ns ahead of REF can be placed with a 150 ps buffer, one 4.4 ns ahead cannot")
    run = LineRun(0.0, 300e-6)
    assert run.placeable(-4.1e-9) and not run.placeable(-4.4e-9)
    assert run.placeable(4.4e-9) and not run.placeable(4.6e-9)
    run.delay = 400e-12
    assert not run.placeable(-4.1e-9)


def test_null_beyond_range_reads_a_failing_static_phase_error():
    print("taking spe from a null 4 ns beyond EARLY's threshold, with the threshold found by its own cycles")
    run = LineRun(-6e-9, 600e-6)
    estimate, placed, walk_reads = bp.walk_to_null(run, -1.86e-9)
    reads = list(walk_reads)

    def note(figures):
        reads.extend(zip(figures["offsets"], figures["early"]))
        return figures

    result = bp.beyond_range(run, note, reads, estimate, bp.LINEAR)
    assert result["beyond_range"] and result["trim"] == bp.TRIM_MID
    assert result["centre_s"] == pytest.approx(-1.855e-9, abs=bp.THRESHOLD_RESOLUTION)
    assert result["spe_s"] == pytest.approx(estimate + 1.855e-9, abs=bp.THRESHOLD_RESOLUTION)
    assert abs(result["spe_s"]) > 25e-12


def test_curve_label_rounds_to_10_ps():
    print("labelling curve points 0.997 ns before and 0.2 ns after the null")
    assert bp.curve_label(-0.997e-9) == "m1000ps"
    assert bp.curve_label(0.2013e-9) == "p200ps"


class Deck:
    vdd = VDD
    netlist = "cells.spice"


def test_lock_deck_loads_and_modes():
    print("writing the lock deck into the filter, with CP held and with the oscillator, then with bad names")
    filtered = bp.lock_deck(Deck(), "header.spice", 0.85)
    assert "Xlf cp vtune" in filtered and "Xvco" not in filtered
    assert f"RCPHOLD holdlevel cp {bp.HOLD_OPEN:g}" in filtered and "VCPHOLD holdlevel 0 0.8500" in filtered
    assert "VLIN linsource 0 1.8" in filtered
    held = bp.lock_deck(Deck(), "header.spice", 0.85, bp.TRISTATE, load="held")
    assert f"RCPHOLD holdlevel cp {bp.HOLD_CLOSED:g}" in held
    assert "VLIN linsource 0 0" in held
    assert "Xvco" in bp.lock_deck(Deck(), "header.spice", 0.85, load="oscillator")
    with pytest.raises(BenchError):
        bp.lock_deck(Deck(), "header.spice", 0.85, "nomode")
    with pytest.raises(BenchError):
        bp.lock_deck(Deck(), "header.spice", 0.85, load="open")


@pytest.mark.parametrize("mirror", [False, True], ids=["as_built", "mirrored"])
def test_pwin_thresholds(mirror):
    print(f"finding PWIN thresholds at 1.375 ns (REF leading) and 1.625 ns (DIV leading), {'mirrored' if mirror else 'as built'}")
    grid = np.arange(1.0e-9, 2.3e-9, 0.25e-9)
    ref_side, div_side = (1.625e-9, 1.375e-9) if mirror else (1.375e-9, 1.625e-9)
    offsets = [0.0] + [value * sign for value in grid for sign in (1, -1)]
    flags = [0] + [int(value > (ref_side if sign > 0 else div_side)) for value in grid for sign in (1, -1)]
    found = bp.pwin_thresholds(offsets[::-1] if mirror else offsets, flags[::-1] if mirror else flags)
    assert found["pwin_ref_s"] == pytest.approx(ref_side)
    assert found["pwin_div_s"] == pytest.approx(div_side)


def test_pwin_thresholds_fail():
    print("rejecting PWIN that never sets, that clears again, and that is set at zero offset")
    offsets = [0.0, 1e-9, -1e-9, 2e-9, -2e-9]
    for flags in ([0, 0, 0, 0, 0], [0, 1, 1, 0, 1], [1, 0, 0, 1, 1]):
        with pytest.raises(BenchError):
            bp.pwin_thresholds(offsets, flags)


class GridRun:
    """Cycles whose PWIN is set beyond a threshold on each side of a centre."""

    def __init__(self, centre, ref_side, div_side):
        self.centre, self.ref_side, self.div_side = centre, ref_side, div_side
        self.offsets = []

    def cycles(self, offsets):
        offsets = np.asarray(offsets, dtype=float)
        self.offsets += list(offsets)
        distance = offsets - self.centre
        pwin = np.where(distance > 0, distance > self.ref_side, -distance > self.div_side)
        return {"offsets": offsets, "pwin": pwin.astype(int)}

    def cycles_until(self, offsets, finished):
        for count in range(1, len(offsets) + 1):
            figures = GridRun(self.centre, self.ref_side, self.div_side).cycles(offsets[:count])
            if finished(figures):
                break
        self.offsets += list(figures["offsets"])
        return figures


@pytest.mark.parametrize("sign", [1, -1], ids=["ref_leading", "div_leading"])
def test_pwin_sweep_stops_beyond_the_threshold(sign):
    print(f"sweeping the LIN-high {'REF' if sign > 0 else 'DIV'}-leading side about -1.86 ns, thresholds 3.3 and 4.7 ns")
    run = GridRun(-1.86e-9, 3.3e-9, 4.7e-9)
    found = bp.pwin_sweep(run, sign, bp.PWIN_DISTANCES, -1.86e-9)
    distances = np.round(sign * (found["offsets"] + 1.86e-9) * 1e10).tolist()
    if sign > 0:
        assert distances == [10, 15, 20, 25, 30, 35]
        assert found["pwin"].tolist() == [0, 0, 0, 0, 0, 1]
    else:
        assert distances == [10, 15, 20, 25, 30, 35, 40, 45, 50]
        assert found["pwin"].tolist() == [0, 0, 0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("ref_side, div_side, ref_found, div_found",
                         [(3.3e-9, 4.7e-9, 3.25e-9, 4.75e-9), (4.7e-9, 3.3e-9, 4.75e-9, 3.25e-9)])
def test_pwin_thresholds_from_a_sweep_that_stops_at_its_first_set_cycle(ref_side, div_side, ref_found, div_found):
    print(f"REF side swept whole, DIV side until PWIN sets, thresholds {ref_side * 1e9:.1f} and {div_side * 1e9:.1f} ns")
    centre = -1.86e-9
    run = GridRun(centre, ref_side, div_side)
    early = run.cycles(centre + bp.PWIN_DISTANCES)
    late = bp.pwin_sweep(run, -1, bp.PWIN_DISTANCES, centre)
    assert late["pwin"][-1] == 1 and not late["pwin"][:-1].any()
    found = bp.pwin_thresholds(np.concatenate([early["offsets"], late["offsets"]]),
                               np.concatenate([early["pwin"], late["pwin"]]), centre=centre)
    assert found["pwin_ref_s"] == pytest.approx(ref_found, abs=1e-15)
    assert found["pwin_div_s"] == pytest.approx(div_found, abs=1e-15)


def test_pwin_sweep_that_never_sets_fails_its_threshold():
    print("sweeping a side on which PWIN never sets, then reading its threshold")
    run = GridRun(0.0, 9e-9, 9e-9)
    found = bp.pwin_sweep(run, 1, bp.PWIN_DISTANCES, 0.0)
    assert found["offsets"].size == bp.PWIN_DISTANCES.size and not found["pwin"].any()
    with pytest.raises(BenchError, match="does not change"):
        bp.pwin_thresholds(np.concatenate([found["offsets"], -found["offsets"]]),
                           np.concatenate([found["pwin"], found["pwin"]]))


@pytest.mark.parametrize("mirror", [False, True], ids=["as_built", "mirrored"])
def test_decision_errors(mirror):
    print(f"counting EARLY against the sign of the offset and PWIN over a curve, {'mirrored' if mirror else 'as built'}")
    offsets = np.array([-1e-9, -100e-12, -10e-12, 0.0, 10e-12, 100e-12, 1e-9])
    early = np.array([0, 1, 1, 0, 0, 1, 1])
    pwin = np.array([1, 0, 0, 0, 0, 0, 0])
    if mirror:
        offsets, early, pwin = offsets[::-1], early[::-1], pwin[::-1]
    assert bp.decision_errors(offsets, early, pwin) == (1, 1)
    with pytest.raises(BenchError):
        bp.decision_errors(offsets[1:], early, pwin)


@pytest.mark.parametrize("mode", [bp.LINEAR, bp.TRISTATE])
def test_curve_figures_of_a_known_curve(mode):
    print(f"reading spe, slope, departure and EARLY errors from a known {mode} curve")
    centre = -1.85e-9 if mode == bp.LINEAR else 0.0
    offsets = centre + np.linspace(-1e-9, 1e-9, 11)
    relative = offsets - centre
    bend = 3e-12 * ((relative / 1e-9) ** 2 - np.mean((relative / 1e-9) ** 2))
    charges = CURRENT * (relative + bend)
    early = (relative > 0).astype(int)
    early[0] = 1
    result = {"offsets_s": offsets, "charge_c": charges, "centre_s": centre, "mode": mode,
              "spe_s": -4e-12, "trim": 14, "early": early, "pwin": np.zeros(11, dtype=int)}
    figures = bp.curve_figures(result)
    assert figures["spe_ps"] == pytest.approx(4.0)
    assert figures["icp_ua"] == pytest.approx(300.0, rel=1e-3)
    assert figures["nonlinearity_ps"] == pytest.approx(bp.line_departure(offsets, charges)[2] * 1e12)
    assert 1.5 < figures["nonlinearity_ps"] < 3.1
    assert (figures["early_errors"], figures["pwin_errors"]) == (1, 0)
    assert figures["trim"] == 14


# Spur and oscillator

def test_ripple_amplitude_and_spur():
    print("taking the 100 MHz part of a 2 mV tone beside a 200 MHz tone and a ramp")
    time = np.linspace(0, 40e-9, 40001)
    voltage = 0.85 + 2e-3 * np.sin(2 * np.pi * 100e6 * time + 0.4) + 1e-3 * np.cos(2 * np.pi * 200e6 * time)
    voltage += 5e6 * time * 1e-3
    assert bp.ripple_amplitude(time, voltage, 10e-9, 30e-9) == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(BenchError):
        bp.ripple_amplitude(time, voltage, 10e-9, 25e-9)

    print("a 2 mV ripple at 100 MHz/V is -60 dBc; zero ripple fails")
    assert bp.spur_dbc(100e6, 2e-3) == pytest.approx(-60.0)
    with pytest.raises(BenchError):
        bp.spur_dbc(100e6, 0.0)


def test_nearest_band_of_a_binary_bank():
    print("picking the band nearest 2.41 GHz in a bank from 2.2 to 2.67 GHz, then a bank that runs backwards")
    inductance, fixed, step = 2e-9, 1.45e-12, 0.045e-12
    frequency = [1 / (2 * math.pi * math.sqrt(inductance * (fixed + (15 - band) * step))) for band in range(16)]
    expected = int(np.argmin(np.abs(np.array(frequency) - 2.41e9)))
    assert bp.nearest_band(frequency[0], frequency[15], 2.41e9) == expected
    with pytest.raises(BenchError):
        bp.nearest_band(frequency[15], frequency[0], 2.41e9)


# Stimulus

def test_divider_buffer_comes_from_the_divider(tmp_path, monkeypatch):
    print("taking the DIV buffer from circuits/mmd.sp, then from a copy with one line missing")
    text = bp.divider_buffer()
    assert text.count("\nXB") == 6 and "Cw4 DIV" in text
    (tmp_path / "circuits").mkdir()
    source = (ROOT / "circuits" / "mmd.sp").read_text().replace("XBN3 ", "XQN3 ")
    (tmp_path / "circuits" / "mmd.sp").write_text(source)
    monkeypatch.setattr(bp, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        bp.divider_buffer()


# ngspice session

RC_DECK = """RC session check
V1 a 0 PULSE(0 1 1n 10p 10p 20n 40n)
R1 a b 1k
C1 b 0 1p
.end
"""


class Folder:
    def __init__(self, path):
        self.folder = path


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed to run a session")
def test_session_runs_stops_and_fails(tmp_path):
    print("running an RC step in one ngspice session, stopping and resuming it")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with bp.Session(Folder(tmp_path), "rc", RC_DECK) as session:
        session.send(["stop when time > 3n", "tran 10p 10n"], stopping=True)
        early = session.vectors("rc", "v(b)")
        assert early["time"][-1] == pytest.approx(3e-9, abs=0.05e-9)
        session.send(["delete all", "resume"])
        late = session.vectors("rc", "v(b)")
        assert np.interp(6e-9, late["time"], late["v(b)"]) == pytest.approx(1 - math.exp(-5), abs=2e-3)

        print("reading ngspice's own CPU seconds")
        used = session.cpu()
        assert 0 <= session.start_cpu <= used < 60
        assert session.lap() == pytest.approx(used - session.start_cpu, abs=0.05)
        assert session.lap() == pytest.approx(0.0, abs=0.05)

        print("asking for a stop that the run never reaches, then sending a bad command")
        with pytest.raises(BenchError):
            session.send(["tran 10p 2n"], stopping=True)
        with pytest.raises(BenchError):
            session.send(["alter nosuchdevice dc = 1", "tran 10p 1n"])

    print("a closed session has no CPU figure")
    assert math.isnan(session.cpu())


def test_null_converged():
    print("null estimates that agree end the null's cycles")
    assert not bp.null_converged([-1857.0e-12])
    assert not bp.null_converged([-1855.0e-12, -1857.0e-12])
    assert bp.null_converged([-1855.0e-12, -1857.2e-12, -1857.4e-12])
    assert bp.null_converged([-1857.4e-12, -1857.2e-12])
    assert not bp.null_converged([-1857.2e-12, -1857.2e-12 + 2 * bp.NULL_AGREE])
    assert not bp.null_converged([-1857.2e-12 + 2 * bp.NULL_AGREE, -1857.2e-12])


def test_null_converged_fails():
    print("a null estimate that is not finite fails")
    with pytest.raises(BenchError):
        bp.null_converged([-1857e-12, math.nan])


def test_sample_run_stops_after_the_search(monkeypatch):
    print("running a mismatch sample: trim search and the final code's null, no curve or logic run")
    calls = []

    def search(context, header, vlock, curve_offsets, levels, logic):
        calls.append((curve_offsets, levels, logic))
        return {"spe_s": -5.6e-12, "trim": 8, "settled_s": -1.8614e-9, "centre_s": -1.8558e-9,
                "mode": bp.LINEAR, "cycles": 21}

    monkeypatch.setattr(bp, "post_trim_curve", search)
    context = type("Sample", (), {"vdd": 1.8, "seed": 1, "header": "header.spice"})()
    figures = bp.run(context)
    assert calls == [(None, None, False)]
    assert figures == pytest.approx({"spe_ps": 5.6, "trim": 8, "settled_ns": -1.8614, "centre_ns": -1.8558})
    monkeypatch.setattr(bp, "post_trim_curve", lambda *args, **kwargs: {"trim": 8})
    with pytest.raises(KeyError):
        bp.run(context)


class PlannedSession:
    """A session that answers each stop with a synthetic record of the DIV edges last placed,
    PWIN set where the offset passes a threshold."""

    name = "planned"

    def __init__(self, delay, threshold):
        self.delay, self.threshold = delay, threshold
        self.stops = False
        self.stop = 0.0
        self.rises = []
        self.records = 0

    def send(self, lines, stopping=False):
        for line in lines:
            if line.startswith("stop when time > "):
                self.stop = float(line.split()[-1])
            if line.startswith("alter @vdiv[pwl]"):
                values = [float(value) for value in line.split("[")[2].split("]")[0].split()]
                points = list(zip(values[::2], values[1::2]))
                self.rises = [time for (time, level), (_, after) in zip(points[1:], points[2:])
                              if level > 0.9 and after < 0.9]
        return ""

    def lap(self):
        return 0.0

    def vectors(self, name, saved):
        self.records += 1
        cycles = np.arange(len(self.rises))
        offsets = np.array(self.rises) - (bp.FIRST_EDGE + bp.PERIOD * cycles + bp.REF_RAMP / 2) + self.delay
        flags = (np.abs(offsets) > self.threshold).astype(int)
        record = lock_record(offsets, np.zeros(len(offsets)), np.zeros(len(offsets)), flags)
        inside = record["time"] <= self.stop
        return {name: values[inside] for name, values in record.items() if name != "falls"}


@pytest.mark.parametrize("sign", [1, -1], ids=["ref_leading", "div_leading"])
def test_cycles_until_places_every_edge_and_stops(sign):
    print(f"running {'REF' if sign > 0 else 'DIV'}-leading cycles one at a time until PWIN reads set twice")
    session = PlannedSession(150e-12, 3.2e-9)
    run = bp.LockRun(session, VDD, delay=150e-12)
    run.rises = list(bp.div_rises([0.0], run.delay))
    offsets = sign * np.array([2.0e-9, 2.5e-9, 3.0e-9, 3.5e-9, 4.0e-9, 4.5e-9, 5.0e-9])
    figures = run.cycles_until(offsets, lambda found: found["pwin"].size >= 2 and found["pwin"][-2:].all())
    assert figures["offsets"] == pytest.approx(offsets[:5], abs=2e-12)
    assert figures["pwin"].tolist() == [0, 0, 0, 1, 1]
    assert len(run.rises) == 6 and session.records == 5
    assert len(session.rises) == 8


def test_cycles_until_fails_without_cycles_or_edges():
    print("asking for no cycles, then running a record whose DIV edges are lost")
    run = bp.LockRun(PlannedSession(150e-12, 3.2e-9), VDD, delay=150e-12)
    with pytest.raises(BenchError, match="no cycle"):
        run.cycles_until([], lambda found: True)
    session = PlannedSession(150e-12, 3.2e-9)
    placed = session.send

    def losing(lines, stopping=False):
        placed(lines, stopping)
        session.rises = session.rises[:-1]

    session.send = losing
    run = bp.LockRun(session, VDD, delay=150e-12)
    run.rises = list(bp.div_rises([0.0, 0.0], run.delay))
    with pytest.raises(BenchError, match="DIV edges"):
        run.cycles_until([1e-9], lambda found: True)


def test_linear_thresholds_under_two_nanoseconds_are_found():
    print("sweeping both LIN-high sides with thresholds 2.7 and 1.8 ns, as the PFD sized for its wiring reads at ff")
    run = GridRun(-1.27e-9, 2.7e-9, 1.8e-9)
    early = run.cycles([-1.27e-9 + distance for distance in bp.PWIN_DISTANCES])
    late = bp.pwin_sweep(run, -1, bp.PWIN_DISTANCES, -1.27e-9)
    found = bp.pwin_thresholds(np.concatenate([early["offsets"], late["offsets"]]),
                               np.concatenate([early["pwin"], late["pwin"]]), centre=-1.27e-9)
    assert found["pwin_ref_s"] == pytest.approx(2.75e-9)
    assert found["pwin_div_s"] == pytest.approx(1.75e-9)
