#!/usr/bin/env python3
"""PFD phase sweep"""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
DECK = HERE / "pfd.sp"
RUNNER = ROOT / "benches" / "run_deck.py"

sys.path.insert(0, str(ROOT / "benches"))
from loopmeasure import MeasurementError, read_figures  # noqa: E402

SWEEP_NS = (-3, -1.6, -1.4, -0.5, -0.05, -0.01, 0, 0.01, 0.05, 0.5, 1.4, 1.6, 3)
WINDOW_NS = 1.5
FIGURES = (
    "up_width_ps", "dn_width_ps", "up_minus_dn_ps", "overlap_ps",
    "skew_up_rise_ps", "skew_up_fall_ps", "skew_dn_rise_ps", "skew_dn_fall_ps",
    "refck_delay_ps", "early", "pwin", "power_mw",
)
TIME_STEPS = ("5p", "4p")
SKEWS = ("skew_up_rise_ps", "skew_up_fall_ps", "skew_dn_rise_ps", "skew_dn_fall_ps")
FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\b.*failed!", re.M | re.I)


class BenchError(RuntimeError):
    pass


def case_name(dt_ns):
    text = f"{dt_ns:+.4f}".rstrip("0").rstrip(".")
    return "dt_" + text.replace("+", "p").replace("-", "m").replace(".", "p")


def level(value, name, dt_ns):
    if value > 0.8:
        return 1
    if value < 0.2:
        return 0
    raise BenchError(f"{name} is {value:.2f} of VDD at dt = {dt_ns} ns, not a logic level")


def parse(text, names=FIGURES):
    """Named figures from an ngspice log, every one present, finite and found by its measure."""
    failed = FAILED_MEASURE.search(text)
    if failed:
        raise BenchError(f"measure {failed.group(1)} failed")

    try:
        figures = read_figures(text, names)
    except MeasurementError as error:
        raise BenchError(str(error)) from None

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {missing[0]}")
    return figures


def simulate(deck_text, corner, work):
    """Run one deck and return its log text, exit status and CPU seconds."""
    source = work / "source"
    source.mkdir(parents=True, exist_ok=True)
    deck = source / DECK.name
    deck.write_text(deck_text)
    log = work / "ngspice.log"
    with open(log, "w") as out:
        process = subprocess.Popen(
            [sys.executable, str(RUNNER), str(deck), "--corner", corner, "--cells", "pfd", "--dir", str(work)],
            stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return log.read_text(), os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_case(dt_ns, corner, folder):
    work = folder / corner / case_name(dt_ns)

    # Set the phase offset in a copy of the deck
    text, count = re.subn(r"^\.param dt=.*$", f".param dt={dt_ns}n", DECK.read_text(), flags=re.M)
    if count != 1:
        raise BenchError(f"{DECK} has no single '.param dt=' line")

    # Rerun once on a 4 ps grid, because ngspice 45 can stop with "Timestep
    # too small" just after a REF breakpoint on the 5 ps grid
    cpu_s = 0.0
    for step in TIME_STEPS:
        deck_text, count = re.subn(r"^tran \S+ ", f"tran {step} ", text, flags=re.M)
        if count != 1:
            raise BenchError(f"{DECK} has no single 'tran' line")
        log, status, cpu = simulate(deck_text, corner, work)
        cpu_s += cpu
        if status == 0 or "Timestep too small" not in log:
            break
        print(f"pfd_sweep: {corner} dt = {dt_ns:+g} ns stopped on a small time step "
              f"with a {step} grid", file=sys.stderr, flush=True)
    if status != 0:
        raise BenchError(f"ngspice failed at dt = {dt_ns} ns, see {work / 'ngspice.log'}")

    # Every figure must be there, because a failed measurement leaves none
    try:
        figures = parse(log)
    except BenchError as error:
        raise BenchError(f"{error} at dt = {dt_ns} ns, see {work / 'ngspice.log'}") from None
    figures["cpu_s"] = cpu_s
    print(f"pfd_sweep: {corner} dt = {dt_ns:+g} ns, UP-DN {figures['up_minus_dn_ps']:.1f} ps, "
          f"EARLY {figures['early']:.2f}, PWIN {figures['pwin']:.2f}, {cpu_s:.0f} s",
          file=sys.stderr, flush=True)
    return figures


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def sweep(corner, folder, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(SWEEP_NS, pool.map(lambda dt: run_case(dt, corner, folder), SWEEP_NS)))
    for name, value in summary(results):
        report(name, value)


def summary(results):
    """Per-offset and worst-case figures of a sweep, keyed by offset in ns."""
    if 0 not in results:
        raise BenchError("the sweep has no run at dt = 0")
    figures = []

    # Per-offset figures
    for dt_ns, case in results.items():
        for name in ("up_width_ps", "dn_width_ps", "up_minus_dn_ps", "early", "pwin"):
            figures.append((f"{case_name(dt_ns)}.{name}", case[name]))

    # Tracking against dt, with and without the offset at dt = 0
    offset = results[0]["up_minus_dn_ps"]
    raw = max(abs(f["up_minus_dn_ps"] - 1e3 * dt) for dt, f in results.items())
    linear = max(abs(f["up_minus_dn_ps"] - offset - 1e3 * dt) for dt, f in results.items())

    # Decisions, with dt = 0 left to the offset search
    early_errors = sum(level(f["early"], "EARLY", dt) != (dt > 0) for dt, f in results.items() if dt != 0)
    pwin_errors = sum(level(f["pwin"], "PWIN", dt) != (abs(dt) > WINDOW_NS) for dt, f in results.items())

    figures += [
        ("reset_delay_ps", results[0]["overlap_ps"]),
        ("overlap_min_ps", min(f["overlap_ps"] for f in results.values())),
        ("overlap_max_ps", max(f["overlap_ps"] for f in results.values())),
        ("static_offset_ps", offset),
        ("tracking_error_ps", raw),
        ("linearity_error_ps", linear),
        ("skew_max_ps", max(abs(f[name]) for f in results.values() for name in SKEWS)),
        ("early_errors", early_errors),
        ("pwin_errors", pwin_errors),
        ("refck_delay_ps", results[0]["refck_delay_ps"]),
        ("power_mw", max(f["power_mw"] for f in results.values())),
        ("cpu_s_per_run", sum(f["cpu_s"] for f in results.values()) / len(results)),
    ]
    return figures


def bisect(corner, folder, name, low_ns, high_ns, steps):
    """Find where a level turns from its value at low_ns to its value at high_ns."""
    seen = set()
    for _ in range(steps):
        middle = (low_ns + high_ns) / 2
        value = level(run_case(middle, corner, folder)[name], name.upper(), middle)
        seen.add(value)
        if value == 1:
            high_ns = middle
        else:
            low_ns = middle
    if len(seen) < 2:
        raise BenchError(f"{name.upper()} did not change between the search bounds")
    return (low_ns + high_ns) / 2


def main():
    parser = argparse.ArgumentParser(description="Sweep the PFD over REF-to-DIV offset at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", type=Path, required=True, help="run folder")
    parser.add_argument("--mode", choices=("sweep", "offset", "window", "all"), default="sweep")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=1)
    parser.add_argument("--steps", type=int, default=7, help="runs in each threshold search")
    args = parser.parse_args()

    try:
        if args.mode in ("sweep", "all"):
            sweep(args.corner, args.dir, args.jobs)
        if args.mode in ("offset", "all"):
            report("arbiter_offset_ps", 1e3 * bisect(args.corner, args.dir, "early", -0.04, 0.04, args.steps))
        if args.mode in ("window", "all"):
            report("pwin_threshold_ns", bisect(args.corner, args.dir, "pwin", 0.5, 2.5, args.steps))
            report("pwin_threshold_neg_ns", bisect(args.corner, args.dir, "pwin", -0.5, -2.5, args.steps))
    except BenchError as error:
        sys.exit(f"pfd_sweep: {error}")


if __name__ == "__main__":
    main()
