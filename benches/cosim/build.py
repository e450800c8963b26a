#!/usr/bin/env python3
"""Build the requantizer wrapper for d_cosim"""
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = [ROOT / "rtl" / "requant2.sv", ROOT / "benches" / "cosim" / "requant2_cosim.sv"]
IMAGE = "requant2_cosim.vvp"


def build(folder):
    """Compile into folder and return the image path."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        sys.exit("build: iverilog is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    command = [iverilog, "-g2012", "-Wall", "-s", "requant2_cosim", "-o", str(image)]
    command += [str(source) for source in SOURCES]
    print("build:", " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        sys.exit(f"build: iverilog failed with code {result.returncode}")
    print(f"build: wrote {image}", flush=True)
    return image


def main():
    parser = argparse.ArgumentParser(description="Compile the requantizer wrapper for d_cosim.")
    parser.add_argument("--dir", type=Path, required=True, help="run folder")
    build(parser.parse_args().dir)


if __name__ == "__main__":
    main()
