"""Model bench"""
import argparse
import inspect
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402
import loopmeasure  # noqa: E402
import noise  # noqa: E402
import pump_scale  # noqa: E402
import requant  # noqa: E402
import spectra  # noqa: E402
from benchlib import BenchError, DeckTemplate, band_pins, measures, progress, tie_lines  # noqa: E402

FREF = 100e6
FRAC_BITS = 16
RANGE_HZ = (2.34e9, 2.46e9)

# Fractional spur runs: 2^17 cycles give 763 Hz bins, on which every line of a
# 2^16-cycle pattern falls exactly.
SETTLE_CYCLES = 2048
RECORD_CYCLES = 1 << 17
IN_BAND_HZ = (1.4e3, 1.0e6)
FLOOR_BINS = 65
LINE_DB = 13.0

LINEAR = "linear"
TRISTATE = "tristate"


# Frequency words

def word_for(frequency):
    """Nint and FRAC of the word nearest a frequency, Nint 23 below 2.40 GHz."""
    ratio = frequency / FREF
    nint = 23 if ratio < 24 else 24
    frac = round((ratio - nint) * (1 << FRAC_BITS))
    if frac == 1 << FRAC_BITS:
        nint, frac = nint + 1, 0
    return nint, frac


def word_frequency(nint, frac):
    return (nint + frac / (1 << FRAC_BITS)) * FREF


def frequency_words():
    """The 64 words of the spur table, sorted by frequency.

    Words close to a multiple of the reference put the fractional spur itself
    in band, and words close to half, a third or a quarter of it put its
    second to fourth harmonic there, so most words sit near those points.
    """
    targets = []

    # within 1 MHz of 2.40 GHz
    for offset in (2e3, 10e3, 50e3, 150e3, 300e3, 500e3, 700e3, 990e3):
        targets += [2.4e9 - offset, 2.4e9 + offset]

    # near half the reference
    for centre in (2.35e9, 2.45e9):
        for offset in (5e3, 100e3, 400e3, 900e3):
            targets += [centre - offset, centre + offset]

    # near a third and a quarter of the reference
    for centre in (2.3e9 + 2 / 3 * FREF, 2.4e9 + FREF / 3, 2.375e9, 2.425e9):
        for offset in (20e3, 300e3):
            targets += [centre - offset, centre + offset]

    # spread over the range
    targets += list(np.linspace(2.3413e9, 2.4587e9, 16))

    words = sorted({word_for(target) for target in targets}, key=lambda word: word_frequency(*word))
    if len(words) != 64:
        raise BenchError(f"the word list holds {len(words)} distinct words, not 64")
    return words


# Spur measurement

@dataclass
class Spur:
    level_dbc: float
    offset_hz: float
    line: bool


def in_band_spur(errors, frequency, fref=FREF, band=IN_BAND_HZ, threshold_db=LINE_DB):
    """The highest in-band line of the oscillator's phase; with no line found, the highest peak, as a bound.

    errors is the oscillator's timing error at each reference cycle in s. The
    whole record is one Hann periodogram, so its bins are fref over its length
    apart, and a sinusoidal error of amplitude a reads 20 log10(pi f a) dBc.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 8 * FLOOR_BINS:
        raise BenchError(f"the timing error record has shape {errors.shape}, too short for a floor")
    if not np.all(np.isfinite(errors)):
        raise BenchError("the timing error record holds values that are not finite")
    if not (math.isfinite(frequency) and frequency > 0):
        raise BenchError(f"output frequency {frequency!r} is not positive")
    phase = 2 * np.pi * frequency * (errors - errors.mean())
    try:
        found = spectra.peaks(phase, fref, band=band, segment=errors.size, min_segments=1,
                              lowest_bins=1, floor_bins=FLOOR_BINS)
    except spectra.SpectrumError as error:
        raise BenchError(f"spur search: {error}") from None
    lines = [line for line in found if line.excess_db >= threshold_db]
    best = max(lines or found, key=lambda line: line.level)
    return Spur(spectra.phase_dbc(best.level), best.frequency, bool(lines))


def worst(results):
    """The entry with the highest spur level from (key, Spur) pairs."""
    results = list(results)
    if not results:
        raise BenchError("no spur result to pick the worst from")
    for key, spur in results:
        if not math.isfinite(spur.level_dbc):
            raise BenchError(f"spur of {key} is not finite")
    return max(results, key=lambda item: item[1].level_dbc)


# Model runs

def band_for(parameters, frequency):
    """The band that reaches a frequency nearest VMID, as the band search picks it."""
    distances = [abs(loop.vtune_for(parameters, band, frequency) - parameters.vmid)
                 for band in range(parameters.bands)]
    return int(np.argmin(distances))


def locked_run(parameters, nint, frac, moduli, linear):
    """The oscillator's timing error over the record, run from lock with a word's moduli."""
    ratio = nint + frac / (1 << FRAC_BITS)
    band = band_for(parameters, ratio * parameters.fref)
    scale = pump_scale.pump_scale(nint, frac)
    state = loop.settled_state(parameters, band, ratio, scale=scale, linear=linear)
    cycles = SETTLE_CYCLES + RECORD_CYCLES + 2
    trajectory = loop.run(parameters, moduli, state, band, cycles=cycles, first_periods=[nint],
                          scale=scale, linear=linear)
    errors = trajectory.vco_error(ratio, parameters.fref)[SETTLE_CYCLES:SETTLE_CYCLES + RECORD_CYCLES]
    if errors.size != RECORD_CYCLES:
        raise BenchError(f"word {nint}+{frac}: {errors.size} DIV edges recorded, "
                         f"{RECORD_CYCLES} needed")
    return errors, trajectory


def word_spur(parameters, nint, frac, moduli, linear=False):
    """In-band spur of one word, run from lock with its modulus sequence."""
    errors, _ = locked_run(parameters, nint, frac, moduli, linear)
    return in_band_spur(errors, word_frequency(nint, frac), parameters.fref)


def extended(points, offsets, charges):
    """A curve read at points, carried on beyond its ends at its end slopes."""
    values = np.interp(points, offsets, charges)
    low = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    high = (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
    values = np.where(points < offsets[0], charges[0] + low * (points - offsets[0]), values)
    return np.where(points > offsets[-1], charges[-1] + high * (points - offsets[-1]), values)


def bend_residual(sweep, offsets, charges, centre):
    """Charge of a curve about centre + sweep less its least-squares line over the sweep, and that line's slope."""
    sweep = np.asarray(sweep, dtype=float)
    charge = extended(centre + sweep, np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float))
    slope, intercept = np.polyfit(sweep, charge, 1)
    if not slope > 0:
        raise BenchError(f"the pump curve's slope over the sweep reads {slope!r}")
    return charge - slope * sweep - intercept, float(slope)


def spur_estimate(parameters, nint, frac, moduli, linear=False):
    """Linear-loop estimate of a word's in-band spur from the pump curve's bend alone.

    T_vco t[n], less what the loop tracks, sweeps the PFD offset about its
    lock point. The curve's departure from its line over that sweep is a
    charge error, which reaches the output as pump noise does. The
    quantization noise itself is left out, so the bend's lines stand on their
    own floor. It only ranks curves, at a third of a model run's cost.
    """
    ratio = nint + frac / (1 << FRAC_BITS)
    band = band_for(parameters, ratio * parameters.fref)
    scale = pump_scale.pump_scale(nint, frac)
    state = loop.settled_state(parameters, band, ratio, scale=scale, linear=linear)
    icp = noise.pump_gain(parameters, linear) * scale / parameters.table_scale
    point = noise.LoopPoint(icp, loop.oscillator_gain(parameters, band, state.vtune), ratio,
                            parameters.fref)
    record = np.asarray(moduli[SETTLE_CYCLES:SETTLE_CYCLES + RECORD_CYCLES], dtype=float)
    if record.size != RECORD_CYCLES:
        raise BenchError(f"word {nint}+{frac}: {record.size} moduli for the estimate, "
                         f"{RECORD_CYCLES} needed")

    # Offset sweep at the PFD
    running = np.cumsum(record - ratio)
    frequency = np.fft.rfftfreq(RECORD_CYCLES, 1 / parameters.fref)
    closed, error = noise.transfers(parameters, point, frequency[1:])
    closed, error = np.concatenate(([1.0], closed)), np.concatenate(([0.0], error))
    divider = (running - running.mean()) / (ratio * parameters.fref)
    sweep = np.fft.irfft(np.fft.rfft(divider) * error, RECORD_CYCLES)

    # Bend as an input timing error, through the closed loop
    offsets, charges = parameters.pump_tables(linear)
    residual, slope = bend_residual(sweep, offsets, charges, state.offset)
    timing = np.fft.irfft(np.fft.rfft(residual / slope) * closed, RECORD_CYCLES)
    return in_band_spur(timing, word_frequency(nint, frac), parameters.fref)


def word_moduli(nint, frac):
    """SR2 moduli for one spur run."""
    count = SETTLE_CYCLES + RECORD_CYCLES + 16
    moduli = requant.fast_moduli(nint, frac, count).astype(np.int64) + nint
    if moduli.shape != (count,):
        raise BenchError(f"the requantizer gave {moduli.shape} moduli for word {nint}+{frac}, "
                         f"{count} asked")
    return moduli


# Filter and oscillator input from the netlist

FILTER_PORTS = ("CP", "VTUNE", "HOLD", "VMID", "VSS")
AC_HZ = 1e6
# The elements alone leave out the resistors' own capacitance, which shows by 10 MHz
CHECK_HZ = (1e5, 1e6, 1e7)
CHECK_TOLERANCE = (0.03, 0.03, 0.1)
INPUT_BAND = 7


def netlist_text(path, depth=0):
    """A netlist with its .include lines replaced by the files they name."""
    path = Path(path)
    if depth > 8:
        raise BenchError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    parts = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"(?i)^\s*\.include\s+[\"']?([^\"'\s]+)", line)
        if match:
            included = Path(match[1])
            parts.append(netlist_text(included if included.is_absolute() else path.parent / included,
                                      depth + 1))
        else:
            parts.append(line)
    return "\n".join(parts)


def subckt_cards(text, name):
    """Cards of one subcircuit with continuations joined and comments dropped."""
    cards, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if inside and cards:
                cards[-1] += " " + stripped[1:].strip()
            continue
        words = stripped.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            found = found or inside
            if inside:
                cards.append(stripped)
            continue
        if words[0].lower() == ".ends":
            if inside:
                return cards
            continue
        if inside:
            cards.append(stripped)
    raise BenchError(f"subcircuit {name} {'has no .ends' if found else 'is not in the netlist'}")


@dataclass
class Element:
    name: str
    kind: str
    nodes: tuple
    text: str


def filter_elements(cards):
    """Resistors and capacitors of the loop filter, named by their place in it."""
    header = cards[0].split()
    if [word.upper() for word in header[2:]] != list(FILTER_PORTS):
        raise BenchError(f"loopfilter ports are {header[2:]}, expected {list(FILTER_PORTS)}")
    ports = dict(zip([word.upper() for word in header[2:]], FILTER_PORTS))

    elements = []
    for card in cards[1:]:
        words = card.split()
        first = words[0][0].upper()
        if first == "X":
            model = next((word for word in words[1:] if "sky130_fd_pr__" in word), "")
            if "res_" in model:
                kind = "R"
            elif "cap_" in model:
                kind = "C"
            else:
                continue
            nodes = tuple(words[1:3])
        elif first in "RC":
            kind, nodes = first, tuple(words[1:3])
        else:
            continue
        nodes = tuple(ports.get(node.upper(), node) for node in nodes)
        elements.append(Element(words[0], kind, nodes, card))

    # Sort each element into its place by the nodes it joins
    places = {"C2": [], "R1": [], "C1": [], "R3": [], "C3": []}
    inner = {node for element in elements for node in element.nodes if node not in FILTER_PORTS}
    for element in elements:
        pair = set(element.nodes)
        if element.kind == "C" and pair == {"CP", "VSS"}:
            places["C2"].append(element)
        elif element.kind == "C" and pair == {"VTUNE", "VSS"}:
            places["C3"].append(element)
        elif element.kind == "R" and pair == {"CP", "VTUNE"}:
            places["R3"].append(element)
        elif element.kind == "R" and "CP" in pair and pair & inner:
            places["R1"].append(element)
        elif element.kind == "C" and "VSS" in pair and pair & inner:
            places["C1"].append(element)
        else:
            raise BenchError(f"loopfilter element {element.name} joins {element.nodes}, "
                             "which has no place in the third-order filter")
    for place in ("R1", "R3"):
        if len(places[place]) != 1:
            raise BenchError(f"loopfilter has {len(places[place])} resistors in place of {place}")
    for place in ("C1", "C2", "C3"):
        if not places[place]:
            raise BenchError(f"loopfilter has no capacitor in place of {place}")
    return places


def element_card(element, index):
    """The element between its own test node and ground."""
    words = element.text.split()
    if element.kind == "R" and words[0][0].upper() == "X":
        rest = words[4:] if len(words) > 4 and "sky130_fd_pr__" not in words[3] else words[3:]
        return f"Xe{index} e{index} 0 0 {' '.join(rest)}"
    rest = words[3:]
    return f"{words[0][0]}e{index} e{index} 0 {' '.join(rest)}"


def filter_deck(context, places, band):
    """One AC deck: each filter element alone, the oscillator's VTUNE input, and the whole filter."""
    vmid = (context.vdd - 0.1) / 2
    lines = ["Loop filter and oscillator input by AC", f".include {context.header}",
             f".include {context.netlist}", f"VDDA vdda 0 {context.vdd}"]
    names = []
    for place, elements in places.items():
        for element in elements:
            index = len(names)
            lines += [element_card(element, index), f"Ve{index} s{index} 0 dc 0 ac 1",
                      f"Rs{index} s{index} e{index} 1m"]
            names.append(place)

    # oscillator input at VMID, its tank at its operating point
    pins = dict(zip(["b0", "b1", "b2", "b3"], band_pins(band)))
    lines += [tie_lines(pins),
              "Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias",
              "Xvco vdda 0 vin b0 b1 b2 b3 tp tn ib_vco vco",
              "Xcoil tp tn 0 coil",
              f"Vin vins 0 dc {vmid:.4f} ac 1", "Rin vins vin 1m"]

    # whole filter with the oscillator as its load, driven by a current at CP
    lines += ["Xlf cp vtune 0 vmid 0 loopfilter",
              "Xvco2 vdda 0 vtune b0 b1 b2 b3 tp2 tn2 ib_vco2 vco",
              "Xcoil2 tp2 tn2 0 coil",
              "Xbias2 vdda 0 ib_vco2 ib_div2 ib_buf2 ib_amp2 vmid2 bias",
              "Icp 0 cp dc 0 ac 1",
              f".nodeset v(cp)={vmid:.4f} v(vtune)={vmid:.4f}",
              f"Vhold_dc cpdc 0 {vmid:.4f}", "Rhold_dc cpdc cp 1e9"]
    controls = [".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for index in range(len(names)):
        controls.append(f"let y{index} = -i(ve{index})")
        controls.append(f"print real(y{index}) imag(y{index})")
    controls += ["let yin = -i(vin)", "print real(yin) imag(yin)"]
    for number, frequency in enumerate(CHECK_HZ):
        controls += [f"ac lin 1 {frequency:g} {frequency:g}",
                     f"let z{number} = v(vtune)", f"print real(z{number}) imag(z{number})"]
    controls += [".endc", ".end"]
    return "\n".join(lines + controls) + "\n", names


def complex_prints(log, name):
    values = measures(log, [f"real\\({name}\\)", f"imag\\({name}\\)"])
    return complex(*values.values())


def filter_parameters(context, band=INPUT_BAND):
    """Filter values and the oscillator's VTUNE input at the corner, by AC."""
    cards = subckt_cards(netlist_text(context.netlist), "loopfilter")
    places = filter_elements(cards)
    deck, names = filter_deck(context, places, band)
    log = context.run("filter_ac", deck)

    omega = 2 * np.pi * AC_HZ
    values = {"R1": 0.0, "R3": 0.0, "C1": 0.0, "C2": 0.0, "C3": 0.0}
    for index, place in enumerate(names):
        admittance = complex_prints(log, f"y{index}")
        if place.startswith("R"):
            if admittance.real <= 0:
                raise BenchError(f"filter resistor {place} reads {admittance} S")
            values[place] += 1 / admittance.real
        else:
            if admittance.imag <= 0:
                raise BenchError(f"filter capacitor {place} reads {admittance} S")
            values[place] += admittance.imag / omega
    oscillator = complex_prints(log, "yin").imag / omega
    if not 0.1e-12 < oscillator < 10e-12:
        raise BenchError(f"the oscillator's VTUNE input reads {oscillator * 1e12:.3f} pF")

    figures = {"r1": values["R1"], "c1": values["C1"], "c2": values["C2"],
               "r3": values["R3"], "c3": values["C3"] + oscillator, "c_vco": oscillator}

    # Check the sorted elements against the whole filter's transimpedance
    check = loop.filter_impedance(SimpleNamespace(**figures), 2j * np.pi * np.array(CHECK_HZ))
    for number, (frequency, tolerance) in enumerate(zip(CHECK_HZ, CHECK_TOLERANCE)):
        seen = complex_prints(log, f"z{number}")
        if abs(seen - check[number]) > tolerance * abs(check[number]):
            raise BenchError(f"the filter reads {abs(seen):.4g} Ohm at {frequency:g} Hz, its "
                             f"elements give {abs(check[number]):.4g} Ohm")
    return figures


# Oscillator table

CENTRE_BANDS = (0, 15)
GAIN_BAND = 8
TABLE_SWING = 0.2
TABLE_GRID = 13


def fitted_table(context, centres, gain):
    """A 16-band table from a few band centres and one band's gain.

    centres maps band codes to their frequency at VMID, and gain is the
    GAIN_BAND's Kvco. The bank steps capacitance evenly, so 1/f^2 at VMID is
    fitted as a straight line in the band code. The varactor adds the same
    capacitance per volt in every band, so Kvco follows f^3.
    """
    vmid = (context.vdd - 0.1) / 2
    bands = np.array(sorted(centres))
    frequencies = np.array([centres[band] for band in bands])
    if GAIN_BAND not in centres or len(bands) < 3:
        raise BenchError(f"the band fit needs three centres including band {GAIN_BAND}, "
                         f"got {list(bands)}")
    if not (math.isfinite(gain) and gain > 0) or np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"oscillator bands {list(bands)} read centres {frequencies} and gain {gain}")
    slope, intercept = np.polyfit(bands, 1 / frequencies ** 2, 1)
    inverse = intercept + slope * np.arange(16)
    if np.any(inverse <= 0):
        raise BenchError("the oscillator's band fit does not stay positive")
    everywhere = 1 / np.sqrt(inverse)
    gains = gain * (everywhere / centres[GAIN_BAND]) ** 3
    grid = np.linspace(0.45 - TABLE_SWING, context.vdd - 0.55 + TABLE_SWING, TABLE_GRID)
    table = everywhere[:, None] + gains[:, None] * (grid[None, :] - vmid)
    return grid, table


def oscillator_table(context):
    """VTUNE grid and band frequencies at this corner, from the oscillator bench's runs."""
    import bench_osc
    vmid = (context.vdd - 0.1) / 2
    levels = (vmid - TABLE_SWING, vmid + TABLE_SWING)
    cases = [(band, vmid) for band in CENTRE_BANDS] + [(GAIN_BAND, level) for level in levels]
    points = bench_osc.measure(context, cases, "model_bands", keep_stress=False)
    if len(points) != len(cases):
        raise BenchError(f"the oscillator bench returned {len(points)} points for {len(cases)} cases")
    centres = {band: point.frequency for (band, _), point in zip(cases[:2], points[:2])}
    low, high = points[2].frequency, points[3].frequency
    centres[GAIN_BAND] = 0.5 * (low + high)
    return fitted_table(context, centres, (high - low) / (levels[1] - levels[0]))


# Pump curves

MISMATCH_SEEDS = tuple(range(1, 11))

# Each cycle of the pump bench's session costs 5 to 9 CPU s, so the curve in CI takes five
# offsets instead of the pump bench's eleven to keep the bench within 6 CPU minutes at ss.
CI_CURVE_OFFSETS = np.round(np.linspace(-1e-9, 1e-9, 5), 15)
SLOPE_FROM = 0.3e-9
SPAN = 1.05e-9
NOMINAL_OVERLAP = 262e-12
TRIM_STEP = 0.00621
TABLE_SCALE = 4

# The measured points scatter by 0.1 to 0.3 fC rms about a smooth curve, and
# that scatter alone can set the spur near -45 dBc. The row is judged on the
# curve as measured. A fit that keeps only the bend at zero is printed beside it,
# because part of the scatter follows the pump bench's time step.
SMOOTH_DEGREE = 3
SMOOTH_POINTS = 201
SMOOTH_SCALE = 1e-9


def pump_curve(context, header, mode, offsets=None):
    """The pump bench's trim search and charge curve under one header, in one PFD mode.

    offsets replaces the pump bench's own curve offsets about the settled point.
    """
    try:
        from bench_pump import post_trim_curve as measure
    except ImportError as error:
        raise BenchError(f"the pump bench's post_trim_curve is not available ({error})") from None
    if "mode" in inspect.signature(measure).parameters:
        if offsets is None:
            return measure(context, header, mode=mode)
        return measure(context, header, curve_offsets=offsets, mode=mode)
    if mode == LINEAR:
        raise BenchError("the pump bench's post_trim_curve has no mode, so it cannot measure "
                         "the linear-mode curve")
    return measure(context, header)


def curve_points(curve):
    """Sorted offsets and charges and the trim code of a measured curve."""
    try:
        offsets = np.asarray(curve["offsets_s"], dtype=float)
        charges = np.asarray(curve["charge_c"], dtype=float)
        trim = int(curve["trim"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the pump curve is incomplete ({error})") from None
    if offsets.shape != charges.shape or offsets.ndim != 1 or offsets.size < 5:
        raise BenchError(f"the pump curve has {offsets.shape} offsets and {charges.shape} charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise BenchError("the pump curve holds values that are not finite")
    order = np.argsort(offsets)
    return offsets[order], charges[order], trim


def pump_table(curve):
    """Offsets, charges and the currents of each side from a tri-state curve."""
    offsets, charges, trim = curve_points(curve)
    currents = []
    for side in (offsets >= SLOPE_FROM, offsets <= -SLOPE_FROM):
        if np.count_nonzero(side) < 2:
            raise BenchError(f"the pump curve needs two points beyond {SLOPE_FROM * 1e9:.1f} ns "
                             "on each side")
        currents.append(np.polyfit(offsets[side], charges[side], 1)[0])
    if min(currents) <= 0:
        raise BenchError(f"the pump curve's slopes {currents} are not positive")
    return offsets, charges, currents[0], currents[1], trim


def linear_table(curve):
    """Offsets, charges, slope, trim, the delay D and EARLY's threshold of a linear-mode curve.

    EARLY compares REF with DIV delayed by the first of two matched halves of D,
    so without a measured D the bench takes twice the distance of EARLY's
    threshold before REF.
    """
    offsets, charges, trim = curve_points(curve)
    try:
        centre = float(curve["centre_s"])
        delay = float(curve["linear_delay_s"]) if "linear_delay_s" in curve else -2 * centre
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the linear-mode curve has no EARLY threshold or delay ({error})") from None
    if not (math.isfinite(delay) and 0 < delay < loop.LINEAR_DELAY_LIMIT / FREF):
        raise BenchError(f"the linear-mode delay {delay!r} s is out of range")
    if not -delay < centre < 0:
        raise BenchError(f"EARLY's threshold {centre!r} s lies outside the window of D {delay!r} s")
    slope = np.polyfit(offsets, charges, 1)[0]
    if not slope > 0:
        raise BenchError(f"the linear-mode curve's slope {slope!r} is not positive")
    return offsets, charges, float(slope), trim, delay, centre


def lock_offset(offsets, charges):
    """Offset at which a curve carries no charge, between its points."""
    above = np.nonzero(charges > 0)[0]
    if above.size == 0 or above[0] == 0 or charges[0] >= 0:
        raise BenchError("the pump curve does not cross zero charge")
    index = above[0]
    fraction = -charges[index - 1] / (charges[index] - charges[index - 1])
    return float(offsets[index - 1] + fraction * (offsets[index] - offsets[index - 1]))


def departure_ps(offsets, charges, centre=None):
    """Largest distance of a curve from its least-squares line within SPAN of its lock point,
    in ps of its slope."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    centre = lock_offset(offsets, charges) if centre is None else centre
    inside = np.abs(offsets - centre) <= SPAN
    if np.count_nonzero(inside) < 3:
        raise BenchError("the pump curve has fewer than three points about its lock point")
    slope, intercept = np.polyfit(offsets[inside], charges[inside], 1)
    return float(np.max(np.abs(charges[inside] - slope * offsets[inside] - intercept)) / slope * 1e12)


def smooth_curve(offsets, charges, joint=0.0, degree=SMOOTH_DEGREE, points=SMOOTH_POINTS):
    """A cubic on each side of the joint, meeting there with a free change of slope.

    With no joint (the linear mode, whose bends lie outside the span) a single
    cubic is fitted. Returns the fitted curve on a fine grid over the measured
    span and the rms of the measured points about it, in C.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    sides = (offsets > joint, offsets < joint) if joint is not None else (offsets == offsets,)
    for side in sides:
        if np.count_nonzero(side) < degree + 1:
            raise BenchError(f"the pump curve needs {degree + 1} points on each side of its joint")

    def columns(values):
        scaled = (values - (joint or 0.0)) / SMOOTH_SCALE
        if joint is None:
            return np.array([scaled ** power for power in range(degree + 1)]).T
        above, below = np.maximum(scaled, 0), np.minimum(scaled, 0)
        return np.array([np.ones_like(scaled)] + [above ** power for power in range(1, degree + 1)]
                        + [below ** power for power in range(1, degree + 1)]).T

    solution, *_ = np.linalg.lstsq(columns(offsets), charges, rcond=None)
    residual = float(np.sqrt(np.mean((charges - columns(offsets) @ solution) ** 2)))
    fine = np.linspace(offsets[0], offsets[-1], points)
    return fine, columns(fine) @ solution, residual


def model_parameters(context, filter_values, table, curve, source, smooth=False, mode=TRISTATE):
    """Loop parameters at this corner with one measured curve.

    A linear-mode curve comes with a tri-state curve derived from it, a straight
    line at its slope, which only acquisition uses.
    """
    grid, frequencies = table
    if mode == LINEAR:
        offsets, charges, slope, trim, delay, centre = linear_table(curve)
        if smooth:
            offsets, charges, _ = smooth_curve(offsets, charges, joint=None)
        span = np.linspace(-2e-9, 2e-9, 21)
        pump = dict(pump_offset=span, pump_charge=slope * span, icp_up=slope, icp_dn=slope,
                    linear_offset=offsets, linear_charge=charges, linear_delay=delay,
                    linear_early=centre)
    else:
        offsets, charges, up, down, trim = pump_table(curve)
        if smooth:
            offsets, charges, _ = smooth_curve(offsets, charges)
        pump = dict(pump_offset=offsets, pump_charge=charges, icp_up=up, icp_dn=down)
    try:
        return loop.Parameters(
            fref=FREF, overlap=NOMINAL_OVERLAP, table_trim=trim, table_scale=TABLE_SCALE,
            trim_step=TRIM_STEP, r1=filter_values["r1"], c1=filter_values["c1"],
            c2=filter_values["c2"], r3=filter_values["r3"], c3=filter_values["c3"],
            band_vtune=grid, band_frequency=frequencies, vdd=context.vdd,
            vmid=(context.vdd - 0.1) / 2, window=(0.45, context.vdd - 0.55), source=source, **pump)
    except loop.ModelError as error:
        raise BenchError(f"model parameters ({source}): {error}") from None


def pump_source(context):
    """Whether the netlist's charge pump is an extracted layout or the schematic."""
    text = netlist_text(context.netlist)
    extracted = any(re.search(r"(?i)\bchargepump\b", line) and re.search(r"(?i)created from|extracted", line)
                    for line in text.splitlines() if line.startswith("*"))
    return "extracted layout" if extracted else "schematic"


def curve_summary(curve, mode):
    """Trim, currents and departure of a curve, for the log."""
    if mode == LINEAR:
        offsets, charges, slope, trim, delay, centre = linear_table(curve)
        currents = f"slope {slope * 1e6:.1f} uA, D {delay * 1e9:.2f} ns, EARLY at {centre * 1e12:.0f} ps"
    else:
        offsets, charges, up, down, trim = pump_table(curve)
        currents = f"{up * 1e6:.1f} uA up and {down * 1e6:.1f} uA down"
    scatter = smooth_curve(offsets, charges, joint=0.0 if mode == TRISTATE else None)[2]
    return (f"trim {trim}, {currents}, lock at {lock_offset(offsets, charges) * 1e12:.0f} ps, "
            f"departure {departure_ps(offsets, charges):.1f} ps, scatter about the fit "
            f"{scatter * 1e15:.2f} fC")


# Spur table

@dataclass
class SpurTable:
    mode: str
    label: str
    source: str
    rows: list
    estimated: list
    screened: list
    fitted: Spur = None

    def parameters(self, label):
        return next(entry[2] for entry in self.estimated if entry[0] == label)


# Samples run through the model after the estimate has ranked them
CANDIDATES = 2


def screening_words(words):
    """Words whose fractional spur itself falls in band, where pump mismatch shows first."""
    return [word for word in words if abs(word_frequency(*word) - 2.4e9) <= IN_BAND_HZ[1]]


def spur_table(context, curves, filter_values, table, moduli, words, mode=LINEAR, fitted=False):
    """Rank the samples by estimate on the in-band words, run the leading ones through the
    model there, and every word with the worst of those.

    curves are (label, curve) pairs; an entry labelled nominal is estimated and
    printed but never picked as the worst unless it comes alone. fitted adds
    the worst curve fitted smooth, for comparison.
    """
    source = pump_source(context)
    linear = mode == LINEAR
    screen = screening_words(words)
    if not screen:
        raise BenchError("no word puts its fractional spur in band")

    # Estimate every curve
    estimated = []
    for label, curve in curves:
        parameters = model_parameters(context, filter_values, table, curve,
                                      f"{context.corner}, {mode} pump curve {label} ({source})",
                                      mode=mode)
        word, spur = worst((word, spur_estimate(parameters, *word, moduli[word], linear))
                           for word in screen)
        progress(f"{mode} pump curve {label}: {curve_summary(curve, mode)}, estimated in-band "
                 f"spur {spur.level_dbc:.1f} dBc at {word_frequency(*word) / 1e6:.4f} MHz")
        estimated.append((label, spur, parameters))

    # Run the leading samples through the model
    # With no mismatch sample the nominal curve stands alone
    samples = [entry for entry in estimated if entry[0] != "nominal"] or estimated
    if not samples:
        raise BenchError("no pump curve to take the worst from")
    ranked = sorted(samples, key=lambda entry: (-entry[1].level_dbc, entry[0]))[:CANDIDATES]
    screened = []
    for label, _, parameters in ranked:
        results = [(word, word_spur(parameters, *word, moduli[word], linear)) for word in screen]
        word, spur = worst(results)
        progress(f"{mode} pump curve {label} in the model: worst in-band spur {spur.level_dbc:.1f} dBc "
                 f"at {word_frequency(*word) / 1e6:.4f} MHz")
        screened.append((label, spur, parameters, dict(results)))
    label, _ = worst([(entry[0], entry[1]) for entry in screened])
    _, _, parameters, known = next(entry for entry in screened if entry[0] == label)

    # Every word with the worst curve
    rows = []
    for word in words:
        spur = known[word] if word in known else word_spur(parameters, *word, moduli[word], linear)
        rows.append((word, spur))
    curve = dict(curves)[label]
    offsets, charges, _ = curve_points(curve)
    progress(f"{mode} pump curve {label} (offset ps, charge fC): " + ", ".join(
        f"{offset * 1e12:.1f} {charge * 1e15:.3f}" for offset, charge in zip(offsets, charges)))
    result = SpurTable(mode, label, source, rows, estimated, screened)

    if fitted:
        smooth = model_parameters(context, filter_values, table, curve, f"{context.corner}, {mode} "
                                  f"pump curve {label} fitted ({source})", smooth=True, mode=mode)
        _, result.fitted = worst((word, word_spur(smooth, *word, moduli[word], linear))
                                 for word in screen)
    return result


def print_spur_table(context, result):
    kind = "linear mode (LIN high)" if result.mode == LINEAR else "tri-state mode (LIN low)"
    curve = ("post-trim pump curve without mismatch" if result.label == "nominal"
             else f"worst post-trim pump curve of the mismatch samples: {result.label}")
    progress(f"fractional spurs at {context.corner} (model, {kind}, {curve}, {result.source})")
    progress("  Nint   FRAC   output MHz   spur dBc   offset kHz   kind")
    for (nint, frac), spur in result.rows:
        kind = "line" if spur.line else "floor"
        progress(f"  {nint:4d}  {frac:5d}  {word_frequency(nint, frac) / 1e6:11.4f}  "
                 f"{spur.level_dbc:9.1f}  {spur.offset_hz / 1e3:11.1f}   {kind}")


def spur_figures(result, prefix):
    word, spur = worst(result.rows)
    figures = {f"{prefix}_dbc": spur.level_dbc, f"{prefix}_word_mhz": word_frequency(*word) / 1e6,
               f"{prefix}_offset_khz": spur.offset_hz / 1e3, f"{prefix}_is_line": int(spur.line),
               f"{prefix}_sample": 0 if result.label == "nominal" else int(result.label.split()[-1])}
    if result.fitted is not None:
        figures[f"{prefix}_fitted_dbc"] = result.fitted.level_dbc
    return figures


# Jitter

JITTER_WORD = (24, 6554)
PUMP_RANGE = (200e-6, 400e-6)
FREE_PUMP_RANGE = (20e-6, 2e-3)
WIRE_VTUNE = 20e-15
SEARCH_ITERATIONS = 100
BIAS_POINTS = 8
NOISE_SPAN = "dec 10 1e3 1e10"
FLICKER_AT = 100e3
EDGE_TIME = 200e-12
SPECTRUM_FROM = 10e3

# Eight kicks resolve the near-sinusoidal sensitivity of an LC tank well enough
# for a source that sits 30 dB under the budget, at a third of the run time of 24.
KICKS = 8
KICK_SPACING = 6
KICK_SETTLE = 3
KICK_CHARGE = 5e-15
KICK_WIDTH = 4e-12
# The tank's amplitude is within 1 % of its final value after 12 cycles.
START_CYCLES = 12
STEPS_A_CYCLE = 200

# The oscillator's loads in these decks are the divider's CML cell, with 5 fF
# for the TSPC cell it drives, and the output buffer. The whole divider costs
# eight times the run time and loads the tank only through that first cell.
OSCILLATOR_LOADS = """Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
Xcml vdda 0 tp tn 0 0 modout out1 ib_div div23_cml
Cout1 out1 0 5f
Xbuf vdda 0 tp tn outp outn ib_buf cmlbuf
CLOAD outp outn 200f"""

KICK_DECK = """Oscillator kicked at @{kicks} phases of its cycle, beside a quiet copy
.include @{header}
.include @{netlist}

.subckt kicked_oscillator vdda vtune tp tn b0 b1 b2 b3
Xvco vdda 0 vtune b0 b1 b2 b3 tp tn ib_vco vco
Xcoil tp tn 0 coil
@{loads}
.ends kicked_oscillator

VDDA vdda 0 {vdd}
VTUNE vtune 0 @{vtune}
@{controls}
Xkicked vdda vtune tp tn b0 b1 b2 b3 kicked_oscillator
Xquiet vdda vtune tpq tnq b0 b1 b2 b3 kicked_oscillator

* charge kicks from TN into TP of one copy
Ikick tn tp PWL(@{pulses})

.ic v(tp)=1.0 v(tn)=0.8 v(tpq)=1.0 v(tnq)=0.8
.options method=trap

.control
set filetype=binary
save v(tp) v(tn) v(tpq) v(tnq)
tran @{step} @{stop} 0 @{step}
write osc_kicks.raw
.endc
.end
"""

BIAS_NOISE_DECK = """Oscillator noise at @{points} bias points of its cycle
.include @{header}
.include @{netlist}
.options sparse

VDDA vdda 0 {vdd}
VTUNE vtune 0 @{vtune}
@{controls}
Xvco vdda 0 vtune b0 b1 b2 b3 tp tn ib_vco vco
@{loads}

* hold the tank at a point of its cycle and sense its short-circuit noise current
Vtp tp 0 dc 0.9
Vtn tn 0 dc 0.9
Hp np 0 Vtp 0.5
Hn nn 0 Vtn 0.5
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

.control
@{commands}
.endc
.end
"""

PUMP_NOISE_DECK = """Pump noise in each state that conducts
.include @{header}
.include @{netlist}
.options sparse

VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
@{pump}
@{controls}
VUP up 0 0
VUPB upb 0 {vdd}
VDN dn 0 0
VDNB dnb 0 {vdd}
VLIN lin 0 0
Vcp cp 0 dc @{vmid}
Hcp ncp 0 Vcp 1
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

.control
@{runs}
.endc
.end
"""

REFERENCE_NOISE_DECK = """Reference buffer noise at its switching point
.include @{header}
.include @{netlist}
.options sparse

VDDA vdda 0 {vdd}
Bbias refbias 0 V = @{guess} + V(servo_out)
Vin refsource refbias dc 0 ac 1
RREF refsource ref 50
RDIV div 0 1k
@{pfd}
CREFCK refck 0 20f

* hold REFCK at half the supply at DC only, so that every buffer sits at its switching point
Vhalf half 0 @{half}
Eservo servo 0 half refck 1000
Rservo servo servo_out 1e9
Cservo servo_out 0 1

.control
op
print v(refck)
noise v(refck) vin @{span}
setplot noise1
wrdata reference_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def instance(context, cell, name, connections):
    """An instance line of a cell, connected by port name, so a port added to the cell is caught."""
    ports = subckt_cards(netlist_text(context.netlist), cell)[0].split()[2:]
    wanted = {port.upper(): node for port, node in connections.items()}
    missing = [port for port in ports if port.upper() not in wanted]
    if missing:
        raise BenchError(f"{cell} has ports {missing} that this bench does not connect")
    return f"{name} {' '.join(wanted[port.upper()] for port in ports)} {cell}"


def has_port(context, cell, port):
    ports = subckt_cards(netlist_text(context.netlist), cell)[0].split()[2:]
    return port.upper() in (name.upper() for name in ports)


def kick_schedule(period):
    """Kick times, one every KICK_SPACING cycles, each a step further round the cycle."""
    start = START_CYCLES * period
    return np.array([start + kick * KICK_SPACING * period + (kick + 0.5) / KICKS * period
                     for kick in range(KICKS)])


def kick_pulses(times):
    level = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + 1e-13:.6e} {level:.6e}",
                   f"{time + KICK_WIDTH - 1e-13:.6e} {level:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
    return " ".join(points)


def oscillator_noise(context, parameters, band, vtune):
    """Sensitivity from kicks in one transient, device noise from .noise at the cycle's bias points."""
    frequency = loop.oscillator_frequency(parameters, band, vtune)
    period = 1 / frequency
    times = kick_schedule(period)
    stop = times[-1] + (KICK_SPACING + 2) * period
    controls = tie_lines(dict(zip(["b0", "b1", "b2", "b3"], band_pins(band))))
    text = DeckTemplate(KICK_DECK).substitute(
        header=context.header, netlist=context.netlist, kicks=KICKS, vtune=f"{vtune:.4f}",
        controls=controls, loads=OSCILLATOR_LOADS, pulses=kick_pulses(times),
        step=f"{period / STEPS_A_CYCLE:.4e}", stop=f"{stop:.4e}")
    context.run("osc_kicks", text)
    vectors = loopmeasure.read_raw(context.folder / "osc_kicks.raw")
    crossings = loopmeasure.rising_edges(vectors["time"], vectors["v(tp)"] - vectors["v(tn)"], 0.0)
    quiet = loopmeasure.rising_edges(vectors["time"], vectors["v(tpq)"] - vectors["v(tnq)"], 0.0)
    phases, sensitivity = noise.isf_from_crossings(crossings, times, KICK_CHARGE, KICK_SETTLE,
                                                    reference=quiet)

    # Bias points over one cycle after the last kick has settled
    first = crossings[np.searchsorted(crossings, times[-1]) + KICK_SETTLE]
    measured = crossings[-2] - crossings[-3]
    at = first + np.arange(BIAS_POINTS) / BIAS_POINTS * measured
    tp = np.interp(at, vectors["time"], vectors["v(tp)"])
    tn = np.interp(at, vectors["time"], vectors["v(tn)"])
    commands = []
    for index in range(BIAS_POINTS):
        commands += [f"alter vtp dc = {tp[index]:.5f}", f"alter vtn dc = {tn[index]:.5f}",
                     f"noise v(np,nn) vnin {NOISE_SPAN}", "setplot noise1",
                     f"wrdata osc_noise_{index}.txt onoise_spectrum", "destroy all"]
    text = DeckTemplate(BIAS_NOISE_DECK).substitute(
        header=context.header, netlist=context.netlist, points=BIAS_POINTS, vtune=f"{vtune:.4f}",
        controls=controls, loads=OSCILLATOR_LOADS, commands="\n".join(commands))
    context.run("osc_noise", text)
    white, flicker = [], []
    for index in range(BIAS_POINTS):
        data = loopmeasure.read_columns(context.folder / f"osc_noise_{index}.txt", 2)
        density = data[:, 1] ** 2
        white.append(float(np.interp(np.log(1 / measured), np.log(data[:, 0]), density)))
        flicker.append(max(float(np.interp(np.log(FLICKER_AT), np.log(data[:, 0]), density))
                           - white[-1], 0.0))

    # The coil's series loss, seen across the tank as its parallel equivalent
    coil = coil_loss(context)
    omega = 2 * np.pi / measured
    parallel = (omega * coil[0]) ** 2 / coil[1]
    coil_white = 4 * noise.BOLTZMANN * (context.temp + 273.15) / parallel
    white = np.array(white) + coil_white
    progress(f"oscillator: {KICKS} kicks, sensitivity {np.min(sensitivity):.3g} to "
             f"{np.max(sensitivity):.3g} rad/C, white noise {np.min(white):.3g} to "
             f"{np.max(white):.3g} A^2/Hz")
    offsets = noise.log_grid((SPECTRUM_FROM, noise.BAND_HZ[1]))
    density = noise.oscillator_density(offsets, phases, sensitivity,
                                       np.arange(BIAS_POINTS) / BIAS_POINTS, white,
                                       np.array(flicker), FLICKER_AT)
    return offsets, density


def coil_loss(context):
    """Inductance and series resistance of the coil's pi model in the netlist."""
    cards = subckt_cards(netlist_text(context.netlist), "coil")
    inductance = [card.split()[3] for card in cards[1:] if card[0].upper() == "L"]
    resistance = [card.split()[3] for card in cards[1:] if card[0].upper() == "R"]
    if len(inductance) != 1 or len(resistance) != 1:
        raise BenchError("the coil model must hold one inductor and one series resistor")
    return spice_number(inductance[0]), spice_number(resistance[0])


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"(?i)([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text)
    if not match:
        raise BenchError(f"unreadable value {text!r}")
    return float(match[1]) * scales.get((match[2] or "").lower(), 1.0)


# Pump states whose noise reaches CP: both switches on with LIN low, and each alone with LIN high
PUMP_STATES = {"both": (1, 1, 0), "up_linear": (1, 0, 1), "down_linear": (0, 1, 1)}


def pump_noise(context):
    """Noise current density of the pump at VMID in each conducting state, by name."""
    if not has_port(context, "chargepump", "LIN"):
        raise BenchError("the charge pump has no LIN input, so its linear mode cannot be measured")
    codes = {f"t{bit}": (16 >> bit) & 1 for bit in range(5)}
    codes.update({f"s{bit}": (TABLE_SCALE >> bit) & 1 for bit in range(3)})
    pump = instance(context, "chargepump", "Xcp", {
        "VDD": "vdda", "VSS": "0", "UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb",
        "IB_AMP": "ib_amp", "VMID": "vmid", "HOLD": "0", "LIN": "lin", "CP": "cp",
        **{name.upper(): name for name in codes}})
    runs = []
    for name, (up, down, linear) in PUMP_STATES.items():
        runs += [f"alter vup dc = {up * context.vdd}", f"alter vupb dc = {(1 - up) * context.vdd}",
                 f"alter vdn dc = {down * context.vdd}", f"alter vdnb dc = {(1 - down) * context.vdd}",
                 f"alter vlin dc = {linear * context.vdd}", f"noise v(ncp) vnin {NOISE_SPAN}",
                 "setplot noise1", f"wrdata pump_noise_{name}.txt onoise_spectrum", "destroy all"]
    text = DeckTemplate(PUMP_NOISE_DECK).substitute(
        header=context.header, netlist=context.netlist, controls=tie_lines(codes), pump=pump,
        vmid=f"{(context.vdd - 0.1) / 2:.4f}", runs="\n".join(runs))
    context.run("pump_noise", text)
    found = {}
    for name in PUMP_STATES:
        data = loopmeasure.read_columns(context.folder / f"pump_noise_{name}.txt", 2)
        found[name] = (data[:, 0], data[:, 1] ** 2)
    return found


def reference_jitter(context):
    """Rms jitter of the reference input's buffers at each rising edge, from .noise."""
    pfd = instance(context, "pfd", "Xpfd", {
        "VDD": "vdda", "VSS": "0", "REF": "ref", "DIV": "div", "LIN": "0", "UP": "up",
        "UPB": "upb", "DN": "dn", "DNB": "dnb", "EARLY": "early", "PWIN": "pwin",
        "REFCK": "refck"})
    text = DeckTemplate(REFERENCE_NOISE_DECK).substitute(
        header=context.header, netlist=context.netlist, guess=f"{0.43 * context.vdd:.4f}",
        half=f"{context.vdd / 2:.4f}", span=NOISE_SPAN, pfd=pfd)
    log = context.run("reference_noise", text)
    level = measures(log, [r"v\(refck\)"])[r"v\(refck\)"]
    if abs(level - context.vdd / 2) > 0.05:
        raise BenchError(f"REFCK sits at {level:.3f} V, not at its switching point")
    data = loopmeasure.read_columns(context.folder / "reference_noise.txt", 4)
    frequency, output, referred = data[:, 0], data[:, 1], data[:, 3]
    gain = output[0] / referred[0]
    keep = frequency >= SPECTRUM_FROM
    power = float(np.trapezoid(output[keep] ** 2, frequency[keep]))
    slope = gain * context.vdd / EDGE_TIME
    if not (math.isfinite(slope) and gain > 1):
        raise BenchError(f"the reference buffers' gain reads {gain}")
    return math.sqrt(power) / slope


@dataclass
class NoiseSources:
    """Device noise measured once at the corner, for any loop around it."""

    offsets: np.ndarray
    phase: np.ndarray
    pump: dict
    edge_jitter: float
    temperature: float


def noise_sources(context, parameters, word=JITTER_WORD):
    nint, frac = word
    frequency = word_frequency(nint, frac)
    band = band_for(parameters, frequency)
    offsets, phase = oscillator_noise(context, parameters, band, loop.vtune_for(parameters, band, frequency))
    return NoiseSources(offsets, phase, pump_noise(context), reference_jitter(context),
                        context.temp + 273.15)


def pump_density(sources, grid, name, scale):
    frequency, density = sources.pump[name]
    return np.interp(grid, frequency, density) * scale


def loop_budget(parameters, sources, mode=LINEAR, word=JITTER_WORD):
    """Integrated jitter by source of one loop at one word, each an estimate.

    The pump's noise current is taken in proportion to its current and to the
    time each of its switches conducts: the reset overlap and the offset with
    LIN low, and D/2 plus the overlap for each switch with LIN high.
    """
    nint, frac = word
    linear = mode == LINEAR
    ratio = nint + frac / (1 << FRAC_BITS)
    band = band_for(parameters, ratio * parameters.fref)
    scale = pump_scale.pump_scale(nint, frac) / parameters.table_scale
    state = loop.settled_state(parameters, band, ratio, scale=pump_scale.pump_scale(nint, frac),
                               linear=linear)
    icp = noise.pump_gain(parameters, linear) * scale
    point = noise.LoopPoint(icp, loop.oscillator_gain(parameters, band, state.vtune), ratio,
                            parameters.fref)

    # Quantization from the model driven by the requantizer
    errors, trajectory = locked_run(parameters, nint, frac, word_moduli(nint, frac), linear)
    frequency, density = noise.timing_density(errors, parameters.fref)
    budget = {"quantization": noise.rms_ps(frequency, density)}

    # Oscillator, pump, filter, reference
    grid = noise.log_grid()
    phase = np.exp(np.interp(np.log(grid), np.log(sources.offsets), np.log(sources.phase)))
    budget["oscillator"] = noise.rms_ps(grid, noise.oscillator_timing(parameters, point, grid, phase))
    offset = float(np.nanmean(trajectory.offset[SETTLE_CYCLES:]))
    if linear:
        up = (offset + parameters.linear_delay + parameters.overlap) * parameters.fref
        down = (parameters.overlap - offset) * parameters.fref
        current = (pump_density(sources, grid, "up_linear", scale) * up
                   + pump_density(sources, grid, "down_linear", scale) * down)
    else:
        spread = np.nanmean(np.abs(trajectory.offset[SETTLE_CYCLES:]))
        current = pump_density(sources, grid, "both", scale) * (parameters.overlap + spread) \
            * parameters.fref
    budget["pump"] = noise.rms_ps(grid, noise.pump_timing(parameters, point, grid, current, 1.0))
    budget["filter"] = noise.rms_ps(grid, noise.filter_timing(parameters, point, grid,
                                                              sources.temperature))
    budget["reference"] = noise.rms_ps(grid, noise.reference_timing(parameters, point, grid,
                                                                    sources.edge_jitter))
    budget["total"] = math.sqrt(sum(value ** 2 for value in budget.values()))
    unity, margin = noise.crossover(parameters, point)
    return budget, unity, margin


def searched_loop(parameters, icp_range, c3_floor, everywhere, mode=LINEAR, word=JITTER_WORD):
    """The loop of least quantization jitter within the bandwidth and margin rows."""
    nint, frac = word
    linear = mode == LINEAR
    ratio = nint + frac / (1 << FRAC_BITS)
    band = band_for(parameters, ratio * parameters.fref)
    vtune = loop.vtune_for(parameters, band, ratio * parameters.fref)
    point = noise.LoopPoint(noise.pump_gain(parameters, linear),
                            loop.oscillator_gain(parameters, band, vtune), ratio, parameters.fref)
    running = np.cumsum(word_moduli(nint, frac) - ratio)
    frequency, density = noise.timing_density(running / (ratio * parameters.fref), parameters.fref)
    best, _, corners = noise.loop_search(parameters, point, frequency, density, icp_range, c3_floor,
                                         iterations=SEARCH_ITERATIONS, bandwidth_everywhere=everywhere)

    # The searched current is the one at the word's own scale code
    at_table = best.icp * parameters.table_scale / pump_scale.pump_scale(nint, frac)
    candidate = noise.Loop(at_table, best.r1, best.c1, best.c2, best.r3, best.c3)
    return noise.with_loop(parameters, candidate, linear), best, corners


def print_budget(name, budget, unity, margin):
    progress(f"jitter, {name} (model estimate, crossover {unity / 1e6:.3f} MHz, margin "
             f"{margin:.1f} deg): " + ", ".join(f"{key} {value:.3f} ps" for key, value in budget.items()))


def jitter_attempts(parameters, sources, filter_values, mode=LINEAR):
    """Two loops searched for jitter, each with every source (outside CI)."""
    results = {}

    # The best loop frees the pump current and holds the bandwidth row at the nominal
    # RC product and gain alone, the most lenient reading of the rows.
    floor = filter_values["c_vco"] + WIRE_VTUNE
    searches = {"optimised": (PUMP_RANGE, True), "best": (FREE_PUMP_RANGE, False)}
    for name, (icp_range, everywhere) in searches.items():
        searched, best, corners = searched_loop(parameters, icp_range, floor, everywhere, mode)
        budget, unity, margin = loop_budget(searched, sources, mode)
        progress(f"{name} loop: Icp {best.icp * 1e6:.1f} uA, R1 {best.r1 / 1e3:.2f} kOhm, "
                 f"C1 {best.c1 * 1e12:.1f} pF, C2 {best.c2 * 1e12:.2f} pF, R3 {best.r3 / 1e3:.2f} kOhm, "
                 f"C3 {best.c3 * 1e12:.2f} pF; crossover {min(c[0] for c in corners) / 1e6:.3f} to "
                 f"{max(c[0] for c in corners) / 1e6:.3f} MHz, least margin "
                 f"{min(c[1] for c in corners):.1f} deg over RC and gain")
        print_budget(f"{name} loop, {mode} mode", budget, unity, margin)
        results[name] = budget
    return results


# Bench

def lock_time(context, parameters):
    """Lock from reset release, band search included, with the control RTL around the model."""
    import control_bench
    try:
        return control_bench.lock_time_us(parameters, context.folder / "lock")
    except control_bench.ControlBenchError as error:
        raise BenchError(f"lock time: {error}") from None


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Laps:
    """CPU seconds by step."""

    def __init__(self):
        self.steps = {}
        self.mark = cpu_seconds()

    def __call__(self, name):
        now = cpu_seconds()
        self.steps[name] = self.steps.get(name, 0.0) + now - self.mark
        self.mark = now

    def report(self):
        progress("cpu by step: " + ", ".join(f"{name} {value:.0f} s" for name, value in self.steps.items()))


def sample_curves(context, mode):
    """The nominal curve and one for each mismatch seed, in one PFD mode."""
    curves = [("nominal", pump_curve(context, context.header, mode))]
    for seed in MISMATCH_SEEDS:
        progress(f"{mode} pump curve, mismatch sample {seed}")
        curves.append((f"seed {seed}", pump_curve(context, context.mismatch_header(seed), mode)))
    return curves


def run(context, samples=False, tristate=False, attempts=False):
    """The model bench's figures.

    samples takes the linear-mode spur table from the worst of the ten
    mismatch samples instead of the nominal curve, tristate adds the same
    table with LIN low, and attempts adds the two loops searched for jitter.
    Each post-trim curve costs the pump bench's whole trim search, so these
    stay outside CI.
    """
    figures = {}
    laps = Laps()

    filter_values = filter_parameters(context)
    progress(f"filter: R1 {filter_values['r1'] / 1e3:.3f} kOhm, C1 {filter_values['c1'] * 1e12:.2f} pF, "
             f"C2 {filter_values['c2'] * 1e12:.3f} pF, R3 {filter_values['r3'] / 1e3:.3f} kOhm, "
             f"C3 {filter_values['c3'] * 1e12:.3f} pF with {filter_values['c_vco'] * 1e12:.3f} pF "
             "of oscillator input")
    figures["r1_kohm"] = filter_values["r1"] / 1e3
    figures["c3_pf"] = filter_values["c3"] * 1e12
    laps("filter")
    table = oscillator_table(context)
    laps("oscillator bands")

    words = frequency_words()
    progress(f"generating the requantizer's moduli for {len(words)} words")
    moduli = {word: word_moduli(*word) for word in words}
    laps("moduli")

    # Fractional spurs with LIN high, the mode the loop stays in after lock
    if samples:
        curves = sample_curves(context, LINEAR)
    else:
        curves = [("nominal", pump_curve(context, context.header, LINEAR, CI_CURVE_OFFSETS))]
    laps("pump curves")
    result = spur_table(context, curves, filter_values, table, moduli, words, LINEAR,
                        fitted=samples)
    print_spur_table(context, result)
    figures.update(spur_figures(result, "frac_spur"))
    figures["pump_from_layout"] = int(result.source == "extracted layout")
    nominal = result.parameters("nominal")
    laps("spur model")

    if tristate:
        curves = sample_curves(context, TRISTATE)
        laps("tri-state pump curves")
        result = spur_table(context, curves, filter_values, table, moduli, words, TRISTATE,
                            fitted=True)
        print_spur_table(context, result)
        figures.update(spur_figures(result, "frac_spur_tristate"))
        laps("tri-state spur model")

    if context.corner == "tt":
        sources = noise_sources(context, nominal)
        budgets = {}
        for mode in (LINEAR, TRISTATE):
            budget, unity, margin = loop_budget(nominal, sources, mode)
            print_budget(f"nominal loop, {mode} mode", budget, unity, margin)
            budgets[mode] = budget
        figures["jitter_ps"] = budgets[LINEAR]["total"]
        for name, value in budgets[LINEAR].items():
            if name != "total":
                figures[f"jitter_{name}_ps"] = value
        figures["jitter_tristate_ps"] = budgets[TRISTATE]["total"]
        if attempts:
            for name, searched in jitter_attempts(nominal, sources, filter_values).items():
                figures[f"jitter_{name}_ps"] = searched["total"]
    else:
        progress("jitter is budgeted at tt only, as its row")
    laps("jitter")

    figures["lock_us"] = lock_time(context, nominal)
    laps("lock")
    laps.report()
    return figures


def main():
    parser = argparse.ArgumentParser(description="Model bench with the runs kept outside CI")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--samples", action="store_true",
                        help="the linear-mode spur table from the worst of the ten mismatch samples")
    parser.add_argument("--tristate", action="store_true",
                        help="also the spur table with LIN low over the same ten samples")
    parser.add_argument("--attempts", action="store_true",
                        help="also the two loops searched for jitter (tt)")
    args = parser.parse_args()
    from benchlib import Context
    try:
        context = Context(args.corner, args.dir, "model")
        figures = run(context, samples=args.samples, tristate=args.tristate, attempts=args.attempts)
    except BenchError as error:
        print(f"bench_model: {error}", file=sys.stderr)
        sys.exit(1)
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
