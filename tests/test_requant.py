"""Requantizer tests"""
import functools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench_logic  # noqa: E402
import requant  # noqa: E402

PERIOD = requant.PERIOD
WORDS = [(nint, frac) for nint in (23, 24) for frac in (6554, 1, 32768, 65535, 0)]
TRACE_EDGES = 3000


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed, so the RTL cannot be checked")


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    tool("iverilog")
    tool("vvp")
    folder = tmp_path_factory.mktemp("requant2")
    print("compiling the trace bench with Icarus")
    return bench_logic.icarus_image(folder), folder


def rtl_trace(icarus, name, nint, frac, edges, schedule=()):
    command, folder = icarus
    print(f"running {name}: nint {nint}, frac {frac}, {edges} edges, {len(schedule)} entries")
    return bench_logic.run_trace(command, folder, name, nint, frac, edges, schedule)


@functools.lru_cache(maxsize=None)
def offsets(nint, frac, samples):
    return requant.fast_moduli(nint, frac, samples)


# RTL against the register-level reference

@pytest.mark.parametrize("nint,frac", WORDS)
def test_rtl_matches_reference(icarus, nint, frac):
    resets, measured = rtl_trace(icarus, f"word_{nint}_{frac}", nint, frac, TRACE_EDGES)
    expected = np.array(requant.edge_moduli(nint, frac, TRACE_EDGES)) - 16
    assert list(resets) == [3, 3, 3]
    assert np.count_nonzero(measured < 0) == 0
    differ = np.nonzero(measured != expected)[0]
    assert differ.size == 0, f"first difference at edge {differ[0] + 1}"


def test_reset_with_div_stopped_gives_known_outputs(icarus):
    print("reset asserted with DIV stopped and the word unknown, pulsed between edges, held over edges")
    schedule = [(300, "reset", 0, 0), (500, "reset", 4, 0), (520, "word", 23, 100)]
    resets, measured = rtl_trace(icarus, "reset", 24, 6554, 700, schedule)
    assert list(resets) == [3] * 6
    assert np.count_nonzero(measured < 0) == 0
    expected = np.array(requant.edge_moduli(24, 6554, 700, schedule)) - 16
    assert np.array_equal(measured, expected)

    # P parks at 3 until the pipeline fills after each release
    assert np.all(measured[:requant.LATENCY - 1] == 3) and measured[requant.LATENCY - 1] != 3
    assert np.all(measured[299:299 + requant.LATENCY - 1] == 3)
    assert np.all(measured[499:503 + requant.LATENCY - 1] == 3)
    assert measured[503 + requant.LATENCY - 1] != 3


def test_hold_parks_modulus_at_19(icarus):
    first, last = 100, 150
    print(f"hold from edge {first} to {last - 1}: P reads 3 there and follows the reference elsewhere")
    schedule = [(first, "hold", 1, 0), (last, "hold", 0, 0)]
    _, measured = rtl_trace(icarus, "hold", 24, 6554, 300, schedule)
    free = np.array(requant.edge_moduli(24, 6554, 300)) - 16
    assert np.all(measured[first - 1:last - 1] == 3)
    assert np.array_equal(measured[:first - 1], free[:first - 1])
    assert np.array_equal(measured[last - 1:], free[last - 1:])


def test_illegal_nint_stays_in_range(icarus):
    print("nint 0, 22, 25 and 31: the modulus stays within 20..28 and matches the reference")
    schedule = [(200, "word", 0, 0), (400, "word", 22, 65535), (600, "word", 25, 0), (800, "word", 31, 65535)]
    _, measured = rtl_trace(icarus, "illegal", 31, 1, 1000, schedule)
    expected = np.array(requant.edge_moduli(31, 1, 1000, schedule)) - 16
    assert np.array_equal(measured, expected)
    moduli = measured[requant.LATENCY - 1:] + 16
    assert moduli.min() >= 20 and moduli.max() <= 28


def test_every_flop_resets_to_a_constant(tmp_path):
    tool("yosys")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the flops cannot be mapped")
    liberty = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
               / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    if not liberty.is_file():
        pytest.fail(f"{liberty} is missing")
    print("synthesising requant2 and mapping its flops to sky130_fd_sc_hd")
    script = tmp_path / "map.ys"
    script.write_text(
        f"read_slang {ROOT / 'rtl/reset_sync.sv'} {ROOT / 'rtl/requant2.sv'} --top requant2\n"
        "synth -top requant2 -flatten -noabc\n"
        f"dfflibmap -liberty {liberty}\n"
        "stat\n")
    result = subprocess.run(["yosys", "-s", str(script)], capture_output=True, text=True,
                            cwd=tmp_path, env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    mapped = re.findall(r"mapped (\d+) \$_(\w+?)_ cells to \\(sky130_fd_sc_hd__\w+) cells", result.stdout)
    print("  " + ", ".join(f"{count} {generic} to {cell}" for count, generic, cell in mapped))
    assert {cell for _, _, cell in mapped} <= {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1"}
    assert sum(int(count) for count, _, _ in mapped) > 500
    final = result.stdout[result.stdout.rindex("Printing statistics"):]
    assert not re.search(r"\$_(DFF|SDFF|ALDFF|DLATCH)", final)


def test_reference_rejects_unknown_entry():
    with pytest.raises(ValueError):
        requant.edge_moduli(24, 1, 10, [(3, "jump", 0, 0)])


# Fast generator against the register-level reference

@pytest.mark.parametrize("nint,frac,changes", [
    (24, 6554, [(PERIOD - 3, 24, 6555)]),
    (23, 65470, [(PERIOD + 1001, 24, 66), (PERIOD + 2000, 5, 0)]),
])
def test_fast_generator_matches_reference_across_boundaries(nint, frac, changes):
    samples = 2 * PERIOD + 100
    edges = samples + requant.LATENCY - 1
    print(f"fast generator against the register-level model: {edges} edges, changes {changes}")
    schedule = [(sample + requant.SYNC_EDGES + 1, "word", a, b) for sample, a, b in changes]
    reference = np.array(requant.edge_moduli(nint, frac, edges, schedule))
    fast = requant.fast_moduli(nint, frac, samples, changes)
    assert fast.dtype == np.int8 and fast.shape == (samples,)
    assert np.all(reference[:requant.LATENCY - 1] == 19)
    assert np.array_equal(reference[requant.LATENCY - 1:] - nint, fast.astype(np.int64))


def test_fast_generator_signature():
    print("fast_moduli: int8 offsets, zero length allowed, negative refused, changes sorted")
    assert requant.fast_moduli(24, 6554, 0).shape == (0,)
    with pytest.raises(ValueError):
        requant.fast_moduli(24, 6554, -1)
    changes = [(5000, 24, 100), (3000, 23, 40000)]
    assert np.array_equal(requant.fast_moduli(24, 6554, 8000, changes),
                          requant.fast_moduli(24, 6554, 8000, changes[::-1]))
    assert np.array_equal(requant.fast_moduli(24, 6554, 8000), offsets(24, 6554, 8000))


# Sums over every aligned period

@pytest.mark.parametrize("nint,frac", WORDS)
def test_every_period_sums_exactly(nint, frac):
    samples = 16 * PERIOD
    print(f"every aligned period of {samples} samples sums to 2^16 Nint + FRAC: nint {nint}, frac {frac}")
    result = offsets(nint, frac, samples)
    sums = result.astype(np.int64).reshape(16, PERIOD).sum(axis=1)
    assert np.all(sums == frac)


def test_period_sums_flag_an_error_and_a_second_word():
    print("period_sums: a planted unit error counts, a period with two words is marked")
    samples = 4 * PERIOD
    changes = [(2 * PERIOD + 9, 24, 6555)]
    result = requant.fast_moduli(24, 6554, samples, changes).astype(np.int64)
    words = requant.sample_words(24, 6554, samples, changes)
    excess, single = requant.period_sums(result, 24, words)
    assert list(single) == [True, True, False, True]
    assert list(excess[single]) == [0, 0, 0]

    result[PERIOD + 77] += 1
    excess, _ = requant.period_sums(result, 24, words)
    assert excess[1] == PERIOD and excess[0] == 0


@pytest.mark.parametrize("case", ["frac_up_odd", "frac_up_even", "hop_up_odd", "hop_down_odd",
                                  "hop_up_even", "hop_down_even"])
def test_word_change_keeps_later_periods_exact(case):
    (nint, frac), changes = bench_logic.CHANGES[case]
    samples = 6 * PERIOD
    print(f"{case}: periods after the change sum exactly, running error within SR2's bound of 4")
    result = requant.fast_moduli(nint, frac, samples, changes).astype(np.int64)
    words = requant.sample_words(nint, frac, samples, changes)
    excess, single = requant.period_sums(result, nint, words)
    assert list(single) == [True, False, True, True, True, True]
    assert np.all(excess[single] == 0)

    # t[n] against the word of each sample stays inside the telescoped stage sums
    running = np.cumsum((result + nint) * PERIOD - words) / PERIOD
    assert np.max(np.abs(running)) < 4
    assert np.all(np.abs(result + nint - (words >> 16)) <= 4)


def test_odd_change_moves_a_reference():
    print("an odd count of new words leaves stage 0 an odd sum, so its reference moves by one")
    (nint, frac), changes = bench_logic.CHANGES["frac_up_odd"]
    edges = 2 * PERIOD + requant.LATENCY + 10
    schedule = [(sample + requant.SYNC_EDGES + 1, "word", a, b) for sample, a, b in changes]
    requantizer = requant.Requantizer()
    word = (nint, frac)
    entries = dict((edge, (a, b)) for edge, _, a, b in schedule)
    for edge in range(1, edges + 1):
        word = entries.get(edge, word)
        requantizer.clock(*word)
    assert abs(requantizer.reference[0]) == 1

    (nint, frac), changes = bench_logic.CHANGES["frac_up_even"]
    requantizer = requant.Requantizer()
    entries = dict((sample + requant.SYNC_EDGES + 1, (a, b)) for sample, a, b in changes)
    word = (nint, frac)
    for edge in range(1, edges + 1):
        word = entries.get(edge, word)
        requantizer.clock(*word)
    assert requantizer.reference[0] == 0


@pytest.mark.parametrize("nint,frac", WORDS)
def test_modulus_range(nint, frac):
    result = offsets(nint, frac, 16 * PERIOD)
    print(f"range: nint {nint}, frac {frac}: N - Nint spans {result.min()}..{result.max()}")
    assert result.min() >= -4 and result.max() <= 4
    assert 19 <= result.min() + nint and result.max() + nint <= 28


def test_running_sums_stay_bounded():
    print("every stage's v stays within -4..4 and t within -2..2 over 2^18 edges")
    requantizer = requant.Requantizer()
    peak_v = peak_t = 0
    for edge in range(1, 4 * PERIOD + 40):
        requantizer.clock(24, 6554 if edge < 3 * PERIOD else 6555)
        if edge % 7 == 0 or edge % PERIOD < 40:
            peak_v = max(peak_v, max(abs(v) for v in requantizer.v))
            peak_t = max(peak_t, max(abs(d) for d in requantizer.d))
    assert peak_v <= 4 and peak_t <= 2


# Delta-sigma control

def test_mash_control_mean_and_levels():
    print("MASH 1-1 control: levels -1..2, mean FRAC / 2^16, repeatable with its seed")
    frac = 6554
    output = requant.mash11(frac, 1 << 18, seed=3)
    assert output.dtype == np.int8
    assert set(np.unique(output)) <= {-1, 0, 1, 2}
    t = requant.running_sum(output, frac / PERIOD)
    assert np.max(np.abs(t)) < 2.0
    assert np.array_equal(output, requant.mash11(frac, 1 << 18, seed=3))
    assert not np.array_equal(output, requant.mash11(frac, 1 << 18, seed=4))


def test_running_sum_of_known_sequence():
    assert np.allclose(requant.running_sum([1, 0, 1, 0], 0.5), [0.5, 0.0, 0.5, 0.0])


# LFSR

def test_lfsr_polynomial_is_primitive():
    # 2^127 - 1 is prime, so irreducibility is enough
    print("LFSR: x^127 + x^63 + 1 irreducible, seed nonzero")
    degree = requant.LFSR_BITS
    polynomial = (1 << degree) | (1 << requant.LFSR_TAP) | 1

    def multiply(a, b):
        product = 0
        while b:
            if b & 1:
                product ^= a
            b >>= 1
            a <<= 1
            if a >> degree:
                a ^= polynomial
        return product

    power = 2
    for _ in range(degree):
        power = multiply(power, power)
    assert power == 2
    assert requant.LFSR_SEED != 0


def test_lfsr_matches_serial_recurrence():
    print("LFSR: 48-bit step equals b[n] = b[n-127] ^ b[n-64]")
    state = requant.LFSR_SEED
    bits = [(state >> k) & 1 for k in range(requant.LFSR_BITS - 1, -1, -1)]
    for _ in range(5):
        state = requant.lfsr_advance(state)
        for _ in range(requant.BITS_PER_CYCLE):
            bits.append(bits[-127] ^ bits[-64])
        window = [(state >> k) & 1 for k in range(requant.LFSR_BITS - 1, -1, -1)]
        assert window == bits[-requant.LFSR_BITS:]


def test_rtl_seed_matches_reference():
    text = (ROOT / "rtl" / "requant2.sv").read_text()
    assert f"127'h{requant.LFSR_SEED:032x}" in text


def test_moduli_list_is_the_sample_sequence():
    result = requant.moduli(24, 6554, 500)
    assert isinstance(result, list) and len(result) == 500
    assert result == list(offsets(24, 6554, 500).astype(int) + 24)
