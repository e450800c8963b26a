#!/usr/bin/env python3
"""Odis-Requant benches"""
import argparse
import importlib
import resource
import sys
from pathlib import Path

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
