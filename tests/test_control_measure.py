# Control bench measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches" / "control"), str(ROOT / "benches"), str(ROOT / "model")]

import control_bench  # noqa: E402
import measure  # noqa: E402
import requant  # noqa: E402

FREF = 100e6


def locked_edges(nint, frac, count, static=0.0, step_at=None, step=0.0):
    """DIV edges of an ideal oscillator at the word's ratio, divided by SR2's moduli."""
    ratio = ((nint << 16) | frac) / 65536
    moduli = requant.fast_moduli(nint, frac, count).astype(float) + nint
    times = np.concatenate(([0.0], np.cumsum(moduli[:-1]) / (ratio * FREF))) + static
    if step_at is not None:
        times[step_at:] += step
    return times, moduli, np.full(count, ratio)


def test_phase_error_removes_the_divider_quantization():
    print("phase error: ideal oscillator under SR2 reads its 37 ps offset at every edge")
    times, moduli, ratios = locked_edges(24, 6554, 400, static=37e-12)
    raw = times - np.arange(times.size) / FREF
    assert np.ptp(raw) > 300e-12
    errors = measure.phase_error(times, moduli, ratios, FREF)
    assert np.allclose(errors, 37e-12, atol=1e-15)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_phase_error_keeps_a_step_and_its_sign(step):
    print(f"phase error: a {step * 1e12:+.0f} ps step at edge 200 reads as that step")
    times, moduli, ratios = locked_edges(23, 32768, 400, step_at=200, step=step)
    errors = measure.phase_error(times, moduli, ratios, FREF)
    assert np.allclose(errors[:200], 0, atol=1e-15)
    assert np.allclose(errors[200:], step, atol=1e-15)


def test_phase_error_with_moduli_one_edge_late_does_not_settle():
    print("phase error: moduli shifted by one edge leave the error spread over 100 ps")
    times, moduli, ratios = locked_edges(24, 6554, 400)
    errors = measure.phase_error(times, np.roll(moduli, 1), ratios, FREF)
    assert np.ptp(errors) > 100e-12
    with pytest.raises(measure.MeasureError):
        measure.settle_index(errors, 50e-12)


@pytest.mark.parametrize("garbled", ["nan", "short", "ratio"])
def test_phase_error_refuses_garbled_input(garbled):
    print(f"phase error: {garbled} input fails")
    times, moduli, ratios = locked_edges(24, 6554, 50)
    if garbled == "nan":
        times[10] = np.nan
    elif garbled == "short":
        moduli = moduli[:20]
    else:
        ratios[3] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.phase_error(times, moduli, ratios, FREF)


def test_settle_index_finds_the_last_excursion():
    print("settle: a 1 ns decay with tau 50 edges enters 50 ps at edge 150")
    errors = 1e-9 * np.exp(-np.arange(1000) / 50.0)
    index = measure.settle_index(errors, 50e-12)
    assert index == int(math.floor(50 * math.log(20))) + 1
    assert measure.settle_index(np.zeros(300), 50e-12) == 0


def test_settle_index_refuses_an_unsettled_tail():
    print("settle: a ramp through the tail fails")
    with pytest.raises(measure.MeasureError):
        measure.settle_index(np.linspace(0, 1e-9, 500), 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.settle_index([0.0] * 50, 50e-12)


def tone(count, frequency, dbc, phase=0.3):
    amplitude = 2 * 10 ** (dbc / 20)
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / FREF + phase)


def test_strongest_line_reads_a_known_tone():
    print("line: -50 dBc at 195 kHz over a -100 dBc/bin floor reads -50 dBc")
    noise = np.random.default_rng(7).normal(0, 1e-5, 200000)
    found = measure.strongest_line(tone(200000, 195e3, -50) + noise, FREF, 150e3, 250e3)
    assert found is not None
    assert abs(found[0] - 195e3) <= 2 * FREF / 200000
    assert abs(found[1] + 50) < 0.3


@pytest.mark.parametrize("order", [(-48, -58), (-58, -48)])
def test_strongest_line_picks_the_larger_in_both_orders(order):
    print(f"line: tones of {order[0]} dBc at 180 kHz and {order[1]} dBc at 210 kHz")
    noise = np.random.default_rng(3).normal(0, 1e-5, 100000)
    phase = tone(100000, 180e3, order[0]) + tone(100000, 210e3, order[1], 1.1) + noise
    found = measure.strongest_line(phase, FREF, 150e3, 250e3)
    assert abs(found[1] - max(order)) < 0.3
    assert abs(found[0] - (180e3 if order[0] > order[1] else 210e3)) < 3e3


def test_strongest_line_ignores_noise_alone():
    print("line: white noise alone has no line")
    noise = np.random.default_rng(11).normal(0, 1e-3, 100000)
    assert measure.strongest_line(noise, FREF, 150e3, 250e3) is None


@pytest.mark.parametrize("garbled", ["nan", "short", "band"])
def test_strongest_line_refuses_garbled_input(garbled):
    print(f"line: {garbled} input fails")
    phase = tone(20000, 195e3, -50)
    band = (150e3, 250e3)
    if garbled == "nan":
        phase[5] = np.nan
    elif garbled == "short":
        phase = phase[:500]
    else:
        band = (150e3, 80e6)
    with pytest.raises(measure.MeasureError):
        measure.strongest_line(phase, FREF, *band)


def test_sum_span_known_answer():
    print("sum span: moduli 24, 25, 23, 26, 22 about 24 span 2")
    assert measure.sum_span([24, 25, 23, 26, 22], [24] * 5) == 2
    assert measure.sum_span([24, 23, 25, 22, 26], [24] * 5) == 2
    with pytest.raises(measure.MeasureError):
        measure.sum_span([24, np.nan], [24, 24])


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_null_code_both_slopes(slope):
    print(f"null: a line of slope {slope} through 20.3")
    assert abs(measure.null_code(lambda code: slope * (code - 20.3)) - 20.3) < 1e-6


def test_null_code_refuses_no_crossing():
    print("null: no sign change and a NaN end both fail")
    with pytest.raises(measure.MeasureError):
        measure.null_code(lambda code: code + 1.0)
    with pytest.raises(measure.MeasureError):
        measure.null_code(lambda code: math.nan)


def test_rising_edges_known_and_garbled():
    print("edges: rising at 2 and 6; a level of 2 fails")
    assert list(measure.rising_edges([0, 0, 1, 1, 0, 0, 1])) == [2, 6]
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0, 2, 1])


def test_reset_verdict_reads_one_closing_line():
    print("reset verdict: one closing line gives the count; none, two or zero checks fail")
    assert control_bench.reset_verdict("reset_tb: 6 checks, 3 unknown outputs\n") == 3
    assert control_bench.reset_verdict("x\nreset_tb: 6 checks, 0 unknown outputs\n") == 0
    for log in ("", "reset_tb: 0 checks, 0 unknown outputs\n",
                "reset_tb: 6 checks, 0 unknown outputs\nreset_tb: 6 checks, 1 unknown outputs\n",
                "reset_tb: six checks, 0 unknown outputs\n"):
        with pytest.raises(control_bench.ControlBenchError):
            control_bench.reset_verdict(log)


# Linear mode switch

def test_first_rise_after_an_index():
    levels = [0, 0, 1, 1, 0, 1, 1]
    print(f"first rise of {levels}: from 0, from 3, from 6")
    assert measure.first_rise(levels) == 2
    assert measure.first_rise(levels, 3) == 5
    assert measure.first_rise(levels, 6) is None


def test_first_rise_refuses_a_garbled_record():
    with pytest.raises(measure.MeasureError):
        measure.first_rise([0, 2, 1])


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_cycles_of_a_decaying_step(sign):
    # 1.5 ns decaying with a 400-cycle time constant reaches 10 ps after 2004 cycles
    cycles = np.arange(-200, 6000)
    values = np.where(cycles < 0, 0.0, sign * 1.5e-9 * np.exp(-np.maximum(cycles, 0) / 400))
    found = measure.settle_cycles(values, cycles, 0, 0.0, block=64, tolerance=10e-12)
    print(f"step {sign * 1.5:+.1f} ns, tau 400 cycles: settled after {found} cycles")
    assert 1900 <= found <= 2100


def test_settle_cycles_of_a_quiet_record_is_zero():
    cycles = np.arange(1000)
    assert measure.settle_cycles(np.full(1000, 3e-12), cycles, 0, 0.0) == 0


@pytest.mark.parametrize("values,cycles", [
    (np.zeros(100), np.arange(100)),                         # under two blocks
    (np.r_[np.zeros(500), np.full(12, np.nan)], np.arange(512)),
    (np.r_[np.zeros(448), np.full(64, 1e-9)], np.arange(512)),  # never settles
])
def test_settle_cycles_refuses_a_short_garbled_or_unsettled_record(values, cycles):
    with pytest.raises(measure.MeasureError):
        measure.settle_cycles(values, cycles, 0, 0.0)


def switch_records(flag=100, rise=102, decision=700, end=1000):
    locked = np.r_[np.zeros(flag), np.ones(end - flag)].astype(int)
    lin = np.r_[np.zeros(rise), np.ones(end - rise)].astype(int)
    trim = np.full(end, 16)
    trim[rise + decision:] = 24
    return lin, locked, trim


def test_switch_timing_of_a_clean_switch():
    lin, locked, trim = switch_records()
    timing = measure.switch_timing(lin, locked, trim, 100)
    print(f"switch: {timing}")
    assert timing == {"lin_cycles": 2, "decision_cycles": 700, "held": True}


@pytest.mark.parametrize("dropped", ["lin", "locked"])
def test_switch_timing_sees_a_drop(dropped):
    lin, locked, trim = switch_records()
    {"lin": lin, "locked": locked}[dropped][500] = 0
    timing = measure.switch_timing(lin, locked, trim, 100)
    print(f"{dropped} low in cycle 500: {timing}")
    assert timing["held"] is False


def test_switch_timing_without_a_rise():
    lin, locked, trim = switch_records()
    timing = measure.switch_timing(np.zeros_like(lin), locked, trim, 100)
    assert timing == {"lin_cycles": None, "decision_cycles": None, "held": False}


@pytest.mark.parametrize("flag", [50, 5000])
def test_switch_timing_refuses_a_cycle_without_the_flag(flag):
    lin, locked, trim = switch_records()
    with pytest.raises(measure.MeasureError):
        measure.switch_timing(lin, locked, trim, flag)


def test_only_a_true_verdict_passes():
    results = {"good": {"passed": True}, "string": {"passed": "False"}, "missing": {},
               "numeric": {"passed": 1}}
    print(f"verdicts: {results}")
    assert control_bench.count_failures(results) == 3
