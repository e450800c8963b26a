"""Charge pump bench measurement tests"""
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_chargepump as cp  # noqa: E402
from benchlib import BenchError  # noqa: E402

VDD = 1.8
CURRENT = 300e-6


def test_drive_points_follow_the_pfd():
    print("driving +300 ps: UP 550 ps wide, DN 250 ps, both ending together")
    time = np.linspace(0, 10e-9, 100001)
    up = np.interp(time, *zip(*cp.drive_points([300e-12], VDD, "up")))
    dn = np.interp(time, *zip(*cp.drive_points([300e-12], VDD, "dn")))
    assert np.trapezoid(up, time) / VDD == pytest.approx(550e-12, rel=1e-3)
    assert np.trapezoid(dn, time) / VDD == pytest.approx(250e-12, rel=1e-3)
    ends = [np.max(time[wave > VDD / 2]) for wave in (up, dn)]
    assert ends[0] == pytest.approx(ends[1], abs=20e-12)

    print("driving -300 ps: DN is now the longer pulse")
    dn = np.interp(time, *zip(*cp.drive_points([-300e-12], VDD, "dn")))
    assert np.trapezoid(dn, time) / VDD == pytest.approx(550e-12, rel=1e-3)


def test_level_figures_of_a_known_bend():
    print("reading gain, offset and departure of a 300 uA line with one point 2 ps off, in curve order")
    offsets = np.round(np.linspace(-1e-9, 1e-9, 11), 15)
    charges = CURRENT * (offsets - 5e-12)
    charges[7] += CURRENT * 2e-12
    order = [int(np.argmin(np.abs(offsets - value))) for value in cp.curve_order(offsets)]
    found = cp.level_figures(offsets[order], charges[order])
    assert found["gain_a"] == pytest.approx(CURRENT, rel=1e-3)
    assert found["offset_s"] == pytest.approx(5e-12 - 2e-12 / 11, abs=0.01e-12)
    assert found["departure_s"] == pytest.approx(2e-12 * (1 - 1 / 11 - 0.16 / 4.4), rel=0.01)

    print("a falling line, unequal lengths and too few points fail")
    with pytest.raises(BenchError):
        cp.level_figures(offsets, -charges)
    with pytest.raises(BenchError):
        cp.level_figures(offsets, charges[:-1])
    with pytest.raises(BenchError):
        cp.level_figures(offsets[:2], charges[:2])


def test_loop_gain_of_a_follower():
    print("a follower at 100/101 of its input has an open-loop gain of 100, at 10/11 one of 10")
    assert cp.loop_gain(100 / 101) == pytest.approx(100, rel=1e-9)
    assert cp.loop_gain(10 / 11) == pytest.approx(10, rel=1e-9)

    print("a gain of 1 or more, none, a negative one or nan fails")
    for follow in (1.0, 1.02, 0.0, -0.5, float("nan")):
        with pytest.raises(BenchError):
            cp.loop_gain(follow)


def test_rise_time_of_a_ramp():
    print("a 50 ps ramp from 0 to VDD rises 10 to 90 % in 40 ps, a 100 ps one in 80 ps")
    time = np.linspace(0, 2e-9, 20001)
    for ramp, expected in ((50e-12, 40e-12), (100e-12, 80e-12)):
        wave = np.interp(time, [0, 1e-9, 1e-9 + ramp, 1.5e-9, 1.5e-9 + ramp], [0, 0, VDD, VDD, 0])
        assert cp.rise_time(time, wave, VDD) == pytest.approx(expected, rel=1e-3)

    print("the first of two edges counts, whichever is slower")
    wave = np.interp(time, [0, 0.2e-9, 0.25e-9, 0.5e-9, 0.55e-9, 1e-9, 1.2e-9], [0, 0, VDD, VDD, 0, 0, VDD])
    assert cp.rise_time(time, wave, VDD) == pytest.approx(40e-12, rel=1e-3)

    print("a wave that never rises, a short record and a garbled one fail")
    with pytest.raises(BenchError):
        cp.rise_time(time, np.zeros_like(time), VDD)
    with pytest.raises(BenchError):
        cp.rise_time(time[:1], time[:1], VDD)
    with pytest.raises(BenchError):
        cp.rise_time(time, np.full_like(time, np.nan), VDD)


def test_drive_deck_drives_the_pump_through_the_pfd_stage():
    print("writing the drive deck: both flop outputs through the output stage, CP held with an AC source")
    context = SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), vdd=VDD)
    deck = cp.drive_deck(context)
    assert "XUO uq up upb vdda 0 drive_pair" in deck
    assert "XDO dq dn dnb vdda 0 drive_pair" in deck
    assert "VUP " not in deck and "VUPB " not in deck
    assert "AC 1" in deck.split("Vsense", 1)[1].splitlines()[0]


def test_bias_deck_loads_every_output():
    print("writing the bias deck: one diode load and ammeter a current, VMID probed")
    context = SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), vdd=VDD)
    deck = cp.bias_deck(context)
    for name in cp.BIAS_CURRENTS:
        assert f"V{name} {name} d{name} 0" in deck
    assert "IPROBE 0 vmid" in deck and "startup_us" in deck
