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
