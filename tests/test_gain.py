"""Loop gain bench measurement tests"""
import sys
from pathlib import Path

import control
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(1, str(ROOT / "model"))
import bench_gain as gain  # noqa: E402
import pump_scale  # noqa: E402
from benchlib import BenchError  # noqa: E402

FC = 1e6
FREQUENCIES = np.logspace(4, np.log10(3e8), 100 * 5 + 1)


def placement(zero, first, second, frequencies=FREQUENCIES, crossover=FC):
    """Transimpedance with a zero and two real poles, scaled for unity loop gain at crossover."""
    s = 2j * np.pi * frequencies
    shape = (1 + s / (2 * np.pi * zero)) / (s * (1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    at = 2j * np.pi * crossover
    scale = abs(at) / abs((1 + at / (2 * np.pi * zero)) / (at * (1 + at / (2 * np.pi * first)) * (1 + at / (2 * np.pi * second))))
    return shape * scale


# Loop calculation

def test_first_placement_gives_45_6_degrees():
    print("zero at fc/5, poles at 2.5 fc and 5 fc, unity gain at 1 MHz")
    crossing, margin = gain.loop_margins(FREQUENCIES, placement(FC / 5, 2.5 * FC, 5 * FC), 1.0)
    print(f"crossover {crossing / 1e6:.4f} MHz, phase margin {margin:.1f} deg")
    assert f"{margin:.1f}" == "45.6"
    assert crossing == pytest.approx(FC, rel=1e-3)


def test_planned_placement_gives_63_degrees():
    print("zero at fc/6, poles at 4.5 fc and 12 fc")
    _, margin = gain.loop_margins(FREQUENCIES, placement(FC / 6, 4.5 * FC, 12 * FC), 1.0)
    expected = np.degrees(np.arctan(6) - np.arctan(1 / 4.5) - np.arctan(1 / 12))
    assert margin == pytest.approx(expected, abs=0.05)


def filter_transfer(frequencies, r1=6.1e3, c1=162e-12, c2=3.3e-12, r3=6.2e3, c3=1.9e-12):
    s = 2j * np.pi * np.asarray(frequencies)
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return 1 / (admittance * (1 + s * r3 * c3))


def filter_system(loop_gain, r1=6.1e3, c1=162e-12, c2=3.3e-12, r3=6.2e3, c3=1.9e-12):
    """The same loop as a python-control transfer function in s."""
    s = control.tf("s")
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return loop_gain / (admittance * (1 + s * r3 * c3) * s)


@pytest.mark.parametrize("loop_gain", [1.1e3, 2.2e3])
def test_loop_matches_python_control(loop_gain):
    print(f"the third-order filter at Icp Kvco / N = {loop_gain:.0f}, against python-control's margins")
    crossing, margin = gain.loop_margins(FREQUENCIES, filter_transfer(FREQUENCIES), loop_gain)
    _, reference_margin, _, reference_crossing = control.margin(filter_system(loop_gain))
    print(f"bench {crossing / 1e6:.4f} MHz {margin:.2f} deg, python-control "
          f"{reference_crossing / 2 / np.pi / 1e6:.4f} MHz {reference_margin:.2f} deg")
    assert crossing == pytest.approx(reference_crossing / 2 / np.pi, rel=2e-3)
    assert margin == pytest.approx(reference_margin, abs=0.1)


def test_doubled_gain_moves_the_crossover():
    print("doubling the loop gain of the third-order filter")
    low, _ = gain.loop_margins(FREQUENCIES, filter_transfer(FREQUENCIES), 1.1e3)
    high, _ = gain.loop_margins(FREQUENCIES, filter_transfer(FREQUENCIES), 2.2e3)
    assert 1.4 < high / low < 2.1


def test_loop_margins_needs_one_crossing():
    print("a loop that never reaches unity, and one that crosses it three times")
    with pytest.raises(BenchError):
        gain.loop_margins(FREQUENCIES, filter_transfer(FREQUENCIES), 1e-6)
    wavy = placement(FC / 6, 4.5 * FC, 12 * FC) * (1 + 0.9 * np.sin(np.log(FREQUENCIES) * 8))
    with pytest.raises(BenchError):
        gain.loop_margins(FREQUENCIES, wavy, 1.0)


def test_worst_bandwidth_in_both_orders():
    print("picking the bandwidth nearest its limits from 0.78 and 1.1 MHz, then 0.95 and 1.24 MHz")
    assert gain.worst_bandwidth([0.78, 1.1]) == 0.78
    assert gain.worst_bandwidth([1.1, 0.78]) == 0.78
    assert gain.worst_bandwidth([0.95, 1.24]) == 1.24
    assert gain.worst_bandwidth([1.24, 0.95]) == 1.24
    with pytest.raises(BenchError):
        gain.worst_bandwidth([])


# Pump gain

PERIOD = 10e-9
EDGES = 2e-9 + np.arange(1, 5) * PERIOD
OFFSETS = (-150e-12, -50e-12, 50e-12, 150e-12)


def pump_record(current, zero_charge=-5e-15, offsets=OFFSETS, stop=52e-9):
    """Pump current: a pulse of +-current for each offset, and a fixed charge every cycle."""
    time = np.arange(0, stop, 1e-12)
    wave = np.zeros_like(time)
    for edge, offset in zip(EDGES, offsets):
        start, end = (edge, edge + offset) if offset > 0 else (edge + offset, edge)
        wave[(time >= start) & (time < end)] += current if offset > 0 else -current
        wave[(time >= edge + 1e-9) & (time < edge + 1.1e-9)] += zero_charge / 0.1e-9
    return time, wave


@pytest.mark.parametrize("current", [300e-6, 600e-6])
def test_charge_slope_reads_the_pump_current(current):
    print(f"charge per cycle of a {current * 1e6:.0f} uA pump with -5 fC at zero offset")
    slope, zero = gain.charge_slope(*pump_record(current), EDGES, OFFSETS, PERIOD)
    assert slope == pytest.approx(current, rel=2e-3)
    assert zero == pytest.approx(-5e-15, abs=0.1e-15)


def test_charge_slope_keeps_its_sign():
    print("a pump wired backwards gives a negative slope")
    time, wave = pump_record(300e-6)
    slope, _ = gain.charge_slope(time, -wave, EDGES, OFFSETS, PERIOD)
    assert slope == pytest.approx(-300e-6, rel=2e-3)


def test_charge_slope_rejects_bad_records():
    print("a record that ends early, offsets that are all equal, and a garbled current")
    with pytest.raises(BenchError):
        gain.charge_slope(*pump_record(300e-6, stop=40e-9), EDGES, OFFSETS, PERIOD)
    with pytest.raises(BenchError):
        gain.charge_slope(*pump_record(300e-6), EDGES, (50e-12,) * 4, PERIOD)
    time, wave = pump_record(300e-6)
    wave[1000] = np.nan
    with pytest.raises(BenchError):
        gain.charge_slope(time, wave, EDGES, OFFSETS, PERIOD)


# Oscillator profile and words

def test_profile_gains_of_a_known_profile():
    print("gains of a profile at 70, 80 and 90 MHz/V about VMID 0.85 V")
    levels = [0.55, 0.65, 1.05, 1.15]
    frequencies = [2.300e9, 2.307e9, 2.339e9, 2.348e9]
    mean, lower, upper = gain.profile_gains(list(zip(levels, frequencies)), 0.85, 0.25)
    assert mean == pytest.approx(80e6)
    assert lower == pytest.approx(70e6) and upper == pytest.approx(90e6)
    with pytest.raises(BenchError):
        gain.profile_gains(list(zip(levels[:2], frequencies[:2])), 0.85, 0.25)
    with pytest.raises(BenchError):
        gain.profile_gains(list(zip(levels, frequencies[::-1])), 0.85, 0.25)


def test_words_cover_the_range_and_each_scale(monkeypatch):
    print("words at the range ends, then with a scale change at 2.40 GHz")
    chosen = gain.words()
    assert chosen[0][2] * 100e6 == pytest.approx(2.34e9, abs=2e3)
    assert chosen[-1][2] * 100e6 == pytest.approx(2.46e9, abs=2e3)
    monkeypatch.setattr(pump_scale, "BOUNDARIES", [(0, 5), (24 << 16, 4)])
    chosen = gain.words()
    assert [scale for _, scale, _ in chosen] == [5, 5, 4, 4]
    assert chosen[1][0] == (24 << 16) - 1 and chosen[2][0] == 24 << 16
    monkeypatch.setattr(pump_scale, "BOUNDARIES", [(24 << 16, 4)])
    with pytest.raises(BenchError):
        gain.words()


# Hold settling and AC files

def test_settle_time_of_known_decays():
    print("settling of decays with 50 and 100 ns time constants from 0.4 V")
    time = np.linspace(0, 2e-6, 20001)
    start = 10e-9
    fast = 0.85 + 0.4 * np.exp(-np.clip(time - start, 0, None) / 50e-9)
    slow = 0.85 - 0.4 * np.exp(-np.clip(time - start, 0, None) / 100e-9)
    expected = 100e-9 * np.log(0.4 / 1e-3)
    assert gain.settle_time(time, [fast, slow], 0.85, start) == pytest.approx(expected, rel=1e-3)
    assert gain.settle_time(time, [slow, fast], 0.85, start) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(BenchError):
        gain.settle_time(time[:5000], [slow[:5000]], 0.85, start)


def test_read_complex(tmp_path):
    print("reading two complex vectors, then a file with a missing column")
    rows = np.array([[1e3, 1.0, -0.5, 1e3, 2.0, 0.0], [1e4, 0.5, -0.2, 1e4, 2.0, 0.1]])
    np.savetxt(tmp_path / "ac.txt", rows)
    frequencies, (first, second) = gain.read_complex(tmp_path / "ac.txt", 2)
    assert list(frequencies) == [1e3, 1e4]
    assert first[1] == 0.5 - 0.2j and second[1] == 2.0 + 0.1j
    np.savetxt(tmp_path / "short.txt", rows[:, :5])
    with pytest.raises(BenchError):
        gain.read_complex(tmp_path / "short.txt", 2)
    with pytest.raises(BenchError):
        gain.read_complex(tmp_path / "absent.txt", 2)
