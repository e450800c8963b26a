"""Divider bench measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_divider as bench  # noqa: E402
from benchlib import BenchError  # noqa: E402
from loopmeasure import MeasurementError  # noqa: E402
from waves import VDD, pulses, stepped  # noqa: E402

T_IN = 1 / 2.9e9
MODULI = [21, 25, 19, 28, 23, 20, 27, 22, 24, 26]


def divider_record(moduli, delay=0.3 * T_IN, bad=None, wobble=0.0):
    """Input clock, DIV and P pins of a divider that counts moduli, one period a cycle long at bad.

    Each DIV edge comes delay after the input edge that launches it, moved by
    up to wobble either way from edge to edge.
    """
    launches = np.concatenate([[2], 2 + np.cumsum(moduli)]).astype(float)
    if bad is not None:
        launches[bad + 1:] += 1
    spread = wobble * np.where(np.arange(len(launches)) % 2, 1.0, -1.0)
    edges = (launches * T_IN + delay + spread)
    time = np.arange(0, edges[-1] + 3e-9, T_IN / 40)
    clock = np.sin(2 * np.pi * time / T_IN)
    div = pulses(time, edges, 1e-9)

    # The word registered at edge k sets the period from edge k + 1
    changes = []
    for k, edge in enumerate(edges):
        word = moduli[min(k + 1, len(moduli) - 1)] - 16
        changes.append((edge + 0.5e-9, word))
    bits = [stepped(time, 0.0, [(moment, VDD * ((word >> bit) & 1)) for moment, word in changes])
            for bit in range(4)]
    return time, clock, div, bits


def miscounts_of(time, clock, div, bits):
    edges, counts = bench.cycle_counts(time, clock, div, VDD)
    words = bench.registered_words(time, edges[:len(counts)], bits, VDD)
    return bench.count_miscounts(counts, words, skip=1)


# Counting

def test_counts_follow_the_moduli():
    print("counting input cycles in DIV periods of known moduli")
    time, clock, div, _ = divider_record(MODULI)
    _, counts = bench.cycle_counts(time, clock, div, VDD)
    assert list(counts) == MODULI


@pytest.mark.parametrize("phase", [1.0, 0.25, 0.75])
def test_counts_hold_when_div_wobbles(phase):
    print(f"counting with DIV edges 3 ps either side of {phase} input cycles after their launch")
    time, clock, div, _ = divider_record(MODULI, delay=phase * T_IN, wobble=3e-12)
    _, counts = bench.cycle_counts(time, clock, div, VDD)
    assert list(counts) == MODULI


def test_one_long_period_is_one_miscount():
    print("counting a record with one period a cycle long")
    time, clock, div, bits = divider_record(MODULI, bad=5)
    miscounts, checked = miscounts_of(time, clock, div, bits)
    assert miscounts == 1
    assert list(checked) == MODULI[1:]


def test_clean_record_has_no_miscount():
    print("counting a clean record")
    time, clock, div, bits = divider_record(MODULI)
    miscounts, checked = miscounts_of(time, clock, div, bits)
    assert miscounts == 0
    assert len(checked) == len(MODULI) - 1


def test_swapped_bit_order_and_late_word_miscount():
    print("counting with P0..P3 read in reverse, then with each word a period late")
    time, clock, div, bits = divider_record(MODULI)
    assert miscounts_of(time, clock, div, bits[::-1])[0] > 2
    edges, counts = bench.cycle_counts(time, clock, div, VDD)
    words = bench.registered_words(time, edges[:len(counts)], bits, VDD)
    assert bench.count_miscounts(counts, words, skip=2, latency=2)[0] > 2


def test_counting_rejects_missing_inputs():
    print("counting with a flat DIV, a flat clock, a NaN and short vectors")
    time, clock, div, bits = divider_record(MODULI)
    with pytest.raises(MeasurementError):
        bench.cycle_counts(time, clock, np.zeros_like(time), VDD)
    with pytest.raises(MeasurementError):
        bench.cycle_counts(time, np.full_like(time, -1.0), div, VDD)
    broken = div.copy()
    broken[200] = np.nan
    with pytest.raises(MeasurementError):
        bench.cycle_counts(time, clock, broken, VDD)
    with pytest.raises(MeasurementError):
        bench.cycle_counts(time, clock[:-1], div, VDD)


def test_word_reading_rejects_bad_pins():
    print("reading words from a mid-rail bit, a NaN bit, three bits and a record cut short")
    time, clock, div, bits = divider_record(MODULI)
    edges, counts = bench.cycle_counts(time, clock, div, VDD)
    edges = edges[:len(counts)]
    with pytest.raises(MeasurementError):
        bench.registered_words(time, edges, [np.full_like(time, VDD / 2)] + bits[1:], VDD)
    garbled = bits[2].copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        bench.registered_words(time, edges, bits[:2] + [garbled] + bits[3:], VDD)
    with pytest.raises(MeasurementError):
        bench.registered_words(time, edges, bits[:3], VDD)
    with pytest.raises(MeasurementError):
        bench.registered_words(time, edges, bits, VDD, delay=time[-1])


def test_count_needs_a_word_for_every_period():
    print("judging more periods than words, and no period after the settling ones")
    with pytest.raises(MeasurementError):
        bench.count_miscounts([20, 21, 22], [4, 5])
    with pytest.raises(MeasurementError):
        bench.count_miscounts([20, 21], [4, 5], skip=2)


# Margins

def test_crossings_both_ways():
    print("finding rising and falling crossings of a pulse train")
    time = np.arange(0, 20e-9, 1e-12)
    wave = pulses(time, [2e-9, 8e-9], 3e-9)
    found = bench.crossings(time, wave, VDD / 2)
    assert np.allclose(found, [2e-9, 5e-9, 8e-9, 11e-9], atol=1e-13)


@pytest.mark.parametrize("order", ["first", "last"])
def test_least_lead_picks_the_tightest(order):
    print(f"timing events against references with the tightest one placed {order}")
    references = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    leads = [0.40e-9, 0.25e-9, 0.60e-9]
    if order == "last":
        leads = leads[::-1]
    events = references[1:] - np.array(leads)
    assert abs(bench.least_lead(events, references) - 0.25e-9) < 1e-15


def test_least_lead_ignores_events_after_the_last_reference():
    print("timing an event that no reference follows")
    assert abs(bench.least_lead([0.5e-9, 5e-9], [1e-9]) - 0.5e-9) < 1e-15
    with pytest.raises(MeasurementError):
        bench.least_lead([5e-9], [1e-9])
    with pytest.raises(MeasurementError):
        bench.least_lead([], [1e-9])


def test_reading_edges_follow_the_state():
    print("picking the clock edges at which a toggling state is low, then with its sign swapped")
    time = np.arange(0, 10 * T_IN, T_IN / 100)
    clock = np.sin(2 * np.pi * time / T_IN)
    state = 0.4 * np.sign(np.sin(np.pi * (time - T_IN / 2) / T_IN))
    low = bench.reading_edges(time, clock, state)
    high = bench.reading_edges(time, clock, -state)
    assert np.allclose(low / T_IN, [2, 4, 6, 8], atol=1e-3)
    assert np.allclose(high / T_IN, [1, 3, 5, 7, 9], atol=1e-3)


def test_reading_edges_reject_a_bad_state():
    print("picking clock edges with a state that is never low, then one with a NaN")
    time = np.arange(0, 10 * T_IN, T_IN / 100)
    clock = np.sin(2 * np.pi * time / T_IN)
    with pytest.raises(MeasurementError):
        bench.reading_edges(time, clock, np.full_like(time, 0.4))
    state = np.full_like(time, -0.4)
    state[50] = np.nan
    with pytest.raises(MeasurementError):
        bench.reading_edges(time, clock, state)


# Stimulus

def test_random_moduli_change_every_period():
    print("drawing the random word sequence")
    moduli = bench.random_moduli()
    assert moduli == bench.random_moduli()
    assert len(moduli) == bench.RANDOM_PERIODS
    assert min(moduli) == 19 and max(moduli) == 28
    assert all(a != b for a, b in zip(moduli, moduli[1:]))
    assert moduli[:3] == [19, 28, 19]


def test_fixed_moduli_hold_each_modulus():
    print("listing the fixed moduli")
    moduli = bench.fixed_moduli()
    assert sorted(set(moduli)) == list(range(16, 32))
    assert all(moduli.count(n) == bench.FIXED_REPEAT for n in range(16, 32))


def test_words_file_steps_and_stops():
    print("writing a word file for 16, 31 and 23")
    lines = bench.words_text([16, 31, 23]).splitlines()
    assert lines[1:] == ["0 0s 0s 0s 0s x -> 1", "1 1s 1s 1s 1s x -> 2", "2 1s 1s 1s 0s x -> 2"]
    with pytest.raises(BenchError):
        bench.words_text([32])
    with pytest.raises(BenchError):
        bench.words_text([15])


def test_tank_resonates_at_the_input_frequency():
    print("sizing the tank-like source at 2.4 GHz")
    resistance, inductance, capacitance = bench.tank_values(2.4e9)
    assert abs(1 / (2 * np.pi * np.sqrt(inductance * capacitance)) - 2.4e9) < 1e3
    assert abs(resistance - 150.8) < 0.1


def test_tank_source_lines():
    print("writing the tank-like source for tt at 2.9 GHz")
    text = bench.tank_source("tt", 2.9e9)
    amplitude, common = bench.TANK["tt"]
    assert "@{" not in text
    assert f"SIN({common:.4g} {amplitude:.4g} 2.9e+09" in text
    assert f"SIN({common:.4g} -{amplitude:.4g} 2.9e+09" in text


def test_unknown_corner_fails():
    print("asking for the tank and the clock-to-Q of a corner that has none")
    with pytest.raises(BenchError):
        bench.tank_settings("sf")
    with pytest.raises(BenchError):
        bench.clock_to_q("sf")
    assert bench.clock_to_q("ss_cold") == bench.CLOCK_TO_Q["ss"]


def test_source_nodes_of_the_deck():
    print("finding the nodes that the supplies, the tank sines and the zero level drive")
    text = bench.DECK + bench.TANK_SOURCE
    assert bench.source_nodes(text) == {"vdda", "vdiv", "zero_a", "sp", "sn"}


def test_nodeset_keeps_free_nodes_only():
    print("building .nodeset lines from an operating point with driven and device-internal nodes")
    solution = {"v(div)": np.array([0.0]), "v(xdut.out1)": np.array([1.8]), "v(vdda)": np.array([1.8]),
                "v(m.xbias.xm1.msky130_fd_pr__nfet_01v8#body)": np.array([0.1]),
                "i(vdiv)": np.array([-1e-3])}
    lines = bench.nodeset_lines(solution, {"vdda"}).splitlines()
    assert lines == [".nodeset v(div)=0", ".nodeset v(xdut.out1)=1.8"]


def test_nodeset_rejects_an_empty_or_broken_solution():
    print("refusing an operating point with no node or a node that is not a number")
    with pytest.raises(BenchError):
        bench.nodeset_lines({"i(vdiv)": np.array([1e-3])}, set())
    with pytest.raises(BenchError):
        bench.nodeset_lines({"v(div)": np.array([np.nan])}, set())


# Whole record

class Corner:
    vdd = VDD


def bench_vectors(moduli, bad=None):
    """A record with every vector the bench saves, from a divider that counts moduli."""
    time, clock, div, bits = divider_record(moduli, bad=bad)
    edges = bench.rising_edges(time, div, VDD / 2)
    vectors = {"time": time, "v(inp)": 0.3 * clock + 1.0, "v(inn)": 1.0 - 0.3 * clock, "v(div)": div}
    for bit in range(4):
        vectors[f"v(p{bit})"] = bits[bit]

    # Cell 1 toggles each input cycle, MODIN and the hold load follow each DIV edge
    state = 0.4 * np.sign(np.sin(np.pi * (time - T_IN / 2) / T_IN))
    vectors["v(xdut.xcell1.state_p)"] = 1.5 + state / 2
    vectors["v(xdut.xcell1.state_n)"] = 1.5 - state / 2
    vectors["v(xdut.out1)"] = VDD * (state > 0)
    vectors["v(xdut.mod2)"] = pulses(time, edges - 6.6 * T_IN, 2 * T_IN)
    vectors["v(xdut.mod3)"] = pulses(time, edges - 6 * T_IN, 4 * T_IN)
    vectors["i(vdiv)"] = np.full_like(time, -1.5e-3)
    return vectors


def test_whole_record_reads_clean():
    print("measuring a whole clean record as the bench does")
    moduli = [20, 20, 16, 16, 31, 31, 19, 28, 19, 23, 23]
    figures = bench.measure_case(Corner, "clean", bench_vectors(moduli), moduli)
    assert figures["miscounts"] == 0
    assert abs(figures["supply_ma"] - 1.5) < 1e-6
    assert abs(figures["p_setup_ns"] * 1e-9 - (min(moduli[2:]) - 6) * T_IN + 0.5e-9) < 20e-12


def test_whole_record_with_a_miscount_is_reported():
    print("measuring a whole record with one period a cycle long")
    moduli = [20, 20, 16, 16, 31, 31, 19, 28, 19, 23, 23]
    figures = bench.measure_case(Corner, "long", bench_vectors(moduli, bad=6), moduli)
    assert figures["miscounts"] == 1


def test_whole_record_must_cover_every_modulus():
    print("measuring a clean record that never reaches a programmed modulus")
    moduli = [20, 20, 16, 16, 31, 31, 19, 28, 19, 23, 23]
    with pytest.raises(MeasurementError):
        bench.measure_case(Corner, "short", bench_vectors(moduli), moduli[:4] + [25] + moduli[4:])
