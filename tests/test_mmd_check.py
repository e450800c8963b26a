"""Divider check measurement tests"""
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
from loopmeasure import MeasurementError  # noqa: E402
from waves import VDD, pulses  # noqa: E402

T_IN = 1 / 2.41e9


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
