"""Logic bench"""
import resource
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path
from types import SimpleNamespace

import numpy as np

import requant
import spectra
from benchlib import ROOT, BenchError, compile_logic, progress
from loopmeasure import MeasurementError, read_modulus_log

RTL = [ROOT / "rtl" / "reset_sync.sv", ROOT / "rtl" / "requant2.sv"]
TRACE_BENCH = ROOT / "tests" / "requant2_tb.sv"
TRACE_DRIVER = ROOT / "tests" / "requant2_trace.cpp"
COSIM = ROOT / "benches" / "cosim"
COSIM_SOURCES = [ROOT / "rtl" / "requant2.sv", COSIM / "requant2_cosim.sv", COSIM / "requant2_cosim_tb.sv"]

FREF = 100e6
PERIOD = requant.PERIOD
P_PARKED = requant.P_PARKED

# Constant words: the band in 10 MHz steps (2.44 to 2.46 GHz repeat 2.34 to 2.36 GHz in FRAC),
# then words near the ends of the fraction and at simple ratios
BAND_WORDS = [(23, 26214), (23, 32768), (23, 39322), (23, 45875), (23, 52429), (23, 58982),
              (24, 0), (24, 6554), (24, 13107), (24, 19661)]
EDGE_WORDS = [(24, 1), (24, 2), (24, 3), (24, 5), (23, 65535), (23, 65534), (23, 65533),
              (24, 1025), (24, 4097), (24, 8192), (24, 16384), (24, 21845), (23, 43691),
              (23, 49152), (24, 32767), (23, 32769)]
WORDS = BAND_WORDS + EDGE_WORDS

# Word changes, by the sample at which the new word enters. N = 23.999 and 24.001 are
# (23, 65470) and (24, 66).
CHANGES = {
    "frac_up_odd": ((24, 6554), [(PERIOD + 12345, 24, 6555)]),
    "frac_up_even": ((24, 6554), [(PERIOD + 12346, 24, 6555)]),
    "frac_down_odd": ((24, 6555), [(PERIOD + 1, 24, 6554)]),
    "hop_up_odd": ((23, 65470), [(PERIOD + 30001, 24, 66)]),
    "hop_up_even": ((23, 65470), [(PERIOD + 30000, 24, 66)]),
    "hop_down_odd": ((24, 66), [(PERIOD + 30001, 23, 65470)]),
    "hop_down_even": ((24, 66), [(PERIOD + 30000, 23, 65470)]),
    "successive": ((24, 1), [(2 * PERIOD, 24, 2), (2 * PERIOD + 777, 23, 40000),
                             (3 * PERIOD + 1, 24, 6554)]),
    "illegal_nint": ((31, 6554), [(PERIOD + 5, 0, 3), (2 * PERIOD + 11, 22, 100),
                                  (3 * PERIOD, 25, 7)]),
}

# Run lengths: RTL runs cross two period boundaries of every constant word and four of
# every change case, the reference runs 2^21 samples a word
RTL_WORD_EDGES = 2 * PERIOD + (1 << 14) + requant.LATENCY
RTL_CHANGE_EDGES = 5 * PERIOD + requant.LATENCY
SAMPLES = 1 << 21

# Reset and hold case, short enough for Icarus and the register-level reference
RESET_EDGES = 1200
RESET_SCHEDULE = [(100, "hold", 1, 0), (150, "hold", 0, 0), (400, "reset", 0, 0),
                  (700, "reset", 3, 0), (900, "word", 23, 65470), (1000, "word", 7, 0)]
COSIM_EDGES = 3000

# Spectra
SEGMENT = 1 << 17
THRESHOLD_DB = 6.0
DSM_SEED = 1

STIMULUS_CODES = {"word": 0, "hold": 1, "reset": 2}
TRACE_LEVELS = {b"x": -1, **{str(level).encode(): level for level in range(16)}}
TRACE_TAGS = {b"r": 0, b"e": 1}


class TraceError(MeasurementError):
    pass


Peak = namedtuple("Peak", "frequency excess_db")


# RTL runs

def write_stimulus(path, schedule):
    """Write (edge, kind, first, second) entries as the trace bench reads them."""
    lines = []
    for edge, kind, first, second in sorted(schedule, key=lambda entry: entry[0]):
        if kind not in STIMULUS_CODES:
            raise BenchError(f"unknown stimulus entry {kind!r}")
        lines.append(f"{edge} {STIMULUS_CODES[kind]} {first} {second}\n")
    Path(path).write_text("".join(lines))


def read_trace(path, edges):
    """P while reset is asserted between edges, and P after each edge (-1 where unknown)."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"trace {path} is missing")
    tokens = path.read_bytes().split()
    if len(tokens) % 2:
        raise TraceError(f"{path}: odd number of fields")
    tags, values = tokens[0::2], tokens[1::2]

    # look every value and tag up once, and name the first bad entry
    levels = np.array([TRACE_LEVELS.get(value, -2) for value in values], dtype=np.int64)
    kinds = np.array([TRACE_TAGS.get(tag, -1) for tag in tags], dtype=np.int64)
    bad = np.flatnonzero(levels == -2)
    if bad.size:
        raise TraceError(f"{path}: entry {bad[0] + 1} has P {values[bad[0]]!r}")
    bad = np.flatnonzero(kinds < 0)
    if bad.size:
        raise TraceError(f"{path}: entry {bad[0] + 1} has tag {tags[bad[0]]!r}")
    resets, after = kinds == 0, kinds == 1
    if np.count_nonzero(after) != edges:
        raise TraceError(f"{path}: {np.count_nonzero(after)} edges, {edges} expected")
    return levels[resets], levels[after]


class Reference:
    """Fast reference runs of SAMPLES samples, each word and change case run once a bench run.

    A shorter run of the same word is a prefix of a longer one, so the RTL traces are
    checked against the first samples of the run that the sums and spectra use.
    """

    def __init__(self, samples=SAMPLES):
        self.samples = samples
        self.runs = {}

    def offsets(self, nint, frac, samples, changes=()):
        if samples > self.samples:
            raise BenchError(f"{samples} samples asked of a reference of {self.samples}")
        key = (nint, frac, tuple(changes))
        if key not in self.runs:
            self.runs[key] = requant.fast_moduli(nint, frac, self.samples, list(changes))
        return self.runs[key][:samples]


def reference_offsets(nint, frac, samples, changes=(), reference=None):
    if reference is None:
        return requant.fast_moduli(nint, frac, samples, list(changes))
    return reference.offsets(nint, frac, samples, changes)


def expected_edges(nint, frac, edges, changes=(), reference=None):
    """P after each DIV edge from reset release, from the fast reference."""
    first = requant.SYNC_EDGES + 1
    samples = edges - requant.LATENCY + 1
    moved = [(edge - first, change_nint, change_frac) for edge, change_nint, change_frac in changes]
    offsets = reference_offsets(nint, frac, samples, moved, reference).astype(np.int64)
    parked = np.full(requant.LATENCY - 1, P_PARKED, dtype=np.int64)
    return np.concatenate((parked, offsets + nint - requant.P_OFFSET))


def mismatches(measured, expected):
    measured, expected = np.asarray(measured), np.asarray(expected)
    if measured.shape != expected.shape:
        raise TraceError(f"{measured.size} values against {expected.size} expected")
    return int(np.count_nonzero(measured != expected))


def verilator_image(folder):
    """Build the requantizer with its C++ trace driver in Verilator, for the long runs.

    The driver applies the trace bench's stimulus and writes its trace format, cycle by
    cycle without timing, which runs three times as fast as the bench itself in Verilator.
    """
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on PATH")
    build = Path(folder) / "verilator"
    command = ["verilator", "--cc", "--exe", "--build", "--x-initial-edge", "-j", "1",
               "-CFLAGS", "-O1", "--top-module", "requant2", "-Mdir", str(build),
               "-o", "Vrequant2_trace", *[str(path) for path in RTL + [TRACE_DRIVER]]]
    progress("building the requantizer and its trace driver with Verilator")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"verilator failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return [str(build / "Vrequant2_trace")]


def icarus_image(folder):
    """Compile the trace bench with Icarus, which shows unknown values."""
    if shutil.which("vvp") is None:
        raise BenchError("vvp is not on PATH")
    compile_logic(SimpleNamespace(folder=Path(folder)), "requant2_tb", RTL + [TRACE_BENCH])
    return ["vvp", "-n", str(Path(folder) / "requant2_tb")]


def run_trace(command, folder, name, nint, frac, edges, schedule=()):
    """Run the trace bench once and read its trace."""
    folder = Path(folder)
    trace = folder / f"{name}.trace"
    arguments = [f"+nint={nint}", f"+frac={frac}", f"+cycles={edges}", f"+trace={trace}"]
    if schedule:
        stimulus = folder / f"{name}.stimulus"
        write_stimulus(stimulus, schedule)
        arguments.append(f"+stimulus={stimulus}")
    result = subprocess.run(command + arguments, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "requant2_tb:" not in result.stdout:
        raise BenchError(f"trace bench failed on {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return read_trace(trace, edges)


def change_edges(changes):
    """Word changes by the DIV edge at which the trace bench applies them."""
    first = requant.SYNC_EDGES + 1
    return [(sample + first, change_nint, change_frac) for sample, change_nint, change_frac in changes]


def trace_sums(measured, nint, frac, changes=()):
    """Period sums of the RTL's own output: errors, periods with one word, periods with two."""
    moduli = measured[requant.LATENCY - 1:] + requant.P_OFFSET
    samples = len(moduli) // PERIOD * PERIOD
    words = requant.sample_words(nint, frac, samples, changes)
    excess, single = requant.period_sums(moduli[:samples] - nint, nint, words)
    return int(np.count_nonzero(excess[single] != 0)), int(np.count_nonzero(single)), int(np.count_nonzero(~single))


def exact_runs(folder, reference=None):
    """Verilator traces of every word and change case against the fast reference, and their sums."""
    command = verilator_image(folder)
    failures = 0
    sums = np.zeros(3, dtype=np.int64)
    for nint, frac in WORDS:
        _, measured = run_trace(command, folder, f"word_{nint}_{frac}", nint, frac, RTL_WORD_EDGES)
        count = mismatches(measured, expected_edges(nint, frac, RTL_WORD_EDGES, reference=reference))
        failures += count
        sums += trace_sums(measured, nint, frac)
        if count:
            progress(f"word ({nint}, {frac}): {count} of {RTL_WORD_EDGES} edges differ")
    progress(f"{len(WORDS)} words, {RTL_WORD_EDGES} edges each: {failures} mismatches")

    for name, ((nint, frac), changes) in CHANGES.items():
        moved = change_edges(changes)
        schedule = [(edge, "word", change_nint, change_frac) for edge, change_nint, change_frac in moved]
        _, measured = run_trace(command, folder, name, nint, frac, RTL_CHANGE_EDGES, schedule)
        count = mismatches(measured, expected_edges(nint, frac, RTL_CHANGE_EDGES, moved, reference))
        failures += count
        sums += trace_sums(measured, nint, frac, changes)
        progress(f"change case {name}: {count} of {RTL_CHANGE_EDGES} edges differ")
    progress(f"RTL period sums: {sums[0]} errors in {sums[1]} periods, {sums[2]} periods with two words")
    return failures, sums


def reset_run(folder):
    """Icarus trace with reset, hold and an illegal word against the register-level reference."""
    command = icarus_image(folder)
    nint, frac = 24, 6554
    resets, measured = run_trace(command, folder, "reset", nint, frac, RESET_EDGES, RESET_SCHEDULE)
    unknown = int(np.count_nonzero(resets < 0) + np.count_nonzero(measured < 0))
    wrong_parked = int(np.count_nonzero(resets != P_PARKED))
    expected = np.array(requant.edge_moduli(nint, frac, RESET_EDGES, RESET_SCHEDULE)) - requant.P_OFFSET
    count = mismatches(measured, expected) + wrong_parked
    progress(f"reset case: {len(resets)} values under reset, {RESET_EDGES} edges, "
             f"{unknown} unknown, {count} mismatches")
    return count, unknown


def cosim_runs(folder):
    """The loop bench's d_cosim wrapper, run in Icarus, logs the reference's moduli."""
    context = SimpleNamespace(folder=Path(folder))
    compile_logic(context, "requant2_cosim_tb", COSIM_SOURCES)
    nint, frac = requant.NINT_HIGH, 6554
    expected = requant.fast_moduli(nint, frac, COSIM_EDGES + 1).astype(np.int64) + nint
    failures = 0
    for reset_ps in (2100, 0):
        result = subprocess.run(["vvp", "-n", "requant2_cosim_tb", f"+cycles={COSIM_EDGES}",
                                 f"+reset_ps={reset_ps}", f"+nint={nint}", f"+frac={frac}"],
                                capture_output=True, text=True, cwd=folder)
        if result.returncode != 0:
            raise BenchError(f"wrapper run failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        _, moduli = read_modulus_log(Path(folder) / "requant2_moduli.log")
        if len(moduli) != COSIM_EDGES:
            raise TraceError(f"wrapper logged {len(moduli)} edges, {COSIM_EDGES} expected")
        # the fill leaves sample 0 in P before the first edge, so edge k logs sample k
        count = mismatches(moduli, expected[1:])
        failures += count
        progress(f"d_cosim wrapper, reset released at {reset_ps} ps: {count} of {COSIM_EDGES} logged moduli differ")
    return failures


# Reference runs

def period_check(nint, frac, samples, changes=(), reference=None):
    """Offsets, per-sample words and period sums of one reference run."""
    offsets = reference_offsets(nint, frac, samples, changes, reference)
    words = requant.sample_words(nint, frac, samples, changes)
    excess, single = requant.period_sums(offsets, nint, words)
    errors = int(np.count_nonzero(excess[single] != 0))
    skipped = int(np.count_nonzero(~single))
    moduli = offsets.astype(np.int64) + nint
    peak = int(np.max(np.abs(moduli - (words >> requant.FRAC_BITS))))
    return offsets, errors, skipped, peak, (int(moduli.min()), int(moduli.max()))


def largest(sequence):
    """Highest line over the floor, its frequency and excess as spectra.largest_line gives them.

    The highest local maximum of the excess is its first global maximum, so the bench takes
    that from the spectrum and builds no list of every peak, which took 40 % of the time.
    """
    result = spectra.spectrum(sequence, FREF, segment=SEGMENT)
    excess = result.excess_db
    index = int(np.argmax(excess))
    return Peak(float(result.frequency[index]), float(excess[index]))


def reference_runs(reference=None):
    """Period sums, range and spectra over every word and change case."""
    figures = {"sr_sum_errors": 0, "sr_sum_periods": 0, "sr_sum_skipped": 0, "sr_out_peak": 0}
    lowest, highest = 99, 0
    spurs = {"s": [], "t": [], "t2": [], "t3": [], "dsm_t2": []}

    for nint, frac in WORDS:
        offsets, errors, skipped, peak, span = period_check(nint, frac, SAMPLES, reference=reference)
        alpha = frac / PERIOD
        t = requant.running_sum(offsets, alpha)
        lines = {"s": largest(offsets - alpha), "t": largest(t), "t2": largest(t ** 2), "t3": largest(t ** 3)}
        dsm = requant.running_sum(requant.mash11(frac, SAMPLES, DSM_SEED), alpha)
        lines["dsm_t2"] = largest(dsm ** 2)
        for name, line in lines.items():
            spurs[name].append(line.excess_db)

        figures["sr_sum_errors"] += errors
        figures["sr_sum_periods"] += SAMPLES // PERIOD - skipped
        figures["sr_sum_skipped"] += skipped
        figures["sr_out_peak"] = max(figures["sr_out_peak"], peak)
        lowest, highest = min(lowest, span[0]), max(highest, span[1])
        progress(f"word ({nint}, {frac}): {errors} sum errors, N {span[0]}..{span[1]}, lines over the floor "
                 + ", ".join(f"{name} {line.excess_db:.2f} dB at {line.frequency / 1e3:.1f} kHz"
                             for name, line in lines.items()))

    for name, ((nint, frac), changes) in CHANGES.items():
        _, errors, skipped, peak, span = period_check(nint, frac, SAMPLES, changes, reference)
        figures["sr_sum_errors"] += errors
        figures["sr_sum_periods"] += SAMPLES // PERIOD - skipped
        figures["sr_sum_skipped"] += skipped
        figures["sr_out_peak"] = max(figures["sr_out_peak"], peak)
        lowest, highest = min(lowest, span[0]), max(highest, span[1])
        progress(f"change case {name}: {errors} sum errors, {skipped} periods with two words, N {span[0]}..{span[1]}")

    figures["sr_modulus_min"] = lowest
    figures["sr_modulus_max"] = highest
    figures["s_spur_db"] = max(spurs["s"])
    figures["t_spur_db"] = max(spurs["t"])
    figures["t2_spur_db"] = max(spurs["t2"])
    figures["t3_spur_db"] = max(spurs["t3"])
    figures["dsm2_t2_spur_db"] = max(spurs["dsm_t2"])
    figures["dsm2_t2_spur_words"] = sum(level >= THRESHOLD_DB for level in spurs["dsm_t2"])
    return figures


# Control logic

def control_figures(folder):
    """Figures of the control logic's own bench, when it is built."""
    try:
        import control_bench
    except ModuleNotFoundError as error:
        if error.name != "control_bench":
            raise
        progress("the control logic's bench (benches/control_bench.py) is not built yet")
        return {}
    control_folder = Path(folder) / "control"
    control_folder.mkdir(parents=True, exist_ok=True)
    return dict(control_bench.figures(control_folder))


def cpu_seconds():
    """CPU time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def merge(own, other):
    clash = sorted(set(own) & set(other))
    if clash:
        raise BenchError(f"the control bench repeats figures {', '.join(clash)}")
    return {**own, **other}


# Bench

def run(context):
    folder = context.folder
    progress(f"logic bench in {folder}")

    # compare the RTL with the reference
    reference = Reference()
    exact, rtl_sums = exact_runs(folder, reference)
    reset_mismatches, unknown = reset_run(folder)
    cosim = cosim_runs(folder)
    progress(f"RTL runs done, {cpu_seconds():.0f} CPU s so far")
    figures = {
        "sr_mismatches": exact + reset_mismatches + cosim,
        "sr_reset_unknowns": unknown,
    }

    # check sums, range and spectra on the reference
    figures.update(reference_runs(reference))
    progress(f"reference runs done, {cpu_seconds():.0f} CPU s so far")

    # add the RTL's own periods
    figures["sr_sum_errors"] += int(rtl_sums[0])
    figures["sr_sum_periods"] += int(rtl_sums[1])
    figures["sr_sum_skipped"] += int(rtl_sums[2])

    # take the control logic's figures
    figures = merge(figures, control_figures(folder))
    progress(f"control bench done, {cpu_seconds():.0f} CPU s so far")
    return figures
