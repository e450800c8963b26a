"""Pump bench"""
import math
import os
import re
import subprocess

import numpy as np

import loopmeasure
from benchlib import BenchError, ROOT, band_pins, measures, progress, tie_lines

FREF = 100e6
PERIOD = 1 / FREF
SCALE = 4
TRIM_BITS = 5
TRIM_MID = 16
TARGET_HZ = 2.41e9

# Stimulus timing: REF rises at FIRST_EDGE + k PERIOD, and the charge of cycle k is
# taken over the whole period that ends WINDOW_AFTER past the middle of its REF edge.
# Ending the window soon after the pulses lets a search change the trim code 7.7 ns
# before the next pulse; the leakage of the quiet part still falls in some window.
FIRST_EDGE = 8e-9
WINDOW_AFTER = 2.3e-9
SAMPLE_AFTER = 4e-9
PAIRING = 3e-9
REF_RAMP = 200e-12
DIV_RAMP = 80e-12
DIV_DELAY_GUESS = 150e-12

# Lock run: a warm-up cycle, a pair of probe cycles for the first and the final trim code
# and one cycle for each code between them, then the curve
WARM_CYCLES = 1
PROBE_OFFSET = 40e-12
CURVE_OFFSETS = np.round(np.linspace(-1e-9, 1e-9, 21), 15)
SAMPLE_CURVE_OFFSETS = np.round(np.linspace(-1e-9, 1e-9, 11), 15)
RIPPLE_CYCLES = 2

# EARLY must tell the sign of every curve offset at least this far from zero
EARLY_CLEAR = 20e-12

# PWIN search, REF leading and DIV leading
PWIN_OFFSETS = np.round(np.arange(1.0e-9, 2.3e-9, 0.4e-9), 15)

# Ideal drive of the pump's linearity row: the later pulse 250 ps, 40 ps edges
DRIVE_WIDTH = 250e-12
DRIVE_RAMP = 40e-12
DRIVE_END = 0.5e-9
DRIVE_OFFSETS = np.round(np.linspace(-1e-9, 1e-9, 11), 15)

# Bias outputs, each into a diode load
BIAS_CURRENTS = ["ib_vco", "ib_div", "ib_buf", "ib_amp"]

# Oscillator runs for the gain
OSC_DELTA = 0.1
OSC_SETTLE = 5e-9
OSC_CYCLES = 20
OSC_SLOWEST = 1.9e9

STEP = 2e-12
MAX_STEP = 200e-12
OSC_STEP = 8e-12
TANK_QUIET = 0.05

DIVIDER_BUFFER = re.compile(r"^(XB[PN][123]|Cw4) .*$", re.M)
ERRORS = re.compile(r"(?im)^\s*error|simulation interrupted|aborted|timestep too small|without convergence")
# A run that reaches its stop condition reports itself interrupted, sometimes with an iteration message
STOPPED = re.compile(r"(?ims)condition met: stop.*\Z")
LOCK_VECTORS = "v(ref) v(div) i(vsense) v(early) v(pwin) v(refck) v(up) v(dn) v(vtune)"
PROBE_VECTORS = "v(ref) v(div) i(vsense)"
OSCILLATOR_LOAD = """* the oscillator's VTUNE input
* The tail mirror gets no bias current, so the tank stays at rest and the run needs no
* 2.4 GHz time steps, while the varactor wells still load VTUNE.
Xvco vdda 0 vtune b0 b1 b2 b3 tp tn 0 vco
Xcoil tp tn 0 coil"""


class Session:
    """One ngspice process in pipe mode, so that a search keeps its mismatch sample."""

    def __init__(self, context, name, text):
        deck = context.folder / f"{name}.sp"
        deck.write_text(text)
        self.name = name
        self.folder = context.folder
        self.log_path = context.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.marks = 0
        progress(f"starting {deck.name}")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=context.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            env={**os.environ, "SPICE_USERINIT_DIR": str(context.folder)})
        self.send([])

    def send(self, commands, stopping=False):
        """Send commands and return what ngspice printed for them; any error fails the bench.

        With stopping, the run must end on its stop condition, whose own report is not an error.
        """
        self.marks += 1
        mark = f"pump_bench_mark_{self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in commands) + f"echo {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice has stopped, see {self.log_path}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise BenchError(f"ngspice stopped before it answered, see {self.log_path}")
        self.log.flush()
        text = "".join(lines)
        if stopping:
            if not STOPPED.search(text):
                raise BenchError(f"a run in {self.name} did not reach its stop time, see {self.log_path}")
            text = STOPPED.sub("", text)
        if ERRORS.search(text):
            raise BenchError(f"ngspice failed in {self.name}, see {self.log_path}")
        return text

    def vectors(self, name, saved):
        """Write the vectors computed so far to a raw file and read them back."""
        self.send(["set filetype=binary", f"write {name}.raw {saved}"])
        return loopmeasure.read_raw(self.folder / f"{name}.raw")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# Stimulus

def divider_buffer():
    """The divider's DIV buffer, taken from its own circuit so that DIV has its real edges."""
    text = (ROOT / "circuits" / "mmd.sp").read_text()
    lines = [match.group(0) for match in DIVIDER_BUFFER.finditer(text)]
    if len(lines) != 7:
        raise BenchError(f"circuits/mmd.sp has {len(lines)} of the 7 DIV buffer lines")
    return "\n".join([".subckt pump_divider_buffer VDD VSS rq_b DIV", *lines, ".ends"])


def pwl(points):
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def square_wave(rises, high, ramp, level, invert=False):
    """PWL points of pulses that start rising at the given times."""
    low, top = (level, 0.0) if invert else (0.0, level)
    points = [(0.0, low)]
    for rise in rises:
        points += [(rise, low), (rise + ramp, top), (rise + ramp + high, top),
                   (rise + 2 * ramp + high, low)]
    return points


def ref_edges(count):
    return FIRST_EDGE + PERIOD * np.arange(count)


def div_points(offsets, delay, vdd):
    """The divider buffer's input, so that DIV reaches the PFD each offset after REF."""
    rises = ref_edges(len(offsets)) + REF_RAMP / 2 + np.asarray(offsets, dtype=float) - delay
    return square_wave(rises, PERIOD / 2 - DIV_RAMP, DIV_RAMP, vdd, invert=True)


def drive_points(offsets, vdd, side, complement=False):
    """UP or DN as the tri-state PFD drives them: both pulses end together, the earlier one longer."""
    low, high = (vdd, 0.0) if complement else (0.0, vdd)
    points = [(0.0, low)]
    for end, offset in zip(ref_edges(len(offsets)) + DRIVE_END, offsets):
        lead = max(offset, 0.0) if side == "up" else max(-offset, 0.0)
        start = end - DRIVE_WIDTH - lead
        points += [(start - DRIVE_RAMP / 2, low), (start + DRIVE_RAMP / 2, high),
                   (end - DRIVE_RAMP / 2, high), (end + DRIVE_RAMP / 2, low)]
    return points


def window_starts(count):
    return ref_edges(count) + REF_RAMP / 2 + WINDOW_AFTER - PERIOD


def stop_time(count, sampled=False):
    """A little past the end of the charge window of the last of count cycles, or past the
    falling REFCK edge that samples EARLY and PWIN."""
    return window_starts(count)[-1] + PERIOD + 20e-12 + (SAMPLE_AFTER if sampled else 0.0)


def tran(stop):
    return f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"


# Decks

def trim_lines(code, vdd):
    return "\n".join(f"VT{bit} t{bit}src 0 {vdd * ((code >> bit) & 1)}\nRT{bit} t{bit}src t{bit} 1k"
                     for bit in range(TRIM_BITS))


def set_trim(code, vdd):
    return [f"alter VT{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(TRIM_BITS)]


def lock_deck(context, header, vlock, code=TRIM_MID, oscillator=False, reltol=1e-4):
    """The real PFD, pump and filter in lock, REF from 50 Ohm and DIV from the divider's buffer.

    With oscillator, the oscillator's VTUNE input loads the filter. It changes the charge into
    CP too little to measure, and it costs 40 % more time a step, so only the ripple run has it.
    """
    vdd = context.vdd
    pins = {f"s{bit}": (SCALE >> bit) & 1 for bit in range(3)}
    pins.update(zip(["b0", "b1", "b2", "b3"], band_pins(8)))
    pins["hold"] = 0
    return f"""Pump bench, PFD and pump into the loop filter
.include {header}
.include {context.netlist}
{divider_buffer()}
.option reltol={reltol:g}

VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias

* reference from 50 Ohm with 200 ps edges
VREF refsource 0 PULSE(0 {vdd} {FIRST_EDGE:.6e} {REF_RAMP:.3e} {REF_RAMP:.3e} {PERIOD / 2 - REF_RAMP:.4e} {PERIOD:.4e})
RREF refsource ref 50

* divider edges through the divider's own buffer
VDIV divsource 0 PWL(0 {vdd} 1 {vdd})
Xdivbuf vdda 0 divsource div pump_divider_buffer

* phase detector with its logic loads
Xpfd vdda 0 ref div up upb dn dnb early pwin refck pfd
CREFCK refck 0 20f
CEARLY early 0 5f
CPWIN pwin 0 5f

* pump and filter
Xcp vdda 0 up upb dn dnb ib_amp vmid hold t0 t1 t2 t3 t4 s0 s1 s2 cpp chargepump
Vsense cpp cp 0
Xlf cp vtune hold vmid 0 loopfilter
{OSCILLATOR_LOAD if oscillator else ""}

* controls
{tie_lines(pins)}
{trim_lines(code, vdd)}

.ic v(cp)={vlock:.4f} v(xlf.c1top)={vlock:.4f} v(vtune)={vlock:.4f} v(xpfd.uq)=0 v(xpfd.dq)=0
.end
"""


def drive_deck(context, header):
    """The pump alone with CP held, UP and DN from ideal pulses as the pump's linearity row drives them."""
    vdd = context.vdd
    pins = {f"s{bit}": (SCALE >> bit) & 1 for bit in range(3)}
    pins.update({f"t{bit}": (TRIM_MID >> bit) & 1 for bit in range(TRIM_BITS)})
    pins["hold"] = 0
    return f"""Pump bench, pump alone with CP held
.include {header}
.include {context.netlist}
.option reltol=1e-4

VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
VUP up 0 PWL(0 0 1 0)
VUPB upb 0 PWL(0 {vdd} 1 {vdd})
VDN dn 0 PWL(0 0 1 0)
VDNB dnb 0 PWL(0 {vdd} 1 {vdd})
Xcp vdda 0 up upb dn dnb ib_amp vmid hold t0 t1 t2 t3 t4 s0 s1 s2 cp chargepump
Vsense cp 0 {(vdd - 0.1) / 2:.4f}
{tie_lines(pins)}
.end
"""


def amplifier_deck(context, header, levels):
    """The dummy amplifier alone in open loop, closed at DC through a large inductor."""
    vdd = context.vdd
    runs = []
    for index, level in enumerate(levels):
        runs += [f"alter vcm dc = {level:.4f}", "ac dec 10 10 100", f"meas ac gain{index} find vm(out) at=10"]
    return f"""Pump bench, dummy amplifier in open loop
.include {header}
.include {context.netlist}

VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
XMB ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
VCM inp 0 {(vdd - 0.1) / 2:.4f}
LFB out inn 1e6
CIN inn ac 1
VAC ac 0 0 ac 1
XCD out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=10
Xamp vdda 0 inp inn out ib_amp chargepump_amp

.control
{chr(10).join(runs)}
.endc
.end
"""


def oscillator_deck(context, header, band, vtune):
    """The oscillator and its coil at one band and VTUNE, started with a kick."""
    pins = dict(zip(["b0", "b1", "b2", "b3"], band_pins(band)))
    stop = OSC_SETTLE + (OSC_CYCLES + 2) / OSC_SLOWEST
    return f"""Pump bench, oscillator gain
.include {header}
.include {context.netlist}

VDDA vdda 0 {context.vdd}
VTUNE vtune 0 {vtune:.4f}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
Xvco vdda 0 vtune b0 b1 b2 b3 tp tn ib_vco vco
Xcoil tp tn 0 coil
{tie_lines(pins)}

.ic v(tp)=1.0 v(tn)=0.8
.control
tran {OSC_STEP:.3e} {stop:.4e} 0 {OSC_STEP:.3e}
meas tran first_rise when v(tp)=v(tn) rise=1 td={OSC_SETTLE:.3e}
meas tran last_rise when v(tp)=v(tn) rise={OSC_CYCLES + 1} td={OSC_SETTLE:.3e}
.endc
.end
"""


# Cycle measurements

def falling_edges(time, voltage, threshold):
    return loopmeasure.rising_edges(time, -np.asarray(voltage), -threshold)


def cycle_figures(vectors, vdd, cycles, current="i(vsense)", pfd=True):
    """For each listed cycle: the offset at the PFD pins, the charge into the filter over one
    period, and EARLY and PWIN at the falling REFCK edge that follows its REF edge."""
    time = vectors["time"]
    half = vdd / 2
    cycles = list(cycles)
    needed = max(cycles) + 1
    refs = loopmeasure.rising_edges(time, vectors["v(ref)"], half)
    divs = loopmeasure.rising_edges(time, vectors["v(div)"], half)
    if len(refs) < needed or len(divs) < needed:
        raise BenchError(f"{len(refs)} REF and {len(divs)} DIV edges, {needed} needed")
    refs, divs = refs[cycles], divs[cycles]
    offsets = divs - refs
    if np.any(np.abs(offsets) > PAIRING):
        raise BenchError("a DIV edge lies too far from its REF edge to pair them")
    figures = {"offsets": offsets, "charges": window_charges(time, vectors[current], window_starts(needed)[cycles])}
    if pfd:
        falls = falling_edges(time, vectors["v(refck)"], half)
        samples = []
        for ref in refs:
            later = falls[falls > ref]
            if later.size == 0:
                raise BenchError("a cycle has no falling REFCK edge")
            samples.append(later[0])
        figures["early"] = levels(np.interp(samples, time, vectors["v(early)"]) / vdd, "EARLY")
        figures["pwin"] = levels(np.interp(samples, time, vectors["v(pwin)"]) / vdd, "PWIN")
    return figures


def window_charges(time, current, starts):
    """Charge over one period from each start, by the trapezoid rule on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.size < 2 or current.shape != time.shape or not np.all(np.isfinite(current)):
        raise BenchError("the current record is empty or not finite")
    if starts.size and (starts.min() < time[0] or starts.max() + PERIOD > time[-1]):
        raise BenchError("the record does not span every charge window")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return np.interp(starts + PERIOD, time, cumulative) - np.interp(starts, time, cumulative)


def levels(values, name):
    values = np.asarray(values, dtype=float)
    if np.any(~np.isfinite(values)) or np.any((values > 0.2) & (values < 0.8)):
        raise BenchError(f"{name} is not at a logic level in every cycle")
    return (values >= 0.8).astype(int)


def pulse_widths(vectors, vdd, cycle):
    """Widths of UP and DN in one cycle, between their crossings of half the supply."""
    time = vectors["time"]
    start = window_starts(cycle + 1)[cycle]
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = loopmeasure.rising_edges(time, vectors[name], vdd / 2)
        falls = falling_edges(time, vectors[name], vdd / 2)
        rises = rises[(rises > start) & (rises < start + PERIOD)]
        if rises.size != 1:
            raise BenchError(f"{name} rises {rises.size} times in cycle {cycle}")
        falls = falls[falls > rises[0]]
        if falls.size == 0 or falls[0] > start + PERIOD:
            raise BenchError(f"{name} does not fall in cycle {cycle}")
        widths.append(falls[0] - rises[0])
    return widths


def tank_swing(vectors):
    return float(np.max(np.abs(vectors["v(tp)"] - vectors["v(tn)"])))


def ripple_amplitude(time, voltage, start, stop, frequency=FREF):
    """Amplitude of the component at frequency over a whole number of its periods, trend removed."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise BenchError("the ripple window is not a whole number of periods")
    if start < time[0] or stop > time[-1]:
        raise BenchError("the record does not span the ripple window")
    grid = np.linspace(start, stop, 4001)
    values = np.interp(grid, time, voltage)
    # A periodic part returns to its start after whole periods, so the chord between the ends is the drift
    values = values - np.interp(grid, [start, stop], [values[0], values[-1]])
    phase = 2 * np.pi * frequency * grid
    cosine = 2 * np.trapezoid(values * np.cos(phase), grid) / (stop - start)
    sine = 2 * np.trapezoid(values * np.sin(phase), grid) / (stop - start)
    return math.hypot(cosine, sine)


def spur_dbc(kvco, amplitude, fref=FREF):
    """Sideband of a narrow-band FM tone: a VTUNE ripple of amplitude A at fref, gain Kvco in Hz/V."""
    if kvco <= 0 or amplitude <= 0:
        raise BenchError("the oscillator gain and the ripple must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


# Curve and search

def zero_crossing(offsets, charges):
    """Offset at which a straight line through the points carries no charge."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape or np.ptp(offsets) <= 0:
        raise BenchError("a zero crossing needs two offsets or more")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise BenchError(f"charge does not rise as REF leads more (slope {slope:.3e} C/s)")
    return -intercept / slope


def trim_search(settle, bits=TRIM_BITS):
    """Successive approximation on T, MSB first, as the trim logic runs it.

    settle(code) is the offset at which the loop settles with that code, positive
    when REF leads DIV. REF leading means that the up current is short, so the bit stays.
    """
    code = 0
    history = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        offset = settle(trial)
        history.append((trial, offset))
        if offset > 0:
            code = trial
    return code, history


def line_departure(offsets, charges):
    """Least-squares line of charge against offset, and the largest departure in seconds of its slope."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 3 or offsets.shape != charges.shape or np.ptp(offsets) <= 0:
        raise BenchError("a line needs three offsets or more")
    if not np.all(np.isfinite(charges)):
        raise BenchError("a charge is not finite")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise BenchError(f"charge does not rise as REF leads more (slope {slope:.3e} C/s)")
    departure = np.max(np.abs(charges - (slope * offsets + intercept))) / slope
    return slope, intercept, departure


def curve_order(offsets):
    """Offsets from the middle outwards, alternating in sign, so CP stays near its start."""
    offsets = np.asarray(offsets, dtype=float)
    return offsets[np.lexsort((offsets < 0, np.abs(offsets)))]


def lock_schedule(curve_offsets=CURVE_OFFSETS):
    """Offsets of every cycle of the lock run, the probe cycles of each trim step, and where the curve starts.

    The first and the final code get a pair of cycles either side of zero, which gives the slope;
    the codes between them get one cycle at zero offset and borrow the first pair's slope.
    """
    offsets = [0.0] * WARM_CYCLES
    probes = []
    for step in range(TRIM_BITS + 1):
        pair = step in (0, TRIM_BITS)
        probes.append(tuple(range(len(offsets), len(offsets) + (2 if pair else 1))))
        offsets += [-PROBE_OFFSET, PROBE_OFFSET] if pair else [0.0]
    curve = len(offsets)
    offsets += list(curve_order(curve_offsets))
    return offsets, probes, curve


def settled_offset(offsets, charges, slope=None):
    """Offset at which the loop carries no charge a cycle: through two points or more, or from one point and a slope."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size >= 2:
        return zero_crossing(offsets, charges), np.polyfit(offsets, charges, 1)[0]
    if slope is None or not slope > 0 or offsets.size != 1:
        raise BenchError("a single probe cycle needs a positive slope")
    return float(offsets[0] - charges[0] / slope), slope


def post_trim_curve(context, header, vlock=None, curve_offsets=CURVE_OFFSETS):
    """Trim search and charge-versus-phase curve of the real PFD and pump in lock.

    Offsets are REF-to-DIV at the PFD pins, positive when REF leads DIV. Charges
    are per reference cycle, positive into the filter. CP starts at vlock (VMID
    unless given). Returns offsets_s and charge_c (sorted by offset), icp_a (the
    slope of their least-squares line), trim (the final code) and spe_s (the
    offset at which the loop settles with that code, signed).
    """
    vdd = context.vdd
    vlock = (vdd - 0.1) / 2 if vlock is None else vlock
    offsets, probes, curve = lock_schedule(curve_offsets)
    with Session(context, "pump_lock", lock_deck(context, header, vlock)) as session:
        # Measure the divider buffer's delay on the first cycle, then move every later DIV edge
        session.send([f"alter @vdiv[pwl] = [ {pwl(div_points(offsets, DIV_DELAY_GUESS, vdd))} ]",
                      f"stop when time > {stop_time(1):.6e}", tran(stop_time(len(offsets), sampled=True))],
                     stopping=True)
        first = cycle_figures(session.vectors("pump_lock", PROBE_VECTORS), vdd, [0], pfd=False)
        delay = DIV_DELAY_GUESS + first["offsets"][0] - offsets[0]
        session.send([f"alter @vdiv[pwl] = [ {pwl(div_points(offsets, delay, vdd))} ]"])

        codes = []
        settled = []
        code = 0
        slope = None
        for step, cycles in enumerate(probes):
            trial = code | (1 << (TRIM_BITS - 1 - step)) if step < TRIM_BITS else code
            codes.append(trial)
            session.send(set_trim(trial, vdd) + ["delete all", f"stop when time > {stop_time(cycles[-1] + 1):.6e}",
                                                 "resume"], stopping=True)
            figures = cycle_figures(session.vectors("pump_lock", PROBE_VECTORS), vdd, cycles, pfd=False)
            offset, slope = settled_offset(figures["offsets"], figures["charges"], slope if step else None)
            settled.append(offset)
            progress(f"trim {trial:2d}: settles at {settled[-1] * 1e12:+.2f} ps")
            if step < TRIM_BITS and settled[-1] > 0:
                code = trial
        session.send(["delete all", "resume"])
        vectors = session.vectors("pump_lock", LOCK_VECTORS)

    # The searched code must be the one that the same rule picks from the recorded decisions
    replay = dict(zip(codes[:TRIM_BITS], settled[:TRIM_BITS]))
    if trim_search(replay.__getitem__)[0] != code or codes[-1] != code:
        raise BenchError("the trim search did not follow its own decisions")

    figures = cycle_figures(vectors, vdd, range(curve, len(offsets)))
    order = np.argsort(figures["offsets"])
    measured, charges = figures["offsets"][order], figures["charges"][order]
    slope, _, _ = line_departure(measured, charges)
    return {"offsets_s": measured, "charge_c": charges, "icp_a": slope, "trim": code,
            "spe_s": settled[-1], "history": list(zip(codes, settled)), "delay_s": delay,
            "early": figures["early"][order], "pwin": figures["pwin"][order]}


def decision_errors(offsets, early, pwin, least=EARLY_CLEAR):
    """Cycles whose EARLY disagrees with the sign of a clear offset, and cycles with PWIN set."""
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early)
    pwin = np.asarray(pwin)
    if not offsets.shape == early.shape == pwin.shape or offsets.size == 0:
        raise BenchError("offsets, EARLY and PWIN differ in length")
    clear = np.abs(offsets) >= least
    return int(np.count_nonzero(early[clear] != (offsets[clear] > 0))), int(np.count_nonzero(pwin))


def check_tank(vectors):
    if tank_swing(vectors) > TANK_QUIET:
        raise BenchError("the oscillator started in a run that keeps it at rest as a VTUNE load")


# Runs at nominal only

def lock_extras(context, header, code, offset, vlock, delay):
    """VTUNE ripple and pulse widths in lock at the settled offset, then the PWIN thresholds.

    PWIN is a logic level, so its run takes the simulator's default tolerance.
    """
    vdd = context.vdd
    ripple_offsets = [offset] * RIPPLE_CYCLES
    pwin_offsets = [0.0] + [sign * value for value in PWIN_OFFSETS for sign in (1, -1)]
    with Session(context, "pump_ripple", lock_deck(context, header, vlock, code, oscillator=True)) as session:
        session.send([f"alter @vdiv[pwl] = [ {pwl(div_points(ripple_offsets, delay, vdd))} ]",
                      tran(stop_time(RIPPLE_CYCLES, sampled=True))])
        vectors = session.vectors("pump_ripple", LOCK_VECTORS + " v(tp) v(tn)")
        check_tank(vectors)
        last = RIPPLE_CYCLES - 1
        start = window_starts(RIPPLE_CYCLES)[last]
        ripple = ripple_amplitude(vectors["time"], vectors["v(vtune)"], start, start + PERIOD)
        widths = pulse_widths(vectors, vdd, last)
        pins = cycle_figures(vectors, vdd, [last])["offsets"][0]

    with Session(context, "pump_pwin", lock_deck(context, header, vlock, code, reltol=1e-3)) as session:
        session.send([f"alter @vdiv[pwl] = [ {pwl(div_points(pwin_offsets, delay, vdd))} ]",
                      tran(stop_time(len(pwin_offsets), sampled=True))])
        vectors = session.vectors("pump_pwin", LOCK_VECTORS)
        figures = cycle_figures(vectors, vdd, range(len(pwin_offsets)))
    return {"ripple_v": ripple, "widths_s": widths, "ripple_offset_s": pins,
            **pwin_thresholds(figures["offsets"], figures["pwin"])}


def pwin_thresholds(offsets, pwin):
    """Smallest offset of each sign from which PWIN is set, checked to be set beyond it and clear inside."""
    offsets = np.asarray(offsets, dtype=float)
    pwin = np.asarray(pwin)
    found = {}
    for name, side in (("pwin_ref_s", offsets > 0), ("pwin_div_s", offsets < 0)):
        magnitude = np.abs(offsets[side])
        flags = pwin[side][np.argsort(magnitude)]
        magnitude = np.sort(magnitude)
        if not flags.any() or flags.all():
            raise BenchError(f"PWIN does not change over the {name[5:8].upper()}-leading offsets")
        first = int(np.argmax(flags))
        if not flags[first:].all():
            raise BenchError(f"PWIN clears again beyond {magnitude[first] * 1e9:.2f} ns")
        found[name] = 0.5 * (magnitude[first - 1] + magnitude[first]) if first else magnitude[0]
    if np.any(pwin[np.abs(offsets) < 1e-12]):
        raise BenchError("PWIN is set with REF and DIV together")
    return found


def drive_levels(context, header):
    """Gain, zero-width offset and departure of the pump with CP held at the window's ends and middle."""
    vdd = context.vdd
    offsets = [0.0] * WARM_CYCLES + list(curve_order(DRIVE_OFFSETS))
    found = {}
    with Session(context, "pump_drive", drive_deck(context, header)) as session:
        for name, level in window_levels(vdd).items():
            session.send([f"alter vsense dc = {level:.4f}"] +
                         [f"alter @v{pin}[pwl] = [ {pwl(drive_points(offsets, vdd, side, complement))} ]"
                          for pin, side, complement in (("up", "up", False), ("upb", "up", True),
                                                        ("dn", "dn", False), ("dnb", "dn", True))] +
                         [tran(stop_time(len(offsets)))])
            vectors = session.vectors(f"pump_drive_{name}", "i(vsense)")
            charges = window_charges(vectors["time"], vectors["i(vsense)"], window_starts(len(offsets)))[WARM_CYCLES:]
            order = np.argsort(offsets[WARM_CYCLES:])
            points = np.asarray(offsets[WARM_CYCLES:])[order]
            slope, intercept, departure = line_departure(points, charges[order])
            found[name] = {"gain_a": slope, "offset_s": -intercept / slope, "departure_s": departure}
            progress(f"CP at {level:.3f} V: gain {slope * 1e6:.1f} uA, offset {-intercept / slope * 1e12:+.2f} ps, "
                     f"departure {departure * 1e12:.2f} ps")
    return found


def window_levels(vdd):
    return {"low": 0.45, "mid": (vdd - 0.1) / 2, "high": vdd - 0.55}


def bias_deck(context, header):
    """The bias block from a supply ramp, each current into a diode behind an ammeter."""
    vdd = context.vdd
    loads = "\n".join(f"V{name} {name} d{name} 0\nXD{name} d{name} d{name} 0 0 sky130_fd_pr__nfet_01v8 "
                      f"w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58" for name in BIAS_CURRENTS)
    late = " or ".join(f"(abs(i(v{name}) - ${name}_dc) gt 0.01 * ${name}_dc)" for name in BIAS_CURRENTS)
    keep = "\n".join(f"let {name}_dc = i(v{name})\nset {name}_dc = $&{name}_dc" for name in BIAS_CURRENTS)
    show = " ".join(f"{name}_ua" for name in BIAS_CURRENTS)
    scale = "\n".join(f"let {name}_ua = {name}_dc * 1e6" for name in BIAS_CURRENTS)
    return f"""Pump bench, bias block
.include {header}
.include {context.netlist}

VDDA vdda 0 DC {vdd} PWL(0 0 10n 0 110n {vdd})
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
{loads}
IPROBE 0 vmid DC 0 AC 1

.control
op
{keep}
let vmid_dc = v(vmid)
set vmid_dc = $&vmid_dc
{scale}
let vmid_error_mv = (v(vmid) - ({vdd} - 0.1) / 2) * 1e3
print {show} vmid_error_mv
ac dec 10 1k 10meg
meas ac vmid_zout_ohm max vm(vmid) from=1k to=1meg
tran 2n 3u 0 5n uic
let late = ({late} or (abs(v(vmid) - $vmid_dc) gt 5m))
let startup_us = (vecmax(time * late) - 10n) * 1e6
print startup_us
.endc
.end
"""


def bias_figures(context, header):
    """Currents and VMID at the operating point, VMID's output impedance and the start-up time."""
    log = context.run("pump_bias", bias_deck(context, header))
    names = [f"{name}_ua" for name in BIAS_CURRENTS] + ["vmid_error_mv", "vmid_zout_ohm", "startup_us"]
    values = measures(log, names)
    return {f"bias_{name}": value for name, value in values.items()}


def amplifier_gains(context, header):
    levels = list(window_levels(context.vdd).values())
    log = context.run("pump_amplifier", amplifier_deck(context, header, levels))
    values = measures(log, [f"gain{index}" for index in range(len(levels))])
    return min(values.values())


def oscillator_gain(context, header, vlock):
    """Oscillator gain at VMID in the band nearest the target, from short runs of the oscillator."""
    def frequency(band, vtune):
        log = context.run(f"pump_osc_b{band}_{vtune:.3f}", oscillator_deck(context, header, band, vtune))
        values = measures(log, ["first_rise", "last_rise"])
        return OSC_CYCLES / (values["last_rise"] - values["first_rise"])

    low, high = frequency(0, vlock), frequency(15, vlock)
    band = nearest_band(low, high, TARGET_HZ)
    below, above = frequency(band, vlock - OSC_DELTA), frequency(band, vlock + OSC_DELTA)
    gain = (above - below) / (2 * OSC_DELTA)
    progress(f"band {band}: {below / 1e9:.4f} to {above / 1e9:.4f} GHz, Kvco {gain / 1e6:.1f} MHz/V")
    return band, gain


def nearest_band(low, high, target, bands=16):
    """Band whose frequency is nearest the target, with 1/f^2 linear in the code of a binary bank."""
    if not 0 < low < high:
        raise BenchError("the highest band does not run faster than the lowest")
    inverse = np.linspace(low ** -2, high ** -2, bands)
    return int(np.argmin(np.abs(inverse ** -0.5 - target)))


def run(context):
    vdd = context.vdd
    vlock = (vdd - 0.1) / 2
    samples = context.seed is not None
    result = post_trim_curve(context, context.header, vlock, SAMPLE_CURVE_OFFSETS if samples else CURVE_OFFSETS)
    slope, _, departure = line_departure(result["offsets_s"], result["charge_c"])
    early_errors, pwin_errors = decision_errors(result["offsets_s"], result["early"], result["pwin"])
    figures = {
        "spe_ps": abs(result["spe_s"]) * 1e12,
        "trim": result["trim"],
        "icp_ua": slope * 1e6,
        "nonlinearity_ps": departure * 1e12,
        "early_errors": early_errors,
        "pwin_errors": pwin_errors,
    }
    if samples:
        return figures

    extras = lock_extras(context, context.header, result["trim"], result["spe_s"], vlock, result["delay_s"])
    band, kvco = oscillator_gain(context, context.header, vlock)
    figures.update({
        "ref_spur_dbc": spur_dbc(kvco, extras["ripple_v"]),
        "ripple_uv": extras["ripple_v"] * 1e6,
        "kvco_mhz_v": kvco / 1e6,
        "band": band,
        "pfd_overlap_ps": np.mean(extras["widths_s"]) * 1e12,
        "pwin_ref_ns": extras["pwin_ref_s"] * 1e9,
        "pwin_div_ns": extras["pwin_div_s"] * 1e9,
    })
    levels = drive_levels(context, context.header)
    for name, found in levels.items():
        figures[f"gain_{name}_ua"] = found["gain_a"] * 1e6
        figures[f"offset_{name}_ps"] = found["offset_s"] * 1e12
        figures[f"drive_nonlinearity_{name}_ps"] = found["departure_s"] * 1e12
    figures["drive_nonlinearity_ps"] = max(found["departure_s"] for found in levels.values()) * 1e12
    figures["amplifier_gain_min"] = amplifier_gains(context, context.header)
    figures.update(bias_figures(context, context.header))
    for offset, charge in zip(result["offsets_s"], result["charge_c"]):
        figures[f"curve_{curve_label(offset)}_fc"] = charge * 1e15
    return figures


def curve_label(offset):
    picoseconds = round(offset * 1e12)
    return f"{'m' if picoseconds < 0 else 'p'}{abs(picoseconds)}ps"
