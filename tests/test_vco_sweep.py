"""Oscillator sweep measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))
sys.path.insert(0, str(ROOT / "model"))
import vco_sweep  # noqa: E402
from waves import control_block, figure_lines  # noqa: E402


# Oscillator sweep

def vco_bench(tmp_path, amplitude, offset):
    """Oscillator bench with the tank replaced by two 2.41 GHz sines from 2 ns, 0.9 V common mode."""
    bench = tmp_path / "vco.sp"
    bench.write_text(f"""* Oscillator measure check
.param code=7 vtune=0.85
VSUPPLY vdd 0 dc 1.8
RLOAD vdd 0 1.2k
VTP tp 0 sin({0.9 + offset} {amplitude} 2.41g 2n)
VTN tn 0 sin({0.9 - offset} {-amplitude} 2.41g 2n)
""" + control_block(vco_sweep.BENCH))
    return bench


def test_vco_run_point_measures_a_known_sine(tmp_path, monkeypatch):
    print("running the oscillator measurements on a 2.41 GHz sine of 600 mV differential peak, 100 mV off centre")
    monkeypatch.setattr(vco_sweep, "BENCH", vco_bench(tmp_path, 0.3, 0.05))
    figures = vco_sweep.run_point("tt", 3, 0.7, tmp_path / "point")
    assert "code=3 vtune=0.7" in (tmp_path / "point" / "vco.sp").read_text()
    assert figures["oscillates"] == 1
    assert figures["f_ghz"] == pytest.approx(2.41, rel=1e-3)
    assert figures["amp_diff_mv"] == pytest.approx(600, rel=1e-2)
    assert figures["vcm_v"] == pytest.approx(0.9, abs=2e-3)
    assert figures["idd_ma"] == pytest.approx(1.5, rel=1e-3)

    # The swing reaches 90 % of its 700 mV peak asin(0.53 / 0.6) / (2 pi f) = 71.4 ps after 2 ns
    assert figures["startup_ns"] == pytest.approx(2.0714, abs=2e-3)


def test_vco_run_point_small_swing_does_not_oscillate(tmp_path, monkeypatch):
    print("running the oscillator measurements on a sine of 80 mV differential peak")
    monkeypatch.setattr(vco_sweep, "BENCH", vco_bench(tmp_path, 0.04, 0.0))
    figures = vco_sweep.run_point("tt", 7, 0.85, tmp_path / "point")
    assert figures["oscillates"] == 0 and "f_ghz" not in figures


def test_vco_run_point_needs_the_parameter_line(tmp_path, monkeypatch):
    print("running the oscillator sweep on a bench with no band and VTUNE parameters")
    bench = tmp_path / "vco.sp"
    bench.write_text(vco_bench(tmp_path, 0.3, 0.05).read_text().replace(".param code=7 vtune=0.85", ""))
    monkeypatch.setattr(vco_sweep, "BENCH", bench)
    with pytest.raises(vco_sweep.BenchError):
        vco_sweep.run_point("tt", 7, 0.85, tmp_path / "point")


VCO_LOG = """oscillates = 1
f_ghz = 2.41
idd_ma = 5.2
amp_diff_mv = 610
vcm_v = 0.91
startup_ns = 3.3
"""


def test_vco_read_figures_rejects_bad_logs():
    print("reading oscillator logs: good, no oscillation, crashed, missing, garbled and failed")
    assert vco_sweep.read_figures(VCO_LOG, 0)["amp_diff_mv"] == 610
    assert vco_sweep.read_figures("oscillates = 0\n", 1) == {"oscillates": 0}
    bad = [
        ("", 1), ("", 0), (VCO_LOG, 1),
        (VCO_LOG.replace("vcm_v = 0.91\n", ""), 0),
        (VCO_LOG.replace("0.91", "$&vcm_v"), 0),
        (VCO_LOG.replace("3.3", "-1E+09"), 0),
        (VCO_LOG.replace("2.41", "nan"), 0),
        (VCO_LOG + " meas tran isupply avg i(vsupply) from=1n to=2n failed!\n", 0),
    ]
    for text, status in bad:
        with pytest.raises(vco_sweep.BenchError):
            vco_sweep.read_figures(text, status)


VTUNES = [0.45, 0.65, 0.85, 1.05]


def band_results(curves, vtunes=VTUNES):
    return {(code, vtune): {"f_ghz": f / 1e3} for code, curve in curves.items()
            for vtune, f in zip(vtunes, curve)}


@pytest.mark.parametrize("order", ["first", "last"])
def test_vco_summarise_worst_cases(capsys, order):
    print(f"summarising three bands whose largest gain deviation is in the {order} segment")
    gains = (60, 80, 85) if order == "first" else (85, 80, 60)
    curves = {code: list(2300 + 40 * code + 0.2 * np.cumsum((0,) + gains)) for code in range(3)}
    vco_sweep.summarise("tt", [2, 0, 1], VTUNES, band_results(curves))
    figures = figure_lines(capsys.readouterr().out)
    assert figures["tt_b0_fmin_mhz"] == 2300 and figures["tt_b0_fmax_mhz"] == 2345
    assert figures["tt_b1_range_mhz"] == 45
    assert figures["tt_b2_kvco_mhz_per_v"] == 75
    assert figures["tt_b2_kvco_spread_pct"] == 20
    assert figures["tt_step_b0_mhz"] == 40
    assert figures["tt_overlap_b1"] == pytest.approx(5 / 45, abs=1e-3)
    assert (figures["tt_f_min_ghz"], figures["tt_f_max_ghz"]) == (2.3, 2.425)


def test_vco_summarise_falling_and_flat_bands(capsys):
    print("summarising a band that falls with VTUNE, then one that does not tune")
    vtunes = [0.45, 0.85, 1.25]
    vco_sweep.summarise("ss", [0], vtunes, band_results({0: [2400, 2380, 2350]}, vtunes))
    figures = figure_lines(capsys.readouterr().out)
    assert (figures["ss_b0_fmin_mhz"], figures["ss_b0_fmax_mhz"]) == (2350, 2400)
    assert figures["ss_b0_kvco_mhz_per_v"] == -62.5
    assert (figures["ss_f_min_ghz"], figures["ss_f_max_ghz"]) == (2.35, 2.4)
    with pytest.raises(vco_sweep.BenchError):
        vco_sweep.summarise("ss", [0], vtunes, band_results({0: [2400, 2410, 2400]}, vtunes))
