#!/usr/bin/env python3
"""Control logic bench"""
import argparse
import json
import os
import pickle
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "benches" / "control"
RTL = ROOT / "rtl"
HARNESS = HERE / "harness.sv"
RESET_BENCH = HERE / "reset_tb.sv"

for path in (str(HERE), str(ROOT / "model")):
    if path not in sys.path:
        sys.path.insert(0, path)

CASES = ["r3_hold_kept", "r3_frac_rewrite", "r3_band_off", "r4_trim_240", "r4_trim_241",
         "r4_trim_245", "r5_sweep", "r7_counts", "r8_trim_short", "r8_trim_long", "r9_hop",
         "s1_skew", "s2_steps", "cal_fail", "l1_switch", "l2_relock", "l3_tristate"]


class ControlBenchError(RuntimeError):
    pass


def progress(message):
    print(f"control_bench: {message}", file=sys.stderr, flush=True)


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.name == "pll_logic.sv" for path in files):
        raise ControlBenchError(f"{RTL} has no pll_logic.sv")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ControlBenchError(f"{name} is not on PATH")
    return path


def reset_unknowns(folder):
    """Icarus reset test of the whole top, DIV stopped through the first reset."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image),
               *map(str, sources()), str(RESET_BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ControlBenchError(f"iverilog failed on the reset test:\n{result.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                            cwd=folder, timeout=120)
    for line in result.stdout.splitlines():
        progress(line)
    if result.returncode != 0:
        raise ControlBenchError(f"vvp failed on the reset test:\n{result.stdout}{result.stderr}")
    return reset_verdict(result.stdout)


def reset_verdict(log):
    """Unknown outputs from the reset test's closing line, which must appear once."""
    found = re.findall(r"^reset_tb: (\d+) checks, (\d+) unknown outputs$", log, re.M)
    if len(found) != 1 or int(found[0][0]) == 0:
        raise ControlBenchError(f"the reset test gave no verdict:\n{log}")
    return int(found[0][1])


def simulate(folder, cases, parameters, full=False, lin_delay=None):
    """Build the harness and run the named cases in one Icarus run under cocotb."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tool("iverilog")
    runner = get_runner("icarus")
    progress(f"building the harness in {folder}")
    overrides = {} if lin_delay is None else {"LIN_DELAY": lin_delay}
    runner.build(sources=[*sources(), HARNESS], hdl_toplevel="control_harness",
                 build_dir=folder / "sim", timescale=("1ns", "1ps"), always=True,
                 parameters=overrides, log_file=folder / "build.log")

    with open(folder / "parameters.pickle", "wb") as handle:
        pickle.dump(parameters, handle)
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    job = folder / "job.json"
    job.write_text(json.dumps({"cases": list(cases), "parameters": str(folder / "parameters.pickle"),
                               "results": str(results), "full": full}))
    path = os.pathsep.join([str(HERE), str(ROOT / "model"), os.environ.get("PYTHONPATH", "")])
    progress(f"running {len(cases)} case(s): {', '.join(cases)}")

    # Let cocotb write straight through VPI. Its default queues each write for a ReadWrite
    # callback, a second trip through the scheduler every cycle for the same time step.
    # Keep BLAS on one thread, because its idle threads spin between the model's calls.
    runner.test(test_module="cosim", hdl_toplevel="control_harness", build_dir=folder / "sim",
                test_dir=folder, extra_env={"CONTROL_JOB": str(job), "PYTHONPATH": path,
                                            "COCOTB_REWRITE_ASSERTION_FILES": "",
                                            "COCOTB_TRUST_INERTIAL_WRITES": "1",
                                            "OPENBLAS_NUM_THREADS": "1"},
                log_file=folder / "cosim.log")
    if not results.is_file():
        raise ControlBenchError(f"the cosimulation wrote no results, see {folder / 'cosim.log'}")
    found = json.loads(results.read_text())
    missing = [name for name in cases if name not in found]
    if missing:
        raise ControlBenchError(f"cases without a result: {', '.join(missing)}")
    return found


def nominal():
    import loop
    return loop.nominal_parameters()


def lock_time_us(parameters, folder=None):
    """Lock from reset release, band search included, with the RTL around the model."""
    folder = Path(folder or ROOT / "build" / "control" / "lock")
    result = simulate(folder, ["lock_time"], parameters)["lock_time"]
    if result.get("passed") is not True:
        raise ControlBenchError(f"the lock run failed: {result.get('error', result)}")
    progress(f"lock {result['lock_us']:.2f} us from the phase error, "
             f"flag at {result['flag_us']:.2f} us, HOLD released at {result['release_us']:.2f} us")
    if result.get("lin_us") is not None:
        settled = result.get("tristate_lock_us")
        progress(f"LIN raised at {result['lin_us']:.2f} us, tri-state lock "
                 + (f"{settled:.2f} us" if settled is not None else "not settled before LIN"))
    return float(result["lock_us"])


def count_failures(results):
    """Print each case's verdict and count the cases that did not pass.

    Only a JSON true passes, so a verdict that reached the file as a string fails.
    """
    failures = 0
    for name, result in results.items():
        passed = result.get("passed") is True
        failures += not passed
        detail = {key: value for key, value in result.items() if key not in ("passed", "trace")}
        progress(f"{name}: {'pass' if passed else 'FAIL'} {json.dumps(detail, default=str)}")
    return failures


def figures(folder, cases=None, parameters=None, full=False, lin_delay=None):
    """ctrl_failures and reset_unknown_outputs, with each case's verdict printed.

    The full lengths run R4 for 2 ms after lock and R5 in 1 MHz steps; the default
    lengths (0.12 ms after trim_done, 4 MHz steps) keep the bench near 5 CPU minutes.
    lin_delay rebuilds the top with another LIN_DELAY, for tables outside CI.
    """
    folder = Path(folder)
    started = time.process_time()
    earlier = resource.getrusage(resource.RUSAGE_CHILDREN)
    unknown = reset_unknowns(folder / "reset")
    progress(f"reset test: {unknown} unknown outputs")
    results = simulate(folder / "cases", cases or CASES, parameters or nominal(), full=full,
                       lin_delay=lin_delay)
    failures = count_failures(results)
    # count only the children of this call, not those of a bench that called it
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = usage.ru_utime + usage.ru_stime - earlier.ru_utime - earlier.ru_stime
    progress(f"cpu {time.process_time() - started + children:.0f} s")
    return {"ctrl_failures": failures, "reset_unknown_outputs": unknown}


def main():
    parser = argparse.ArgumentParser(description="Control logic bench")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "control")
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--lock", action="store_true", help="print lock_us at nominal parameters")
    parser.add_argument("--full", action="store_true", help="R4 for 2 ms and R5 in 1 MHz steps")
    parser.add_argument("--lin-delay", type=int, help="REFCK cycles from the phase step to LIN")
    args = parser.parse_args()
    try:
        if args.lock:
            print(f"lock_us = {lock_time_us(nominal(), args.dir / 'lock'):.6g}")
            return
        for name, value in figures(args.dir, args.case, full=args.full,
                                   lin_delay=args.lin_delay).items():
            print(f"{name} = {value}")
    except ControlBenchError as error:
        print(f"control_bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
