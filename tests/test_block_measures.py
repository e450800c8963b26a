"""Block bench measurement tests"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))
sys.path.insert(0, str(ROOT / "model"))
import mmd_check  # noqa: E402
import pfd_sweep  # noqa: E402
import requant  # noqa: E402
import run_demo  # noqa: E402
import vco_sweep  # noqa: E402
from loopmeasure import MeasurementError  # noqa: E402

VDD = 1.8
T_IN = 1 / 2.41e9
RAMP = 20e-12


def stepped(time, start, changes, ramp=RAMP):
    """Piecewise-linear wave that reaches the middle of each step at the given time."""
    moments, levels = [time[0]], [start]
    level = start
    for moment, new in sorted(changes):
        if new != level:
            moments += [moment - ramp / 2, moment + ramp / 2]
            levels += [level, new]
            level = new
    moments.append(time[-1])
    levels.append(level)
    return np.interp(time, moments, levels)


def pulses(time, rises, width, high=VDD, ramp=RAMP):
    changes = [(rise, high) for rise in rises] + [(rise + width, 0.0) for rise in rises]
    return stepped(time, 0.0, changes, ramp)


def figure_lines(text):
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", text, flags=re.M)}


def control_block(deck):
    text = deck.read_text()
    return text[text.index(".control"):]


# MMD miscount check

def miscount_record(moduli, bad=None):
    """Divider record whose DIV periods follow moduli, with one period a cycle long at bad."""
    starts = np.concatenate([[0], np.cumsum(moduli)]) * T_IN + T_IN / 4
    if bad is not None:
        starts[bad + 1:] += T_IN
    time = np.arange(0, starts[-1] + 5e-9, T_IN / 50)
    clock = np.sin(2 * np.pi * time / T_IN)
    div = pulses(time, starts, 1e-9)

    # Present the word for the next period half a nanosecond after each DIV edge
    word_of_time = np.searchsorted(starts + 0.5e-9, time) - 1
    words = np.array([moduli[min(max(k + 1, 0), len(moduli) - 1)] - 16 for k in word_of_time])
    bits = [np.where((words >> bit) & 1, VDD, 0.0) for bit in range(4)]
    return time, clock, div, bits


MODULI = [21, 25, 19, 28, 23, 20, 27, 22, 24, 26]


def test_miscount_finds_one_long_period():
    print("counting a divider record with one period a cycle long")
    time, clock, div, bits = miscount_record(MODULI, bad=6)
    miscounts, checked, periods = mmd_check.count_miscounts(time, clock, div, bits, VDD)
    expected = list(MODULI)
    expected[6] += 1
    assert list(periods) == expected
    assert (miscounts, checked) == (1, 6)


def test_miscount_clean_record_and_wrong_bit_order():
    print("counting a clean divider record, then with P0..P3 read in reverse")
    time, clock, div, bits = miscount_record(MODULI)
    assert mmd_check.count_miscounts(time, clock, div, bits, VDD)[:2] == (0, 6)
    assert mmd_check.count_miscounts(time, clock, div, bits[::-1], VDD)[0] > 1


def test_miscount_word_one_period_late():
    print("counting a divider record whose words arrive one period late")
    time, clock, div, bits = miscount_record(MODULI)
    shift = int(round(MODULI[0] * T_IN / (time[1] - time[0])))
    late = [np.concatenate([np.full(shift, pin[0]), pin[:-shift]]) for pin in bits]
    assert mmd_check.count_miscounts(time, clock, div, late, VDD)[0] > 1


def test_miscount_missing_inputs_fail():
    print("counting with a flat DIV, a flat input clock, a NaN and short vectors")
    time, clock, div, bits = miscount_record(MODULI)
    with pytest.raises(MeasurementError):
        mmd_check.count_miscounts(time, clock, np.zeros_like(time), bits, VDD)
    with pytest.raises(MeasurementError):
        mmd_check.count_miscounts(time, np.full_like(time, -1.0), div, bits, VDD)
    broken = div.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        mmd_check.count_miscounts(time, clock, broken, bits, VDD)
    with pytest.raises(MeasurementError):
        mmd_check.count_miscounts(time, clock[:-1], div, bits, VDD)


def delay_record(delays, chain=(50e-12, 150e-12)):
    """Input clock, cell 1 slave, cell 1 output and DIV, each DIV edge a set delay after its input edge."""
    starts = 20 + 22 * np.arange(len(delays))
    time = np.arange(0, (starts[-1] + 30) * T_IN, T_IN / 100)
    clock = np.sin(2 * np.pi * time / T_IN)
    state = np.sin(2 * np.pi * (time - chain[0]) / T_IN)
    inputs = starts * T_IN
    launches = inputs + chain[0] + chain[1]
    out1 = pulses(time, launches, 1e-9)
    div = pulses(time, inputs + np.array(delays), 2e-9)
    return time, clock, div, out1, state


def test_edge_delay_walks_back_past_one_input_period():
    print("timing DIV edges 600 ps after their input edge, longer than one 415 ps period")
    delays = [300e-12] * mmd_check.SETTLE_PERIODS + [600e-12] * 6
    time, clock, div, out1, state = delay_record(delays)
    delay = mmd_check.edge_delay(time, clock, div, out1, state, VDD)
    assert abs(delay - 600e-12) < 1e-12


def test_edge_delay_is_a_mean():
    print("timing DIV edges 500 and 700 ps after their input edges")
    delays = [600e-12] * mmd_check.SETTLE_PERIODS + [500e-12, 700e-12] * 3
    time, clock, div, out1, state = delay_record(delays)
    assert abs(mmd_check.edge_delay(time, clock, div, out1, state, VDD) - 600e-12) < 1e-12


def test_edge_delay_missing_edges_fail():
    print("timing DIV with no cell 1 output edge, and with too few DIV edges")
    time, clock, div, out1, state = delay_record([600e-12] * 6)
    with pytest.raises(MeasurementError):
        mmd_check.edge_delay(time, clock, div, np.zeros_like(time), state, VDD)
    short = pulses(time, [20 * T_IN + 600e-12], 2e-9)
    with pytest.raises(MeasurementError):
        mmd_check.edge_delay(time, clock, short, out1, state, VDD)


def margin_record(after, before, period=8e-9):
    """DIV every period and one load per period, given as time after one edge or before the next."""
    edges = 1e-9 + period * np.arange(12)
    loads = []
    for k, (late, early) in enumerate(zip(after, before)):
        start = edges[mmd_check.SETTLE_PERIODS + k]
        loads.append(start + late if late is not None else start + period - early)
    time = np.arange(0, edges[-1] + 2e-9, 2e-12)

    # A load in the first period is too close to DIV but must be ignored
    loads.append(edges[0] + 0.1e-9)
    return time, pulses(time, edges, 2e-9), pulses(time, loads, 0.5e-9)


@pytest.mark.parametrize("order", ["first", "last"])
def test_read_margins_picks_the_least_of_each(order):
    print(f"reading hold-register margins with the tightest ones placed {order}")
    after = [0.9e-9, None, 3e-9, None, 4e-9]
    before = [None, 1.3e-9, None, 2.5e-9, None]
    if order == "last":
        after, before = after[::-1], before[::-1]
    time, div, load = margin_record(after, before)
    least_after, least_before = mmd_check.read_margins(time, div, load, VDD)
    assert abs(least_after - 0.9e-9) < 1e-12
    assert abs(least_before - 1.3e-9) < 1e-12


def test_read_margins_missing_loads_fail():
    print("reading margins with no load and with a flat DIV")
    time, div, load = margin_record([2e-9], [None])
    with pytest.raises(MeasurementError):
        mmd_check.read_margins(time, div, np.zeros_like(time), VDD)
    with pytest.raises(MeasurementError):
        mmd_check.read_margins(time, np.zeros_like(time), load, VDD)


def test_mmd_wave_file_checks(tmp_path):
    print("reading a good wave file, a missing one, a garbled one and one short of columns")
    good = tmp_path / "good.txt"
    np.savetxt(good, np.arange(60.0).reshape(3, 20))
    assert mmd_check.read_waves(good).shape == (3, 20)
    with pytest.raises(MeasurementError):
        mmd_check.read_waves(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\nfatal error\n")
    with pytest.raises(MeasurementError):
        mmd_check.read_waves(garbled)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.arange(54.0).reshape(3, 18))
    with pytest.raises(MeasurementError):
        mmd_check.read_waves(short)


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


# Cosim demo check

NINT, FRAC = 24, 6554
DELAY = 0.4e-9


def demo_record(delays=None, moduli=None, count=30):
    """Waves and log of the demo deck: clock edges at 2 + 10 k ns, reset released at 5.05 ns."""
    time = np.arange(0, 300e-9, 5e-12)
    edges = 2e-9 + 10e-9 * np.arange(count)
    clock = stepped(time, 0.0, [(e, VDD) for e in edges] + [(e + 5e-9, 0.0) for e in edges], 100e-12)
    reset = stepped(time, 0.0, [(5.05e-9, VDD)], 100e-12)
    if moduli is None:
        moduli = [NINT] + requant.moduli(NINT, FRAC, count)[1:]
    if delays is None:
        delays = [DELAY] * count

    # P follows each logged modulus after its delay, and the log lags the analog edge by 50 ps
    bits = []
    for bit in (3, 2, 1, 0):
        start = VDD * ((NINT - 16) >> bit & 1)
        changes = [(e + d, VDD * ((n - 16) >> bit & 1)) for e, d, n in zip(edges, delays, moduli)]
        bits.append(stepped(time, start, changes, 100e-12))
    log = [(round((e + 50e-12) * 1e12) * 1e-12, n) for e, n in zip(edges, moduli)]
    return time, clock, bits, reset, log


def run_check(record, nint=NINT):
    time, clock, bits, reset, log = record
    return run_demo.check(time, clock, bits, reset, log, VDD, nint, FRAC)


def test_demo_check_clean_run():
    print("checking a clean demo record with P moving 0.4 ns after each clock edge")
    record = demo_record()
    figures, failures = run_check(record)
    moduli = [n for _, n in record[4]]
    toggles = sum(bin((a - 16) ^ (b - 16)).count("1") for a, b in zip(moduli, moduli[1:]))
    assert failures == []
    assert (figures["logged_edges"], figures["clock_edges"]) == (30, 30)
    assert figures["p_transitions"] == toggles > 10
    assert figures["clock_to_p_min_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["clock_to_p_max_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["model_mismatches"] == 0


@pytest.mark.parametrize("order", ["early", "late"])
def test_demo_check_delay_extremes(order):
    print(f"checking a demo record with the 0.25 ns and 0.9 ns delays placed {order}")
    delays = [DELAY] * 30
    moduli = [NINT] + requant.moduli(NINT, FRAC, 30)[1:]
    changing = [k for k in range(1, 30) if moduli[k] != moduli[k - 1]]
    fast, slow = (changing[0], changing[1]) if order == "early" else (changing[-1], changing[-2])
    delays[fast], delays[slow] = 0.25e-9, 0.9e-9
    figures, failures = run_check(demo_record(delays))
    assert failures == []
    assert figures["clock_to_p_min_ns"] == pytest.approx(0.25, abs=1e-3)
    assert figures["clock_to_p_max_ns"] == pytest.approx(0.9, abs=1e-3)

    # A delay past the 1 ns limit must fail
    delays[slow] = 1.2e-9
    figures, failures = run_check(demo_record(delays))
    assert figures["clock_to_p_max_ns"] == pytest.approx(1.2, abs=1e-3)
    assert any("outside" in failure for failure in failures)


def test_demo_check_catches_wrong_words():
    print("checking demo records with P read in reverse, a wrong logged modulus and a wrong sequence")
    time, clock, bits, reset, log = demo_record()
    assert run_check((time, clock, bits[::-1], reset, log))[1]

    wrong = list(log)
    wrong[12] = (wrong[12][0], 31 if wrong[12][1] != 31 else 30)
    figures, failures = run_check((time, clock, bits, reset, wrong))
    assert any("P reads" in failure for failure in failures)
    assert figures["model_mismatches"] == 1

    moduli = [n for _, n in log]
    moduli[20] = 16 if moduli[20] != 16 else 17
    figures, failures = run_check(demo_record(moduli=moduli))
    assert figures["model_mismatches"] == 1 and failures

    assert run_check(demo_record(), nint=25)[1]


def test_demo_check_missing_inputs():
    print("checking demo records with a flat clock, no reset release and a short log")
    time, clock, bits, reset, log = demo_record()
    with pytest.raises(MeasurementError):
        run_check((time, np.zeros_like(time), bits, reset, log))
    with pytest.raises(MeasurementError):
        run_check((time, clock, bits, np.zeros_like(time), log))
    assert any("logged" in failure for failure in run_check((time, clock, bits, reset, log[:-1]))[1])
    assert any("reset release" in failure for failure in run_check((time, clock, bits, reset, log[:1]))[1])


def test_demo_crossings_both_directions():
    print("finding crossings of a 1 GHz triangle, both rising and falling")
    time = np.arange(0, 3e-9, 1e-12) + 0.3e-12
    triangle = 2 * np.abs((time / 1e-9) % 1 - 0.5) * VDD
    found = run_demo.crossings(time, triangle, VDD / 2)
    assert np.allclose(found, np.arange(6) * 0.5e-9 + 0.25e-9, atol=1e-15)
    slope = np.diff(triangle)[np.searchsorted(time, found[:2])]
    assert slope[0] < 0 < slope[1]


def test_demo_log_and_wave_files(tmp_path):
    print("reading demo logs and waves: good, missing, garbled, empty and short of columns")
    log = tmp_path / "requant2_moduli.log"
    log.write_text("# nint 24 frac 6554\n# time_ps modulus\n2050 24\n12050 25\n")
    entries = run_demo.read_log(log)
    assert [modulus for _, modulus in entries] == [24, 25]
    assert [moment for moment, _ in entries] == pytest.approx([2.05e-9, 12.05e-9])
    for text in ("2050 24\n12050\n", "2050 24\n12050 x\n", "# time_ps modulus\n", "2050 24\n12050 40\n"):
        log.write_text(text)
        with pytest.raises(MeasurementError):
            run_demo.read_log(log)
    with pytest.raises(MeasurementError):
        run_demo.read_log(tmp_path / "missing.log")

    waves = tmp_path / "cosim_demo.txt"
    np.savetxt(waves, np.arange(36.0).reshape(3, 12))
    assert run_demo.read_waves(waves).shape == (3, 12)
    np.savetxt(waves, np.arange(30.0).reshape(3, 10))
    with pytest.raises(MeasurementError):
        run_demo.read_waves(waves)
    waves.write_text("0 1\nerror\n")
    with pytest.raises(MeasurementError):
        run_demo.read_waves(waves)
    with pytest.raises(MeasurementError):
        run_demo.read_waves(tmp_path / "missing.txt")
