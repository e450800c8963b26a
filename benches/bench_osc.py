"""Oscillator bench"""
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import loopmeasure
from benchlib import BenchError, DeckTemplate, band_pins, measures, progress

BANDS = 16
WINDOW_LOW = 0.45
WINDOW_TOP_DROP = 0.55
COUNT_RESOLUTION = 7.4e6
TARGETS = {"low": 2.34e9, "high": 2.46e9}

# Time step is T/50 at 2.85 GHz, above the highest band at ff, unless a case
# comes with a frequency ceiling. Each bank point is timed over 8 ns, 16 cycles
# or more, from 16 ns after its start.
STEP = 7e-12
STEPS_PER_CYCLE = 50
SETTLE = 16e-9
STOP = 24e-9
MIN_AMPLITUDE = 0.2
MIN_CYCLES = 15

# The tank starts from its running common mode, found once from band 8 at VMID
CALIBRATION_BAND = 8
CALIBRATION_STOP = 20e-9
START_SWING = 0.04

# Profile of a used band, in shares of its estimated reach about VMID. Its local
# gains are differences of neighbouring points 10 to 15 MHz apart, and the VTUNE
# tail after the start still moves them, so the profile settles for longer than
# the bank. Its steps come from the bank fit's frequency with a margin.
PROFILE = (-1.0, -1 / 3, 1 / 3, 1.0)
PROFILE_SETTLE = 22e-9
PROFILE_STOP = 32e-9
CEILING_MARGIN = 1.02

DECK = """Oscillator with its loads, VTUNE fed through the loop filter
.include @{header}
.include @{netlist}

* supply, CP level and static controls
VDDA vdda 0 {vdd}
VCP cpsource 0 @{vcp}
RCP cpsource cp 1k
VB0 b0source 0 0
VB1 b1source 0 0
VB2 b2source 0 0
VB3 b3source 0 0
RB0 b0source b0 1k
RB1 b1source b1 1k
RB2 b2source b2 1k
RB3 b3source b3 1k
RHOLD hold 0 1k

* oscillator, bias and loop filter
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
Xfilter cp vtune hold vmid 0 loopfilter
Xvco vdda 0 vtune b0 b1 b2 b3 tp tn ib_vco vco
Xcoil tp tn 0 coil
RAMP ib_amp 0 40k

* first divider cell at modulus 2, then the output buffer into its load
Xdiv vdda 0 tp tn modin pin modout divout ib_div div23_cml
RMODIN modin 0 1k
RPIN pin 0 1k
CDIVOUT divout 0 25f
CMODOUT modout 0 5f
Xbuf vdda 0 tp tn outp outn ib_buf cmlbuf
CLOAD outp outn 200f

@{analysis}
.end
"""

TRAN = """* start the tank with a 200 ps differential current pulse
ISTART tp tn PULSE(0 1m 10p 20p 20p 200p 1)
@{start}
.options method=trap
.control
set noaskquit
@{runs}
quit 0
.endc
"""

REST = """* differential test current for the tank admittance
IAC tn tp dc 0 ac 1
.control
set noaskquit
@{bands}
op
let gm_n = @{gm_n}
let gm_p = @{gm_p}
print gm_n gm_p
ac lin 801 1.2g 3.6g
let admittance = 1/(v(tp) - v(tn))
let y_imag = imag(admittance)
let y_real = real(admittance)
meas ac f_rest when y_imag=0
meas ac g_rest find y_real when y_imag=0
quit 0
.endc
"""


@dataclass
class Point:
    band: int
    vcp: float
    frequency: float
    vtune: float
    amplitude: float
    ripple: float
    drift: float
    stress: float = float("nan")
    stress_device: str = ""
    forward: float = float("nan")


def window(vdd):
    """VTUNE window and its centre VMID."""
    return WINDOW_LOW, vdd - WINDOW_TOP_DROP, (vdd - 0.1) / 2


# Run statistics

def cpu_seconds():
    """CPU seconds spent so far by this bench and the simulators it started."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def time_points(log):
    """Transient time points and iterations of every run in an ngspice log, from its rusage lines."""
    points = [int(value) for value in re.findall(r"(?m)^Transient timepoints\s*=\s*(\d+)", log)]
    iterations = [int(value) for value in re.findall(r"(?m)^Transient iterations\s*=\s*(\d+)", log)]
    if not points or len(points) != len(iterations):
        raise BenchError("the ngspice log lacks its transient statistics")
    return points[-1], iterations[-1]


# Waveform measurements

def oscillation(time, tp, tn, vtune, start):
    """Frequency, differential peak amplitude, 2 f0 ripple of VTUNE and the drift between halves."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not start < time[-1]:
        raise BenchError("the record ends before the timing window")
    difference = np.asarray(tp, dtype=float) - np.asarray(tn, dtype=float)
    edges = loopmeasure.rising_edges(time, difference, 0.0)
    edges = edges[edges >= start]
    inside = time >= start
    amplitude = (difference[inside].max() - difference[inside].min()) / 2
    if edges.size < MIN_CYCLES + 1 or amplitude < MIN_AMPLITUDE:
        raise BenchError(f"no steady oscillation: {edges.size} rising crossings and "
                         f"{amplitude * 1e3:.0f} mV peak after {start * 1e9:.1f} ns")
    cycles = edges.size - 1
    frequency = cycles / (edges[-1] - edges[0])
    half = cycles // 2
    first = half / (edges[half] - edges[0])
    second = (cycles - half) / (edges[-1] - edges[half])

    # Take VTUNE less its running mean over one period, so only the ripple is left
    period = 1 / frequency
    grid = np.arange(edges[0], edges[-1], period / 40)
    level = np.interp(grid, time, np.asarray(vtune, dtype=float))
    count = 40
    kernel = np.ones(count) / count
    mean = np.convolve(level, kernel, mode="valid")
    residual = level[count // 2:count // 2 + mean.size] - mean
    ripple = residual.max() - residual.min()
    average = float(np.mean(level))
    return frequency, average, amplitude, ripple, second - first


def subcircuit(path, name, seen=None):
    """Text of a subcircuit, found in a netlist or the files it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return None
    seen.add(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b", text)
    if match:
        return match.group(0)
    for include in re.findall(r"(?im)^\.include\s+(\S+)", text):
        target = Path(include.strip("'\""))
        if not target.is_absolute():
            target = path.parent / target
        found = subcircuit(target, name, seen)
        if found:
            return found
    return None


def transistors(text):
    """Ports and transistors (name, polarity, drain, gate, source, body) of a subcircuit."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    while lines and not lines[0].lower().startswith(".subckt"):
        lines.pop(0)
    header = lines[0].split() if lines else []
    if len(header) < 3:
        raise BenchError("no .subckt line with ports")
    ports = [port.lower() for port in header[2:]]
    devices = []
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0][0] in "*$." or fields[0][0].upper() not in "XM":
            continue
        model = next((field for field in fields[1:] if re.search(r"[np]fet", field, re.I)), None)
        if model is None:
            continue
        index = fields.index(model)
        if index != 5:
            raise BenchError(f"transistor {fields[0]} has {index - 1} terminals")
        polarity = "p" if re.search(r"pfet", model, re.I) else "n"
        devices.append((fields[0].lower(), polarity, *[node.lower() for node in fields[1:5]]))
    if not devices:
        raise BenchError("no transistor found in the subcircuit")
    return ports, devices


def stress(devices, voltage):
    """Largest voltage across a gate oxide or reverse junction, and the largest forward bias.

    voltage(node) returns the node's waveform over the window judged. Gate oxide counts
    gate to source, drain and body; each junction counts drain and source to body, and a
    pfet's well to the substrate (ground).
    """
    worst, where, forward = -np.inf, "", -np.inf
    for name, polarity, drain, gate, source, body in devices:
        d, g, s, b = (voltage(node) for node in (drain, gate, source, body))
        oxide = max(np.abs(g - s).max(), np.abs(g - d).max(), np.abs(g - b).max())
        # p side above n side is forward
        sign = 1.0 if polarity == "p" else -1.0
        junctions = [sign * (d - b), sign * (s - b)]
        if polarity == "p":
            junctions.append(-b)
        reverse = max((-junction).max() for junction in junctions)
        forward = max(forward, max(junction.max() for junction in junctions))
        for value, kind in ((oxide, "oxide"), (reverse, "junction")):
            if value > worst:
                worst, where = value, f"{name} {kind}"
    return worst, where, forward


# Oscillator runs

def deck_nodes(ports, devices):
    """Map each subcircuit node to its vector in the bench deck."""
    outside = dict(zip(ports, ["vdda", "0", "vtune", "b0", "b1", "b2", "b3", "tp", "tn", "ib_vco"]))
    if len(ports) != len(outside) or "vss" not in outside or outside["vss"] != "0":
        raise BenchError(f"the vco has ports {ports}, the bench expects VDD VSS VTUNE B0..B3 TP TN IB_VCO")
    nodes = {}
    for _, _, *terminals in devices:
        for node in terminals:
            nodes[node] = outside.get(node, f"xvco.{node}")
    return nodes


def case_steps(count, ceilings=None):
    """Time step of each case: STEP, or T/50 at the case's frequency ceiling."""
    if ceilings is None:
        return [STEP] * count
    if len(ceilings) != count or not all(ceiling > 0 for ceiling in ceilings):
        raise BenchError(f"{len(ceilings)} frequency ceilings for {count} cases")
    return [1 / (STEPS_PER_CYCLE * ceiling) for ceiling in ceilings]


def measure(context, cases, name, keep_stress=True, common_mode=None, stop=STOP, settle=SETTLE,
            ceilings=None):
    """Run each (band, vcp) case once in one ngspice process and measure it.

    With common_mode given, every case starts with the tank there, so the coupling
    capacitors begin near their running charge and the 20 ns settling of the varactor
    gates and of VTUNE through R3 is left to the settling time alone. ceilings, one
    frequency a case, set each case's step to T/50 there instead of STEP.
    """
    if not cases:
        raise BenchError("no oscillator case to run")
    steps = case_steps(len(cases), ceilings)
    text = subcircuit(context.netlist, "vco")
    if text is None:
        raise BenchError(f"no vco subcircuit in {context.netlist}")
    ports, devices = transistors(text)
    nodes = deck_nodes(ports, devices)
    vectors = {"v(tp)", "v(tn)", "v(vtune)"}
    if keep_stress:
        vectors |= {f"v({node})" for node in nodes.values() if node != "0"}
    saved = " ".join(sorted(vectors))

    runs = [f"save {saved}"]
    for index, ((band, vcp), step) in enumerate(zip(cases, steps)):
        if not 0 <= band < BANDS:
            raise BenchError(f"band {band} is outside 0..{BANDS - 1}")
        runs.append(f"alter vcp dc = {vcp:.5f}")
        for bit, level in enumerate(band_pins(band)):
            runs.append(f"alter vb{bit} dc = {context.vdd * level:.4f}")
        runs += [f"tran {step:.4e} {stop:.3e} 0 {step:.4e}",
                 "rusage tranpoints traniter",
                 f"write {name}_{index}.raw {saved}",
                 "destroy all"]
    start = "" if common_mode is None else (
        f".ic v(tp)={common_mode + START_SWING / 2:.4f} v(tn)={common_mode - START_SWING / 2:.4f}")
    analysis = DeckTemplate(TRAN).substitute(runs="\n".join(runs), start=start)
    deck = DeckTemplate(DECK).substitute(header=context.header, netlist=context.netlist,
                                         vcp=f"{cases[0][1]:.5f}", analysis=analysis)
    log = context.run(name, deck)
    count, iterations = time_points(log)
    progress(f"{name}: {len(cases)} runs, {count} time points, {iterations} iterations, "
             f"{cpu_seconds():.0f} CPU s so far")

    points = []
    for index, ((band, vcp), step) in enumerate(zip(cases, steps)):
        wave = loopmeasure.read_raw(context.folder / f"{name}_{index}.raw")
        missing = vectors - set(wave)
        if missing:
            raise BenchError(f"{name}_{index}.raw lacks {sorted(missing)[0]}")
        values = oscillation(wave["time"], wave["v(tp)"], wave["v(tn)"], wave["v(vtune)"], settle)
        point = Point(band, vcp, *values)
        if point.frequency * step > 1 / STEPS_PER_CYCLE:
            raise BenchError(f"band {band} at CP {vcp:.3f} V ran at {point.frequency / 1e6:.1f} MHz, "
                             f"only {1 / (point.frequency * step):.1f} steps a cycle")
        if keep_stress:
            inside = wave["time"] >= settle
            zero = np.zeros(int(inside.sum()))

            def voltage(node):
                vector = nodes[node]
                return zero if vector == "0" else wave[f"v({vector})"][inside]
            point.stress, point.stress_device, point.forward = stress(devices, voltage)
        points.append(point)
        progress(f"band {band:2d} CP {vcp:.3f} V: {point.frequency / 1e6:.1f} MHz, "
                 f"{point.amplitude * 1e3:.0f} mV peak, VTUNE ripple {point.ripple * 1e3:.1f} mVpp")
    return points


def common_mode(context):
    """The tank's running common mode in the calibration band at VMID."""
    _, _, centre = window(context.vdd)
    settle = CALIBRATION_STOP / 2
    measure(context, [(CALIBRATION_BAND, centre)], "osc_common_mode", keep_stress=False,
            stop=CALIBRATION_STOP, settle=settle)
    wave = loopmeasure.read_raw(context.folder / "osc_common_mode_0.raw")
    inside = wave["time"] >= settle
    return float(np.mean(wave["v(tp)"][inside] + wave["v(tn)"][inside]) / 2)


def frequency(context, band, vcp, name=None, start=None):
    """One oscillator point: VTUNE fed from CP held at vcp through the loop filter.

    start is the tank's running common mode from common_mode(); without it the
    function finds it first, which costs one short run.
    """
    start = common_mode(context) if start is None else start
    return measure(context, [(band, vcp)], name or f"osc_b{band}_cp{vcp:.3f}", common_mode=start)[0]


def tuning(context, band, points, name=None, start=None):
    """The oscillator in one band at each CP level of points, in one run."""
    start = common_mode(context) if start is None else start
    return measure(context, [(band, vcp) for vcp in points], name or f"osc_tuning_b{band}",
                   common_mode=start)


# Bank model and the figures derived from it

def bank_fit(points):
    """Fit 1/f^2 = A(level) - sum of bit_i D_i to measured points.

    A holds one value for each CP level used and D one for each band bit. The fit
    returns the model as a function of band and level, and its largest error.
    """
    levels = sorted({round(point.vcp, 6) for point in points})
    rows, targets = [], []
    for point in points:
        row = [1.0 if round(point.vcp, 6) == level else 0.0 for level in levels]
        row += [-float(bit) for bit in band_pins(point.band)]
        rows.append(row)
        targets.append(1 / (point.frequency / 1e9) ** 2)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError("the measured bands and levels do not determine every bank bit")
    solution = np.linalg.lstsq(matrix, np.array(targets), rcond=None)[0]
    offsets = dict(zip(levels, solution[:len(levels)]))
    weights = solution[len(levels):]

    def model(band, level):
        key = round(level, 6)
        if key not in offsets:
            raise BenchError(f"the bank fit has no level {level:.4f} V")
        inverse = offsets[key] - float(np.dot(band_pins(band), weights))
        if inverse <= 0:
            raise BenchError(f"the bank fit gives no frequency for band {band}")
        return 1e9 / np.sqrt(inverse)

    error = max(abs(model(point.band, point.vcp) - point.frequency) for point in points)
    return model, error


def band_table(model, measured, levels):
    """Frequency of every band at each level: measured where run, else from the bank fit."""
    table = {}
    for band in range(BANDS):
        for level in levels:
            key = (band, round(level, 6))
            table[key] = measured.get(key, model(band, level))
    return table


def overlaps(table, low, high):
    """Range V of each band and the overlap of each band with the next, as a share of its V."""
    ranges = [table[(band, round(high, 6))] - table[(band, round(low, 6))] for band in range(BANDS)]
    if min(ranges) <= 0:
        raise BenchError("a band does not tune upwards over the window")
    shares = [(table[(band, round(high, 6))] - table[(band + 1, round(low, 6))]) / ranges[band]
              for band in range(BANDS - 1)]
    return ranges, shares


def expected_frequency(table, band, level, levels):
    """A band's frequency at any level, interpolated between the table's levels."""
    levels = sorted(levels)
    return float(np.interp(level, levels, [table[(band, round(value, 6))] for value in levels]))


def used_band(table, centre, target):
    """The band whose frequency at VMID lies nearest the target, as the band search picks it."""
    return min(range(BANDS), key=lambda band: abs(table[(band, round(centre, 6))] - target))


def steps_about(table, band, centre):
    """Steps to the band below and the band above at VMID; a band at an end repeats its one step."""
    level = round(centre, 6)
    below = table[(band, level)] - table[(max(band - 1, 0), level)]
    above = table[(min(band + 1, BANDS - 1), level)] - table[(band, level)]
    return (below if band > 0 else above), (above if band < BANDS - 1 else below)


def expected_reach(table, band, centre, low, high):
    """Half-width in volts of the span a landing can need, from the band's mean gain."""
    below, above = steps_about(table, band, centre)
    gain = (table[(band, round(high, 6))] - table[(band, round(low, 6))]) / (high - low)
    if gain <= 0:
        raise BenchError(f"band {band} does not tune upwards over the window")
    return (max(below, above) / 2 + COUNT_RESOLUTION) / gain


def reach(profile, low_request, high_request):
    """VTUNE levels where the band reaches each requested frequency, and the spare in Hz.

    profile holds (level, frequency) pairs over the window, rising. A negative spare
    means the request lies beyond the window.
    """
    levels = np.array([level for level, _ in profile])
    frequencies = np.array([value for _, value in profile])
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BenchError("the tuning profile does not rise with VTUNE")
    spare = min(low_request - frequencies[0], frequencies[-1] - high_request)
    low = float(np.interp(low_request, frequencies, levels))
    high = float(np.interp(high_request, frequencies, levels))
    return low, high, spare


def flatness(profile, low, high):
    """Largest departure of the local gain from the mean gain over low..high, in percent.

    The local gain is each segment's gain placed at its middle and interpolated
    between middles, judged at both ends of the span and at every middle inside it.
    """
    levels = np.array([level for level, _ in profile])
    frequencies = np.array([value for _, value in profile])
    if not levels[0] <= low < high <= levels[-1]:
        raise BenchError(f"the span {low:.3f}..{high:.3f} V lies outside the profile")
    mean = (np.interp(high, levels, frequencies) - np.interp(low, levels, frequencies)) / (high - low)
    gains = np.diff(frequencies) / np.diff(levels)
    middles = (levels[1:] + levels[:-1]) / 2
    judged = np.concatenate(([low, high], middles[(middles > low) & (middles < high)]))
    local = np.interp(judged, middles, gains)
    return float(np.max(np.abs(local / mean - 1)) * 100), mean


# Start-up

def pair_gains(devices):
    """The cross-coupled NMOS and PMOS on TP, as ngspice names their models."""
    found = {}
    for name, polarity, drain, gate, _, _ in devices:
        if drain == "tp" and gate == "tn":
            found.setdefault(polarity, name)
    if set(found) != {"n", "p"}:
        raise BenchError("no cross-coupled NMOS and PMOS on TP in the vco")
    return found


def startup_gain(gm_n, gm_p, conductance):
    """Small-signal loop gain at rest: pair conductance over the tank's loss conductance.

    conductance is the real part of the tank's differential admittance at its
    resonance with the pairs in place, (gm_n + gm_p) / 2 less the losses.
    """
    negative = (gm_n + gm_p) / 2
    loss = conductance + negative
    if negative <= 0 or loss <= 0:
        raise BenchError(f"pair conductance {negative:.4g} S and loss {loss:.4g} S make no loop gain")
    return negative / loss


def rest(context, band=0, vcp=WINDOW_LOW):
    """Start-up loop gain of the oscillator at rest, from its operating point and an AC run."""
    text = subcircuit(context.netlist, "vco")
    if text is None:
        raise BenchError(f"no vco subcircuit in {context.netlist}")
    _, devices = transistors(text)
    pair = pair_gains(devices)
    models = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in pair.values():
            models[fields[0].lower()] = fields[5].lower()
    gm = {polarity: f"@m.xvco.{name}.m{models[name]}[gm]" for polarity, name in pair.items()}
    bands = "\n".join(f"alter vb{bit} dc = {context.vdd * level:.4f}"
                      for bit, level in enumerate(band_pins(band)))
    analysis = DeckTemplate(REST).substitute(gm_n=gm["n"], gm_p=gm["p"], bands=bands)
    deck = DeckTemplate(DECK).substitute(header=context.header, netlist=context.netlist,
                                         vcp=f"{vcp:.5f}", analysis=analysis)
    log = context.run(f"rest_b{band}", deck)
    values = measures(log, ["gm_n", "gm_p", "f_rest", "g_rest"])
    return startup_gain(values["gm_n"], values["gm_p"], values["g_rest"]), values["f_rest"]


# Bench

def run(context):
    """Bands, tuning gain, reach, oxide stress and start-up at one corner."""
    low, high, centre = window(context.vdd)
    levels = (low, centre, high)

    start = common_mode(context)
    progress(f"tank common mode {start:.3f} V")

    # Measure the bank: band 0 at three levels, the top band and the MSB step
    cases = [(0, low), (0, centre), (0, high), (15, high),
             (1, low), (2, low), (4, low), (8, low), (7, high), (8, high)]
    progress("bank points")
    points = measure(context, cases, "osc_bank", common_mode=start)
    model, fit_error = bank_fit(points)
    measured = {(point.band, round(point.vcp, 6)): point.frequency for point in points}
    table = band_table(model, measured, levels)
    ranges, shares = overlaps(table, low, high)

    # Profile the bands that the range ends use, with points at the reach the bank fit expects
    used = {name: used_band(table, centre, target) for name, target in TARGETS.items()}
    cases = []
    for band in sorted(set(used.values())):
        half = min(expected_reach(table, band, centre, low, high), centre - low - 0.02, high - centre - 0.02)
        cases += [(band, level) for level in [low] + [centre + share * half for share in PROFILE] + [high]]
    progress(f"profiles of bands {sorted(set(used.values()))}")
    ceilings = [CEILING_MARGIN * expected_frequency(table, band, level, levels) for band, level in cases]
    swept = measure(context, cases, "osc_profiles", common_mode=start,
                    stop=PROFILE_STOP, settle=PROFILE_SETTLE, ceilings=ceilings)
    points += swept
    profiles = {band: [(point.vcp, point.frequency) for point in swept if point.band == band]
                for band in set(used.values())}

    # Reach of a band search landing and flatness of the gain over it
    figures = {}
    spare, worst_flatness = np.inf, 0.0
    for name, band in used.items():
        below, above = steps_about(table, band, centre)
        middle = np.interp(centre, *zip(*profiles[band]))
        start, end, room = reach(profiles[band], middle - below / 2 - COUNT_RESOLUTION,
                                 middle + above / 2 + COUNT_RESOLUTION)
        spread, _ = flatness(profiles[band], start, end)
        spare = min(spare, room)
        worst_flatness = max(worst_flatness, spread)
        span = profiles[band][-1][1] - profiles[band][0][1]
        figures[f"band_{name}"] = band
        figures[f"v_{name}_mhz"] = span / 1e6
        figures[f"step_{name}_mhz"] = max(below, above) / 1e6
        figures[f"reach_{name}_v"] = end - start

    gain_rest, resonance = rest(context)

    stressed = max(points, key=lambda point: point.stress)
    progress(f"largest oxide or junction voltage {stressed.stress:.3f} V at {stressed.stress_device}, "
             f"band {stressed.band}, CP {stressed.vcp:.3f} V")
    progress("measured points: f_min, f_max, the profiles (v_low, v_high, flatness, reach) "
             "and vox_max; derived from the bank fit: every other band's V and Kvco, the steps "
             f"and overlap_min (fit error {fit_error / 1e6:.2f} MHz)")

    figures.update({
        "f_min_ghz": measured[(0, round(low, 6))] / 1e9,
        "f_max_ghz": measured[(BANDS - 1, round(high, 6))] / 1e9,
        "overlap_min": min(shares),
        "kvco_flatness_pct": worst_flatness,
        "reach_spare_mhz": spare / 1e6,
        "vox_max_v": stressed.stress,
        "forward_max_v": max(point.forward for point in points),
        "startup_gain": gain_rest,
        "f_rest_ghz": resonance / 1e9,
        "ripple_max_mvpp": max(point.ripple for point in points) * 1e3,
        "drift_max_mhz": max(abs(point.drift) for point in points) / 1e6,
        "bank_fit_error_mhz": fit_error / 1e6,
    })
    for band in range(BANDS):
        figures[f"band{band}_v_mhz"] = ranges[band] / 1e6
        figures[f"band{band}_kvco_mhz_v"] = ranges[band] / (high - low) / 1e6
    return figures
