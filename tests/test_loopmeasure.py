"""Lock measurement tests"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopmeasure as lm  # noqa: E402

FREF = 100e6
NINT = 24
FRAC = 6554
RATIO = NINT + FRAC / 2**16
T_VCO = 1 / (FREF * RATIO)


def moduli_with_mean(count, seed=5):
    """Integer moduli around NINT + alpha whose running error stays bounded."""
    rng = np.random.default_rng(seed)
    error = 0.0
    moduli = []
    for _ in range(count):
        target = RATIO - error + rng.integers(-2, 3)
        modulus = int(np.clip(round(target), 20, 28))
        moduli.append(modulus)
        error += modulus - RATIO
    return np.array(moduli)


def synthetic_record(residual_ps, cycles=120, latency=1, shape="square"):
    """REF and DIV edges of a loop in lock, DIV moved by T_vco t[n] plus a known residual."""
    moduli = moduli_with_mean(cycles)
    ref = 1e-9 + np.arange(cycles + 1) / FREF
    running = np.concatenate(([0.0], np.cumsum(moduli - RATIO)))
    index = np.arange(cycles + 1)
    if shape == "square":
        wobble = np.where(index % 2, 1.0, -1.0)
    else:
        wobble = np.sin(2 * np.pi * index / 7.3)
    div = ref + T_VCO * running + residual_ps * 1e-12 * wobble

    # The value registered at edge k sets period k + latency
    log_moduli = np.full(cycles + 1, NINT)
    log_moduli[:cycles - latency] = moduli[latency:]
    log_times = div + 5e-12
    vtune_time = np.linspace(0, ref[-1] + 1e-9, 20000)
    vtune = 0.85 + 1e-4 * np.sin(2 * np.pi * vtune_time * 3e6)
    return ref, div, log_times, log_moduli, vtune_time, vtune


def judge(record, latency=1):
    ref, div, log_times, log_moduli, vtune_time, vtune = record
    return lm.judge(ref, div, log_times, log_moduli, vtune_time, vtune,
                    NINT, FRAC, FREF, latency)


def test_residual_of_30_ps_reads_locked():
    print("judging a record with a 30 ps residual")
    result = judge(synthetic_record(30))
    assert result.locked
    assert 29 < result.residual_ps < 31


def test_residual_of_70_ps_reads_unlocked():
    print("judging a record with a 70 ps residual")
    result = judge(synthetic_record(70))
    assert not result.locked
    assert 69 < result.residual_ps < 71


def test_moduli_shifted_by_one_cycle_read_unlocked():
    print("judging a record whose moduli are one DIV cycle late")
    ref, div, log_times, log_moduli, vtune_time, vtune = synthetic_record(30)
    shifted = np.roll(log_moduli, 1)
    shifted[0] = NINT
    result = judge((ref, div, log_times, shifted, vtune_time, vtune))
    assert not result.locked


def test_latency_is_honoured():
    print("judging a record made with a latency of 2")
    record = synthetic_record(30, latency=2)
    assert judge(record, latency=2).locked
    assert not judge(record, latency=1).locked


def test_vtune_drift_reads_unlocked():
    print("judging a record whose VTUNE ramps 3 mV in 20 cycles")
    ref, div, log_times, log_moduli, vtune_time, _ = synthetic_record(10)
    vtune = 0.85 + 3e-3 * vtune_time / (20 / FREF)
    result = judge((ref, div, log_times, log_moduli, vtune_time, vtune))
    assert not result.locked
    assert 2.9 < result.vtune_step_mv < 3.1


def test_vtune_wander_without_trend_reads_locked():
    print("judging a record whose 20-cycle VTUNE means wander 3 mV with no trend")
    ref, div, log_times, log_moduli, vtune_time, _ = synthetic_record(10)
    block = np.floor(vtune_time / (20 / FREF)).astype(int)
    vtune = 0.85 + 3e-3 * np.where(block % 2, 1.0, -1.0)
    result = judge((ref, div, log_times, log_moduli, vtune_time, vtune))
    assert result.locked
    assert result.vtune_step_mv < 2


def test_settling_time_of_a_decaying_step():
    print("timing the settling of a 1 ns step decaying with 0.5 us time constant")
    ref, div, log_times, log_moduli, vtune_time, vtune = synthetic_record(0, cycles=500)
    decay = 1e-9 * np.exp(-(ref - ref[0]) / 0.5e-6)
    result = judge((ref, div - decay, log_times - decay, log_moduli, vtune_time, vtune))
    assert result.locked
    # The running mean of 20 cycles falls to 10 ps near 0.5 us ln(100) plus half a window
    assert 2.2 < result.settle_us < 2.6


def test_garbled_log_fails(tmp_path):
    print("reading a garbled modulus log")
    log = tmp_path / "moduli.log"
    log.write_text("1000 24\n2000 twenty\n")
    with pytest.raises(lm.MeasurementError):
        lm.read_modulus_log(log)
    log.write_text("1000 24\n900 24\n")
    with pytest.raises(lm.MeasurementError):
        lm.read_modulus_log(log)
    log.write_text("1000 40\n")
    with pytest.raises(lm.MeasurementError):
        lm.read_modulus_log(log)
    with pytest.raises(lm.MeasurementError):
        lm.read_modulus_log(tmp_path / "missing.log")


def test_short_or_unmatched_record_fails():
    print("judging a record too short to hold two windows")
    ref, div, log_times, log_moduli, vtune_time, vtune = synthetic_record(30, cycles=30)
    with pytest.raises(lm.MeasurementError):
        lm.judge(ref, div, log_times, log_moduli, vtune_time, vtune, NINT, FRAC)
    print("judging a record whose log times match no DIV edge")
    ref, div, log_times, log_moduli, vtune_time, vtune = synthetic_record(30)
    with pytest.raises(lm.MeasurementError):
        lm.judge(ref, div, log_times + 4e-9, log_moduli, vtune_time, vtune, NINT, FRAC)


def test_mean_power_of_a_known_current():
    print("averaging a square current of 10 and 20 mA")
    time = np.linspace(0, 1e-6, 100001)
    current = -np.where((time * 1e8) % 1 < 0.5, 10e-3, 20e-3)
    assert abs(lm.mean_power(time, current, 1.8, 0.1e-6, 0.9e-6) - 27e-3) < 0.1e-3
    with pytest.raises(lm.MeasurementError):
        lm.mean_power(time, -current, 1.8, 0.1e-6, 0.9e-6)
    with pytest.raises(lm.MeasurementError):
        lm.mean_power(time, current, 1.8, 0.5e-6, 2e-6)


DECK = """raw reader check
V1 a 0 PULSE(0 1.8 1n 200p 200p 4.8n 10n)
R1 a 0 1k
V2 b 0 PULSE(0 1.8 3n 100p 100p 2n 5n)
R2 b 0 1k
.tran 5p 40n
.control
set filetype=binary
run
write edges.raw v(a) v(b) i(v1)
.endc
.end
"""


def test_raw_reader_and_edges_on_an_ngspice_run(tmp_path):
    print("running ngspice on two pulse sources")
    (tmp_path / "edges.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    vectors = lm.read_raw(tmp_path / "edges.raw")
    edges_a = lm.rising_edges(vectors["time"], vectors["v(a)"], 0.9)
    edges_b = lm.rising_edges(vectors["time"], vectors["v(b)"], 0.9)
    assert np.allclose(edges_a, 1.1e-9 + 10e-9 * np.arange(4), atol=1e-12)
    assert np.allclose(edges_b, 3.05e-9 + 5e-9 * np.arange(8), atol=1e-12)
    power = lm.mean_power(vectors["time"], vectors["i(v1)"], 1.8, 10e-9, 30e-9)
    # 1.8 V across 1 kOhm for half of each period, edges included
    assert abs(power - 0.5 * 1.8**2 / 1e3) < 0.02e-3


def test_garbled_raw_fails(tmp_path):
    print("reading a raw file cut short and one with no data")
    (tmp_path / "edges.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    data = (tmp_path / "edges.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(lm.MeasurementError):
        lm.read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("Title: nothing\n")
    with pytest.raises(lm.MeasurementError):
        lm.read_raw(tmp_path / "text.raw")
    with pytest.raises(lm.MeasurementError):
        lm.read_raw(tmp_path / "missing.raw")


def counting_record(moduli, lag=0.3e-9):
    """Oscillator crossings and the DIV edges that a divider with a fixed lag makes of them."""
    crossings = 2e-9 + T_VCO * np.arange(int(np.sum(moduli)) + 40)
    starts = np.concatenate(([0], np.cumsum(moduli)))
    return crossings, crossings[starts] + lag


def test_count_of_a_correct_divider_is_clean():
    print("counting oscillator cycles of a divider that follows its moduli")
    moduli = np.array([24, 23, 26, 21, 28, 24, 25, 19, 27, 24])
    crossings, div = counting_record(moduli)
    assert lm.count_errors(crossings, div, np.append(moduli, -1)) == 0


def test_count_finds_a_swallowed_cycle_and_a_shift():
    print("counting a divider that miscounts one period, and a sequence one period late")
    moduli = np.array([24, 23, 26, 21, 28, 24, 25, 19, 27, 24])
    wrong = moduli.copy()
    wrong[4] += 1
    crossings, div = counting_record(wrong)
    assert lm.count_errors(crossings, div, np.append(moduli, -1)) == 1
    crossings, div = counting_record(moduli)
    assert lm.count_errors(crossings, div, np.append(np.roll(moduli, 1), -1)) >= 8


def test_count_without_moduli_fails():
    print("counting with no logged modulus")
    crossings, div = counting_record(np.array([24, 24, 24]))
    with pytest.raises(lm.MeasurementError):
        lm.count_errors(crossings, div, np.full(4, -1))
    with pytest.raises(lm.MeasurementError):
        lm.count_errors(crossings[:1], div, np.full(4, 24))


def test_read_figures_takes_named_values_and_rejects_garbage():
    print("reading figures from a log")
    text = "Note: start\nf_ghz = 2.41\nother = 7\nidd_ma = 3.5e+00\n"
    assert lm.read_figures(text, ("f_ghz", "idd_ma")) == {"f_ghz": 2.41, "idd_ma": 3.5}
    with pytest.raises(lm.MeasurementError):
        lm.read_figures("f_ghz = fast\n", ("f_ghz",))
    with pytest.raises(lm.MeasurementError):
        lm.read_figures("f_ghz = nan\n", ("f_ghz",))


def test_read_columns_checks_shape(tmp_path):
    print("reading wrdata columns, whole and short")
    path = tmp_path / "waves.txt"
    path.write_text("0 1 2\n1 3 4\n")
    assert lm.read_columns(path, 3)[1, 2] == 4
    with pytest.raises(lm.MeasurementError):
        lm.read_columns(path, 4)
    path.write_text("0 1 x\n1 3 4\n")
    with pytest.raises(lm.MeasurementError):
        lm.read_columns(path, 3)
    with pytest.raises(lm.MeasurementError):
        lm.read_columns(tmp_path / "missing.txt", 3)


def tank(frequency=2.41e9, ripple_mvpp=50.0, harmonic=2, stop=40e-9, steps=50):
    """Oscillator crossings and a VTUNE with a ripple at a harmonic, a ramp and a pump step."""
    time = np.arange(0, stop, 1 / (frequency * steps))
    phase = 2 * np.pi * frequency * time
    crossings = lm.rising_edges(time, np.sin(phase), 0.0)
    vtune = (0.85 + 2e5 * time + 0.012 * (time > stop / 2)
             + ripple_mvpp * 1e-3 / 2 * np.cos(harmonic * phase + 0.7))
    return time, vtune, crossings


def test_ripple_at_twice_the_frequency_of_a_known_tank():
    print("demodulating 50 mVpp at 2 f0 under a ramp and a 12 mV step")
    time, vtune, crossings = tank()
    assert lm.twice_frequency_ripple(time, vtune, crossings) == pytest.approx(0.050, rel=0.01)


def test_ripple_ignores_the_fundamental_and_tells_sizes_apart():
    print("demodulating 30 mVpp at f0 and 20 mVpp at 2 f0")
    time, vtune, crossings = tank(ripple_mvpp=30.0, harmonic=1)
    assert lm.twice_frequency_ripple(time, vtune, crossings) < 1e-3
    time, vtune, crossings = tank(ripple_mvpp=20.0)
    assert lm.twice_frequency_ripple(time, vtune, crossings) == pytest.approx(0.020, rel=0.02)


def test_ripple_of_a_garbled_or_short_record_fails():
    print("demodulating with two crossings, crossings past the record and a NaN")
    time, vtune, crossings = tank()
    with pytest.raises(lm.MeasurementError):
        lm.twice_frequency_ripple(time, vtune, crossings[:2])
    with pytest.raises(lm.MeasurementError):
        lm.twice_frequency_ripple(time, vtune, crossings + 1e-9)
    vtune[100] = np.nan
    with pytest.raises(lm.MeasurementError):
        lm.twice_frequency_ripple(time, vtune, crossings)


def test_interval_charges_of_a_known_current():
    print("integrating 300 uA pulses of 0.5 and 1.0 ns over two 10 ns intervals")
    time = np.linspace(0, 20e-9, 20001)
    current = 300e-6 * (((time > 2e-9) & (time < 2.5e-9)) | ((time > 12e-9) & (time < 13e-9)))
    charges = lm.interval_charges(time, current, [0.0, 10e-9, 20e-9])
    assert charges == pytest.approx([150e-15, 300e-15], rel=2e-3)
    with pytest.raises(lm.MeasurementError):
        lm.interval_charges(time, current, [0.0, 25e-9])
    with pytest.raises(lm.MeasurementError):
        lm.interval_charges(time, current, [10e-9, 5e-9])


@pytest.mark.parametrize("swap", [False, True])
def test_trajectory_error_picks_the_largest_gap_in_either_order(swap):
    print("comparing trajectories that differ by 30 ps and 120 ps")
    reference = np.linspace(1e-9, 0, 50)
    other = reference.copy()
    other[10] += 30e-12
    other[40] -= 120e-12
    first, second = (other, reference) if swap else (reference, other)
    assert lm.trajectory_error(first, second, 1e-9) == pytest.approx(12.0)


def test_trajectory_error_refuses_garbage():
    print("comparing a trajectory with a NaN, a single cycle and a zero step")
    reference = np.linspace(1e-9, 0, 50)
    broken = reference.copy()
    broken[5] = np.nan
    with pytest.raises(lm.MeasurementError):
        lm.trajectory_error(reference, broken, 1e-9)
    with pytest.raises(lm.MeasurementError):
        lm.trajectory_error(reference[:1], reference[:1], 1e-9)
    with pytest.raises(lm.MeasurementError):
        lm.trajectory_error(reference, reference, 0.0)


FILTER = {"r1": 7.7e3, "c1": 150e-12, "c2": 5.9e-12, "r3": 7.5e3, "c3": 3.6e-12}
GUESS = {"r1": 6.7e3, "c1": 140e-12, "c2": 5.3e-12, "r3": 6.7e3, "c3": 2.0e-12}


def test_filter_fit_recovers_known_elements():
    print("fitting the AC response of a known filter from the schematic's guess")
    frequency = np.logspace(4, 9, 41)
    impedance, transfer = lm.filter_response(FILTER, frequency)
    values, error = lm.fit_filter(frequency, impedance, transfer, GUESS)
    for name, value in FILTER.items():
        assert values[name] == pytest.approx(value, rel=1e-4), name
    assert error < 1e-6


def test_filter_fit_tells_c2_from_c3():
    print("fitting filters whose C2 and C3 are swapped")
    frequency = np.logspace(4, 9, 41)
    swapped = dict(FILTER, c2=FILTER["c3"], c3=FILTER["c2"])
    impedance, transfer = lm.filter_response(swapped, frequency)
    values, _ = lm.fit_filter(frequency, impedance, transfer, GUESS)
    assert values["c2"] == pytest.approx(FILTER["c3"], rel=1e-3)
    assert values["c3"] == pytest.approx(FILTER["c2"], rel=1e-3)


def test_filter_fit_refuses_a_response_it_cannot_match_or_read():
    print("fitting a response with an extra pole, one too short and one with a zero")
    frequency = np.logspace(4, 9, 41)
    impedance, transfer = lm.filter_response(FILTER, frequency)
    with pytest.raises(lm.MeasurementError):
        lm.fit_filter(frequency, impedance / (1 + 1j * frequency / 50e6), transfer, GUESS)
    with pytest.raises(lm.MeasurementError):
        lm.fit_filter(frequency[:4], impedance[:4], transfer[:4], GUESS)
    broken = transfer.copy()
    broken[3] = 0
    with pytest.raises(lm.MeasurementError):
        lm.fit_filter(frequency, impedance, broken, GUESS)
