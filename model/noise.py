# Jitter budget

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

import loop

BAND_HZ = (10e3, 50e6)
BOLTZMANN = 1.380649e-23
GRID_POINTS = 2000


class NoiseError(ValueError):
    pass


def log_grid(band=BAND_HZ, points=GRID_POINTS):
    return np.geomspace(band[0], band[1], points)


def integrate(frequency, density, band=BAND_HZ):
    """Integral of a one-sided density over a band, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be matching rows of two or more values")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the density holds values that are not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise NoiseError("frequencies must rise and densities must not be negative")
    if frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise NoiseError(f"the density covers {frequency[0]:.3g}..{frequency[-1]:.3g} Hz, "
                         f"not {band[0]:.3g}..{band[1]:.3g} Hz")
    grid = log_grid(band)
    floor = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))
    return float(np.trapezoid(values, grid))


def rms_ps(frequency, timing_density, band=BAND_HZ):
    """Integrated rms jitter in ps from a timing density in s^2/Hz."""
    return math.sqrt(integrate(frequency, timing_density, band)) * 1e12


# Loop transfers

@dataclass
class LoopPoint:
    """Where the loop sits: pump gain in A (per 2 pi rad), Kvco in Hz/V, ratio N."""

    icp: float
    kvco: float
    ratio: float
    fref: float = 100e6

    @property
    def output(self):
        return self.ratio * self.fref


def transfers(parameters, point, frequency):
    """Closed-loop gain G/(1+G) (reference and pump to output) and error 1/(1+G)."""
    gain = loop.open_loop_gain(parameters, frequency, point.kvco, point.ratio, point.icp)
    return gain / (1 + gain), 1 / (1 + gain)


def crossover(parameters, point):
    """Open-loop unity-gain frequency in Hz and the phase margin in degrees."""
    grid = np.geomspace(1e4, 1e8, 4000)
    gain = loop.open_loop_gain(parameters, grid, point.kvco, point.ratio, point.icp)
    index = np.nonzero(np.abs(gain) < 1)[0]
    if index.size == 0 or index[0] == 0:
        raise NoiseError("the open-loop gain does not cross unity between 10 kHz and 100 MHz")
    first = index[0]
    a, b = np.log(np.abs(gain[first - 1])), np.log(np.abs(gain[first]))
    fraction = a / (a - b)
    unity = math.exp(np.log(grid[first - 1]) + fraction * (np.log(grid[first]) - np.log(grid[first - 1])))
    at = loop.open_loop_gain(parameters, unity, point.kvco, point.ratio, point.icp)
    return unity, 180 + math.degrees(np.angle(at))


# Quantization

def timing_density(errors, fref, segment=1 << 15):
    """One-sided density in s^2/Hz of a timing error sampled once a reference cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * segment:
        raise NoiseError(f"{errors.size} timing samples, at least {2 * segment} needed")
    if not np.all(np.isfinite(errors)):
        raise NoiseError("the timing error holds values that are not finite")
    frequency, density = signal.welch(errors, fs=fref, window="hann", nperseg=segment,
                                      detrend="linear", scaling="density")
    return frequency[1:], density[1:]


def quantization_linear(running_sum, parameters, point, segment=1 << 15):
    """Oscillator timing density from t[n] through the linear loop, s^2/Hz.

    The divider moves each DIV edge by T_vco t[n], which the loop passes to the
    oscillator through G/(1+G).
    """
    frequency, density = timing_density(np.asarray(running_sum) / point.output, point.fref, segment)
    closed, _ = transfers(parameters, point, frequency)
    return frequency, density * np.abs(closed) ** 2


# Oscillator

def kick_shifts(crossings, kick_times, settle_cycles=5, fit_cycles=3):
    """Time shift of the crossings across each kick, from lines fitted either side."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 10 or np.any(np.diff(crossings) <= 0):
        raise NoiseError("the crossings must be ten or more rising times")
    shifts, periods, phases = [], [], []
    for kick in kick_times:
        after = np.searchsorted(crossings, kick)
        before = np.arange(after - fit_cycles, after)
        later = np.arange(after + settle_cycles, after + settle_cycles + fit_cycles)
        if before[0] < 0 or later[-1] >= crossings.size:
            raise NoiseError(f"kick at {kick * 1e9:.3f} ns has too few crossings around it")
        origin = np.polyfit(before, crossings[before], 1)
        fitted = np.polyfit(later, crossings[later], 1)
        period = 0.5 * (origin[0] + fitted[0])
        shifts.append(np.polyval(fitted, later[0]) - np.polyval(origin, later[0]))
        periods.append(period)
        phases.append(((kick - crossings[after - 1]) / period) % 1.0)
    return np.array(shifts), np.array(periods), np.array(phases)


def isf_from_crossings(crossings, kick_times, charge, settle_cycles=5, reference=None):
    """Phase shift per coulomb of each kick and its place in the cycle.

    crossings are the rising zero crossings of the differential tank voltage in
    s. The shift across each kick is the gap between straight lines fitted to
    the crossings before it and to those from settle_cycles after it. The same
    gaps in an unkicked copy run alongside (reference) take out the drift of
    a period still settling and the integration's own error. Returns the
    kick's phase in the cycle (0 to 1, from the rising crossing) and the phase
    shift in rad per coulomb (a kick that advances the oscillator is
    positive).
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0:
        raise NoiseError("there are no kicks")
    if not (math.isfinite(charge) and charge != 0):
        raise NoiseError(f"kick charge {charge!r} is not usable")
    shifts, periods, phases = kick_shifts(crossings, kick_times, settle_cycles)
    if reference is not None:
        quiet, _, _ = kick_shifts(reference, kick_times, settle_cycles)
        shifts = shifts - quiet
    return phases, -2 * np.pi * shifts / periods / charge


def oscillator_density(offsets, phases, sensitivity, noise_phases, white, flicker, flicker_at):
    """Phase noise density S_phi in rad^2/Hz of the free-running oscillator.

    sensitivity (rad/C) is known at phases of the cycle. The tank's
    differential noise current at the cycle's bias points (noise_phases) is
    white (A^2/Hz) plus flicker, given as its density at flicker_at Hz and
    falling as 1/f. White noise enters through the mean square of the
    sensitivity weighted by each point's noise, flicker through the square of
    its weighted mean.
    """
    offsets = np.asarray(offsets, dtype=float)
    order = np.argsort(phases)
    phases, sensitivity = np.asarray(phases)[order], np.asarray(sensitivity)[order]
    if phases.size < 8 or not np.all(np.isfinite(sensitivity)):
        raise NoiseError("the sensitivity needs eight or more finite points")
    noise_phases = np.asarray(noise_phases, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if not (noise_phases.shape == white.shape == flicker.shape) or noise_phases.size < 2:
        raise NoiseError("noise bias points, white and flicker densities must match")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(white + flicker)):
        raise NoiseError("noise densities must be finite and not negative")

    # Sample both on one fine grid of the cycle
    grid = (np.arange(512) + 0.5) / 512
    gamma = np.interp(grid, phases, sensitivity, period=1.0)
    white_grid = np.interp(grid, noise_phases, white, period=1.0)
    flicker_grid = np.interp(grid, noise_phases, flicker, period=1.0)
    white_part = np.mean(gamma ** 2 * white_grid)
    flicker_part = np.mean(gamma * np.sqrt(flicker_grid)) ** 2 * flicker_at / offsets
    return (white_part + flicker_part) / (2 * np.pi * offsets) ** 2


def oscillator_timing(parameters, point, frequency, phase_density):
    """Output timing density from the free-running oscillator's phase noise."""
    _, error = transfers(parameters, point, frequency)
    return phase_density * np.abs(error) ** 2 / (2 * np.pi * point.output) ** 2


# Pump, filter and reference

def pump_timing(parameters, point, frequency, current_density, duty):
    """Output timing density from the pump's noise current while its switches conduct."""
    if not (0 < duty <= 1):
        raise NoiseError(f"pump duty {duty!r} is not a fraction")
    closed, _ = transfers(parameters, point, frequency)
    return current_density * duty * np.abs(closed / (point.icp * point.fref)) ** 2


def filter_timing(parameters, point, frequency, temperature):
    """Output timing density from the thermal noise of R1 and R3."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    capacitance, conductance = loop.filter_matrices(parameters)
    density = np.zeros(s.size)
    for index, value in enumerate(s):
        impedance = np.linalg.inv(conductance + value * capacitance)
        through_r1 = impedance[2, 0] - impedance[2, 1]
        through_r3 = impedance[2, 0] - impedance[2, 2]
        density[index] = 4 * BOLTZMANN * temperature * (
            np.abs(through_r1) ** 2 / parameters.r1 + np.abs(through_r3) ** 2 / parameters.r3)
    _, error = transfers(parameters, point, frequency)
    phase = density * (point.kvco / np.asarray(frequency)) ** 2 * np.abs(error) ** 2
    return phase / (2 * np.pi * point.output) ** 2


def reference_timing(parameters, point, frequency, edge_jitter):
    """Output timing density from white jitter of the reference edges (s rms an edge)."""
    closed, _ = transfers(parameters, point, frequency)
    return edge_jitter ** 2 / (point.fref / 2) * np.abs(closed) ** 2
