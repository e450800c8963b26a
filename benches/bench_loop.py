"""Loop bench: settling run on the models, then ten cycles on transistors"""
import dataclasses
import math
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass

import numpy as np

import bench_osc
import loop as loop_model
import loopmeasure
from benchlib import (ROOT, BenchError, DeckTemplate, band_pins, compile_logic, measures,
                      progress, tie_lines)

DECKS = ROOT / "benches" / "decks"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
COSIM = ROOT / "benches" / "cosim"

FREF = 100e6
TARGET_HZ = 2.41e9
NINT = 24
FRAC = round((TARGET_HZ / FREF - NINT) * 2**16)
RATIO = NINT + FRAC / 2**16
T_VCO = 1 / (FREF * RATIO)
BANDS = 16

# Controls held during the loop runs
TRIM = 16
SCALE = 4
LOCK_MODULUS = NINT

# Bias outputs that the oscillator runs and the transistor loop share
BIAS_NODES = ("ib_vco", "ib_div", "ib_buf", "ib_amp", "vmid")

# Divider latency: P registered at DIV edge k sets the period from edge k+1
MMD_LATENCY = 1

# Settling run: REF 1 ns behind the first DIV edge, judged over its last cycles
REF_STEP = 1e-9
SETTLE_CYCLES = 400
SETTLE_WINDOW = 50
MODEL_STEP = 200e-12

# Ten transistor cycles, started in lock with a phase step. The loop takes back only
# 0.15 to 0.25 of a step in ten cycles, and the transistors part from the model by
# about 5 ps over them, so the step is 200 ps to show the sign of its correction.
CYCLES = 10
CYCLE_STEP = 200e-12

# The model starts from the filter's voltages where the pump is idle: their means over
# 2 ns (nearly ten periods of the tank's 2 f0 ripple on VTUNE) ending 0.1 ns before the
# cycle's earlier edge. With LIN high DIV leads REF by about 2.5 ns, and at REF the pump
# has run that long, which left CP 85 mV low at ss.
QUIET_WINDOW = 2e-9
QUIET_GUARD = 0.1e-9
CYCLE_STEP_TIME = 1 / (TARGET_HZ * 50)
RESET_RELEASE = 0.5e-9
POWER_WINDOW = 50e-9
PROBE_LENGTH = 20e-9
STARTUP_WINDOW = 2e-9
STARTUP_SKIP = 0.5e-9

# The two bands that aim the search only need to be within a band step
SPREAD_STOP = 20e-9
SPREAD_SETTLE = 10e-9

# The bracketing pair keeps its own run length, because the band choice, the first
# oscillator run's VTUNE and the settled shift all start from its frequencies
PAIR_STOP = 40e-9
PAIR_SETTLE = 30e-9

# Oscillator runs: 50 steps a cycle to measure, coarser while the bias nodes settle
OSC_COARSE_STEP = 25e-12
OSC_SETTLE = 320e-9
OSC_WINDOW = 40e-9
OSC_SECOND_SETTLE = 60e-9
OSC_LEVEL_STEP = 0.08
OSC_SKIP = 5e-9
OSC_POLISH = 100e-9
GAIN_GUESS = 80e6

# Pump curve: REF-to-DIV offsets about the mode's lock, one a cycle after two at its centre
PUMP_OFFSETS = np.array([-1.5, -1.0, -0.6, -0.3, -0.12, -0.04, 0.0, 0.04, 0.12, 0.3, 0.6, 1.0, 1.5]) * 1e-9
PUMP_WARMUP = 2
DIV_EDGE = 40e-12

# PFD mode: the loop acquires with LIN low, as the sequencer has it, and the product
# holds lock with LIN high, where DIV leads REF by about 1.8 ns
SETTLE_LIN = 0
CYCLE_LIN = 1
LINEAR_CENTRE = -1.8e-9

# The PFD's linear-mode flops hold either state at the operating point of the transistor
# loop, and the first cycle's pulses follow it, so the transistor runs clear them as they
# clear the state flops. Left free, source stepping cleared them at tt and ss and set
# them at ff, and a .nodeset from the pump curve set them at ss.
LINEAR_FLOPS = ("xpfd.aq", "xpfd.hq")

# Filter AC run and the schematic values that start its fit. C3 is the oscillator's own
# input, so the filter alone carries only its wiring there.
FILTER_GUESS = {"r1": 5.6e3, "c1": 176e-12, "c2": 2.1e-12, "r3": 6.5e3, "c3": 0.05e-12}
FILTER_FREQUENCIES = (1e4, 1e9)

# The oscillator's input falls from about 2.5 to 2.3 pF between 1 and 10 MHz, where its
# 10 kOhm varactor gate bias lets go, so no single capacitor fits it within 2 %. It is
# taken as its mean over the loop's own band, from the crossover's decade below to the
# lower true pole, and must stay within 10 % there.
OSCILLATOR_INPUT_BAND = (1e5, 4e6)
OSCILLATOR_INPUT_SPREAD = 0.1

# Requantizer behind bridges whose delays are all set
LOGIC_SOURCES = [ROOT / "rtl" / "requant2.sv", COSIM / "requant2_cosim.sv"]
MODULUS_LOG = "requant2_moduli.log"
LOGIC_TRANSISTORS = """
VRESET resetsource 0 PWL(0 0 {release:.4e} 0 {ramp:.4e} {{vdd}})
RRESET resetsource reset 1k
CRESET reset 0 5f
Abridge_in [div reset hold] [clock_d reset_d hold_d] bridge_in
.model bridge_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=50p fall_delay=50p)
Arequant [clock_d reset_d hold_d] [p3_d p2_d p1_d p0_d] requant
.model requant d_cosim(simulation="ivlng" delay=300p
+ sim_args=["{image}" "+nint={nint}" "+frac={frac}"])
Abridge_out [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p)
"""
LOGIC_MODEL = """
.model loop_logic d_cosim(simulation="ivlng" delay=1p
+ sim_args=["{image}" "+nint={nint}" "+frac={frac}"])
"""

# XSPICE sets trtol to 1 whenever code models are present, which triples the settling
# run's time points. The divider model's edge guard keeps its edges exact at the
# usual 7, and steps stay under 200 ps because a PFD flop left with its clock high
# after a reset flipped state on a 384 ps step at 500 ps. The transistor runs take 7
# as well, so that their steps stay at T/50 as in the oscillator fit: trapezoidal
# steps slow an LC tank by (w h)^2 / 12, 0.9 MHz more at 7 ps than at 8.3 ps.
#
# Device bypass skips the load of a device whose terminals have not moved, which takes
# about 40 % off the settling run. It stays out of every run with the transistor
# oscillator, where it lets the varactor's charge leak and VTUNE drifted by 170 mV in
# 140 ns. Its operating point converges only from the probe's .nodeset, so the probe
# runs without it.
#
# The settling run keeps the sparse solver. KLU takes about 15 % off its CPU, but its
# corrected offsets lie further from a run at reltol 1e-5 (4.9 against 4.1 ps on average
# at tt), so it was not kept.
SETTLE_OPTIONS = ".option xtrtol=7\n.option gminsteps=0"
SETTLE_BYPASS = "\n.option bypass=1"

# At ff source stepping fails on the whole transistor loop and ngspice falls back to a
# transient operating point that ran for over 14 minutes. Gmin stepping finds it in about
# a minute, so the transistor runs keep it. The probe starts from a .nodeset pieced
# together from this bench's own oscillator, pump curve and divider runs, and the run
# after the probe from the probe's solution, so both converge by plain Newton steps.
# KLU takes a quarter off the ten cycles and leaves their figures unchanged.
CYCLE_OPTIONS = ".option xtrtol=7\n.option klu"


@dataclass
class OscillatorFit:
    band: int
    vtune: float
    frequency: float
    gain: float
    curvature: float
    load_current: float
    nodes: dict
    kick: float = 0.04
    solution: dict = None

    def at(self, vtune):
        offset = vtune - self.vtune
        return self.frequency + self.gain * offset + self.curvature * offset**2


def vmid(context):
    return (context.vdd - 0.1) / 2


def window(context):
    return 0.45, context.vdd - 0.55


def compile_model(context, name):
    """Compile a Verilog-A helper of the behavioural models into the run folder."""
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    output = context.folder / f"{name}.osdi"
    result = subprocess.run(["openvaf", str(BEHAVIOURAL / f"{name}.va"), "-o", str(output)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"openvaf failed on {name}.va:\n{result.stdout}{result.stderr}")
    return output


# Band as the band search picks it

def band_frequencies(context, bands, name, short=False):
    """Frequencies at VMID of some bands, from the oscillator bench's short runs."""
    if short:
        lengths = {"stop": SPREAD_STOP, "settle": SPREAD_SETTLE}
    else:
        lengths = {"stop": PAIR_STOP, "settle": PAIR_SETTLE}
    points = bench_osc.measure(context, [(band, vmid(context)) for band in bands], name,
                               keep_stress=False, **lengths)
    return {point.band: point.frequency for point in points}


def pick_band(frequencies, target):
    """The band search's choice: the highest band at or below the target and the next one
    up, and of these two the one nearer the target."""
    bands = sorted(frequencies)
    values = [frequencies[band] for band in bands]
    if any(b - a != 1 for a, b in zip(bands, bands[1:])) or len(bands) < 2:
        raise BenchError(f"the bands {bands} are not a run of neighbours")
    if np.any(np.diff(values) <= 0):
        raise BenchError("band frequencies do not rise with the code")
    below = [band for band in bands if frequencies[band] <= target]
    if not below or below[-1] == bands[-1]:
        return None
    lower = below[-1]
    upper = lower + 1
    return min((lower, upper), key=lambda band: abs(frequencies[band] - target))


def find_band(context):
    """Bracket the target between two neighbouring bands at VMID and keep the nearer."""
    spread = band_frequencies(context, [4, 11], "band_spread", short=True)

    # 1/f^2 falls close to linearly with the code of a binary bank
    inverse = {band: frequency**-2 for band, frequency in spread.items()}
    slope = (inverse[11] - inverse[4]) / 7
    code = 4 + (TARGET_HZ**-2 - inverse[4]) / slope
    lower = int(np.clip(math.floor(code), 0, BANDS - 2))

    measured = dict(spread)
    for _ in range(4):
        missing = [band for band in (lower, lower + 1) if band not in measured]
        if missing:
            measured.update(band_frequencies(context, missing, f"band_{lower}"))
        if measured[lower] > TARGET_HZ and lower > 0:
            lower -= 1
        elif measured[lower + 1] <= TARGET_HZ and lower < BANDS - 2:
            lower += 1
        else:
            break
    pair = {band: measured[band] for band in (lower, lower + 1)}
    band = pick_band(pair, TARGET_HZ)
    if band is None:
        raise BenchError(f"{TARGET_HZ / 1e9:.3f} GHz lies outside bands {lower} and {lower + 1} "
                         f"({pair[lower] / 1e9:.4f} and {pair[lower + 1] / 1e9:.4f} GHz at VMID)")
    progress(f"band {band}: {measured[band] / 1e6:.1f} MHz at VMID in a short run")
    return band, measured[band]


# Oscillator in the loop's surroundings, at its settled bias

@dataclass
class SettledWindow:
    crossings: np.ndarray
    frequency: float
    vtune: float
    averages: dict
    coil_peak: float


def settled_window(wave, start, stop, inside, name):
    """Frequency, mean VTUNE and inner-node averages over one window of a settled oscillator run."""
    inside_window = (wave["time"] >= start + OSC_SKIP) & (wave["time"] <= stop)
    crossings = loopmeasure.rising_edges(wave["time"][inside_window],
                                         (wave["v(tp)"] - wave["v(tn)"])[inside_window], 0.0)
    if crossings.size < 40:
        raise BenchError(f"the oscillator ran {crossings.size} cycles in a window of {name}")
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])

    def mean(vector):
        return float(np.mean(loopmeasure.window_means(wave["time"], wave[vector], crossings)))

    # the coil's series resistor carries the coil current, so its peak voltage is the
    # differential preset at which the coil starts with its full current
    coil = (wave["v(xcoil.mid)"] - wave["v(tn)"])[inside_window]
    return SettledWindow(crossings, frequency, mean("v(vtune)"),
                         {node: mean(f"v({node})") for node in inside}, float(np.max(np.abs(coil))))


def settled_oscillator(context, band, guess):
    """Frequency, gain and VTUNE load of the oscillator at two VTUNE levels near guess,
    each measured after the oscillator's slow bias nodes have settled."""
    levels = (guess, guess - OSC_LEVEL_STEP)
    low, high = window(context)
    if not low - 0.1 <= levels[1] and levels[0] <= high + 0.1:
        raise BenchError(f"VTUNE levels {levels} lie outside the window")
    first = (OSC_SETTLE, OSC_SETTLE + OSC_WINDOW)
    step = first[1] + 1e-9
    second = (step + OSC_SECOND_SETTLE, step + OSC_SECOND_SETTLE + OSC_WINDOW)
    cp_wave = f"0 {levels[0]:.5f} {step:.4e} {levels[0]:.5f} {step + 1e-9:.4e} {levels[1]:.5f}"

    text = bench_osc.subcircuit(context.netlist, "vco")
    if text is None:
        raise BenchError(f"no vco subcircuit in {context.netlist}")
    ports, devices = bench_osc.transistors(text)
    nodes = bench_osc.deck_nodes(ports, devices)
    inside = sorted({vector for vector in nodes.values() if vector.startswith("xvco.")})
    saved = " ".join(["v(tp)", "v(tn)", "v(vtune)", "i(vcp)", "v(xcoil.mid)"]
                     + [f"v({node})" for node in inside])

    pins = dict(zip(["b0", "b1", "b2", "b3"], band_pins(band)))
    pins["hold"] = 0
    osdi = compile_model(context, "step_window")
    deck = DeckTemplate((DECKS / "osc_steady.sp").read_text()).substitute(
        header=context.header, netlist=context.netlist, root=ROOT, controls=tie_lines(pins),
        cp_wave=cp_wave, first_start=f"{first[0]:.4e}", first_stop=f"{first[1]:.4e}",
        second_start=f"{second[0]:.4e}", second_stop=f"{second[1]:.4e}",
        fine_step=f"{CYCLE_STEP_TIME:.4e}", osdi=f"pre_osdi {osdi}", saved=saved,
        coarse_step=f"{OSC_COARSE_STEP:.3e}", stop=f"{second[1]:.4e}", raw="osc_steady.raw",
        preset="")
    context.run("osc_steady", deck)
    wave = loopmeasure.read_raw(context.folder / "osc_steady.raw")

    points = []
    for start, stop in (first, second):
        found = settled_window(wave, start, stop, inside, "the settled run")
        # ngspice gives the current into the source's positive node, so the load is its negative
        load = -float(np.mean(loopmeasure.window_means(wave["time"], wave["i(vcp)"], found.crossings)))
        points.append((found.vtune, found.frequency, load, found.averages, found.coil_peak))
        progress(f"band {band} settled: {found.frequency / 1e6:.2f} MHz at VTUNE {found.vtune:.4f} V")

    # The filter's C1 is still charging through R1 in the second window, so only the
    # first window's source current is the oscillator's own load on VTUNE.
    (v1, f1, i1, nodes_first, kick), (v2, f2, _, _, _) = points
    if abs(v1 - v2) < 0.02 or f1 <= f2:
        raise BenchError(f"the two settled levels give no gain ({v1:.3f} V, {v2:.3f} V)")
    gain = (f1 - f2) / (v1 - v2)
    return OscillatorFit(band, v1, f1, gain, 0.0, i1, nodes_first, kick)


def polished_oscillator(context, fit, vtune):
    """The settled oscillator again at the lock VTUNE, started from the first fit's node
    averages, so that the transistor cycles start from nodes settled at that VTUNE."""
    text = bench_osc.subcircuit(context.netlist, "vco")
    ports, devices = bench_osc.transistors(text)
    inside = sorted({vector for vector in bench_osc.deck_nodes(ports, devices).values()
                     if vector.startswith("xvco.")})
    if set(inside) != set(fit.nodes):
        raise BenchError("the oscillator's inner nodes differ from the first fit's")
    saved = " ".join(["v(tp)", "v(tn)", "v(vtune)", "v(xcoil.mid)"] + [f"v({node})" for node in inside])
    nodes = cycle_nodes(fit)
    preset = ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in nodes.items())
    pins = dict(zip(["b0", "b1", "b2", "b3"], band_pins(fit.band)))
    pins["hold"] = 0
    osdi = compile_model(context, "step_window")
    start, stop = OSC_POLISH, OSC_POLISH + OSC_WINDOW
    deck = DeckTemplate((DECKS / "osc_steady.sp").read_text()).substitute(
        header=context.header, netlist=context.netlist, root=ROOT, controls=tie_lines(pins),
        cp_wave=f"0 {vtune:.5f}", first_start=f"{start:.4e}", first_stop=f"{stop:.4e}",
        second_start="0", second_stop="0", fine_step=f"{CYCLE_STEP_TIME:.4e}",
        osdi=f"pre_osdi {osdi}", saved=saved, coarse_step=f"{OSC_COARSE_STEP:.3e}",
        stop=f"{stop:.4e}", raw="osc_polish.raw",
        preset=preset)
    log = context.run("osc_polish", deck.replace("ISTART tp tn PULSE(0 1m 10p 20p 20p 200p 1)\n", ""))
    wave = loopmeasure.read_raw(context.folder / "osc_polish.raw")

    found = settled_window(wave, start, stop, inside, "the polishing run")
    progress(f"band {fit.band} settled again: {found.frequency / 1e6:.2f} MHz at VTUNE {found.vtune:.4f} V")
    return OscillatorFit(fit.band, found.vtune, found.frequency, fit.gain, fit.curvature,
                         fit.load_current, found.averages, found.coil_peak, operating_point(log))


# Filter and the oscillator's VTUNE input at the corner

def filter_values(context, band, vtune):
    """Filter elements from an AC run, and the capacitance the oscillator adds at VTUNE."""
    pins = dict(zip(["b0", "b1", "b2", "b3"], band_pins(band)))
    table = context.folder / "filter_ac.txt"
    deck = DeckTemplate((DECKS / "filter_ac.sp").read_text()).substitute(
        header=context.header, netlist=context.netlist, vcp=f"{vtune:.5f}",
        controls=tie_lines(pins), table=table.name)
    context.run("filter_ac", deck)
    columns = loopmeasure.read_columns(table, 16)
    frequency = columns[:, 0]
    inside = (frequency >= FILTER_FREQUENCIES[0]) & (frequency <= FILTER_FREQUENCIES[1])
    response = [columns[inside, 2 * index + 1] + 1j * columns[inside, 2 * index + 3]
                for index in range(0, 8, 2)]
    alone, _ = loopmeasure.fit_filter(frequency[inside], response[0], response[1], FILTER_GUESS)
    loaded = input_capacitance(frequency[inside], response[3], alone["r3"], OSCILLATOR_INPUT_BAND)
    oscillator = loaded - alone["c3"]
    if oscillator <= 0:
        raise BenchError(f"the oscillator adds {oscillator * 1e12:.2f} pF at VTUNE")
    progress("filter: " + ", ".join(f"{name} {value:.4g}" for name, value in alone.items())
             + f"; oscillator input {oscillator * 1e12:.3f} pF")
    return alone, oscillator


def input_capacitance(frequency, transfer, r3, band):
    """Mean capacitance at VTUNE over band, from the CP-to-VTUNE transfer through R3."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape:
        raise BenchError("the filter's frequencies and transfer differ in length")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three AC points between {band[0]:.3g} and {band[1]:.3g} Hz")
    if not (np.all(np.isfinite(transfer[inside])) and np.all(transfer[inside] != 0) and r3 > 0):
        raise BenchError("the filter's transfer holds a zero or a value that is not finite")
    values = ((1 / transfer[inside] - 1) / (2j * np.pi * frequency[inside] * r3)).real
    mean = float(np.mean(values))
    if mean <= 0 or np.ptp(values) > OSCILLATOR_INPUT_SPREAD * mean:
        raise BenchError(f"the capacitance at VTUNE runs from {values.min() * 1e12:.3f} to "
                         f"{values.max() * 1e12:.3f} pF over the loop's band")
    return mean


# Pump charge per cycle against the REF-to-DIV offset

def pump_curve(context, vcp, lin=0, centre=0.0, name="pump_curve"):
    """Net charge into the filter per cycle against the DIV-less-REF offset, and the overlap."""
    offsets = centre + np.concatenate((np.zeros(PUMP_WARMUP), PUMP_OFFSETS))
    first_ref = 6e-9
    refs = first_ref + 100e-12 + np.arange(offsets.size + 1) / FREF
    wave = ["0 0"]
    for ref, offset in zip(refs, offsets):
        edge = ref + offset
        wave.append(f"{edge - DIV_EDGE / 2:.5e} 0 {edge + DIV_EDGE / 2:.5e} {{vdd}}")
        wave.append(f"{edge + 4e-9 - DIV_EDGE / 2:.5e} {{vdd}} {edge + 4e-9 + DIV_EDGE / 2:.5e} 0")
    pins = {f"t{bit}": (TRIM >> bit) & 1 for bit in range(5)}
    pins.update({f"s{bit}": (SCALE >> bit) & 1 for bit in range(3)})
    pins["hold"] = 0
    pins["lin"] = lin
    stop = refs[-1]
    deck = DeckTemplate((DECKS / "pump_curve.sp").read_text()).substitute(
        header=context.header, netlist=context.netlist, ref_delay=f"{first_ref:.4e}",
        div_wave=" ".join(wave), controls=tie_lines(pins), vcp=f"{vcp:.5f}",
        step=f"{MODEL_STEP:.3e}", stop=f"{stop:.4e}", raw=f"{name}.raw")
    log = context.run(name, deck)
    wave = loopmeasure.read_raw(context.folder / f"{name}.raw")

    # each cycle's window runs from half a period before its REF edge to half after
    measured_refs = loopmeasure.rising_edges(wave["time"], wave["v(ref)"], context.vdd / 2)
    divs = loopmeasure.rising_edges(wave["time"], wave["v(div)"], context.vdd / 2)
    if measured_refs.size != offsets.size or divs.size != offsets.size:
        raise BenchError(f"the pump curve run has {measured_refs.size} REF and {divs.size} DIV edges, "
                         f"{offsets.size} expected")
    edges = np.concatenate((measured_refs - 0.5 / FREF, [measured_refs[-1] + 0.5 / FREF]))
    edges[-1] = min(edges[-1], wave["time"][-1])
    charges = loopmeasure.interval_charges(wave["time"], wave["i(vcp)"], edges)
    seen = (divs - measured_refs)[PUMP_WARMUP:]
    charge = charges[PUMP_WARMUP:]
    order = np.argsort(seen)
    seen, charge = seen[order], charge[order]
    if np.any(np.diff(charge) <= 0):
        raise BenchError(f"the pump's charge does not rise with the offset (LIN {lin})")

    # overlap of UP and DN, averaged over the cycles
    both = np.minimum(wave["v(up)"], wave["v(dn)"]) > context.vdd / 2
    overlap = float(np.trapezoid(both.astype(float), wave["time"])) / offsets.size
    progress(f"pump, LIN {lin}: {charge[0] * 1e15:.1f} fC at {seen[0] * 1e9:.2f} ns to "
             f"{charge[-1] * 1e15:.1f} fC at {seen[-1] * 1e9:.2f} ns, overlap {overlap * 1e12:.0f} ps")
    return seen, charge, overlap, operating_point(log)


def lock_offset(offsets, charges, level):
    """Offset at which the pump's charge per cycle equals level, between measured points."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise BenchError("the pump curve's offsets and charges differ in shape or are too few")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges)) and math.isfinite(level)):
        raise BenchError("the pump curve holds a value that is not finite")
    if np.any(np.diff(offsets) <= 0) or np.any(np.diff(charges) <= 0):
        raise BenchError("the pump curve does not rise with the offset")
    if not charges[0] <= level <= charges[-1]:
        raise BenchError(f"the pump curve never delivers {level * 1e15:.2f} fC a cycle")
    return float(np.interp(level, charges, offsets))


# Loop decks

def model_top(text, parameters):
    """Swap the oscillator and divider for their phase-domain models."""
    # The models carry no tank, so the coil and the output buffer leave the run
    text, removed = re.subn(r"(?m)^X(coil|buf) .*\n", "", text)
    values = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    text, swapped_vco = re.subn(r"(?m)^(Xvco .*) vco$", rf"\1 vco_model {values}", text)
    text, swapped_mmd = re.subn(r"(?m)^(Xmmd .*) mmd$", r"\1 mmd_model", text)
    if (removed, swapped_vco, swapped_mmd) != (2, 1, 1):
        raise BenchError("the top's coil, buffer, oscillator or divider instance is not where expected")
    return text


def loop_deck(context, kind, band, start, ref_delay, stop, model=None, nodes=None, name=None, lin=0,
              guess=None):
    """A closed-loop deck: 'settle' with the oscillator and divider models, else transistors.

    start holds the filter's node voltages, and REF's first edge begins at ref_delay. guess
    gives node voltages as a .nodeset for the operating point."""
    pins = dict(zip(["b0", "b1", "b2", "b3"], band_pins(band)))
    pins.update({f"t{bit}": (TRIM >> bit) & 1 for bit in range(5)})
    pins.update({f"s{bit}": (SCALE >> bit) & 1 for bit in range(3)})
    pins["hold"] = 0
    pins["lin"] = lin

    top = (ROOT / "circuits" / "pll.sp").read_text()
    saved = ["v(ref)", "v(div)", "v(vtune)", "v(xpll.cp)", "v(xpll.xlf.c1top)", "i(vdda)"]
    if kind == "settle":
        top = model_top(top, model)
        levels = [BEHAVIOURAL / "vco_model.sp", BEHAVIOURAL / "mmd_model.sp"]
        logic = LOGIC_MODEL.format(image="loop_logic_model", nint=NINT, frac=FRAC)
        step = MODEL_STEP
        kick = ""
        load = "* outputs left open by the absent buffer\nROUTP outp 0 1meg\nROUTN outn 0 1meg"
        osdi = f"pre_osdi {compile_model(context, 'edge_guard')}"
        options = SETTLE_OPTIONS + (SETTLE_BYPASS if guess else "")
        saved.append("v(xpll.tp)")
    else:
        levels = [ROOT / "circuits" / "mmd.sp"]
        logic = LOGIC_TRANSISTORS.format(image="requant2_cosim", nint=NINT, frac=FRAC,
                                         release=RESET_RELEASE, ramp=RESET_RELEASE + 100e-12)
        step = CYCLE_STEP_TIME
        kick = " ".join([f"v(xpll.{flop})=0" for flop in LINEAR_FLOPS]
                        + [f"v(xpll.{node})={value:.5f}" for node, value in (nodes or {}).items()])
        load = "* output load across the buffer\nCLOAD outp outn 200f"
        osdi = ""
        options = CYCLE_OPTIONS
        saved += ["v(xpll.tp)", "v(xpll.tn)"]
        saved += [f"v(xpll.{node})" for node in (nodes or {}) if node not in ("tp", "tn")]
    preset = {"vtune", "xpll.cp", "xpll.xlf.c1top", "xpll.xpfd.uq", "xpll.xpfd.dq"}
    preset |= {f"xpll.{node}" for node in (nodes or {})}
    if kind != "settle":
        preset |= {f"xpll.{flop}" for flop in LINEAR_FLOPS}
    top_file = context.folder / f"top_{kind}.sp"
    top_file.write_text(top)

    return DeckTemplate((DECKS / "loop.sp").read_text()).substitute(
        header=context.header, netlist=context.netlist,
        levels="\n".join(f".include {path}" for path in levels),
        top=top_file, controls=tie_lines(pins), logic=logic, load=load,
        vtune=f"{start['vtune']:.5f}", cp=f"{start['cp']:.5f}", c1top=f"{start['c1top']:.5f}",
        kick=kick, options=options + nodeset_lines(guess, preset), osdi=osdi, saved=" ".join(saved),
        ref_delay=f"{ref_delay:.5e}", step=f"{step:.3e}", stop=f"{stop:.5e}",
        raw=f"{name or kind}.raw")


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    lines = log.splitlines()
    heading = [index for index, line in enumerate(lines) if line.startswith("Initial Transient Solution")]
    if len(heading) != 1:
        raise BenchError("the log holds no single initial transient solution")
    values = {}
    table = iter(lines[heading[0] + 1:])
    for line in table:
        if line.split() == ["Node", "Voltage"]:
            break
    else:
        raise BenchError("the initial transient solution has no node table")
    next(table, None)
    for line in table:
        parts = line.split()
        if len(parts) != 2:
            break
        try:
            value = float(parts[1])
        except ValueError:
            raise BenchError(f"unparsed line in the initial transient solution: {line!r}") from None
        if "#" not in parts[0]:
            values[parts[0]] = value
    if not values:
        raise BenchError("the initial transient solution lists no node")
    return values


def nodeset_lines(guess, preset):
    """A .nodeset card of the guessed voltages, leaving out the nodes that the deck presets."""
    items = [f"v({node})={value:.6g}" for node, value in (guess or {}).items() if node not in preset]
    if not items:
        return ""
    rows = [" ".join(items[index:index + 8]) for index in range(0, len(items), 8)]
    return "\n* start the operating point near a known solution\n.nodeset " + "\n+ ".join(rows)


def first_edge(context, kind, band, start, model=None, nodes=None, lin=0, guess=None):
    """Time of the first DIV edge, from a run with no REF that stops at that edge, and how
    far VTUNE and the oscillator's preset nodes moved while the tank started."""
    name = f"{kind}_probe"
    text = loop_deck(context, kind, band, start, 1.0, PROBE_LENGTH, model, nodes, name, lin, guess)
    text = text.replace(".control", f".meas tran div_first when v(div)={context.vdd / 2:.4f} rise=1\n"
                        ".option autostop\n.control", 1)
    log = context.run(name, text)
    edge = measures(log, ["div_first"])["div_first"]
    guess = operating_point(log)
    if kind == "settle":
        return edge, {}, guess

    vectors = loopmeasure.read_raw(context.folder / f"{name}.raw")
    inside = (vectors["time"] >= max(edge - STARTUP_WINDOW, STARTUP_SKIP)) & (vectors["time"] <= edge)
    if edge < 2 * STARTUP_SKIP or not np.any(inside):
        raise BenchError(f"the transistor run's first DIV edge at {edge * 1e9:.2f} ns comes before "
                         f"its start-up window ends")
    moved = {"vtune": float(np.mean(vectors["v(vtune)"][inside])) - start["vtune"]}
    for node, value in (nodes or {}).items():
        if node not in ("tp", "tn"):
            moved[node] = float(np.mean(vectors[f"v(xpll.{node})"][inside])) - value
    return edge, moved, guess


def run_loop(context, kind, band, start, lead, length, model=None, nodes=None, lin=0, guess=None):
    """Run a loop deck with REF's first edge lead after the first DIV edge, and return its
    waveforms, edges and modulus log. guess starts the probe's operating point."""
    edge, moved, guess = first_edge(context, kind, band, start, model, nodes, lin, guess)

    # The tank's start shifts the averages of VTUNE and of the oscillator's AC-coupled
    # nodes, which then relax over hundreds of ns. Each starts short of its locked
    # level by the shift seen in the probe, so that it lands there once the tank swings.
    if moved:
        start = dict(start, vtune=start["vtune"] - moved["vtune"])
        nodes = {node: value - moved.get(node, 0.0) for node, value in nodes.items()}
    ref_delay = edge + lead - 100e-12
    text = loop_deck(context, kind, band, start, ref_delay, ref_delay + length, model, nodes, lin=lin,
                     guess=guess)
    context.run(kind, text)
    vectors = loopmeasure.read_raw(context.folder / f"{kind}.raw")
    log = context.folder / MODULUS_LOG
    shutil.copy(log, context.folder / f"{kind}_moduli.log")
    half = context.vdd / 2
    vectors["ref_edges"] = loopmeasure.rising_edges(vectors["time"], vectors["v(ref)"], half)
    vectors["div_edges"] = loopmeasure.rising_edges(vectors["time"], vectors["v(div)"], half)
    vectors["log"] = loopmeasure.read_modulus_log(log)
    if vectors["ref_edges"].size == 0:
        raise BenchError(f"the {kind} run placed no REF edge")
    if vectors["div_edges"].size == 0 or abs(vectors["div_edges"][0] - vectors["log"][0][0]) > loopmeasure.LOG_MATCH:
        raise BenchError(f"the {kind} run's first DIV edge is not the requantizer's first")
    return vectors


# Settling run and its judgement

def first_period(vectors, log):
    """Modulus of the period from the first logged DIV edge to the next, from the model's phase."""
    div = vectors["div_edges"]
    if div.size < 2 or abs(div[0] - log[0][0]) > loopmeasure.LOG_MATCH:
        raise BenchError("the settling run's first DIV edge is not the first logged one")
    phase = np.interp(div[:2], vectors["time"], vectors["v(xpll.tp)"])
    cycles = phase[1] - phase[0]
    if abs(cycles - round(cycles)) > 0.05:
        raise BenchError(f"the first DIV period holds {cycles:.3f} oscillator cycles")
    return int(round(cycles))


def trajectory(ref_edges, div_edges, log, first):
    """Corrected REF-to-DIV offset of each DIV edge from the first logged one on, with the
    running sum t counted from that edge."""
    times, moduli = log
    start = int(np.argmin(np.abs(div_edges - times[0])))
    if abs(div_edges[start] - times[0]) > loopmeasure.LOG_MATCH:
        raise BenchError("the first logged DIV edge is missing from the waveform")
    div = div_edges[start:]
    periods = loopmeasure.period_moduli(div, times, moduli, MMD_LATENCY)
    periods[0] = first
    return loopmeasure.corrected_offsets(ref_edges, div, periods, NINT, FRAC, FREF)


def judge_settling(vectors):
    log_times, log_moduli = vectors["log"]
    return loopmeasure.judge(vectors["ref_edges"], vectors["div_edges"], log_times, log_moduli,
                             vectors["time"], vectors["v(vtune)"], NINT, FRAC, FREF,
                             MMD_LATENCY, start=vectors["ref_edges"][0])


def end_state(vectors):
    """Filter voltages at the settling run's last REF edge."""
    edge = vectors["ref_edges"][-1]
    return {name: float(np.interp(edge, vectors["time"], vectors[vector]))
            for name, vector in (("vtune", "v(vtune)"), ("cp", "v(xpll.cp)"),
                                 ("c1top", "v(xpll.xlf.c1top)"))}


# Loop model from this bench's own runs

def model_parameters(context, fit, filter_elements, oscillator_capacitance, pump):
    """Parameters of the loop model, with the oscillator's VTUNE load taken out of the pump's
    charge once a cycle."""
    offsets, charges, overlap = pump[:3]
    low, high = window(context)
    grid = np.linspace(low - 0.2, high + 0.2, 13)
    table = np.array([fit.at(value) for value in grid])[None, :]
    slope_up = (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
    slope_down = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    load = fit.load_current / FREF
    return loop_model.Parameters(
        fref=FREF, pump_offset=offsets, pump_charge=charges - load, icp_up=slope_up,
        icp_dn=slope_down, overlap=overlap, table_trim=TRIM, table_scale=SCALE, trim_step=0.0,
        r1=filter_elements["r1"], c1=filter_elements["c1"], c2=filter_elements["c2"],
        r3=filter_elements["r3"], c3=filter_elements["c3"] + oscillator_capacitance,
        band_vtune=grid, band_frequency=table, vdd=context.vdd, vmid=vmid(context),
        window=window(context), latency=MMD_LATENCY,
        source=f"loop bench at {context.corner}: settled oscillator, filter AC fit, pump curve run")


def model_trajectory(parameters, state, moduli, first, cycles):
    """Corrected offsets of the model, in the sign of the transistor runs (REF less DIV)."""
    run = loop_model.run(parameters, moduli, state, 0, cycles=cycles, first_periods=[first])
    return -run.vco_error(RATIO, FREF)


# Ten cycles on transistors, started in lock

def cycle_nodes(fit):
    """The oscillator's inner nodes at their settled averages, and the tank preset so that
    the coil starts with its full current, as at a zero crossing of the running tank."""
    if "xvco.vcm" not in fit.nodes:
        raise BenchError("the settled run has no tank common mode (vcm)")
    if not 0 < fit.kick < 0.5:
        raise BenchError(f"the coil's peak voltage {fit.kick:.3f} V is not a usable preset")
    nodes = dict(fit.nodes)
    nodes["tp"] = nodes["xvco.vcm"] + fit.kick / 2
    nodes["tn"] = nodes["xvco.vcm"] - fit.kick / 2
    return nodes


def divider_solution(context, nodes):
    """Operating point of the divider with the tank held at its preset."""
    deck = DeckTemplate((DECKS / "mmd_op.sp").read_text()).substitute(
        header=context.header, netlist=context.netlist, mmd=ROOT / "circuits" / "mmd.sp",
        tp=f"{nodes['tp']:.5f}", tn=f"{nodes['tn']:.5f}")
    return operating_point(context.run("mmd_op", deck))


def probe_guess(oscillator, pump, divider):
    """The transistor loop's operating point pieced together from smaller runs: oscillator,
    bias and buffer from the polishing run, PFD and pump from the pump curve in the cycles'
    PFD mode, and the divider from its own run."""
    parts = [
        (oscillator, ("xvco.", "xbias.", "xbuf.", "xcoil."), BIAS_NODES, ("outp", "outn")),
        (pump, ("xpfd.", "xcp."), ("up", "upb", "dn", "dnb"), ("early", "pwin", "refck")),
        (divider, ("xmmd.",), (), ("div",)),
    ]
    guess = {}
    for solution, inner, local, top in parts:
        if not solution:
            raise BenchError("a run that the transistor probe starts from gave no solution")
        for node, value in solution.items():
            if node.startswith(inner) or node in local:
                guess[f"xpll.{node}"] = value
            elif node in top:
                guess[node] = value
    return guess


def step_correction(measured, with_step, without_step, tail=3):
    """How far the loop took back a phase step over the cycles, in the transistors and the model.

    Each is the change of the corrected offset from the first cycle to the mean of the last
    tail cycles, less the change that the model shows from the same state without the step,
    which the requantizer's charge alone makes in so few cycles."""
    runs = [np.asarray(values, dtype=float) for values in (measured, with_step, without_step)]
    count = runs[0].size
    if count < tail + 1 or any(values.shape != (count,) for values in runs):
        raise BenchError("the cycles' trajectories are too short or differ in length")
    if not all(np.all(np.isfinite(values)) for values in runs):
        raise BenchError("a trajectory of the cycles holds a value that is not finite")
    changes = [float(np.mean(values[-tail:]) - values[0]) for values in runs]
    return changes[0] - changes[2], changes[1] - changes[2]


def corrects_step(correction, step, intended):
    """The step went in with its intended sign and the loop moved against it."""
    values = (correction, step, intended)
    if not all(math.isfinite(value) for value in values) or intended == 0:
        raise BenchError(f"the step or its correction is not a usable number: {values}")
    return bool(np.sign(step) == np.sign(intended) and np.sign(correction) == -np.sign(intended))


def check_sequence(reference, other, count):
    """The first count logged moduli of two runs must agree, since both start from the
    requantizer's own start-up."""
    first, second = reference[1][:count], other[1][:count]
    if first.size < count or second.size < count or np.any(first != second):
        raise BenchError(f"the transistor run's moduli {second.tolist()} differ from the "
                         f"settling run's {first.tolist()}")


# Benches

class CpuClock:
    """CPU seconds of this process and its simulations, by part of the bench."""

    def __init__(self):
        self.parts = {}
        self.last = self.now()

    @staticmethod
    def now():
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime

    def mark(self, part):
        now = self.now()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.last
        self.last = now

    def watch(self, context):
        """Report the CPU, time points and iterations of every ngspice run of the context."""
        run = context.run

        def timed(name, text):
            before = self.now()
            log = run(name, text)
            line = f"{name}.sp took {self.now() - before:.1f} CPU s"
            # Count only this bench's own decks, which end with one whole report. The
            # oscillator bench's runs report each of their cases.
            if "rusage all" in text:
                counts = run_counts(log)
                line += (f", {counts['timepoints']} time points, {counts['rejected']} rejected, "
                         f"{counts['iterations']} iterations")
            progress(line)
            return log

        context.run = timed


def run_counts(log):
    """Transient time points, rejected points and iterations from an ngspice rusage report."""
    counts = {}
    for key, label in (("iterations", "Transient iterations"), ("timepoints", "Transient timepoints"),
                       ("rejected", "Rejected timepoints")):
        found = re.findall(rf"(?m)^{label} = (.*)$", log)
        if len(found) != 1 or not re.fullmatch(r"\s*\d+\s*", found[0]):
            raise BenchError(f"the log holds no single usable '{label}' line")
        counts[key] = int(found[0])
    return counts


def lock_vtune(context, fit):
    """VTUNE at which the settled oscillator runs at the target, inside the window."""
    vtune = fit.vtune + (TARGET_HZ - fit.frequency) / fit.gain
    low, high = window(context)
    if not low <= vtune <= high:
        raise BenchError(f"band {fit.band} needs VTUNE {vtune:.3f} V, outside {low:.2f} to {high:.2f} V")
    return vtune


def presets(context):
    """Band, settled oscillator, filter and pump at the corner."""
    band, short = find_band(context)
    guess = vmid(context) + (TARGET_HZ - short) / GAIN_GUESS
    fit = settled_oscillator(context, band, guess)
    fit = polished_oscillator(context, fit, lock_vtune(context, fit))
    vtune = lock_vtune(context, fit)
    elements, capacitance = filter_values(context, band, vtune)
    cp = vtune + fit.load_current * elements["r3"]
    pump = pump_curve(context, cp)
    progress(f"preset band {band}, VTUNE {vtune:.4f} V, Kvco {fit.gain / 1e6:.1f} MHz/V, "
             f"{(fit.at(vmid(context)) - short) / 1e6:+.2f} MHz once settled")
    return band, short, fit, vtune, elements, capacitance, pump


def settling_run(context, band, fit, vtune, elements, capacitance):
    """The loop on the oscillator and divider models from a 1 ns REF step."""
    compile_logic(context, "loop_logic_model", LOGIC_SOURCES + [BEHAVIOURAL / "loop_logic_model.sv"])
    cp = vtune + fit.load_current * elements["r3"]
    start = {"vtune": vtune, "cp": cp, "c1top": cp}
    model = {"fcentre": fit.frequency, "kvco": fit.gain, "curvature": fit.curvature,
             "vcentre": fit.vtune, "cin": capacitance, "iload": fit.load_current}
    return run_loop(context, "settle", band, start, REF_STEP,
                    (SETTLE_CYCLES + 0.5) / FREF, model=model, lin=SETTLE_LIN)


def quiet_state(parameters, vectors, ref_edge, div_edge):
    """The model's state at ref_edge from the filter's voltages before either edge's pulse."""
    end = min(ref_edge, div_edge) - QUIET_GUARD
    start = end - QUIET_WINDOW
    time = vectors["time"]
    if start < time[0] or end > time[-1]:
        raise BenchError(f"the run holds no quiet window from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    means = [float(loopmeasure.window_means(time, vectors[vector], np.array([start, end]))[0])
             for vector in ("v(xpll.cp)", "v(xpll.xlf.c1top)", "v(vtune)")]
    return loop_model.state_from_quiet(parameters, *means, offset=float(div_edge - ref_edge),
                                       at=float((start + end) / 2 - ref_edge))


def model_comparison(context, settle, parameters, first):
    """Largest gap between the model's corrected offsets and the settling run's, in % of the step."""
    _, measured = trajectory(settle["ref_edges"], settle["div_edges"], settle["log"], first)
    state = quiet_state(parameters, settle, settle["ref_edges"][0], settle["div_edges"][0])
    predicted = model_trajectory(parameters, state, settle["log"][1], first, SETTLE_CYCLES)
    count = min(measured.size, predicted.size, SETTLE_CYCLES)
    return loopmeasure.trajectory_error(measured[:count], predicted[:count], REF_STEP), measured


def ten_cycles(context, band, fit, settle, phase, first, parameters, pump_solution, shift=0.0):
    """Ten reference cycles on transistors from the settling run's end, with a phase step.

    phase is the corrected REF-less-DIV offset of the lock in the cycles' PFD mode, and
    the model's pump table is that mode's curve moved by shift towards zero offset.
    pump_solution is the operating point of that mode's pump curve run."""
    compile_logic(context, "requant2_cosim", LOGIC_SOURCES)
    start = end_state(settle)
    lead = phase + CYCLE_STEP
    nodes = cycle_nodes(fit)
    guess = probe_guess(fit.solution, pump_solution, divider_solution(context, nodes))
    cycles = run_loop(context, "cycles", band, start, lead, (CYCLES + 0.5) / FREF,
                      nodes=nodes, lin=CYCLE_LIN, guess=guess)

    # the requantizer starts at reset release, so its sequence is the settling run's
    log_times, log_moduli = cycles["log"]
    after = log_times > RESET_RELEASE
    log = (log_times[after], log_moduli[after])
    check_sequence(settle["log"], log, CYCLES + 1)
    times, offsets = trajectory(cycles["ref_edges"], cycles["div_edges"], log, first)
    if offsets.size < CYCLES + 1 or abs(cycles["ref_edges"][0] - times[0] - lead) > 1e-9:
        raise BenchError("the transistor run's first REF edge is not paired with its first DIV edge")
    offsets = offsets[:CYCLES + 1]

    # count oscillator cycles in every DIV period from the first logged edge on
    start_index = int(np.argmin(np.abs(cycles["div_edges"] - log[0][0])))
    if start_index != 0:
        raise BenchError("a DIV edge came before the requantizer's first")
    div = cycles["div_edges"][:CYCLES + 1]
    periods = loopmeasure.period_moduli(div, *log, MMD_LATENCY)
    periods[0] = first
    crossings = loopmeasure.rising_edges(cycles["time"], cycles["v(xpll.tp)"] - cycles["v(xpll.tn)"], 0.0)
    miscounts = loopmeasure.count_errors(crossings, div, periods)

    ref = cycles["ref_edges"]
    span = (crossings >= ref[0]) & (crossings <= ref[CYCLES])
    inside = crossings[span]
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    mean_vtune = float(np.mean(loopmeasure.window_means(cycles["time"], cycles["v(vtune)"], ref[:CYCLES + 1])))
    ripple = loopmeasure.twice_frequency_ripple(cycles["time"], cycles["v(vtune)"], inside)
    power = loopmeasure.mean_power(cycles["time"], cycles["i(vdda)"], context.vdd,
                                   ref[CYCLES] - POWER_WINDOW, ref[CYCLES])
    # the model from the same state and with the same moduli, with the step and without it
    edge = cycles["ref_edges"][0]
    quiet = quiet_state(parameters, cycles, edge, div[0])
    step = offsets[0] - phase
    predicted = {}
    for name, offset in (("step", div[0] - edge - shift), ("level", div[0] - edge - shift + step)):
        state = dataclasses.replace(quiet, offset=float(offset))
        predicted[name] = model_trajectory(parameters, state, log[1], first, CYCLES + 1)[:CYCLES + 1]

    return {
        "cycles": cycles, "offsets": offsets, "predicted": predicted, "miscounts": miscounts, "log": log,
        "step": step,
        "frequency_error": frequency - fit.at(mean_vtune), "ripple": ripple, "power": power,
    }


def run(context):
    """Settling run on the models, then ten reference cycles on transistors."""
    clock = CpuClock()
    clock.watch(context)
    band, short, fit, vtune, elements, capacitance, pump = presets(context)
    clock.mark("presets")

    settle = settling_run(context, band, fit, vtune, elements, capacitance)
    result = judge_settling(settle)
    first = first_period(settle, settle["log"])
    clock.mark("settle")

    parameters = model_parameters(context, fit, elements, capacitance, pump)
    model_error, measured = model_comparison(context, settle, parameters, first)
    phase = float(np.mean(measured[-SETTLE_WINDOW:]))
    clock.mark("model")

    # Move the lock by the shift between the two modes' curves, when the cycles run with LIN high
    shift, cycle_parameters, pump_solution = 0.0, parameters, pump[3]
    if CYCLE_LIN != SETTLE_LIN:
        cp = end_state(settle)["cp"]
        linear = pump_curve(context, cp, lin=CYCLE_LIN, centre=LINEAR_CENTRE, name="pump_curve_lin")
        load = fit.load_current / FREF
        shift = lock_offset(linear[0], linear[1], load) - lock_offset(pump[0], pump[1], load)
        cycle_parameters = model_parameters(context, fit, elements, capacitance,
                                            (linear[0] - shift, linear[1], linear[2]))
        pump_solution = linear[3]
        progress(f"LIN {CYCLE_LIN} locks {shift * 1e12:+.0f} ps from LIN {SETTLE_LIN} by the pump curves")

    cycles = ten_cycles(context, band, fit, settle, phase - shift, first, cycle_parameters,
                        pump_solution, shift)
    step = cycles["step"]
    correction, correction_model = step_correction(cycles["offsets"], cycles["predicted"]["step"],
                                                   cycles["predicted"]["level"])
    corrected = corrects_step(correction, step, CYCLE_STEP)
    clock.mark("cycles")

    return {
        "band": band,
        "vtune_preset_v": vtune,
        "preset_from_vmid_mv": (vtune - vmid(context)) * 1e3,
        "kvco_mhz_v": fit.gain / 1e6,
        "osc_settled_shift_mhz": (fit.at(vmid(context)) - short) / 1e6,
        "vtune_load_ua": fit.load_current * 1e6,
        "osc_input_pf": capacitance * 1e12,
        "locked": int(result.locked and cycles["miscounts"] == 0 and corrected),
        "settle_locked": int(result.locked),
        "residual_ps": result.residual_ps,
        "vtune_step_mv": result.vtune_step_mv,
        "settle_us": result.settle_us,
        "model_err_pct": model_error,
        "static_phase_ps": phase * 1e12,
        "cycle_lin": CYCLE_LIN,
        "cycle_lock_shift_ps": shift * 1e12,
        "cycle_miscounts": cycles["miscounts"],
        "cycle_step_ps": step * 1e12,
        "cycle_correction_ps": correction * 1e12,
        "cycle_correction_model_ps": correction_model * 1e12,
        "cycle_osc_error_mhz": cycles["frequency_error"] / 1e6,
        "vtune_ripple_2f0_mv": cycles["ripple"] * 1e3,
        "power_mw": cycles["power"] * 1e3,
        **{f"cpu_{part}_s": seconds for part, seconds in clock.parts.items()},
    }


def loop_full(context):
    """The whole transistor loop from the settling run's start, through the settling time."""
    band, _, fit, vtune, elements, _, _ = presets(context)
    compile_logic(context, "requant2_cosim", LOGIC_SOURCES)
    cp = vtune + fit.load_current * elements["r3"]
    start = {"vtune": vtune, "cp": cp, "c1top": cp}
    vectors = run_loop(context, "full", band, start, REF_STEP,
                       (SETTLE_CYCLES + 0.5) / FREF, nodes=cycle_nodes(fit))
    result = judge_settling(vectors)
    end = vectors["ref_edges"][-1]
    power = loopmeasure.mean_power(vectors["time"], vectors["i(vdda)"], context.vdd,
                                   end - POWER_WINDOW, end)
    return {
        "band": band,
        "vtune_preset_v": vtune,
        "locked": int(result.locked),
        "residual_ps": result.residual_ps,
        "vtune_step_mv": result.vtune_step_mv,
        "settle_us": result.settle_us,
        "vtune_end_v": end_state(vectors)["vtune"],
        "power_mw": power * 1e3,
    }
