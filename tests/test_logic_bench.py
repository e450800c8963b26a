"""Logic bench tests"""
import shutil
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench_logic  # noqa: E402
import requant  # noqa: E402
import spectra  # noqa: E402
from benchlib import BenchError  # noqa: E402

PERIOD = requant.PERIOD


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")


# Traces and stimulus files

def test_stimulus_file_lists_entries_in_edge_order(tmp_path):
    path = tmp_path / "case.stimulus"
    bench_logic.write_stimulus(path, [(50, "reset", 3, 0), (10, "word", 23, 65470), (20, "hold", 1, 0)])
    assert path.read_text() == "10 0 23 65470\n20 1 1 0\n50 2 3 0\n"
    with pytest.raises(BenchError):
        bench_logic.write_stimulus(path, [(5, "jump", 0, 0)])


def test_trace_reader_takes_reset_and_edge_values(tmp_path):
    path = tmp_path / "a.trace"
    path.write_text("r 3\nr 3\ne 3\ne 9\ne x\ne 12\n")
    resets, edges = bench_logic.read_trace(path, 4)
    assert list(resets) == [3, 3]
    assert list(edges) == [3, 9, -1, 12]


@pytest.mark.parametrize("text", ["r 3\ne 3\ne\n", "e 3\nq 4\n", "e 3\ne 16\n", "e 3\ne -1\n",
                                  "e 3\ne 4\ne 5\n", "", "e 3\ne 0x4\n"])
def test_garbled_trace_fails(tmp_path, text):
    print(f"garbled trace {text!r}")
    path = tmp_path / "bad.trace"
    path.write_text(text)
    with pytest.raises(bench_logic.TraceError):
        bench_logic.read_trace(path, 2)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(bench_logic.TraceError):
        bench_logic.read_trace(tmp_path / "none.trace", 2)


def test_mismatches_count_planted_differences():
    expected = np.arange(100) % 13
    measured = expected.copy()
    measured[[4, 77]] = 0 if expected[4] else 1, 5 if expected[77] != 5 else 6
    assert bench_logic.mismatches(expected, expected) == 0
    assert bench_logic.mismatches(measured, expected) == 2
    with pytest.raises(bench_logic.TraceError):
        bench_logic.mismatches(measured[:-1], expected)


def test_expected_edges_equal_register_reference():
    edges = 400
    changes = [(120, 24, 6555), (250, 23, 65470)]
    print(f"fast reference by edge against the register model, changes at edges {changes}")
    schedule = [(edge, "word", nint, frac) for edge, nint, frac in changes]
    reference = np.array(requant.edge_moduli(24, 6554, edges, schedule)) - 16
    assert np.array_equal(bench_logic.expected_edges(24, 6554, edges, changes), reference)
    assert bench_logic.change_edges([(0, 24, 1)]) == [(3, 24, 1)]


# RTL runs

def test_verilator_trace_equals_icarus_trace(tmp_path):
    tool("verilator")
    tool("iverilog")
    schedule = [(700, "word", 23, 65470), (900, "hold", 1, 0), (950, "hold", 0, 0),
                (1100, "reset", 0, 0), (1200, "reset", 3, 0), (1300, "word", 7, 0)]
    print("building the trace driver with Verilator and the trace bench with Icarus, 1500 edges each")
    fast = bench_logic.verilator_image(tmp_path)
    slow = bench_logic.icarus_image(tmp_path)
    first = bench_logic.run_trace(fast, tmp_path, "verilator", 24, 6554, 1500, schedule)
    second = bench_logic.run_trace(slow, tmp_path, "icarus", 24, 6554, 1500, schedule)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    expected = np.array(requant.edge_moduli(24, 6554, 1500, schedule)) - 16
    assert np.array_equal(first[1], expected)


def test_cosim_wrapper_logs_the_reference(tmp_path, monkeypatch):
    tool("iverilog")
    monkeypatch.setattr(bench_logic, "COSIM_EDGES", 300)
    print("d_cosim wrapper in Icarus, 300 edges, reset released at 2.1 ns and tied high")
    assert bench_logic.cosim_runs(tmp_path) == 0

    # a reference one edge off must read as mismatches in both runs
    genuine = requant.fast_moduli

    def shifted(nint, frac, cycles, changes=None):
        return np.roll(genuine(nint, frac, cycles, changes), 1)

    monkeypatch.setattr(bench_logic.requant, "fast_moduli", shifted)
    assert bench_logic.cosim_runs(tmp_path) > 100


# Reference runs

def test_period_check_counts_a_planted_error(monkeypatch):
    samples = 4 * PERIOD
    genuine = requant.fast_moduli
    print("period check of a clean run, then of one with a unit planted in period 2")
    offsets, errors, skipped, peak, span = bench_logic.period_check(24, 6554, samples)
    assert (errors, skipped) == (0, 0) and peak <= 4 and 20 <= span[0] <= span[1] <= 28

    def planted(nint, frac, cycles, changes=None):
        result = genuine(nint, frac, cycles, changes).copy()
        result[2 * PERIOD + 5] += 5
        return result

    monkeypatch.setattr(bench_logic.requant, "fast_moduli", planted)
    _, errors, skipped, peak, _ = bench_logic.period_check(24, 6554, samples)
    assert errors == 1 and skipped == 0 and peak >= 5


def test_period_check_sets_aside_two_word_periods():
    (nint, frac), changes = bench_logic.CHANGES["successive"]
    _, errors, skipped, _, _ = bench_logic.period_check(nint, frac, 6 * PERIOD, changes)
    assert (errors, skipped) == (0, 2)


def test_spur_figures_split_requantizer_from_control():
    samples = 1 << 20
    frac = 6554
    print(f"t^2 lines over 2^20 samples at FRAC {frac}: SR2 under 6 dB, dithered MASH 1-1 over it")
    alpha = frac / PERIOD
    t = requant.running_sum(requant.fast_moduli(24, frac, samples), alpha)
    control = requant.running_sum(requant.mash11(frac, samples, bench_logic.DSM_SEED), alpha)
    sr2 = bench_logic.largest(t ** 2)
    dsm = bench_logic.largest(control ** 2)
    print(f"SR2 {sr2.excess_db:.2f} dB, control {dsm.excess_db:.2f} dB at {dsm.frequency / 1e6:.3f} MHz")
    assert sr2.excess_db < 6 < dsm.excess_db
    assert dsm.frequency == pytest.approx(10e6, abs=2e3)


# Control logic figures

def test_control_figures_absent_module(monkeypatch, tmp_path):
    print("no control bench: own figures only")
    monkeypatch.setitem(sys.modules, "control_bench", None)
    assert bench_logic.control_figures(tmp_path) == {}


def test_control_figures_merge(monkeypatch, tmp_path):
    fake = types.ModuleType("control_bench")
    fake.figures = lambda folder: {"ctrl_failures": 0, "reset_unknown_outputs": 0}
    monkeypatch.setitem(sys.modules, "control_bench", fake)
    merged = bench_logic.merge({"sr_mismatches": 0}, bench_logic.control_figures(tmp_path))
    assert merged == {"sr_mismatches": 0, "ctrl_failures": 0, "reset_unknown_outputs": 0}
    assert (tmp_path / "control").is_dir()
    with pytest.raises(BenchError):
        bench_logic.merge({"ctrl_failures": 1}, {"ctrl_failures": 0})


def test_trace_sums_of_a_known_trace():
    print("RTL period sums from a trace built from the reference, then with one unit planted")
    (nint, frac), changes = bench_logic.CHANGES["hop_up_odd"]
    edges = 3 * PERIOD + requant.LATENCY + 100
    measured = bench_logic.expected_edges(nint, frac, edges, bench_logic.change_edges(changes))
    assert bench_logic.trace_sums(measured, nint, frac, changes) == (0, 2, 1)
    measured[requant.LATENCY - 1 + 2 * PERIOD + 3] += 1
    assert bench_logic.trace_sums(measured, nint, frac, changes) == (1, 2, 1)


@pytest.mark.parametrize("levels", [(1.0, 0.5), (0.5, 1.0)])
def test_largest_line_equals_the_spectrum_routine(levels):
    print(f"two tones at amplitudes {levels}: the bench's largest line against spectra.largest_line")
    samples = 1 << 19
    n = np.arange(samples)
    noise = np.random.default_rng(3).normal(0, 1, samples)
    sequence = noise + levels[0] * np.sin(2 * np.pi * 0.1 * n) + levels[1] * np.sin(2 * np.pi * 0.3 * n)
    found = bench_logic.largest(sequence)
    routine = spectra.largest_line(sequence, bench_logic.FREF, segment=bench_logic.SEGMENT)
    assert (found.frequency, found.excess_db) == (routine.frequency, routine.excess_db)
    louder = 0.1 if levels[0] > levels[1] else 0.3
    assert found.frequency == pytest.approx(louder * bench_logic.FREF, abs=2e3)


def test_reference_prefix_equals_a_short_run():
    print("a short reference run is the prefix of the bench's long one, with and without changes")
    reference = bench_logic.Reference(samples=3 * PERIOD)
    (nint, frac), changes = bench_logic.CHANGES["hop_up_odd"]
    for moved in ((), changes):
        short = requant.fast_moduli(nint, frac, 2 * PERIOD + 77, list(moved))
        assert np.array_equal(reference.offsets(nint, frac, 2 * PERIOD + 77, moved), short)
    with pytest.raises(BenchError):
        reference.offsets(nint, frac, 3 * PERIOD + 1)
