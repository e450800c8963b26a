#!/usr/bin/env python3
"""Run the d_cosim demo deck and check the logged moduli against the analog P levels"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import build  # noqa: E402
import requant  # noqa: E402
from loopmeasure import MeasurementError, read_columns, read_modulus_log, rising_edges  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "cosim_demo.sp"
LOG = "requant2_moduli.log"
WAVES = "cosim_demo.txt"
WAVE_COLUMNS = 12

# P is read this long after the clock edge, well after every bridge delay
SETTLED_NS = 3.0
DELAY_LIMITS_NS = (0.2, 1.0)


def crossings(time, voltage, level):
    """Times at which voltage crosses level in either direction, by linear interpolation."""
    # Count falling P edges too, which loopmeasure.rising_edges leaves out
    above = voltage > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_log(path):
    times, moduli = read_modulus_log(path)
    return list(zip(times, moduli.tolist()))


def read_waves(path):
    return read_columns(path, WAVE_COLUMNS)


def check(time, clock, bits, reset, edges, vdd, nint, frac):
    """Figures and failures of one run, with bits in the order P3, P2, P1, P0."""
    half = vdd / 2
    clock_edges = rising_edges(time, clock, half)
    releases = rising_edges(time, reset, half)
    print(f"run_demo: {len(clock_edges)} clock edges in the waves, {len(edges)} in the log", flush=True)
    if len(clock_edges) == 0:
        raise MeasurementError("no clock edge in the waves")
    if len(releases) == 0:
        raise MeasurementError("reset is never released in the waves")

    def code_at(moment):
        levels = [np.interp(moment, time, bit) > half for bit in bits]
        return sum(int(level) << (3 - k) for k, level in enumerate(levels))

    # match each logged edge with its analog edge and read P
    failures = []
    delays = []
    for number, (logged, modulus) in enumerate(edges):
        earlier = clock_edges[clock_edges <= logged]
        if len(earlier) == 0 or logged - earlier[-1] > 0.2e-9:
            failures.append(f"logged edge {number} at {logged * 1e9:.3f} ns has no analog edge")
            continue
        edge = earlier[-1]
        before, after = code_at(edge), code_at(edge + SETTLED_NS * 1e-9)
        if after != modulus - 16:
            failures.append(f"edge {number} at {edge * 1e9:.3f} ns: P reads {after}, log has N {modulus}")
        for k in range(4):
            if (before ^ after) >> (3 - k) & 1:
                moved = crossings(time, bits[k], half)
                moved = moved[(moved > edge) & (moved < edge + SETTLED_NS * 1e-9)]
                if len(moved) != 1:
                    failures.append(f"edge {number}: P{3 - k} crosses {len(moved)} times")
                else:
                    delays.append(moved[0] - edge)

    # every P crossing after the first edge must belong to a logged change
    first = clock_edges[0]
    late = sum(int(np.sum(crossings(time, bit, half) > first)) for bit in bits)
    if late != len(delays):
        failures.append(f"{late} P crossings after the first edge, {len(delays)} explained")
    if code_at(first) != (nint - 16) % 16:
        failures.append(f"P reads {code_at(first)} before the first edge, not Nint - 16")

    # compare the moduli after reset release with the reference
    running = [modulus for logged, modulus in edges if logged > releases[0]]
    expected = requant.moduli(nint, frac, len(running) + 1)[1:]
    model_mismatches = sum(a != b for a, b in zip(running, expected))
    if not running:
        failures.append("no logged edge after reset release")

    if len(clock_edges) != len(edges):
        failures.append(f"{len(clock_edges)} analog clock edges, {len(edges)} logged")
    if not delays:
        failures.append("no P transition to time")
    elif min(delays) < DELAY_LIMITS_NS[0] * 1e-9 or max(delays) > DELAY_LIMITS_NS[1] * 1e-9:
        failures.append(f"clock to P {min(delays) * 1e9:.3f}..{max(delays) * 1e9:.3f} ns, "
                        f"outside {DELAY_LIMITS_NS[0]}..{DELAY_LIMITS_NS[1]} ns")
    if model_mismatches:
        failures.append(f"{model_mismatches} logged moduli differ from the reference")

    figures = {
        "logged_edges": len(edges),
        "clock_edges": len(clock_edges),
        "p_transitions": len(delays),
        "clock_to_p_min_ns": min(delays) * 1e9 if delays else float("nan"),
        "clock_to_p_max_ns": max(delays) * 1e9 if delays else float("nan"),
        "model_mismatches": model_mismatches,
    }
    return figures, failures


def main():
    parser = argparse.ArgumentParser(description="Run and check the d_cosim demo deck.")
    parser.add_argument("--dir", type=Path, required=True, help="run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--nint", type=int, default=24)
    parser.add_argument("--frac", type=int, default=6554)
    args = parser.parse_args()
    folder = args.dir.resolve()

    # build the wrapper and set the word in a copy of the deck
    build.build(folder)
    text = DECK.read_text()
    text = re.sub(r'"\+nint=\d+"', f'"+nint={args.nint}"', text)
    text = re.sub(r'"\+frac=\d+"', f'"+frac={args.frac}"', text)
    source = folder / "source" / DECK.name
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(text)
    for stale in (LOG, WAVES):
        (folder / stale).unlink(missing_ok=True)

    # run the deck
    print(f"run_demo: {DECK.relative_to(ROOT)} at {args.corner}, nint {args.nint} frac {args.frac}",
          flush=True)
    with open(folder / "ngspice.log", "w") as output:
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "run_deck.py"), str(source),
                                 "--corner", args.corner, "--dir", str(folder)],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"run_demo: ngspice failed, see {folder / 'ngspice.log'}")
    for name in (LOG, WAVES):
        if not (folder / name).is_file():
            sys.exit(f"run_demo: {name} was not written")

    header = (folder / "header.spice").read_text()
    supply = re.search(r"\.param vdd=([0-9.]+)", header)
    if supply is None:
        sys.exit(f"run_demo: no vdd in {folder / 'header.spice'}")
    vdd = float(supply.group(1))

    # read waves and log, then check them
    try:
        columns = read_waves(folder / WAVES)
        edges = read_log(folder / LOG)
        figures, failures = check(columns[:, 0], columns[:, 1], [columns[:, 3 + 2 * k] for k in range(4)],
                                  columns[:, 11], edges, vdd, args.nint, args.frac)
    except MeasurementError as error:
        sys.exit(f"run_demo: {error}")

    print(f"run_demo: figures from {DECK.name} at {args.corner} (bridges and d_cosim, no transistors)")
    print(f"logged_edges = {figures['logged_edges']}")
    print(f"clock_edges = {figures['clock_edges']}")
    print(f"p_transitions = {figures['p_transitions']}")
    print(f"clock_to_p_min_ns = {figures['clock_to_p_min_ns']:.3f}")
    print(f"clock_to_p_max_ns = {figures['clock_to_p_max_ns']:.3f}")
    print(f"check_failures = {len(failures)}")
    print(f"model_mismatches = {figures['model_mismatches']}")
    for failure in failures:
        print("run_demo: FAIL", failure)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
