"""PFD bench measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_pfd as pfd  # noqa: E402
from benchlib import BenchError  # noqa: E402

VDD = 1.8


def edge_wave(time, rises, width=1e-9, ramp=50e-12):
    """Pulses of a given width whose rises cross VDD/2 at the given times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD),
                   (rise + width - ramp / 2, VDD), (rise + width + ramp / 2, 0.0)]
    return np.interp(time, *zip(*points))


def test_overlap_of_known_widths():
    print("UP 300 ps and DN 320 ps in three cycles: overlap 310 ps")
    figures = pfd.overlap_figures([(300e-12, 320e-12)] * 3)
    assert figures["overlap_ps"] == pytest.approx(310.0, abs=1e-6)
    assert figures["up_ps"] == pytest.approx(300.0, abs=1e-6)
    assert figures["dn_ps"] == pytest.approx(320.0, abs=1e-6)
    assert figures["settle_ps"] == pytest.approx(0.0, abs=1e-9)


def test_up_and_dn_keep_their_names_in_both_orders():
    print("UP longer than DN, then DN longer than UP")
    first = pfd.overlap_figures([(400e-12, 200e-12), (400e-12, 200e-12)])
    second = pfd.overlap_figures([(200e-12, 400e-12), (200e-12, 400e-12)])
    assert first["up_ps"] == pytest.approx(400.0) and first["dn_ps"] == pytest.approx(200.0)
    assert second["up_ps"] == pytest.approx(200.0) and second["dn_ps"] == pytest.approx(400.0)
    assert first["overlap_ps"] == pytest.approx(second["overlap_ps"])


def test_widths_that_still_move_fail():
    print("a cycle 5 ps longer than the one before is not settled")
    with pytest.raises(BenchError, match="still move"):
        pfd.overlap_figures([(300e-12, 300e-12), (305e-12, 305e-12), (305e-12, 305e-12)])
    print("a change of 1 ps is settled")
    figures = pfd.overlap_figures([(300e-12, 300e-12), (301e-12, 301e-12)])
    assert figures["settle_ps"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("widths", [[], [(300e-12, 300e-12)], [(300e-12,), (300e-12,)],
                                    [(300e-12, np.nan), (300e-12, 300e-12)],
                                    [(300e-12, -1e-12), (300e-12, 300e-12)]])
def test_missing_or_garbled_widths_fail(widths):
    print(f"widths {widths} must fail")
    with pytest.raises(BenchError):
        pfd.overlap_figures(widths)


def test_offsets_at_the_pins():
    print("DIV 20 ps after REF, then 30 ps before it")
    time = np.linspace(0, 30e-9, 300001)
    vectors = {"time": time, "v(ref)": edge_wave(time, [8e-9, 18e-9]),
               "v(div)": edge_wave(time, [8.02e-9, 17.97e-9])}
    offsets = pfd.offsets_at_pins(vectors, VDD)
    assert offsets == pytest.approx([20e-12, -30e-12], abs=0.5e-12)


def test_offsets_without_edges_fail():
    print("DIV that never rises must fail")
    time = np.linspace(0, 30e-9, 30001)
    vectors = {"time": time, "v(ref)": edge_wave(time, [8e-9]), "v(div)": np.zeros_like(time)}
    with pytest.raises(BenchError):
        pfd.offsets_at_pins(vectors, VDD)


@pytest.mark.parametrize("falls", [(13.4e-9, 23.6e-9), (13.6e-9, 23.4e-9)])
def test_refck_delay_is_the_latest(falls):
    print(f"REF falls at 13 and 23 ns, REFCK at {falls}: 0.6 ns")
    time = np.linspace(0, 30e-9, 300001)
    clock = np.maximum(edge_wave(time, [8.3e-9], width=falls[0] - 8.3e-9),
                       edge_wave(time, [18.3e-9], width=falls[1] - 18.3e-9))
    vectors = {"time": time, "v(ref)": edge_wave(time, [8e-9, 18e-9], width=5e-9), "v(refck)": clock}
    assert pfd.refck_delay(vectors, VDD, 2) == pytest.approx(0.6e-9, abs=1e-12)


def test_refck_rising_instead_of_falling_fails():
    print("REFCK that rises after REF falls, and stays high, must fail")
    time = np.linspace(0, 30e-9, 300001)
    vectors = {"time": time, "v(ref)": edge_wave(time, [8e-9, 18e-9], width=5e-9),
               "v(refck)": edge_wave(time, [13.3e-9], width=20e-9)}
    with pytest.raises(BenchError, match="does not fall"):
        pfd.refck_delay(vectors, VDD, 2)


def test_refck_without_ref_falls_fails():
    print("a record with one REF fall where two are measured must fail")
    time = np.linspace(0, 30e-9, 30001)
    vectors = {"time": time, "v(ref)": edge_wave(time, [8e-9], width=5e-9),
               "v(refck)": edge_wave(time, [8.3e-9], width=5e-9)}
    with pytest.raises(BenchError, match="REF falls 1 times"):
        pfd.refck_delay(vectors, VDD, 2)
