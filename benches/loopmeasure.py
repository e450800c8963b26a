"""Closed-loop lock measurement"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WINDOW = 20
TREND_WINDOWS = 5
RESIDUAL_LIMIT = 50e-12
VTUNE_STEP_LIMIT = 2e-3
SETTLE_BAND = 10e-12
LOG_MATCH = 2e-9
MODULUS_RANGE = (16, 31)


FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class MeasurementError(RuntimeError):
    pass


def read_columns(path, count):
    """Columns of an ngspice wrdata file, checked for shape."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"wave file {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != count or len(data) < 2:
        raise MeasurementError(f"{path}: {data.shape[1]} columns and {len(data)} rows, "
                               f"{count} columns expected")
    return data


def read_figures(text, names):
    """The named 'name = value' lines of a log; a garbled or non-finite value is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{name} reads {value!r}") from None
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"{name} is {value}")
    return figures


@dataclass
class LockResult:
    locked: bool
    residual_ps: float
    vtune_step_mv: float
    settle_us: float
    edges: int
    corrected_ps: np.ndarray
    times_s: np.ndarray


def read_raw(path):
    """Read an ngspice binary raw file of real vectors into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"raw file {path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} has no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable header ({error})") from None
    if "complex" in fields.get("flags", ""):
        raise MeasurementError(f"{path}: complex data, expected a transient")
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} names for {count} variables")

    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected:
        raise MeasurementError(f"{path}: {len(body)} bytes of data, {expected} expected")
    values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def rising_edges(time, voltage, threshold):
    """Times where voltage rises through threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("waveform is empty or its vectors differ in length")
    if not np.all(np.isfinite(voltage)) or np.any(np.diff(time) < 0):
        raise MeasurementError("waveform has non-finite values or time runs backwards")

    below = voltage[:-1] < threshold
    above = voltage[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_modulus_log(path):
    """Read the requantizer's log: one line per DIV edge, time in ps and modulus."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"modulus log {path} is missing")
    times, moduli = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            time_ps, modulus = float(parts[0]), int(parts[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}") from None
        if not MODULUS_RANGE[0] <= modulus <= MODULUS_RANGE[1]:
            raise MeasurementError(f"{path}:{number}: modulus {modulus} outside {MODULUS_RANGE}")
        times.append(time_ps * 1e-12)
        moduli.append(modulus)
    if not times:
        raise MeasurementError(f"modulus log {path} is empty")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{path}: times do not increase")
    return times, np.array(moduli)


def period_moduli(div_edges, log_times, log_moduli, latency):
    """Modulus of each DIV period (edge m to m+1), from the value registered L edges earlier."""
    registered = np.full(len(div_edges), -1)
    for time, modulus in zip(log_times, log_moduli):
        index = int(np.argmin(np.abs(div_edges - time)))
        if abs(div_edges[index] - time) > LOG_MATCH:
            raise MeasurementError(f"logged edge at {time * 1e9:.3f} ns matches no DIV edge")
        registered[index] = modulus

    moduli = np.full(len(div_edges), -1)
    moduli[latency:] = registered[:len(div_edges) - latency]
    return moduli


def corrected_offsets(ref_edges, div_edges, moduli, nint, frac, fref):
    """REF-minus-DIV offset of each DIV edge plus T_vco times the running sum t."""
    ratio = nint + frac / 2**16
    t_vco = 1.0 / (fref * ratio)
    known = np.nonzero(moduli >= 0)[0]
    if known.size == 0:
        raise MeasurementError("no DIV period has a logged modulus")
    first = known[0]
    if np.any(moduli[first:-1] < 0):
        raise MeasurementError("a DIV period inside the record has no logged modulus")

    # Running sum of the quantization error, zero at the first known period
    error = moduli[first:-1] - ratio
    running = np.concatenate(([0.0], np.cumsum(error)))
    edges = div_edges[first:]

    nearest = np.searchsorted(ref_edges, edges)
    nearest = np.clip(nearest, 1, len(ref_edges) - 1)
    left = ref_edges[nearest - 1]
    right = ref_edges[nearest]
    paired = np.where(np.abs(edges - left) <= np.abs(edges - right), left, right)
    return edges, (paired - edges) + t_vco * running


def window_means(time, value, edges):
    """Mean of value over each reference period given by consecutive edges."""
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, cumulative)
    return np.diff(at_edges) / np.diff(edges)


def judge(ref_edges, div_edges, log_times, log_moduli, vtune_time, vtune,
          nint, frac, fref=100e6, latency=1, start=None):
    """Decide lock over the last WINDOW reference cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    needed = TREND_WINDOWS * WINDOW + 2
    if len(ref_edges) < needed or len(div_edges) < needed:
        raise MeasurementError(f"{len(ref_edges)} REF and {len(div_edges)} DIV edges, "
                               f"at least {needed} needed")

    moduli = period_moduli(div_edges, log_times, log_moduli, latency)
    times, corrected = corrected_offsets(ref_edges, div_edges, moduli, nint, frac, fref)
    if len(corrected) < 2 * WINDOW:
        raise MeasurementError(f"only {len(corrected)} DIV edges with a known modulus")

    last = corrected[-WINDOW:]
    residual = float(np.max(np.abs(last - last.mean())))

    # VTUNE as means of WINDOW reference periods, judged by their trend
    # The requantizer's charge moves single means by a few mV in a loop that is
    # locked, so the step is the fitted change from one mean to the next.
    tail = ref_edges[-(TREND_WINDOWS * WINDOW + 1):]
    if tail[0] < vtune_time[0] or tail[-1] > vtune_time[-1]:
        raise MeasurementError("VTUNE record does not span the last reference cycles")
    periods = window_means(np.asarray(vtune_time), np.asarray(vtune), tail)
    means = periods.reshape(TREND_WINDOWS, WINDOW).mean(axis=1)
    step = float(abs(np.polyfit(np.arange(TREND_WINDOWS), means, 1)[0]))

    # Settling: last time the running mean leaves the band around the final mean
    kernel = np.ones(WINDOW) / WINDOW
    running = np.convolve(corrected, kernel, mode="valid")
    outside = np.nonzero(np.abs(running - last.mean()) > SETTLE_BAND)[0]
    settled_index = outside[-1] + WINDOW if outside.size else WINDOW - 1
    origin = ref_edges[0] if start is None else start
    settle = (times[min(settled_index, len(times) - 1)] - origin) * 1e6

    locked = residual <= RESIDUAL_LIMIT and step < VTUNE_STEP_LIMIT
    return LockResult(locked, residual * 1e12, step * 1e3, settle, len(corrected),
                      corrected * 1e12, times)


def mean_power(time, current, vdd, start, stop):
    """Power delivered by a supply between start and stop, from ngspice's branch current."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"power window {start}..{stop} s lies outside the record")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("supply current has non-finite values")
    grid = np.linspace(start, stop, 20001)
    average = np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)
    # ngspice gives a source's current flowing into its positive node
    if average > 0:
        raise MeasurementError(f"supply absorbs {average * 1e3:.3f} mA on average")
    return -average * vdd


def count_errors(crossings, div_edges, moduli):
    """DIV periods whose count of oscillator cycles differs from their modulus."""
    crossings = np.asarray(crossings, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if crossings.size < 2 or div_edges.size < 2:
        raise MeasurementError("too few oscillator crossings or DIV edges to count")
    period = float(np.median(np.diff(crossings)))

    # Put each boundary half a cycle before the crossing that launched its DIV edge
    before = np.searchsorted(crossings, div_edges, side="right") - 1
    if np.any(before < 0):
        raise MeasurementError("a DIV edge comes before the first oscillator crossing")
    lag = float(np.median(div_edges - crossings[before]))
    boundaries = div_edges - lag - period / 2

    known = np.nonzero(moduli[:-1] >= 0)[0]
    if known.size == 0:
        raise MeasurementError("no DIV period has a logged modulus")
    counts = np.diff(np.searchsorted(crossings, boundaries))
    return int(np.count_nonzero(counts[known] != moduli[known]))


def twice_frequency_ripple(time, value, crossings, points=64):
    """Peak-to-peak size of the component of value at twice the oscillation frequency.

    The oscillation's phase is taken as linear between its rising crossings. Each
    whole cycle is sampled evenly in phase, less the straight line through its end
    values, so that a slow ramp or a pump step leaves the result alone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasurementError("the waveform is empty, garbled or of unequal vectors")
    if crossings.size < 3 or np.any(np.diff(crossings) <= 0):
        raise MeasurementError(f"{crossings.size} crossings, at least 3 increasing ones needed")
    if crossings[0] < time[0] or crossings[-1] > time[-1]:
        raise MeasurementError("the crossings lie outside the waveform")

    fraction = np.arange(points + 1) / points
    grid = crossings[:-1, None] + np.diff(crossings)[:, None] * fraction[None, :]
    samples = np.interp(grid, time, value)
    samples = samples - (samples[:, :1] + (samples[:, -1:] - samples[:, :1]) * fraction[None, :])
    angle = 4 * np.pi * fraction[:-1]
    in_phase = 2 * np.mean(samples[:, :-1] * np.cos(angle)[None, :])
    quadrature = 2 * np.mean(samples[:, :-1] * np.sin(angle)[None, :])
    return 2 * float(np.hypot(in_phase, quadrature))


def interval_charges(time, current, edges):
    """Integral of a current over each interval between consecutive edges."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise MeasurementError("the current record is empty, garbled or of unequal vectors")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("at least two increasing edges are needed")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the edges lie outside the current record")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return np.diff(np.interp(edges, time, cumulative))


def trajectory_error(reference, other, scale):
    """Largest distance between two trajectories over their common cycles, in % of scale."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    count = min(reference.size, other.size)
    if count < 2 or reference.ndim != 1 or other.ndim != 1:
        raise MeasurementError("the trajectories share fewer than two cycles")
    if not (np.all(np.isfinite(reference[:count])) and np.all(np.isfinite(other[:count]))):
        raise MeasurementError("a trajectory holds a value that is not finite")
    if not (math.isfinite(scale) and scale != 0):
        raise MeasurementError(f"the step size {scale!r} is not a finite, non-zero number")
    return float(np.max(np.abs(other[:count] - reference[:count])) / abs(scale) * 100)


FILTER_ELEMENTS = ("r1", "c1", "c2", "r3", "c3")
FILTER_FIT_LIMIT = 0.02


def filter_response(values, frequency):
    """Impedance at CP and the CP-to-VTUNE transfer of C2 || (R1 + C1) || (R3 + C3)."""
    r1, c1, c2, r3, c3 = (values[name] for name in FILTER_ELEMENTS)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return 1 / admittance, 1 / (1 + s * r3 * c3)


def fit_filter(frequency, impedance, transfer, guess):
    """Element values of the loop filter from an AC run, and the fit's largest relative error."""
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 6:
        raise MeasurementError("the filter fit needs at least six frequencies")
    if impedance.shape != frequency.shape or transfer.shape != frequency.shape:
        raise MeasurementError("the filter's responses and frequencies differ in length")
    if not (np.all(np.isfinite(impedance)) and np.all(np.isfinite(transfer))
            and np.all(np.abs(impedance) > 0) and np.all(np.abs(transfer) > 0)):
        raise MeasurementError("the filter's response holds a zero or a value that is not finite")
    if set(guess) != set(FILTER_ELEMENTS) or min(guess.values()) <= 0:
        raise MeasurementError(f"the guess must give positive {', '.join(FILTER_ELEMENTS)}")

    scale = np.array([guess[name] for name in FILTER_ELEMENTS])

    def residual(logs):
        values = dict(zip(FILTER_ELEMENTS, scale * np.exp(logs)))
        model_impedance, model_transfer = filter_response(values, frequency)
        errors = np.concatenate((model_impedance / impedance - 1, model_transfer / transfer - 1))
        return np.concatenate((errors.real, errors.imag))

    solution = least_squares(residual, np.zeros(len(FILTER_ELEMENTS)), xtol=1e-12, ftol=1e-12)
    values = dict(zip(FILTER_ELEMENTS, scale * np.exp(solution.x)))
    model_impedance, model_transfer = filter_response(values, frequency)
    error = float(max(np.max(np.abs(model_impedance / impedance - 1)),
                      np.max(np.abs(model_transfer / transfer - 1))))
    if error > FILTER_FIT_LIMIT:
        raise MeasurementError(f"the filter fit misses the AC run by {error * 100:.1f} %")
    return values, error
