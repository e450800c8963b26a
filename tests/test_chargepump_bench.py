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


HIERARCHICAL = """.subckt chargepump_amp VDD VSS INP INN OUT NB
XMN1A fa INN ntail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
.ends chargepump_amp
.subckt chargepump VDD VSS CP
XAMP VDD VSS CP dummy dummy IB_AMP chargepump_amp
XCD dummy VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=10
.ends chargepump
"""

FLAT = """.subckt chargepump VDD VSS CP
X7 xamp_ntail dummy xamp_fa VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X8 xamp_fb CP xamp_ntail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X9 xamp_ga dummy xamp_ptail VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X10 dummy xamp_o1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1
.ends
"""


def test_amplifier_opened_in_the_schematic():
    print("the schematic's amplifier instance takes AMP_INN on INN, OUT stays on the dummy node")
    text = cp.open_amplifier(HIERARCHICAL)
    assert ".subckt chargepump VDD VSS CP AMP_INN dummy" in text
    assert "XAMP VDD VSS CP AMP_INN dummy IB_AMP chargepump_amp" in text
    assert "XMN1A fa INN ntail" in text


def test_amplifier_opened_in_a_flat_extraction():
    print("only the two input devices' gates move to AMP_INN, whichever side is the drain")
    text = cp.open_amplifier(FLAT)
    assert "X7 xamp_ntail AMP_INN xamp_fa" in text
    assert "X9 xamp_ga AMP_INN xamp_ptail" in text
    assert "X8 xamp_fb CP xamp_ntail" in text and "X10 dummy xamp_o1" in text

    print("a netlist with only one of the pairs, or neither, fails")
    with pytest.raises(BenchError):
        cp.open_amplifier(FLAT.replace("X9 xamp_ga dummy", "X9 xamp_ga xamp_gb"))
    with pytest.raises(BenchError):
        cp.open_amplifier(".subckt chargepump VDD VSS\n.ends\n")


def test_netlist_includes_are_inlined(tmp_path):
    print("an include is replaced by its text, so the opened pump is the only pump")
    (tmp_path / "pump.spice").write_text(FLAT)
    (tmp_path / "cells.spice").write_text(f"* cells\n.include {tmp_path / 'pump.spice'}\n.include bias.sp\n")
    (tmp_path / "bias.sp").write_text(".subckt bias VDD VSS\n.ends\n")
    text = cp.inline_netlist(tmp_path / "cells.spice")
    assert ".include" not in text and text.count(".subckt chargepump ") == 1 and ".subckt bias" in text

    print("a missing include and a file that includes itself fail")
    (tmp_path / "broken.spice").write_text(".include missing.spice\n")
    with pytest.raises(BenchError):
        cp.inline_netlist(tmp_path / "broken.spice")
    (tmp_path / "loop.spice").write_text(f".include {tmp_path / 'loop.spice'}\n")
    with pytest.raises(BenchError):
        cp.inline_netlist(tmp_path / "loop.spice")


def test_rise_time_of_a_ramp():
    print("a 50 ps ramp from 0 to VDD rises 10 to 90 % in 40 ps, a 100 ps one in 80 ps")
    time = np.linspace(0, 2e-9, 20001)
    for ramp, expected in ((50e-12, 40e-12), (100e-12, 80e-12)):
        wave = np.interp(time, [0, 1e-9, 1e-9 + ramp, 1.5e-9, 1.5e-9 + ramp], [0, 0, VDD, VDD, 0])
        assert cp.rise_time(time, wave, VDD) == pytest.approx(expected, rel=1e-3)

    print("the first of two edges counts, whichever is slower")
    wave = np.interp(time, [0, 0.2e-9, 0.25e-9, 0.5e-9, 0.55e-9, 1e-9, 1.2e-9], [0, 0, VDD, VDD, 0, 0, VDD])
    assert cp.rise_time(time, wave, VDD) == pytest.approx(40e-12, rel=1e-3)

    print("a first pulse that falls back before 90 % fails, though a later one rises fully")
    wave = np.interp(time, [0, 0.2e-9, 0.25e-9, 0.3e-9, 1e-9, 1.05e-9], [0, 0, 0.6 * VDD, 0, 0, VDD])
    with pytest.raises(BenchError):
        cp.rise_time(time, wave, VDD)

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
