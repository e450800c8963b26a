"""Measurements of the control bench"""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, values, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{name} needs at least {least} values in one row, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def phase_error(edge_times, moduli, ratios, fref):
    """Oscillator timing error at each DIV edge, in s, with the divider's quantization removed.

    edge_times[j] is DIV edge j, moduli[j] the count of the period that follows it and
    ratios[j] the target N at that edge. The error is the edge's offset from REF edge j
    less T_vco times the running sum of N - target, so a loop in lock reads a constant
    whatever the requantizer does.
    """
    times = _finite("edge times", edge_times, 2)
    moduli = _finite("moduli", moduli, times.size)
    ratios = _finite("ratios", ratios, times.size)
    if not fref > 0:
        raise MeasureError("fref must be positive")
    if np.any(ratios <= 0):
        raise MeasureError("target ratios must be positive")
    quantization = np.concatenate(([0.0], np.cumsum((moduli - ratios)[:times.size - 1]
                                                     / (ratios[:times.size - 1] * fref))))
    return times - np.arange(times.size) / fref - quantization


def settle_index(errors, tolerance, tail=100):
    """First index from which every error stays within tolerance of the mean of the tail."""
    errors = _finite("errors", errors, tail + 1)
    final = errors[-tail:].mean()
    if np.ptp(errors[-tail:]) > 2 * tolerance:
        raise MeasureError(f"the last {tail} errors span {np.ptp(errors[-tail:]):.3g}, "
                           f"not settled within {tolerance:.3g}")
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def rising_edges(levels):
    """Indices at which a 0/1 record goes from 0 to 1."""
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0:
        raise MeasureError("a level record must be one non-empty row")
    if not np.all((levels == 0) | (levels == 1)):
        raise MeasureError("a level record holds values other than 0 and 1")
    levels = levels.astype(int)
    return np.flatnonzero(np.diff(levels) == 1) + 1


def first_rise(levels, after=0):
    """Index of the first rise of a 0/1 record at or after an index, or None."""
    rises = rising_edges(levels)
    rises = rises[rises >= after]
    return int(rises[0]) if rises.size else None


def settle_cycles(values, cycles, start, final, block=64, tolerance=10e-12):
    """Cycles from start after which every mean of block values stays within tolerance of final.

    values[k] was taken in cycle cycles[k]; only values from cycle start on are used.
    """
    values = _finite("values", values)
    cycles = _finite("cycles", cycles, values.size)[:values.size]
    if not (block > 0 and tolerance > 0 and math.isfinite(final)):
        raise MeasureError("block, tolerance and final must be positive and finite")
    keep = cycles >= start
    count = int(np.count_nonzero(keep)) // block
    if count < 2:
        raise MeasureError(f"fewer than two blocks of {block} values from cycle {start}")
    means = values[keep][:count * block].reshape(count, block).mean(axis=1)
    ends = cycles[keep][block - 1::block][:count]
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if outside.size and outside[-1] == count - 1:
        raise MeasureError(f"the last block is {abs(means[-1] - final):.3g} from the final value")
    return 0 if outside.size == 0 else int(ends[outside[-1]] - start + 1)


def switch_timing(lin, locked, trim, flag):
    """LIN after a lock flag raised in cycle flag.

    Returns the cycles from the flag to LIN's rise, from the rise to the first change of
    the trim code (its first decision), and whether LIN and the flag held from then to
    the end of the records. Without a rise the first two are None.
    """
    lin, locked, trim = (np.asarray(values) for values in (lin, locked, trim))
    if not (lin.shape == locked.shape == trim.shape and lin.ndim == 1 and 0 <= flag < lin.size):
        raise MeasureError(f"records of shapes {lin.shape}, {locked.shape}, {trim.shape} "
                           f"do not hold cycle {flag}")
    if locked[flag] != 1:
        raise MeasureError(f"cycle {flag} does not carry the lock flag")
    rise = first_rise(lin, flag)
    if rise is None:
        return {"lin_cycles": None, "decision_cycles": None, "held": False}
    changed = np.flatnonzero(trim[rise:] != trim[rise])
    held = bool(np.all(lin[rise:] == 1) and np.all(locked[flag:] == 1))
    return {"lin_cycles": rise - flag,
            "decision_cycles": int(changed[0]) if changed.size else None, "held": held}


def strongest_line(phase, rate, low, high, margin_db=13.0, floor_bins=60):
    """Strongest spectral line of a phase record within [low, high] Hz.

    phase is in rad at a fixed rate. A line is a bin that stands margin_db over the
    median of the bins around it; its level is the sideband of that phase modulation
    in dBc. Returns (frequency, dBc, excess dB), or None when no bin stands out.
    """
    phase = _finite("phase", phase, 1024)
    if not (rate > 0 and 0 <= low < high <= rate / 2):
        raise MeasureError(f"band {low}..{high} Hz does not fit below half of {rate} Hz")
    count = phase.size
    window = _blackman_harris(count)
    spectrum = np.abs(np.fft.rfft((phase - phase.mean()) * window)) ** 2
    frequencies = np.fft.rfftfreq(count, 1 / rate)
    if frequencies[1] * 8 > high - low:
        raise MeasureError("the record is too short to resolve the band")

    # sideband of a sine of amplitude A: A^2 = 4 * lobe power / (N * sum w^2)
    scale = 4 / (count * np.sum(window ** 2))
    found = None
    for index in np.flatnonzero((frequencies >= low) & (frequencies <= high)):
        if index < 4 or index + 4 >= spectrum.size:
            continue
        if spectrum[index] < spectrum[index - 1] or spectrum[index] < spectrum[index + 1]:
            continue
        around = np.r_[spectrum[max(index - floor_bins, 1):index - 4],
                       spectrum[index + 5:index + floor_bins + 1]]
        floor = np.median(around)
        excess = 10 * math.log10(spectrum[index] / floor) if floor > 0 else math.inf
        if excess < margin_db:
            continue
        amplitude = math.sqrt(scale * spectrum[index - 3:index + 4].sum())
        level = 20 * math.log10(amplitude / 2)
        if found is None or level > found[1]:
            found = (float(frequencies[index]), level, excess)
    return found


def _blackman_harris(count):
    n = np.arange(count)
    terms = (0.35875, -0.48829, 0.14128, -0.01168)
    return sum(weight * np.cos(2 * np.pi * order * n / (count - 1))
               for order, weight in enumerate(terms))


def sum_span(moduli, ratios):
    """Span (largest less smallest) of the running sum of N - target."""
    moduli = _finite("moduli", moduli, 2)
    ratios = _finite("ratios", ratios, moduli.size)
    running = np.concatenate(([0.0], np.cumsum(moduli - ratios[:moduli.size])))
    return float(running.max() - running.min())


def null_code(offset_at, low=0.0, high=31.0, steps=60):
    """Trim code, as a real number, at which the static offset offset_at(code) crosses zero."""
    below, above = offset_at(low), offset_at(high)
    if not (math.isfinite(below) and math.isfinite(above)):
        raise MeasureError("the static offset is not finite at the ends of the codes")
    if below * above > 0:
        raise MeasureError(f"the static offset keeps its sign over codes {low}..{high}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        value = offset_at(middle)
        if (value > 0) == (below > 0):
            low, below = middle, value
        else:
            high = middle
    return 0.5 * (low + high)
