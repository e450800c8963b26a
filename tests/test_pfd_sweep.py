"""PFD sweep measurement tests"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))
sys.path.insert(0, str(ROOT / "model"))
import pfd_sweep  # noqa: E402
from waves import control_block  # noqa: E402


# PFD sweep

PFD_CIRCUIT = """* PFD measure check
.param dt=0
VDD vdd 0 1.8
RLOAD vdd 0 1.8k
VUP up 0 pwl(0 0 33.99n 0 34.01n 1.8 34.49n 1.8 34.51n 0)
VUPB upb 0 pwl(0 1.8 34n 1.8 34.02n 0 34.52n 0 34.54n 1.8)
VDN dn 0 pwl(0 0 {34.29n+dt} 0 {34.31n+dt} 1.8 {34.44n+dt} 1.8 {34.46n+dt} 0)
VDNB dnb 0 pwl(0 1.8 34.27n 1.8 34.29n 0 34.39n 0 34.41n 1.8)
VREFCK refck 0 pwl(0 0 34.177n 0 34.197n 1.8)
VEARLY early 0 1.35
VPWIN pwin 0 pwl(0 1.8 38.9n 1.8 39.1n 0)
"""


def test_pfd_run_case_measures_known_edges(tmp_path, monkeypatch):
    print("running the PFD measurements on ideal UP, DN and REFCK edges with DN 20 ps late")
    deck = tmp_path / "pfd.sp"
    deck.write_text(PFD_CIRCUIT + control_block(pfd_sweep.DECK))
    monkeypatch.setattr(pfd_sweep, "DECK", deck)
    figures = pfd_sweep.run_case(0.02, "tt", tmp_path / "runs")
    expected = {
        "up_width_ps": 500, "dn_width_ps": 150, "up_minus_dn_ps": 350, "overlap_ps": 150,
        "skew_up_rise_ps": -10, "skew_up_fall_ps": -30, "skew_dn_rise_ps": 40, "skew_dn_fall_ps": 70,
        "refck_delay_ps": 187, "early": 0.75, "pwin": 0.5, "power_mw": 1.8,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.5 if name.endswith("_ps") else 2e-3), name
    assert figures["cpu_s"] >= 0


def test_pfd_run_case_fails_on_a_missing_edge(tmp_path, monkeypatch):
    print("running the PFD measurements with UP never rising")
    deck = tmp_path / "pfd.sp"
    circuit = re.sub(r"^VUP .*$", "VUP up 0 0", PFD_CIRCUIT, flags=re.M)
    deck.write_text(circuit + control_block(pfd_sweep.DECK))
    monkeypatch.setattr(pfd_sweep, "DECK", deck)
    with pytest.raises(pfd_sweep.BenchError, match="up_on"):
        pfd_sweep.run_case(0, "tt", tmp_path / "runs")


def pfd_log(**changes):
    values = {name: 1.0 for name in pfd_sweep.FIGURES}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_pfd_parse_reads_and_rejects():
    print("parsing a PFD log, then one with a missing, a garbled, a NaN and a failed figure")
    figures = pfd_sweep.parse("Note: start\n" + pfd_log(up_width_ps="2.5e+02", early="-3"))
    assert figures["up_width_ps"] == 250 and figures["early"] == -3
    for text in (pfd_log().replace("pwin = 1.0\n", ""), pfd_log(pwin="1.0x"), pfd_log(overlap_ps="nan"),
                 pfd_log() + " meas tran dn_off when v(dn)=0.9 fall=1 td=29.5n failed!\n", ""):
        with pytest.raises(pfd_sweep.BenchError):
            pfd_sweep.parse(text)


def test_pfd_level():
    print("reading EARLY as logic levels at 0.85, 0.15 and 0.5 of VDD and NaN")
    assert pfd_sweep.level(0.85, "EARLY", 1) == 1
    assert pfd_sweep.level(0.15, "EARLY", 1) == 0
    for value in (0.5, float("nan")):
        with pytest.raises(pfd_sweep.BenchError):
            pfd_sweep.level(value, "EARLY", 1)


def sweep_results(mirror):
    """Sweep results with a static offset of 5 ps and known errors, mirrored in dt when asked."""
    side = -1 if mirror else 1
    errors = {3 * side: -19.0, -1.4 * side: 6.0}
    overlaps = {-3 * side: 240.0, 3 * side: 290.0}
    skews = {0.5 * side: ("skew_dn_fall_ps", -23.0), -0.5 * side: ("skew_up_rise_ps", 11.0)}
    results = {}
    for dt in pfd_sweep.SWEEP_NS:
        case = {name: 0.0 for name in pfd_sweep.FIGURES}
        case.update(up_width_ps=400 + 500 * dt, dn_width_ps=400 - 500 * dt,
                    up_minus_dn_ps=1e3 * dt + 5 + errors.get(dt, 0.0),
                    overlap_ps=overlaps.get(dt, 260.0), refck_delay_ps=180 + abs(dt),
                    early=1.0 if dt > 0 else 0.0, pwin=1.0 if abs(dt) > pfd_sweep.WINDOW_NS else 0.0,
                    power_mw=2.0 + (0.3 if dt == -1.6 * side else 0.0), cpu_s=2.0 + (dt == 0.01) * 13)
        if dt in skews:
            case[skews[dt][0]] = skews[dt][1]
        results[dt] = case
    return results


@pytest.mark.parametrize("mirror", [False, True], ids=["as_built", "mirrored"])
def test_pfd_summary_worst_cases(mirror):
    print(f"summarising a PFD sweep with known errors, {'mirrored' if mirror else 'as built'} in dt")
    results = sweep_results(mirror)
    if mirror:
        results = dict(reversed(list(results.items())))
    figures = dict(pfd_sweep.summary(results))
    assert figures["dt_m0p05.up_minus_dn_ps"] == pytest.approx(-45)
    assert figures["dt_p1p6.pwin"] == 1 and figures["dt_p1p4.pwin"] == 0
    assert figures["static_offset_ps"] == 5
    assert figures["tracking_error_ps"] == pytest.approx(14)
    assert figures["linearity_error_ps"] == pytest.approx(19)
    assert figures["reset_delay_ps"] == 260
    assert (figures["overlap_min_ps"], figures["overlap_max_ps"]) == (240, 290)
    assert figures["skew_max_ps"] == 23
    assert figures["refck_delay_ps"] == 180
    assert figures["power_mw"] == pytest.approx(2.3)
    assert figures["cpu_s_per_run"] == pytest.approx(3.0)
    assert (figures["early_errors"], figures["pwin_errors"]) == (0, 0)


def test_pfd_summary_counts_wrong_decisions():
    print("summarising a PFD sweep with EARLY wrong at -10 ps and PWIN wrong at +1.6 ns")
    results = sweep_results(False)
    results[-0.01]["early"] = 0.9
    results[0]["early"] = 0.9
    results[1.6]["pwin"] = 0.1
    figures = dict(pfd_sweep.summary(results))
    assert (figures["early_errors"], figures["pwin_errors"]) == (1, 1)


def test_pfd_summary_missing_inputs_fail():
    print("summarising a PFD sweep without dt = 0 and with EARLY halfway")
    results = sweep_results(False)
    del results[0]
    with pytest.raises(pfd_sweep.BenchError):
        pfd_sweep.summary(results)
    results = sweep_results(False)
    results[0.5]["early"] = 0.5
    with pytest.raises(pfd_sweep.BenchError):
        pfd_sweep.summary(results)


@pytest.mark.parametrize("name, low, high, threshold", [
    ("early", -0.04, 0.04, 0.0123),
    ("early", -0.04, 0.04, -0.0123),
    ("pwin", 0.5, 2.5, 1.53),
    ("pwin", -0.5, -2.5, -1.53),
])
def test_pfd_bisect_finds_threshold(monkeypatch, name, low, high, threshold):
    print(f"searching {name.upper()} between {low} and {high} ns for a step at {threshold} ns")
    runs = []

    def fake_case(dt_ns, corner, folder):
        runs.append(dt_ns)
        beyond = dt_ns > threshold if threshold > 0 or name == "early" else dt_ns < threshold
        return {name: 1.0 if beyond else 0.0}

    monkeypatch.setattr(pfd_sweep, "run_case", fake_case)
    found = pfd_sweep.bisect("tt", Path("unused"), name, low, high, 7)
    assert len(runs) == 7
    assert abs(found - threshold) <= abs(high - low) / 2**8


def test_pfd_bisect_fails_without_a_change(monkeypatch):
    print("searching EARLY where it never changes, and where it reads halfway")
    monkeypatch.setattr(pfd_sweep, "run_case", lambda dt, corner, folder: {"early": 1.0})
    with pytest.raises(pfd_sweep.BenchError):
        pfd_sweep.bisect("tt", Path("unused"), "early", -0.04, 0.04, 5)
    monkeypatch.setattr(pfd_sweep, "run_case", lambda dt, corner, folder: {"early": 0.5})
    with pytest.raises(pfd_sweep.BenchError):
        pfd_sweep.bisect("tt", Path("unused"), "early", -0.04, 0.04, 5)
