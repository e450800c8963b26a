# Trim reference on DIV

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model")]

import requant  # noqa: E402

BENCH = ROOT / "benches" / "control" / "reference_tb.sv"
SOURCES = [ROOT / "rtl" / name for name in ("sync_bit.sv", "reset_sync.sv", "trim_reference.sv")]

WINDOW = 4096
HALF = 2048
BLOCK = 1024
PERIOD = requant.PERIOD
OFFSET = 64
SETTLE = 512
SWITCH_SETTLE = 256
MARGIN = 32
LATENCY = requant.STAGES + 1


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the RTL cannot be checked")
    return path


def offset_changes(nint, frac, start, stop):
    """Word changes of a trim that starts on sample start and stops on sample stop."""
    base = (nint << 16) | frac
    changes = []
    for sample in range(start, stop, BLOCK):
        word = base + (OFFSET if sample % WINDOW < HALF else -OFFSET)
        changes.append((sample, word >> 16, word & 0xFFFF))
    changes.append((stop, nint, frac))
    return changes


def period_excess(nint, frac, changes, periods=4):
    offsets = requant.fast_moduli(nint, frac, periods * PERIOD, changes)
    words = requant.sample_words(nint, frac, periods * PERIOD, changes)
    excess, _ = requant.period_sums(offsets, nint, words)
    return excess


# Word offset and the requantizer's period sums

@pytest.mark.parametrize("nint,frac", [(24, 0), (24, 6554), (24, 32768), (23, 39322), (23, 65535)])
@pytest.mark.parametrize("start,stop", [(3 * WINDOW, 8 * WINDOW + BLOCK),
                                        (PERIOD - 2 * WINDOW, PERIOD + 3 * WINDOW + 3 * BLOCK)])
def test_offset_on_windows_and_blocks_keeps_every_period_exact(nint, frac, start, stop):
    print(f"word {nint}/{frac}: offset from sample {start} to {stop}")
    excess = period_excess(nint, frac, offset_changes(nint, frac, start, stop))
    print(f"  period excess {excess.tolist()}")
    assert np.all(excess == 0)


def test_offset_stopped_off_a_block_breaks_its_period():
    changes = offset_changes(24, 6554, 3 * WINDOW, 3 * WINDOW + 1000)
    print(f"offset stopped 1000 samples into a block: {changes}")
    excess = period_excess(24, 6554, changes)
    print(f"  period excess {excess.tolist()}")
    assert excess[0] != 0


# RTL against the rule

def run_reference(folder, word, request, release, edges, moduli=True):
    """Run reference_tb in Icarus and return its log as an array of rows."""
    image = folder / "reference_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", "reference_tb", "-o", str(image),
               *map(str, SOURCES), str(BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    if moduli:
        nint, frac = word >> 16, word & 0xFFFF
        values = requant.fast_moduli(nint, frac, edges).astype(np.int64) + nint
        (folder / "moduli.txt").write_text("\n".join(map(str, values)) + "\n")
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+edges={edges}", f"+word={word}",
                             f"+request={request}", f"+release={release}"],
                            capture_output=True, text=True, cwd=folder, timeout=300)
    print(result.stdout)
    if not re.search(rf"^reference_tb: {edges} edges$", result.stdout, re.M):
        raise RuntimeError(f"reference_tb gave no verdict:\n{result.stdout}{result.stderr}")
    rows = np.loadtxt(folder / "reference.log", dtype=np.int64, ndmin=2)
    if rows.shape != (edges, 6):
        raise RuntimeError(f"reference.log has shape {rows.shape}, expected ({edges}, 6)")
    return rows


def gray_to_binary(values):
    result = np.zeros_like(values)
    shifted = values.copy()
    while np.any(shifted):
        result ^= shifted
        shifted >>= 1
    return result


def ideal_counts(rows, release, spread=512):
    """Per window before the release, the RTL's count and the rule's counts of t above its mean.

    t is the exact running sum of N less the word of each sample, in units of 2^-16, the
    mean is taken over the window before, and only the counted part of each window counts.
    The rule is counted with the mean moved by -spread and +spread, because the RTL
    truncates its mean and a t without the offset sits on whole numbers.
    """
    samples, words, moduli_p, running = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    above = gray_to_binary(rows[:, 5])

    # row r holds the P of sample samples[r] - LATENCY, whose word is in row r - LATENCY
    lagged = samples[LATENCY:] - LATENCY
    step = (moduli_p[LATENCY:] + 16) * 65536 - words[:-LATENCY]
    t = np.cumsum(step)
    place = lagged % WINDOW
    starts = np.flatnonzero(place == 0)
    results = []
    for first, last in zip(starts[:-2], starts[1:-1]):
        previous = first - WINDOW
        if previous < 0 or last + LATENCY > release or not np.all(running[LATENCY:][first:last] == 1):
            continue
        mean = t[previous:first].mean()
        counted = ((place[first:last] >= SETTLE) & (place[first:last] < HALF)) | \
                  ((place[first:last] >= HALF + SWITCH_SETTLE) & (place[first:last] < WINDOW - MARGIN))
        low = int(np.count_nonzero(counted & (t[first:last] > mean + spread)))
        high = int(np.count_nonzero(counted & (t[first:last] > mean - spread)))
        measured = int((above[LATENCY:][last] - above[LATENCY:][first]) % 4096)
        results.append((int(lagged[first]), low, high, measured))
    return results


@pytest.mark.parametrize("word,offset", [((24 << 16) | 6554, OFFSET), (23 << 16, 0)])
def test_reference_counts_t_above_the_last_mean(tmp_path, word, offset):
    # the request comes five windows before a period opens
    request = PERIOD - 5 * WINDOW - 1000
    edges, release = request + 13 * WINDOW, request + 11 * WINDOW + 100
    print(f"trim reference: word {word >> 16}/{word & 0xFFFF}, request at edge {request}")
    rows = run_reference(tmp_path, word, request, release, edges)
    samples, words, running, window = rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 4]
    lagged = (samples - LATENCY) % PERIOD

    # offset: +64 then -64 on each window while taken, else none
    difference = words - word
    assert set(np.unique(difference)) <= {0, offset, -offset}
    taken = np.flatnonzero(difference != 0)
    if offset:
        assert taken.size > 0
        assert np.all(difference[taken] == np.where(samples[taken] % WINDOW < HALF, offset, -offset))
        assert samples[taken[0]] % WINDOW == 0 and samples[taken[-1] + 1] % BLOCK == 0
    else:
        assert taken.size == 0

    # running rises on a window that does not open a period, a whole window after the request
    rises = np.flatnonzero(np.diff(running) == 1) + 1
    falls = np.flatnonzero(np.diff(running) == -1) + 1
    print(f"  running rises at rows {rises.tolist()} and falls at {falls.tolist()}")
    assert rises.size == 1 and falls.size == 1
    assert lagged[rises[0]] % WINDOW == 0 and lagged[rises[0]] != 0
    assert rises[0] >= request + WINDOW
    assert lagged[falls[0]] % BLOCK == 0 and falls[0] > release

    # each later window toggles, except the one that opens a period
    toggles = np.flatnonzero(np.diff(window) != 0) + 1
    print(f"  window toggles at lagged samples {lagged[toggles].tolist()}")
    assert np.all(lagged[toggles] % WINDOW == 0)
    assert not np.any(lagged[toggles] == 0)
    opened = [row for row in range(rises[0] + WINDOW, falls[0] - WINDOW, WINDOW)]
    assert sorted(set(opened) - set(toggles.tolist())) == [row for row in opened if lagged[row] == 0]

    # the count against the rule, allowing for truncation of the mean and a few samples
    counts = ideal_counts(rows, release)
    print("  window, rule, RTL: " + ", ".join(f"{a}:{b}..{c}/{d}" for a, b, c, d in counts))
    assert len(counts) >= 6
    assert all(low - 4 <= measured <= high + 4 for _, low, high, measured in counts)
    assert any(measured > 500 for _, _, _, measured in counts)
    if offset:
        assert all(high - low < 40 for _, low, high, _ in counts)


def test_reference_bench_fails_without_its_moduli(tmp_path):
    print("trim reference: no moduli file")
    with pytest.raises(RuntimeError, match="no verdict"):
        run_reference(tmp_path, (24 << 16) | 6554, 10, 100, 200, moduli=False)


# Flops

def test_every_logic_flop_resets_to_a_constant(tmp_path):
    tool("yosys")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the flops cannot be mapped")
    liberty = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
               / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    if not liberty.is_file():
        pytest.fail(f"{liberty} is missing")
    print("synthesising pll_logic and mapping its flops to sky130_fd_sc_hd")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = tmp_path / "map.ys"
    script.write_text(
        f"read_slang {sources} --top pll_logic\n"
        "synth -top pll_logic -flatten -noabc\n"
        f"dfflibmap -liberty {liberty}\n"
        "stat\n")
    result = subprocess.run(["yosys", "-s", str(script)], capture_output=True, text=True,
                            cwd=tmp_path, env={**os.environ, "TMPDIR": "/tmp"}, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    mapped = re.findall(r"mapped (\d+) \$_(\w+?)_ cells to \\(sky130_fd_sc_hd__\w+) cells", result.stdout)
    print("  " + ", ".join(f"{count} {generic} to {cell}" for count, generic, cell in mapped))
    assert {cell for _, _, cell in mapped} <= {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1",
                                               "sky130_fd_sc_hd__dfrtn_1"}
    assert sum(int(count) for count, _, _ in mapped) > 700
    final = result.stdout[result.stdout.rindex("Printing statistics"):]
    assert not re.search(r"\$_(DFF|SDFF|ALDFF|DLATCH)", final)


# Decision rules on the model

def rules():
    sys.path.insert(0, str(ROOT / "benches" / "control"))
    import trim_rules
    return trim_rules


def test_counted_cycles_of_a_window():
    trim_rules = rules()
    place = np.arange(WINDOW)
    print(f"counted cycles a window: {int(trim_rules.counted(place).sum())}")
    assert int(trim_rules.counted(place).sum()) == (HALF - SETTLE) + (HALF - SWITCH_SETTLE - MARGIN)
    assert not trim_rules.counted([0, SETTLE - 1, HALF, HALF + SWITCH_SETTLE - 1, WINDOW - 1]).any()


@pytest.mark.parametrize("frac", [0, 6554, 32768])
def test_first_order_sequence_sums_to_its_word(frac):
    trim_rules = rules()
    moduli = trim_rules.first_order((24 << 16) | frac, PERIOD)
    print(f"first order at {frac}: sum {int(moduli.sum())}")
    assert int(moduli.sum()) == 24 * PERIOD + frac
    if frac == 32768:
        assert set(np.diff(moduli).tolist()) == {-1, 1}


def test_rules_at_a_whole_word():
    trim_rules = rules()
    import loop
    import plant
    parameters = plant.window_limited(loop.nominal_parameters())
    word = 24 << 16
    print("rules at 2.40 GHz: the plain reference has no answer, the swept one changes sign")
    plain = [trim_rules.statistics(parameters, word, code, "reference", windows=2) for code in (12, 20)]
    swept = [trim_rules.statistics(parameters, word, code, "swept_reference", windows=2)
             for code in (12, 20)]
    print(f"  reference {plain}, swept reference {swept}")
    assert plain == [[0, 0], [0, 0]]
    assert min(swept[0]) > 10 and max(swept[1]) < -10


def test_sweep_steps_leave_the_counted_mean():
    trim_rules = rules()
    import loop
    import plant
    parameters = plant.window_limited(loop.nominal_parameters())
    peak, mean, rms = trim_rules.step_residual(parameters, 24 << 16, windows=1)
    print(f"sweep steps at 2.40 GHz: largest 64-cycle mean {peak * 1e12:.1f} ps, "
          f"counted mean {mean * 1e12:+.2f} ps")
    assert 3e-12 < peak < 30e-12
    assert abs(mean) < 0.5e-12
    assert 2e-12 < rms < 15e-12


def test_rules_refuse_an_unknown_rule():
    trim_rules = rules()
    with pytest.raises(trim_rules.RuleError):
        trim_rules.statistics(None, 24 << 16, 16, "median")
