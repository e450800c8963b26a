#!/usr/bin/env python3
"""Standalone deck runner"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import ROOT, BenchError, corner_settings, header_text  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run a block deck outside signoff at one corner.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", type=Path, required=True, help="run folder, one per worker")
    parser.add_argument("--cells", default="", help="comma-separated leaf blocks from circuits/")
    args = parser.parse_args()

    try:
        corner = corner_settings(args.corner)
        text = header_text(corner)
    except BenchError as error:
        sys.exit(f"run_deck: {error}")
    args.dir.mkdir(parents=True, exist_ok=True)
    header = args.dir / "header.spice"
    header.write_text(text)

    cells = args.dir / "cells.spice"
    names = [name for name in args.cells.split(",") if name]
    missing = [name for name in names if not (ROOT / "circuits" / f"{name}.sp").is_file()]
    if missing:
        sys.exit(f"run_deck: no circuits/{missing[0]}.sp")
    cells.write_text("".join(f".include {ROOT / 'circuits' / name}.sp\n" for name in names))

    # Fill the placeholders and keep one thread a run
    text = args.deck.read_text()
    text = text.replace("{header}", str(header)).replace("{cells}", str(cells))
    text = text.replace("{root}", str(ROOT))
    deck = args.dir / args.deck.name
    deck.write_text(text)
    (args.dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    print(f"run_deck: {deck} at {args.corner}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=args.dir,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(args.dir)})
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
