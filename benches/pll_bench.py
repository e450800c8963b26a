#!/usr/bin/env python3
"""Odis-Requant benches"""
import argparse
import importlib
import os
import resource
import sys
from pathlib import Path

# Keep BLAS on one thread, because its idle threads spin between calls
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "model"))
from benchlib import BenchError, Context  # noqa: E402
from loopmeasure import MeasurementError  # noqa: E402

# Each bench is run(context) in its module, returning its figures by name
BENCHES = {
    "osc": "bench_osc",
    "gain": "bench_gain",
    "pump": "bench_pump",
    "chargepump": "bench_chargepump",
    "pfd": "bench_pfd",
    "divider": "bench_divider",
    "outbuf": "bench_outbuf",
    "model": "bench_model",
    "logic": "bench_logic",
    "loop": "bench_loop",
    "loop_full": "bench_loop",
}


def main():
    parser = argparse.ArgumentParser(description="Odis-Requant benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt", help="standalone runs only")
    parser.add_argument("--dir", type=Path, help="standalone run folder")
    args = parser.parse_args()

    # Compile numba kernels into this run's folder, so that no bench reads another's cache
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = args.dir or Path(__file__).resolve().parent.parent / "build" / args.bench / args.corner
    os.environ["NUMBA_CACHE_DIR"] = str(folder.resolve() / "numba")

    try:
        module = importlib.import_module(BENCHES[args.bench])
    except ModuleNotFoundError as error:
        if error.name != BENCHES[args.bench]:
            raise
        print(f"pll_bench: bench {args.bench} is not built yet", file=sys.stderr)
        sys.exit(1)
    try:
        context = Context(args.corner, args.dir, args.bench)
        figures = getattr(module, args.bench if args.bench == "loop_full" else "run")(context)
    except (BenchError, MeasurementError) as error:
        print(f"pll_bench: {error}", file=sys.stderr)
        sys.exit(1)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
