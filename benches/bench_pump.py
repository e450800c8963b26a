"""Pump bench"""
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

import loopmeasure
from benchlib import BenchError, ROOT, band_pins, measures, progress, tie_lines

FREF = 100e6
PERIOD = 1 / FREF
SCALE = 4
TRIM_BITS = 5
TRIM_MID = 16
TARGET_HZ = 2.41e9

# PFD modes, LIN high and LIN low
LINEAR = "linear"
TRISTATE = "tristate"
MODES = (LINEAR, TRISTATE)

# Stimulus timing: REF rises at FIRST_EDGE + k PERIOD, and the charge of cycle k is taken
# over the period that ends WINDOW_AFTER past the middle of its REF edge, or LOCK_WINDOW_AFTER
# in the lock runs. A new trim code is sent at a stop, SAMPLE_AFTER past REF. EARLY and PWIN
# are read at the falling REFCK edge, which every stop waits for.
FIRST_EDGE = 8e-9
WINDOW_AFTER = 4.6e-9

# The lock runs take their charge over a window that ends later, because on the extracted
# PFD at ss UP ends up to 4.84 ns after REF at the curve's largest offset, and the pump's
# current follows it by about 0.5 ns. A window ending at 4.6 ns moved that tail into the
# next cycle and bent the curve by 89 ps.
LOCK_WINDOW_AFTER = 5.5e-9
SAMPLE_AFTER = 5.6e-9
PAIRING = 4.5e-9
REF_RAMP = 200e-12
DIV_RAMP = 80e-12
DIV_HIGH = 1e-9
DIV_DELAY_GUESS = 150e-12
MIDWAY_AFTER = 0.3e-9
LAST_CYCLE = 80

# Lock runs: a few cycles that walk from the guess to the null (the first also measures the
# divider buffer's delay), a pair of probe cycles for the slope and one at their null, cycles
# that bracket EARLY's threshold while the far end of the trim range settles, three at that
# code and six at the final code. The curve follows from a fresh start with CP held, after
# two cycles
WARM_CYCLES = 1
PROBE_OFFSET = 40e-12
APPROACH_CYCLES = 12
APPROACH_CLOSE = 20e-12
SLOPE_GUESS = 250e-6
SLOPE_LEAST = 150e-6
SLOPE_MOST = 500e-6
FAR_CODE = 0
CODE_SETTLE_CYCLES = 3
NULL_CYCLES = 3
NULL_AGREE = 0.3e-12
HOLD_SETTLE_CYCLES = 2
THRESHOLD_REACH = 64e-12
THRESHOLD_RESOLUTION = 4e-12
THRESHOLD_CYCLES = 16
CURVE_OFFSETS = np.round(np.linspace(-1e-9, 1e-9, 11), 15)
LEVEL_OFFSETS = np.round(np.array([-0.5e-9, 0.5e-9]), 15)
RIPPLE_CYCLES = 2

# Where each mode settles at code 16, and how far its null moves for one trim code
LOCK_GUESS = {LINEAR: -1.86e-9, TRISTATE: 0.0}
NULL_PER_CODE = {LINEAR: -6.3e-12, TRISTATE: -1.7e-12}

# EARLY must tell the side of every curve offset at least this far from its threshold
EARLY_CLEAR = 20e-12

# PWIN search: offsets for LIN low, and distances from the settled offset for LIN high, whose
# DIV-leading sweep stops once PWIN has read set PWIN_BEYOND times
# The DIV-leading sweep stops at the first set cycle, because one step further at ss puts
# DIV within 2 ns of the last REF edge on the extracted PFD, where AF is still held clear
# and misses the edge.
PWIN_OFFSETS = np.round(np.arange(0.6e-9, 2.7e-9, 0.4e-9), 15)
PWIN_DISTANCES = np.round(np.arange(1.0e-9, 6.1e-9, 0.5e-9), 15)
PWIN_BEYOND = 1
PWIN_PAIRING = 9e-9
PWIN_RECOVERY_CYCLES = 2

# Largest T_vco t[n] of the requantizer's words, so the spread of REF about DIV in lock
SPREAD = 0.83e-9

# Oscillator runs for the gain
OSC_DELTA = 0.1
OSC_SETTLE = 5e-9
OSC_CYCLES = 20
OSC_SLOWEST = 1.9e9

# Simulator settings
# The lock runs keep their largest step at 50 ps. Their points then stay within about 0.08 fC
# of a run at reltol 1e-5 and 20 ps, and they run faster than with 200 ps, which rejects more
# steps. A reltol of 3e-4 already moves single points by 0.4 fC, and device bypass breaks the run.
STEP = 2e-12
MAX_STEP = 200e-12
LOCK_STEP = 50e-12
LOCK_RELTOL = 1e-4
LOGIC_RELTOL = 1e-3
OSC_STEP = 8e-12
TANK_QUIET = 0.05

DIVIDER_BUFFER = re.compile(r"^(XB[PN][123]|Cw4) .*$", re.M)
ERRORS = re.compile(r"(?im)^\s*error|simulation interrupted|aborted|timestep too small|without convergence")
# A run that reaches its stop condition reports itself interrupted, sometimes with an iteration message
STOPPED = re.compile(r"(?ims)condition met: stop.*\Z")
LOCK_VECTORS = "v(ref) v(div) i(vsense) v(early) v(pwin) v(refck) v(up) v(dn) v(vtune)"
PROBE_VECTORS = "v(ref) v(div) i(vsense) v(early) v(pwin) v(refck)"
LOADS = ("held", "filter", "oscillator")
HOLD_OPEN = 1e9
HOLD_CLOSED = 1e-3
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
        self.stops = False
        progress(f"starting {deck.name}")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=context.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            env={**os.environ, "SPICE_USERINIT_DIR": str(context.folder)})
        self.send([])
        self.start_cpu = self.cpu()
        self.last_cpu = self.start_cpu

    def cpu(self):
        """CPU seconds that ngspice has used so far."""
        try:
            fields = (Path("/proc") / str(self.process.pid) / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return math.nan
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def lap(self):
        """CPU seconds since the last lap."""
        now = self.cpu()
        spent, self.last_cpu = now - self.last_cpu, now
        return spent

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
        progress(f"{self.name}: {self.cpu():.1f} CPU s, {self.start_cpu:.1f} s of them to start")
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


def div_points(rises, vdd):
    """The divider buffer's input, falling at each given time so that DIV rises a buffer delay later."""
    return square_wave(rises, DIV_HIGH, DIV_RAMP, vdd, invert=True)


def div_rises(offsets, delay, first=0):
    """Source times that put DIV at each offset after REF at the PFD pins, from cycle first on."""
    cycles = first + np.arange(len(offsets))
    return FIRST_EDGE + PERIOD * cycles + REF_RAMP / 2 + np.asarray(offsets, dtype=float) - delay


def window_starts(count, after=WINDOW_AFTER):
    return ref_edges(count) + REF_RAMP / 2 + after - PERIOD


def stop_time(count):
    """Just past the falling REFCK edge of the last of count cycles, after its charge window."""
    return ref_edges(count)[-1] + REF_RAMP / 2 + SAMPLE_AFTER


def tran(stop, step=MAX_STEP):
    return f"tran {STEP:.3e} {stop:.6e} 0 {step:.3e}"


# Decks

def trim_lines(code, vdd):
    return "\n".join(f"VT{bit} t{bit}src 0 {vdd * ((code >> bit) & 1)}\nRT{bit} t{bit}src t{bit} 1k"
                     for bit in range(TRIM_BITS))


def set_trim(code, vdd):
    return [f"alter VT{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(TRIM_BITS)]


def lock_deck(context, header, vlock, mode=LINEAR, code=TRIM_MID, load="filter", reltol=LOCK_RELTOL):
    """The real PFD and pump in lock, REF from 50 Ohm and DIV from the divider's buffer.

    CP drives the loop filter ("filter"), the filter and the oscillator's VTUNE input
    ("oscillator"), or the filter with CP held at vlock by the bench ("held"). The hold is a
    source behind RCPHOLD, which a run can open (HOLD_OPEN) or close (HOLD_CLOSED) as it goes.
    Open, it still sets CP at the operating point, so the dummy node starts where CP is.
    """
    if mode not in MODES:
        raise BenchError(f"no PFD mode {mode!r}")
    if load not in LOADS:
        raise BenchError(f"no pump load {load!r}")
    vdd = context.vdd
    pins = {f"s{bit}": (SCALE >> bit) & 1 for bit in range(3)}
    pins.update(zip(["b0", "b1", "b2", "b3"], band_pins(8)))
    pins["hold"] = 0
    hold = HOLD_CLOSED if load == "held" else HOLD_OPEN
    return f"""Pump bench, PFD and pump in lock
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
VLIN linsource 0 {vdd if mode == LINEAR else 0}
RLIN linsource lin 1k
Xpfd vdda 0 ref div lin up upb dn dnb early pwin refck pfd
CREFCK refck 0 20f
CEARLY early 0 5f
CPWIN pwin 0 5f

* pump, filter and the bench's hold on CP
Xcp vdda 0 up upb dn dnb ib_amp vmid hold lin t0 t1 t2 t3 t4 s0 s1 s2 cpp chargepump
Vsense cpp cp 0
Xlf cp vtune hold vmid 0 loopfilter
VCPHOLD holdlevel 0 {vlock:.4f}
RCPHOLD holdlevel cp {hold:g}
{OSCILLATOR_LOAD if load == "oscillator" else ""}

* controls
{tie_lines(pins)}
{trim_lines(code, vdd)}

.ic v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.aq)=0 v(xpfd.hq)=0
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


def cycle_figures(vectors, vdd, cycles, current="i(vsense)", pfd=True, pairing=PAIRING):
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
    if np.any(np.abs(offsets) > pairing):
        raise BenchError("a DIV edge lies too far from its REF edge to pair them")
    starts = window_starts(needed, LOCK_WINDOW_AFTER)[cycles]
    figures = {"offsets": offsets, "charges": window_charges(time, vectors[current], starts)}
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
        if falls.size == 0 or falls[0] > rises[0] + PERIOD:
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


class LockRun:
    """A lock run whose cycles are added a few at a time, each DIV edge at its own offset from REF.

    The first cycle measures the divider buffer's delay, which places every later DIV edge.
    """

    def __init__(self, session, vdd, saved=PROBE_VECTORS, pairing=PAIRING, step=LOCK_STEP, delay=None):
        self.session = session
        self.vdd = vdd
        self.saved = saved
        self.pairing = pairing
        self.step = step
        self.measure_delay = delay is None
        self.delay = DIV_DELAY_GUESS if delay is None else delay
        self.rises = []
        self.started = False
        self.vectors = None

    def advance(self, stop, commands=()):
        """Run on to stop, then send commands."""
        lines = [f"stop when time > {stop:.6e}", "resume" if self.started else tran(stop_time(LAST_CYCLE), self.step)]
        if self.session.stops:
            lines.insert(0, "delete all")
        self.session.send(lines, stopping=True)
        self.session.stops = True
        self.started = True
        if commands:
            self.session.send(list(commands))

    def lowest(self):
        """Most negative offset whose DIV edge still falls after the previous cycle's stop."""
        return -(PERIOD - SAMPLE_AFTER) + self.delay + DIV_RAMP

    def placeable(self, offset):
        return self.lowest() < offset < self.pairing

    def cycles(self, offsets, commands=(), midway=()):
        """Send commands, run further cycles at these offsets and return their figures.

        Commands in midway are sent just after the first new REF edge, while REF is high.
        """
        first = len(self.rises)
        self.rises += list(div_rises(offsets, self.delay, first))
        self.session.send(list(commands) + [f"alter @vdiv[pwl] = [ {pwl(div_points(self.rises, self.vdd))} ]"])
        if midway:
            self.advance(ref_edges(first + 1)[first] + REF_RAMP + MIDWAY_AFTER, midway)
        self.advance(stop_time(len(self.rises)))
        self.vectors = self.session.vectors(self.session.name, self.saved)
        figures = cycle_figures(self.vectors, self.vdd, range(first, len(self.rises)), pairing=self.pairing)
        progress(f"{self.session.name}: cycles {first} to {len(self.rises) - 1}, {self.session.lap():.1f} CPU s")
        # Follow the placement error halfway, because it drifts by a picosecond over a run and
        # scatters by about as much from cycle to cycle at ss
        if first == 0 and self.measure_delay:
            self.delay += figures["offsets"][0] - offsets[0]
        elif first > 0:
            self.delay += 0.5 * float(np.mean(figures["offsets"] - np.asarray(offsets, dtype=float)))
        return figures

    def cycles_until(self, offsets, finished):
        """Run cycles at these offsets one at a time until finished(figures of the new cycles
        so far) holds, and return those figures.

        Every DIV edge is placed before the first new cycle runs, because an edge that leads
        its REF edge by more than lowest() allows falls before the previous cycle's stop.
        Edges of the cycles left out are dropped at the next placement.
        """
        offsets = np.asarray(offsets, dtype=float)
        if offsets.size == 0:
            raise BenchError("no cycle to run")
        first = len(self.rises)
        planned = self.rises + list(div_rises(offsets, self.delay, first))
        self.session.send([f"alter @vdiv[pwl] = [ {pwl(div_points(planned, self.vdd))} ]"])
        for count in range(1, offsets.size + 1):
            self.advance(stop_time(first + count))
            self.vectors = self.session.vectors(self.session.name, self.saved)
            figures = cycle_figures(self.vectors, self.vdd, range(first, first + count), pairing=self.pairing)
            if finished(figures):
                break
        self.rises = planned[:first + count]
        progress(f"{self.session.name}: cycles {first} to {first + count - 1}, {self.session.lap():.1f} CPU s")
        if first > 0:
            self.delay += 0.5 * float(np.mean(figures["offsets"] - offsets[:count]))
        return figures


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


def trim_search(early_at, bits=TRIM_BITS):
    """Successive approximation on T, MSB first, as the trim logic runs it.

    early_at(code) is EARLY with the loop settled at that code. EARLY means that REF
    leads its centre, so the up current is short and the bit stays.
    """
    code = 0
    history = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        early = bool(early_at(trial))
        history.append((trial, early))
        if early:
            code = trial
    return code, history


def early_bracket(offsets, early):
    """The offsets between which EARLY's threshold lies: the latest offset read late and the earliest read early."""
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early)
    if offsets.shape != early.shape or offsets.size == 0:
        raise BenchError("offsets and EARLY differ in length")
    if early.all() or not early.any():
        raise BenchError("EARLY reads the same on every offset tried")
    low, high = offsets[early == 0].max(), offsets[early == 1].min()
    if low >= high:
        raise BenchError(f"EARLY is not monotonic in the offset near {low * 1e12:+.1f} ps")
    return low, high


def predicted_null(nulls, code, mode):
    """Null offset of a code from those measured: along the last two codes, or one code and the usual step."""
    if not nulls:
        raise BenchError("no null measured to predict from")
    codes = list(nulls)
    last = codes[-1]
    others = [other for other in codes[:-1] if other != last]
    step = NULL_PER_CODE[mode]
    if others:
        step = (nulls[last] - nulls[others[-1]]) / (last - others[-1])
    return nulls[last] + (code - last) * step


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


def approach_step(walked, guess=SLOPE_GUESS, least=SLOPE_LEAST, most=SLOPE_MOST):
    """Next offset towards the null from the cycles so far: through the last two when they lie
    apart, else along the guessed slope."""
    if not walked:
        raise BenchError("no cycle to walk from")
    offset, charge = walked[-1]
    slope = guess
    if len(walked) >= 2:
        before, charge_before = walked[-2]
        if abs(offset - before) > APPROACH_CLOSE:
            slope = min(max((charge - charge_before) / (offset - before), least), most)
    return offset - charge / slope


def settled_offset(offsets, charges, slope=None):
    """Offset at which the loop carries no charge a cycle: through two points or more, or from one point and a slope."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size >= 2:
        return zero_crossing(offsets, charges), np.polyfit(offsets, charges, 1)[0]
    if slope is None or not slope > 0 or offsets.size != 1:
        raise BenchError("a single probe cycle needs a positive slope")
    return float(offsets[0] - charges[0] / slope), slope


def null_converged(estimates, agree=NULL_AGREE):
    """Whether the last two null estimates agree, so a further cycle would not move the null."""
    estimates = np.asarray(estimates, dtype=float)
    if not np.all(np.isfinite(estimates)):
        raise BenchError("a null estimate is not finite")
    return estimates.size >= 2 and abs(estimates[-1] - estimates[-2]) <= agree


def threshold_probe(offsets, early, reach=THRESHOLD_REACH):
    """Next offset to try for EARLY's threshold: the middle of the bracket, or past the reads
    towards the side not yet seen, by the reach or by their spread if that is larger, so a
    distant threshold is found in a few cycles."""
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early)
    if offsets.shape != early.shape or offsets.size == 0:
        raise BenchError("offsets and EARLY differ in length")
    step = max(reach, float(np.ptp(offsets)))
    if early.all():
        return float(offsets.min() - step)
    if not early.any():
        return float(offsets.max() + step)
    low, high = early_bracket(offsets, early)
    return 0.5 * (low + high)


def walk_to_null(run, guess):
    """Walk from the guess towards the null along the secant of the last two cycles.

    Returns the null's estimate, whether its probe pair can be placed, and the walk's EARLY
    reads. A null beyond the placement range is returned as soon as the walk points there.
    """
    offset = guess
    walked = []
    reads = []
    for _ in range(APPROACH_CYCLES):
        figures = run.cycles([offset])
        walked.append((figures["offsets"][0], figures["charges"][0]))
        reads.append((figures["offsets"][0], figures["early"][0]))
        estimate = approach_step(walked)
        if not (run.placeable(estimate - PROBE_OFFSET) and run.placeable(estimate + PROBE_OFFSET)):
            return estimate, False, reads
        if abs(estimate - walked[-1][0]) <= APPROACH_CLOSE:
            return estimate, True, reads
        offset = estimate
    raise BenchError(f"the loop is still {(estimate - walked[-1][0]) * 1e12:+.0f} ps from its null "
                     f"after {APPROACH_CYCLES} cycles")


def early_threshold(run, note, reads, commands=()):
    """EARLY's threshold from the reads so far and further cycles, bracketed to THRESHOLD_RESOLUTION."""
    for _ in range(THRESHOLD_CYCLES):
        probe = threshold_probe(*zip(*reads))
        note(run.cycles([probe], commands))
        commands = ()
        early = np.array([read for _, read in reads])
        if early.any() and not early.all():
            low, high = early_bracket(*zip(*reads))
            if high - low <= THRESHOLD_RESOLUTION:
                return 0.5 * (low + high), low, high
    raise BenchError(f"EARLY's threshold is not found to {THRESHOLD_RESOLUTION * 1e12:.0f} ps "
                     f"in {THRESHOLD_CYCLES} cycles")


def beyond_range(run, note, reads, estimate, mode):
    """Static phase error of a loop whose null at code 16 lies beyond the offsets the bench can place.

    The null is the walk's own estimate from its measured cycles, taken against EARLY's
    measured threshold, so a broken pump still reads a (failing) figure.
    """
    progress(f"{mode} code {TRIM_MID}: the walk puts the null at {estimate * 1e12:+.0f} ps, beyond the "
             f"{run.lowest() * 1e12:+.0f} to {run.pairing * 1e12:+.0f} ps that the bench can place, "
             "so spe_ps is taken there without a trim search or curve")
    centre, low, high = early_threshold(run, note, reads)
    progress(f"{mode} EARLY threshold {centre * 1e12:+.2f} ps (+-{(high - low) * 0.5e12:.2f} ps)")
    return {"beyond_range": True, "trim": TRIM_MID, "mode": mode, "settled_s": estimate,
            "centre_s": centre, "spe_s": estimate - (centre if mode == LINEAR else 0.0),
            "cycles": len(run.rises)}


def post_trim_curve(context, header, vlock=None, curve_offsets=CURVE_OFFSETS, mode=LINEAR, levels=None,
                    logic=False):
    """Trim search into the loop filter, then the charge-versus-phase curve with CP held at vlock.

    Offsets are DIV-to-REF at the PFD pins, positive when REF leads DIV, so the linear mode
    settles near -D/2. Charges are per reference cycle, positive into CP. vlock is VMID
    unless given. The search runs with the pump into the loop filter, where the loop really
    settles. It takes its decisions from EARLY's measured threshold and from the nulls of the
    codes, which move along a line in the code because every trim bit is a binary copy of one
    unit. The curve follows at the final code with CP held, so that no cycle's charge depends
    on CP left over from the cycles before it.

    Returns offsets_s and charge_c (the curve, sorted by offset), icp_a (its least-squares
    slope), icp_filter_a (the slope into the filter), trim (the final code), settled_s (where
    the loop settles at the final code), curve_null_s (where the curve's line crosses zero), centre_s
    (EARLY's threshold), spe_s (settled_s against centre_s in the linear mode, against REF at
    DIV in the tri-state mode, signed), and the curve's EARLY and PWIN. With levels, a dict of
    CP levels, each level gets a short held run of LEVEL_OFFSETS about settled_s, and levels_found holds its
    gain_a and offset_s (its null against curve_null_s). With logic, the session goes on to the
    logic run, whose figures are in logic.

    With curve_offsets None the run ends once the final code has settled, and only the search's
    figures are returned.
    """
    vdd = context.vdd
    vlock = (vdd - 0.1) / 2 if vlock is None else vlock
    guess = LOCK_GUESS.get(mode)
    if guess is None:
        raise BenchError(f"no PFD mode {mode!r}")
    reads = []
    nulls = {}

    with Session(context, f"pump_{mode}", lock_deck(context, header, vlock, mode)) as session:
        run = LockRun(session, vdd)

        def note(figures):
            reads.extend(zip(figures["offsets"], figures["early"]))
            return figures

        # Walk from the guess to the null of code 16, then take its slope
        # A cycle far from the null leaves charge that moves the next cycles' readings, and
        # the lock offset moves by 0.8 ns between ss and ff, so no pair is taken far out.
        estimate, placed, walk_reads = walk_to_null(run, guess)
        if not placed:
            reads.extend(walk_reads)
            return beyond_range(run, note, reads, estimate, mode)
        pair = note(run.cycles([estimate - PROBE_OFFSET, estimate + PROBE_OFFSET]))
        estimate, slope = settled_offset(pair["offsets"], pair["charges"])
        check = note(run.cycles([estimate]))
        nulls[TRIM_MID] = settled_offset(check["offsets"], check["charges"], slope)[0]
        progress(f"{mode} code {TRIM_MID}: null at {nulls[TRIM_MID] * 1e12:+.2f} ps, slope {slope * 1e6:.1f} uA")

        # Find EARLY's threshold, while the far code settles
        centre, low, high = early_threshold(run, note, reads, set_trim(FAR_CODE, vdd))
        progress(f"{mode} EARLY threshold {centre * 1e12:+.2f} ps (+-{(high - low) * 0.5e12:.2f} ps)")

        def null_at(offset):
            """Null from a few cycles, each at the one before's estimate.

            Part of a cycle's charge is still on the pump's own output capacitance when its
            window closes, so a cycle far from the null moves the next cycle's reading.
            """
            estimates = []
            for _ in range(NULL_CYCLES):
                figures = note(run.cycles([offset]))
                offset = settled_offset(figures["offsets"], figures["charges"], slope)[0]
                estimates.append(offset)
                if null_converged(estimates):
                    break
            return offset

        # Take the null of the far code
        nulls[FAR_CODE] = null_at(predicted_null(nulls, FAR_CODE, mode))
        progress(f"{mode} code {FAR_CODE}: null at {nulls[FAR_CODE] * 1e12:+.2f} ps")

        # Search T as the trim logic does
        code, history = trim_search(lambda trial: predicted_null(nulls, trial, mode) > centre)
        progress(f"{mode} trim search: " + ", ".join(f"{trial} {'early' if early else 'late'}"
                                                     for trial, early in history) + f", code {code}")

        # Settle the loop at the final code
        # A code change moves the up current for about 50 ns, because the switched units kick
        # the slow reference loop on vg_up, so the null is read only after a few cycles.
        predicted = predicted_null(nulls, code, mode)
        note(run.cycles([predicted] * CODE_SETTLE_CYCLES, set_trim(code, vdd)))
        settled = null_at(predicted)
        cycles = len(run.rises)
        progress(f"{mode} code {code}: settles at {settled * 1e12:+.2f} ps")
        reference = centre if mode == LINEAR else 0.0
        if curve_offsets is None:
            return {"trim": code, "mode": mode, "settled_s": settled, "centre_s": centre,
                    "centre_width_s": high - low, "spe_s": settled - reference, "icp_filter_a": slope,
                    "history": history, "nulls": dict(nulls), "delay_s": run.delay, "cycles": cycles}

        # Measure the curve about the settled offset from a fresh start with CP held
        # Closing the hold in the running loop steps CP, and the dummy amplifier took more
        # than three cycles to follow it at ss. A fresh start puts the dummy node at CP.
        session.send([f"alter rcphold = {HOLD_CLOSED:g}"])
        held = LockRun(session, vdd, delay=run.delay)
        held.cycles([settled] * HOLD_SETTLE_CYCLES)
        figures = held.cycles(settled + curve_order(curve_offsets))
        cycles += len(held.rises)
        curve_null = zero_crossing(figures["offsets"], figures["charges"])

        # Take the gain and null at each other CP level, from a fresh start there
        levels_found = {}
        for name, level in (levels or {}).items():
            session.send([f"alter vcphold dc = {level:.4f}"])
            extra = LockRun(session, vdd, delay=held.delay)
            extra.cycles([settled] * WARM_CYCLES)
            found = extra.cycles(settled + LEVEL_OFFSETS)
            cycles += len(extra.rises)
            gain, intercept = np.polyfit(found["offsets"], found["charges"], 1)
            if not gain > 0:
                raise BenchError(f"charge does not rise with the offset at CP {level:.3f} V")
            levels_found[name] = {"gain_a": gain, "offset_s": -intercept / gain - curve_null}
            progress(f"{mode} CP held at {level:.3f} V: gain {gain * 1e6:.1f} uA, "
                     f"null {levels_found[name]['offset_s'] * 1e12:+.2f} ps from the middle's")

        # Run the logic's cycles in the same session, which saves loading the netlist again
        logic_figures = logic_run(session, vdd, vlock, settled, run.delay) if logic else None

    order = np.argsort(figures["offsets"])
    measured, charges = figures["offsets"][order], figures["charges"][order]
    curve_slope, _, _ = line_departure(measured, charges)
    return {"offsets_s": measured, "charge_c": charges, "icp_a": curve_slope, "icp_filter_a": slope,
            "trim": code, "mode": mode, "settled_s": settled, "curve_null_s": curve_null,
            "centre_s": centre, "centre_width_s": high - low, "spe_s": settled - reference,
            "history": history, "nulls": dict(nulls), "delay_s": run.delay,
            "early": figures["early"][order], "pwin": figures["pwin"][order], "cycles": cycles,
            "levels_found": levels_found, "logic": logic_figures}


def decision_errors(offsets, early, pwin, centre=0.0, least=EARLY_CLEAR):
    """Cycles whose EARLY disagrees with the side of the centre on which a clear offset lies, and cycles with PWIN set."""
    offsets = np.asarray(offsets, dtype=float) - centre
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

def ripple_run(context, header, result, vlock):
    """VTUNE ripple and pulse widths in lock at the settled offset, with the oscillator's input as load."""
    vdd = context.vdd
    deck = lock_deck(context, header, vlock, result["mode"], result["trim"], load="oscillator")
    with Session(context, f"pump_ripple_{result['mode']}", deck) as session:
        run = LockRun(session, vdd, LOCK_VECTORS + " v(tp) v(tn)")
        run.delay = result["delay_s"]
        figures = run.cycles([result["settled_s"]] * RIPPLE_CYCLES)
        vectors = run.vectors
    check_tank(vectors)
    last = RIPPLE_CYCLES - 1
    start = window_starts(RIPPLE_CYCLES)[last]
    return {"ripple_v": ripple_amplitude(vectors["time"], vectors["v(vtune)"], start, start + PERIOD),
            "widths_s": pulse_widths(vectors, vdd, last), "offset_s": figures["offsets"][last],
            "charge_c": figures["charges"][last]}


def logic_run(session, vdd, vlock, settled, delay):
    """PWIN and the pulses over the mode switch, as the logic drives LIN, from a fresh start
    of the lock session at its final code.

    The run starts in LIN low with the hold open: REF and DIV together give the reset
    overlap, then the LIN-low PWIN thresholds. LIN rises just after a REF edge, as the logic
    moves it, and the next cycles put REF at DIV and at either end of the spread about it.
    The LIN-high PWIN thresholds follow, as distances from the settled offset. PWIN is a
    logic level, so this run takes the simulator's default tolerance.
    """
    session.send([f"option reltol={LOGIC_RELTOL:g}", "alter vlin dc = 0", f"alter rcphold = {HOLD_OPEN:g}",
                  f"alter vcphold dc = {vlock:.4f}"])
    run = LockRun(session, vdd, LOCK_VECTORS, pairing=PWIN_PAIRING, step=MAX_STEP)
    run.delay = delay
    together = run.cycles([0.0, 0.0])
    tristate = run.cycles([sign * value for value in PWIN_OFFSETS for sign in (1, -1)])
    run.cycles([0.0], midway=[f"alter vlin dc = {vdd}"])
    first = len(run.rises)
    switch = run.cycles([0.0, SPREAD, -SPREAD, 0.0])

    # Sweep each LIN-high side outwards from the settled offset
    # A far cycle with LIN high stretches UP or DN into the next cycles, and PWIN read there
    # depends on what came before, so each side is swept outwards and not bisected. The loop
    # returns to the settled offset between the sides. Only the last sweep stops early,
    # because stops between cycles shift their placement by up to 90 ps at reltol 1e-3.
    early = run.cycles([settled + distance for distance in PWIN_DISTANCES])
    run.cycles([settled] * PWIN_RECOVERY_CYCLES)
    late = pwin_sweep(run, -1, PWIN_DISTANCES, settled)
    progress(f"logic run: {len(run.rises)} cycles")
    vectors = run.vectors
    return {"widths_s": pulse_widths(vectors, vdd, 1),
            "step_widths_s": pulse_widths(vectors, vdd, first),
            "switch_pwin": int(np.count_nonzero(switch["pwin"])),
            **pwin_thresholds(np.concatenate([together["offsets"][1:], tristate["offsets"]]),
                              np.concatenate([together["pwin"][1:], tristate["pwin"]])),
            **{f"{name}_linear": value for name, value in
               pwin_thresholds(np.concatenate([early["offsets"], late["offsets"]]),
                               np.concatenate([early["pwin"], late["pwin"]]), centre=settled).items()}}


def pwin_sweep(run, sign, grid, centre, beyond=PWIN_BEYOND):
    """Run cycles at grid distances from the centre on one side, outwards, until PWIN has
    read set on the last few, and return every cycle's offset and PWIN."""
    def finished(figures):
        return figures["pwin"].size >= beyond and bool(figures["pwin"][-beyond:].all())

    found = run.cycles_until(centre + sign * np.asarray(grid, dtype=float), finished)
    return {"offsets": np.asarray(found["offsets"]), "pwin": np.asarray(found["pwin"], dtype=int)}


def pwin_thresholds(offsets, pwin, centre=0.0):
    """Smallest distance from the centre on each side from which PWIN is set, checked to be set beyond it and clear inside."""
    offsets = np.asarray(offsets, dtype=float) - centre
    pwin = np.asarray(pwin)
    if offsets.shape != pwin.shape:
        raise BenchError("offsets and PWIN differ in length")
    found = {}
    for name, side in (("pwin_ref_s", offsets > 1e-12), ("pwin_div_s", offsets < -1e-12)):
        magnitude = np.abs(offsets[side])
        flags = pwin[side][np.argsort(magnitude)]
        magnitude = np.sort(magnitude)
        if not flags.any() or flags.all():
            raise BenchError(f"PWIN does not change over the {name[5:8].upper()}-leading offsets")
        first = int(np.argmax(flags))
        if not flags[first:].all():
            raise BenchError(f"PWIN clears again beyond {magnitude[first] * 1e9:.2f} ns")
        found[name] = 0.5 * (magnitude[first - 1] + magnitude[first]) if first else magnitude[0]
    if np.any(pwin[np.abs(offsets) <= 1e-12]):
        raise BenchError("PWIN is set at the centre")
    return found


def window_levels(vdd):
    return {"low": 0.45, "mid": (vdd - 0.1) / 2, "high": vdd - 0.55}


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


def curve_figures(result, prefix=""):
    """Figures of one post-trim curve."""
    slope, _, departure = line_departure(result["offsets_s"], result["charge_c"])
    centre = result["centre_s"] if result["mode"] == LINEAR else 0.0
    early_errors, pwin_errors = decision_errors(result["offsets_s"], result["early"], result["pwin"], centre)
    return {
        f"{prefix}spe_ps": abs(result["spe_s"]) * 1e12,
        f"{prefix}trim": result["trim"],
        f"{prefix}icp_ua": slope * 1e6,
        f"{prefix}nonlinearity_ps": departure * 1e12,
        f"{prefix}early_errors": early_errors,
        f"{prefix}pwin_errors": pwin_errors,
    }


def finished_cpu():
    """CPU seconds of the bench's finished ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(context):
    vdd = context.vdd
    vlock = (vdd - 0.1) / 2
    levels = window_levels(vdd) if context.seed is None else None
    if levels:
        levels.pop("mid")

    # A mismatch sample stops at the final code's null, because its curve is measured outside CI
    offsets = CURVE_OFFSETS if context.seed is None else None
    result = post_trim_curve(context, context.header, vlock, curve_offsets=offsets, levels=levels,
                             logic=context.seed is None)
    searched = {"spe_ps": abs(result["spe_s"]) * 1e12, "trim": result["trim"],
                "settled_ns": result["settled_s"] * 1e9, "centre_ns": result["centre_s"] * 1e9}
    if result.get("beyond_range"):
        return {**searched, "null_beyond_range": 1}
    progress(f"lock runs: {result['cycles']} cycles")
    if context.seed is not None:
        return searched
    figures = curve_figures(result)
    figures["settled_ns"] = searched["settled_ns"]
    figures["centre_ns"] = searched["centre_ns"]

    # Take the gain and null at the window's ends
    figures["gain_mid_ua"] = result["icp_a"] * 1e6
    for name, found in result["levels_found"].items():
        figures[f"gain_{name}_ua"] = found["gain_a"] * 1e6
        figures[f"offset_{name}_ps"] = found["offset_s"] * 1e12

    progress(f"post-trim curve and logic done, {finished_cpu():.0f} CPU s in ngspice")
    logic = result["logic"]
    ripple = ripple_run(context, context.header, result, vlock)
    progress(f"ripple done, {finished_cpu():.0f} CPU s in ngspice")
    band, kvco = oscillator_gain(context, context.header, vlock)
    progress(f"oscillator gain done, {finished_cpu():.0f} CPU s in ngspice")
    overlap = np.mean(logic["widths_s"])
    up, down = ripple["widths_s"]
    figures.update({
        "ref_spur_dbc": spur_dbc(kvco, ripple["ripple_v"]),
        "ripple_uv": ripple["ripple_v"] * 1e6,
        "filter_null_shift_ps": -ripple["charge_c"] / result["icp_a"] * 1e12,
        "kvco_mhz_v": kvco / 1e6,
        "band": band,
        "up_ns": up * 1e9,
        "dn_ns": down * 1e9,
        "step_up_ns": logic["step_widths_s"][0] * 1e9,
        "switch_pwin": logic["switch_pwin"],
        "pwin_ref_linear_ns": logic["pwin_ref_s_linear"] * 1e9,
        "pwin_div_linear_ns": logic["pwin_div_s_linear"] * 1e9,
        "pfd_overlap_ps": overlap * 1e12,
        "pwin_ref_ns": logic["pwin_ref_s"] * 1e9,
        "pwin_div_ns": logic["pwin_div_s"] * 1e9,
    })

    for offset, charge in zip(result["offsets_s"] - result["settled_s"], result["charge_c"]):
        figures[f"curve_{curve_label(offset)}_fc"] = charge * 1e15
    return figures


def curve_label(offset):
    picoseconds = 10 * round(offset * 1e11)
    return f"{'m' if picoseconds < 0 else 'p'}{abs(picoseconds)}ps"
