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
    print("driving +300 ps: UP 550 ps wide, DN 250 ps, both ending together, complements mirrored")
    time = np.linspace(0, 10e-9, 100001)
    up = np.interp(time, *zip(*cp.drive_points([300e-12], VDD, "up")))
    dn = np.interp(time, *zip(*cp.drive_points([300e-12], VDD, "dn")))
    upb = np.interp(time, *zip(*cp.drive_points([300e-12], VDD, "up", complement=True)))
    assert np.trapezoid(up, time) / VDD == pytest.approx(550e-12, rel=1e-3)
    assert np.trapezoid(dn, time) / VDD == pytest.approx(250e-12, rel=1e-3)
    assert np.allclose(up + upb, VDD)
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


def test_amplifier_is_found_through_includes(tmp_path):
    print("finding chargepump_amp in a netlist that includes the pump")
    (tmp_path / "pump.sp").write_text(".subckt chargepump_amp VDD VSS INP INN OUT NB\n.ends\n")
    (tmp_path / "cells.spice").write_text(f".include {tmp_path / 'pump.sp'}\n.include bias.sp\n")
    (tmp_path / "bias.sp").write_text(".subckt bias VDD VSS\n.ends\n")
    assert cp.AMPLIFIER.search(cp.netlist_text(tmp_path / "cells.spice"))

    print("a flat netlist without the amplifier stops the bench before ngspice runs")
    (tmp_path / "flat.spice").write_text(".subckt chargepump VDD VSS\n.ends\n")
    context = SimpleNamespace(netlist=tmp_path / "flat.spice", vdd=VDD)
    with pytest.raises(BenchError):
        cp.amplifier_gain(context)

    print("a missing netlist fails")
    with pytest.raises(BenchError):
        cp.netlist_text(tmp_path / "missing.spice")


def test_bias_deck_loads_every_output():
    print("writing the bias deck: one diode load and ammeter a current, VMID probed")
    context = SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), vdd=VDD)
    deck = cp.bias_deck(context)
    for name in cp.BIAS_CURRENTS:
        assert f"V{name} {name} d{name} 0" in deck
    assert "IPROBE 0 vmid" in deck and "startup_us" in deck
