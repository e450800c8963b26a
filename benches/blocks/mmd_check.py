#!/usr/bin/env python3
"""MMD miscount check"""
import argparse
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from loopmeasure import MeasurementError, read_columns, rising_edges  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "mmd.sp"
WORDS = ROOT / "benches" / "blocks" / "mmd_words.txt"
RUN_DECK = ROOT / "benches" / "run_deck.py"
CELLS = "div23_cml,div23_tspc"

LATENCY = 1
SETTLE_PERIODS = 3
SAMPLE_AFTER_EDGE = 2e-9
START_CURRENT = 20e-9
SEED = 2410

# name, word sequence, input frequency, corner, swing per side, common mode
CASES = {
    "fixed_2g41_tt": ("fixed", 2.41e9, "tt", 0.4, 0.9),
    "random_2g41_tt": ("random", 2.41e9, "tt", 0.4, 0.9),
    "random_1g9_tt": ("random", 1.9e9, "tt", 0.4, 0.9),
    "random_2g9_tt": ("random", 2.9e9, "tt", 0.4, 0.9),
    "random_2g9_ss": ("random", 2.9e9, "ss", 0.3, 0.85),
    "random_2g9_ff": ("random", 2.9e9, "ff", 0.5, 0.95),
    "random_1g9_ss": ("random", 1.9e9, "ss", 0.3, 0.85),
}
VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
WAVE_COLUMNS = 20


def random_moduli(count=64, seed=SEED):
    rng = random.Random(seed)
    return [rng.randint(19, 28) for _ in range(count)]


def fixed_moduli(repeat=4):
    return [n for n in range(16, 32) for _ in range(repeat)]


def words_text(moduli):
    lines = ["* modulus words P0 P1 P2 P3, one state per DIV edge; written by mmd_check.py --write-words"]
    for index, modulus in enumerate(moduli):
        word = modulus - 16
        bits = " ".join(f"{(word >> bit) & 1}s" for bit in range(4))
        lines.append(f"{index} {bits} x -> {(index + 1) % len(moduli)}")
    return "\n".join(lines) + "\n"


def deck_text(fin, amplitude, common, tstop, words_path):
    text = DECK.read_text()
    text, count = re.subn(r"^\.param fin=.*$",
                          f".param fin={fin:g} amp={amplitude:g} cm={common:g} tstop={tstop:g}",
                          text, flags=re.M)
    if count != 1:
        sys.exit("mmd_check: no .param fin line in the deck")
    return text.replace("{root}/benches/blocks/mmd_words.txt", str(words_path))


def read_waves(path):
    """Columns of the bench's wrdata file, checked for shape."""
    return read_columns(path, WAVE_COLUMNS)


def count_miscounts(time, clock, div, bits, vdd):
    """Return (miscounts, checked, periods) against the modulus word seen after each DIV edge."""
    edges = rising_edges(time, div, vdd / 2)
    inputs = rising_edges(time, clock, 0.0)
    if len(edges) < SETTLE_PERIODS + LATENCY + 3:
        raise MeasurementError(f"only {len(edges)} DIV edges")
    if len(inputs) < 2:
        raise MeasurementError(f"only {len(inputs)} input clock edges")
    periods = np.diff(np.searchsorted(inputs, edges, side="right"))

    # Read the word a little after each edge, when P has settled
    words = np.zeros(len(edges), dtype=int)
    for bit, pin in enumerate(bits):
        level = np.interp(edges + SAMPLE_AFTER_EDGE, time, pin) > vdd / 2
        words += level.astype(int) << bit

    miscounts = 0
    checked = 0
    for k in range(SETTLE_PERIODS, len(periods) - LATENCY):
        expected = 16 + words[k]
        checked += 1
        if periods[k + LATENCY] != expected:
            miscounts += 1
    return miscounts, checked, periods


def last_before(edges, moment, name):
    earlier = edges[edges < moment]
    if len(earlier) == 0:
        raise MeasurementError(f"no {name} edge before {moment * 1e9:.3f} ns")
    return earlier[-1]


def edge_delay(time, clock, div, out1, state, vdd):
    """Mean delay from the input edge that launches a DIV edge to that DIV edge."""
    edges = rising_edges(time, div, vdd / 2)[SETTLE_PERIODS:]
    inputs = rising_edges(time, clock, 0.0)
    launches = rising_edges(time, out1, vdd / 2)
    states = rising_edges(time, state, 0.0)
    if len(edges) == 0:
        raise MeasurementError("no DIV edge after the settling periods")

    # Walk back from DIV to the cell 1 output, its slave and the input edge,
    # because the converter delay alone can exceed one input period at ss
    delays = []
    for edge in edges:
        launch = last_before(launches, edge, "cell 1 output")
        opened = last_before(states, launch, "cell 1 slave")
        delays.append(edge - last_before(inputs, opened, "input"))
    return float(np.mean(delays))


def read_margins(time, div, load, vdd):
    """Least time from a DIV edge to the next hold-register load, and from a load to the next DIV edge."""
    edges = rising_edges(time, div, vdd / 2)
    loads = rising_edges(time, load, vdd / 2)
    if len(edges) < SETTLE_PERIODS + 2:
        raise MeasurementError(f"only {len(edges)} DIV edges")
    loads = loads[(loads > edges[SETTLE_PERIODS]) & (loads < edges[-1])]
    if len(loads) == 0:
        raise MeasurementError("no hold-register load between the DIV edges")
    after = [load - edges[edges < load][-1] for load in loads]
    before = [edges[edges > load][0] - load for load in loads]
    return min(after), min(before)


def transistor_count():
    def devices(name):
        text = (ROOT / "circuits" / f"{name}.sp").read_text()
        return len(re.findall(r"^X\S+ .*sky130_fd_pr__[np]fet_01v8", text, flags=re.M))
    return devices("div23_cml") + 3 * devices("div23_tspc") + devices("mmd")


def run_case(name, rundir):
    kind, fin, corner, amplitude, common = CASES[name]
    moduli = random_moduli() if kind == "random" else fixed_moduli()
    folder = rundir / name
    folder.mkdir(parents=True, exist_ok=True)
    words = folder / "mmd_words.txt"
    words.write_text(words_text(moduli))
    periods = len(moduli) + SETTLE_PERIODS + LATENCY + 3
    tstop = START_CURRENT + periods * np.mean(moduli) / fin
    deck = folder / "mmd.sp"
    deck.write_text(deck_text(fin, amplitude, common, tstop, words))

    print(f"mmd_check: {name} running, {fin / 1e9:g} GHz, {amplitude:g} V per side at {corner}",
          file=sys.stderr, flush=True)
    process = subprocess.Popen([sys.executable, str(RUN_DECK), str(deck), "--corner", corner,
                                "--cells", CELLS, "--dir", str(folder / "run")],
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    if status != 0:
        raise RuntimeError(f"{name}: simulation failed")

    data = read_waves(folder / "run" / "mmd_wave.txt")
    time = data[:, 0]
    clock, div, out1 = data[:, 1], data[:, 3], data[:, 5]
    bits = [data[:, 7 + 2 * bit] for bit in range(4)]
    supply = -data[:, 15]
    load = data[:, 17]
    state = data[:, 19]
    vdd = VDD[corner]

    miscounts, checked, _ = count_miscounts(time, clock, div, bits, vdd)
    if checked < len(moduli):
        raise RuntimeError(f"{name}: only {checked} periods checked")
    window = time >= START_CURRENT
    current = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    after, before = read_margins(time, div, load, vdd)
    print(f"mmd_check: {name} done", file=sys.stderr, flush=True)
    return {
        f"{name}_miscounts": miscounts,
        f"{name}_periods": checked,
        f"{name}_div_delay_ps": round(edge_delay(time, clock, div, out1, state, vdd) * 1e12, 1),
        f"{name}_read_after_div_ns": round(after * 1e9, 2),
        f"{name}_read_before_div_ns": round(before * 1e9, 2),
        f"{name}_supply_ma": round(current * 1e3, 3),
        f"{name}_cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
    }


def main():
    parser = argparse.ArgumentParser(description="Count MMD periods that differ from the programmed modulus.")
    parser.add_argument("--dir", type=Path, default=Path("/tmp/mmd_check"), help="run folder")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="case to run, default all")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    parser.add_argument("--write-words", action="store_true", help="rewrite the default word file")
    args = parser.parse_args()

    if args.write_words:
        WORDS.write_text(words_text(random_moduli()))
        return

    names = args.case or list(CASES)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda name: run_case(name, args.dir), names))
    for result in results:
        for key, value in result.items():
            print(f"{key} = {value}")
    print(f"mmd_transistors = {transistor_count()}")


if __name__ == "__main__":
    main()
