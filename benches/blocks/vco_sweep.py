#!/usr/bin/env python3
"""Oscillator band and tuning sweep"""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "blocks" / "vco.sp"
RUNNER = ROOT / "benches" / "run_deck.py"
LIMITS = ROOT / "signoff" / "pll.limits.toml"

sys.path.insert(0, str(ROOT / "benches"))
from loopmeasure import MeasurementError, read_figures as figures_of  # noqa: E402
FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\b.*failed!", re.M | re.I)
FIGURES = ("f_ghz", "idd_ma", "amp_diff_mv", "vcm_v", "startup_ns")


class BenchError(RuntimeError):
    pass


def corner_vdd(name):
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == name:
            return corner["vdd"]
    sys.exit(f"vco_sweep: no corner {name}")


def window(vdd, points):
    low, high = 0.45, vdd - 0.55
    return [round(low + (high - low) * k / (points - 1), 4) for k in range(points)]


def run_point(corner, code, vtune, folder):
    # Write the bench with this band and tuning voltage
    folder.mkdir(parents=True, exist_ok=True)
    text = BENCH.read_text()
    text, count = re.subn(r"^\.param code=\S+ vtune=\S+", f".param code={code} vtune={vtune}",
                          text, count=1, flags=re.M)
    if count != 1:
        raise BenchError(f"{BENCH} has no '.param code= vtune=' line")
    deck = folder / "vco.sp"
    deck.write_text(text)

    # Run it and keep the CPU time of the whole process tree
    command = [sys.executable, str(RUNNER), str(deck), "--corner", corner,
               "--cells", "vco,coil", "--dir", str(folder)]
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        # Reap with wait4 for the CPU time, then tell Popen the child is gone
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    try:
        figures = read_figures((folder / "ngspice.log").read_text(), process.returncode)
    except BenchError as error:
        raise BenchError(f"band {code} vtune {vtune} at {corner}: {error}, "
                         f"see {folder / 'ngspice.log'}") from None
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    return figures


def read_figures(text, status):
    """Figures of one run, or oscillates = 0 alone when the deck found no oscillation."""
    try:
        figures = figures_of(text, ("oscillates",) + FIGURES)
    except MeasurementError as error:
        raise BenchError(str(error)) from None

    # The deck prints oscillates = 0 and quits with status 1 when it finds no steady swing
    if figures.get("oscillates") == 0:
        return {"oscillates": 0}
    if figures.get("oscillates") != 1:
        raise BenchError(f"no verdict, ngspice ended with status {status}")
    if status != 0:
        raise BenchError(f"ngspice ended with status {status} after its verdict")

    # Reject a failed measure, because it keeps its old value and still prints
    failed = FAILED_MEASURE.search(text)
    if failed:
        raise BenchError(f"measure {failed.group(1)} failed")
    for name in FIGURES:
        if name not in figures:
            raise BenchError(f"no {name}")
        if not 0 < figures[name] < math.inf:
            raise BenchError(f"{name} is {figures[name]:g}")
    return figures


def summarise(corner, codes, vtunes, results):
    frequency = {job: figures["f_ghz"] * 1e3 for job, figures in results.items()}
    spans = {}

    # Range, mean gain and gain spread of each band
    for code in codes:
        curve = [frequency[(code, v)] for v in vtunes]
        spans[code] = (min(curve), max(curve))
        gains = [(curve[k + 1] - curve[k]) / (vtunes[k + 1] - vtunes[k])
                 for k in range(len(curve) - 1)]
        mean_gain = (curve[-1] - curve[0]) / (vtunes[-1] - vtunes[0])
        if mean_gain == 0:
            raise BenchError(f"band {code} does not tune")
        spread = max(abs(g / mean_gain - 1) for g in gains) * 100
        print(f"{corner}_b{code}_fmin_mhz = {spans[code][0]:.1f}")
        print(f"{corner}_b{code}_fmax_mhz = {spans[code][1]:.1f}")
        print(f"{corner}_b{code}_range_mhz = {spans[code][1] - spans[code][0]:.1f}")
        print(f"{corner}_b{code}_kvco_mhz_per_v = {mean_gain:.1f}")
        if len(gains) > 1:
            print(f"{corner}_b{code}_kvco_spread_pct = {spread:.1f}")

    # Step to the next band and overlap as a share of this band's range
    for code in codes:
        if code + 1 in spans:
            step = spans[code + 1][0] - spans[code][0]
            width = spans[code][1] - spans[code][0]
            overlap = (spans[code][1] - spans[code + 1][0]) / width
            print(f"{corner}_step_b{code}_mhz = {step:.1f}")
            print(f"{corner}_overlap_b{code} = {overlap:.3f}")
    print(f"{corner}_f_min_ghz = {min(low for low, _ in spans.values()) / 1e3:.4f}")
    print(f"{corner}_f_max_ghz = {max(high for _, high in spans.values()) / 1e3:.4f}")


def sweep(args, codes):
    failures = 0
    for corner in args.corners.split(","):
        vdd = corner_vdd(corner)
        if args.vtunes:
            vtunes = [float(x) for x in args.vtunes.split(",")]
        else:
            vtunes = window(vdd, args.points)
        jobs = [(code, vtune) for code in codes for vtune in vtunes]
        print(f"vco_sweep: {corner}, {len(jobs)} runs, VTUNE {vtunes}", flush=True)

        # Run the grid, at most two simulations at once
        def task(job):
            code, vtune = job
            folder = args.dir / corner / f"b{code:02d}_v{vtune:.3f}"
            figures = run_point(corner, code, vtune, folder)
            if figures["oscillates"] != 1:
                print(f"  {corner} band {code:2d} vtune {vtune:.3f}: no oscillation, "
                      f"cpu {figures['cpu_s']:.1f} s", flush=True)
                return job, figures
            print(f"  {corner} band {code:2d} vtune {vtune:.3f}: "
                  f"f {figures['f_ghz']:.4f} GHz, idd {figures['idd_ma']:.2f} mA, "
                  f"amp {figures['amp_diff_mv']:.0f} mV, cm {figures['vcm_v']:.3f} V, "
                  f"start {figures['startup_ns']:.2f} ns, cpu {figures['cpu_s']:.1f} s",
                  flush=True)
            return job, figures

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(pool.map(task, jobs))

        failed = [job for job, figures in results.items() if figures["oscillates"] != 1]
        failures += len(failed)
        print(f"{corner}_failed_runs = {len(failed)}")
        for code, vtune in failed:
            print(f"vco_sweep: {corner} band {code} vtune {vtune} did not oscillate")
        if failed:
            continue

        # Print every point, then the band summary and the ranges of the other figures
        for (code, vtune), figures in sorted(results.items()):
            print(f"{corner}_b{code}_v{round(vtune * 1000)}mv_f_ghz = {figures['f_ghz']:.5f}")
        if len(vtunes) > 1:
            summarise(corner, codes, vtunes, results)
        for name in ("idd_ma", "amp_diff_mv", "vcm_v", "startup_ns", "cpu_s"):
            values = [figures[name] for figures in results.values()]
            print(f"{corner}_{name}_min = {min(values):.3f}")
            print(f"{corner}_{name}_max = {max(values):.3f}")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Sweep the oscillator over bands and VTUNE.")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--codes", default="0-15", help="for example 0-15 or 0,7,15")
    parser.add_argument("--points", type=int, default=3, help="VTUNE points over the window")
    parser.add_argument("--vtunes", default="", help="fixed VTUNE list in volts, in place of the window")
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    args = parser.parse_args()

    if "-" in args.codes:
        first, last = (int(x) for x in args.codes.split("-"))
        codes = list(range(first, last + 1))
    else:
        codes = [int(x) for x in args.codes.split(",")]

    try:
        failures = sweep(args, codes)
    except BenchError as error:
        sys.exit(f"vco_sweep: {error}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
