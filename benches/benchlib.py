"""Shared bench plumbing"""
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
CROSSED = ROOT / "benches" / "corners.toml"
COMBINED = "sky130A/libs.tech/combined"

LEAVES = ["bias", "pfd", "chargepump", "loopfilter", "vco", "coil",
          "div23_cml", "div23_tspc", "cmlbuf"]


class DeckTemplate(Template):
    delimiter = "@"


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"pll_bench: {message}", file=sys.stderr, flush=True)


def corner_settings(name):
    """A corner of the locked limits, or one of the crossed corners run outside CI."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    corners += tomllib.loads(CROSSED.read_text())["corner"]
    for corner in corners:
        if corner["name"] == name:
            return corner
    known = ", ".join(corner["name"] for corner in corners)
    raise BenchError(f"no corner {name!r} (known: {known})")


def header_text(corner, seed=None):
    """The models of a corner, as signoff's header gives them; a seed switches mismatch on."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    models = Path(pdk_root) / COMBINED
    if not models.is_dir():
        raise BenchError(f"{models} is missing")

    process = corner["process"]
    res = {"typ": "nom"}.get(corner.get("res", "typ"), corner.get("res", "typ"))
    cap = {"typ": "nom"}.get(corner.get("cap", "typ"), corner.get("cap", "typ"))
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines = [f"* {corner['name']}"]
    switches = [f"MC_MM_SWITCH={0 if seed is None else 1}", "MC_PR_SWITCH=0", "corner_factor=1",
                "process_mc_factor=1", "mismatch_factor=1"]
    lines += [f".param {switch}" for switch in switches]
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
    lines.append(f".option seed={1 if seed is None else seed}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


class Context:
    """Where a bench runs: under signoff, or standalone at a named corner."""

    def __init__(self, corner, folder, bench):
        if os.environ.get("SIGNOFF_DIR"):
            self.standalone = False
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            seed = os.environ.get("SIGNOFF_SEED", "")
            self.seed = int(seed) if seed else None
            for path in (self.header, self.netlist):
                if not path.is_file():
                    raise BenchError(f"{path} is missing")
        else:
            self.standalone = True
            settings = corner_settings(corner)
            self.corner = corner
            self.folder = (folder or ROOT / "build" / bench / corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(header_text(settings))
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("".join(
                f".include {ROOT / 'circuits' / name}.sp\n" for name in LEAVES))
            self.vdd = float(settings["vdd"])
            self.temp = float(settings["temp"])
            self.seed = None
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    def mismatch_header(self, seed):
        """A copy of this corner's header with mismatch on and a fixed seed."""
        text = self.header.read_text()
        text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+", ".param MC_MM_SWITCH=1", text)
        text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
        if switched != 1:
            raise BenchError(f"{self.header} has no MC_MM_SWITCH line")
        if seeded == 0:
            text += f".option seed={seed}\n"
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return path

    def run(self, name, text):
        """Write a deck, run ngspice on it in the run folder, and return its log."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        progress(f"running {deck.name}")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT,
                                    env={**os.environ, "SPICE_USERINIT_DIR": str(self.folder)})
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|aborted", text):
            raise BenchError(f"ngspice failed on {deck.name}, see {log}")
        return text


def measures(log, names):
    """Values of named .meas results in an ngspice log; a missing or failed one is an error."""
    found = {}
    for name in names:
        if re.search(rf"(?im)^\s*meas\w*\s+\w+\s+{name}\b.*failed", log):
            raise BenchError(f"measure {name} failed")
        match = re.search(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise BenchError(f"measure {name} was not found in the log")
        found[name] = float(match[1])
    return found


def band_pins(band):
    return [(band >> bit) & 1 for bit in range(4)]


def tie_lines(pins):
    """Tie each control pin to a rail through 1 kOhm."""
    return "\n".join(f"R{name} {name} {'vdda' if level else '0'} 1k"
                     for name, level in pins.items())


def compile_logic(context, top, sources):
    """Compile the logic that d_cosim runs into the run folder."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    output = context.folder / top
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output),
               *[str(path) for path in sources]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr}")
    return top
