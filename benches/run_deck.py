#!/usr/bin/env python3
"""Standalone deck runner"""
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
COMBINED = "sky130A/libs.tech/combined"


def corner_settings(name):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in corners:
        if corner["name"] == name:
            return corner
    known = ", ".join(c["name"] for c in corners)
    sys.exit(f"run_deck: no corner {name!r} in {LIMITS} (known: {known})")


def header_text(corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("run_deck: PDK_ROOT is not set")
    models = Path(pdk_root) / COMBINED
    if not models.is_dir():
        sys.exit(f"run_deck: {models} is missing")

    process = corner["process"]
    res = {"typ": "nom"}.get(corner.get("res", "typ"), corner.get("res", "typ"))
    cap = {"typ": "nom"}.get(corner.get("cap", "typ"), corner.get("cap", "typ"))
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines = [f"* {corner['name']}"]
    for switch in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                   "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(f".param {switch}")
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines += [f".include {models / name}" for name in includes]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run a block deck outside signoff at one corner.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", type=Path, required=True, help="run folder, one per worker")
    parser.add_argument("--cells", default="", help="comma-separated leaf blocks from circuits/")
    args = parser.parse_args()

    corner = corner_settings(args.corner)
    args.dir.mkdir(parents=True, exist_ok=True)
    header = args.dir / "header.spice"
    header.write_text(header_text(corner))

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
