# Jitter budget

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

import loop

BAND_HZ = (10e3, 50e6)
BOLTZMANN = 1.380649e-23
GRID_POINTS = 2000
CROSSOVER_GRID = np.geomspace(1e4, 1e8, 801)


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
    """Open-loop unity-gain frequency in Hz and the phase margin in degrees.

    The phase is unwrapped from 10 kHz, where a type-II loop sits just above
    -180 degrees, so a loop whose phase falls below -180 reads a negative margin.
    """
    grid = CROSSOVER_GRID
    gain = loop.open_loop_gain(parameters, grid, point.kvco, point.ratio, point.icp)
    index = np.nonzero(np.abs(gain) < 1)[0]
    if index.size == 0 or index[0] == 0:
        raise NoiseError("the open-loop gain does not cross unity between 10 kHz and 100 MHz")
    first = index[0]
    a, b = np.log(np.abs(gain[first - 1])), np.log(np.abs(gain[first]))
    fraction = a / (a - b)
    unity = math.exp(np.log(grid[first - 1]) + fraction * (np.log(grid[first]) - np.log(grid[first - 1])))
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi / 2) / (2 * np.pi))
    at = phase[first - 1] + fraction * (phase[first] - phase[first - 1])
    return unity, 180 + math.degrees(at)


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


# Loop search

SPREAD_RC = (0.73, 1.0, 1.33)
SPREAD_GAIN = (0.8, 1.0, 1.2)
BANDWIDTH_HZ = (0.75e6, 1.25e6)
MARGIN_DEG = 55.0
NOMINAL_CORNER = 4


@dataclass
class Loop:
    """A loop's component values and pump current, SI units."""

    icp: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float


def pump_gain(parameters, linear=False):
    """Charge per cycle per second of offset about lock (A), in either PFD mode."""
    if linear:
        return sum(parameters.linear_currents)
    return 0.5 * (parameters.icp_up + parameters.icp_dn)


def with_loop(parameters, candidate, linear=False):
    """Parameters whose filter is a candidate's; pump scaled to its gain, oscillator unchanged."""
    scale = candidate.icp / pump_gain(parameters, linear)
    extra = {}
    if parameters.has_linear:
        up, down = parameters.linear_currents
        extra = dict(linear_offset=parameters.linear_offset,
                     linear_charge=parameters.linear_charge * scale,
                     linear_delay=parameters.linear_delay, linear_trim=parameters.linear_trim,
                     linear_early=parameters.linear_early, linear_icp_up=up * scale,
                     linear_icp_dn=down * scale)
    return loop.Parameters(
        fref=parameters.fref, pump_offset=parameters.pump_offset,
        pump_charge=parameters.pump_charge * scale, icp_up=parameters.icp_up * scale,
        icp_dn=parameters.icp_dn * scale, overlap=parameters.overlap,
        table_trim=parameters.table_trim, table_scale=parameters.table_scale,
        trim_step=parameters.trim_step, r1=candidate.r1, c1=candidate.c1, c2=candidate.c2,
        r3=candidate.r3, c3=candidate.c3, band_vtune=parameters.band_vtune,
        band_frequency=parameters.band_frequency, vdd=parameters.vdd, vmid=parameters.vmid,
        window=parameters.window, source=f"{parameters.source}, filter and pump of a searched loop",
        **extra)


def spread(parameters, point):
    """Crossover and margin at every combination of RC product and loop gain.

    The pump current is a voltage across a resistor of the filter's own type,
    so only the RC product and the loop gain move the loop.
    """
    results = []
    for product in SPREAD_RC:
        moved = dict(r1=parameters.r1 * product, c1=parameters.c1, c2=parameters.c2,
                     r3=parameters.r3 * product, c3=parameters.c3)
        shaped = _Filter(**moved)
        for factor in SPREAD_GAIN:
            results.append(crossover(shaped, LoopPoint(point.icp * factor / product, point.kvco,
                                                       point.ratio, point.fref)))
    return results


@dataclass
class _Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float


def quantization_shaped(frequency, density, parameters, point):
    """Rms jitter in ps of a quantization timing density through a loop."""
    closed, _ = transfers(parameters, point, frequency)
    return rms_ps(frequency, density * np.abs(closed) ** 2)


def loop_search(parameters, point, frequency, density, icp_range, c3_floor, seed=1, iterations=60,
                bandwidth_everywhere=True):
    """The loop of least quantization jitter inside the bandwidth and margin rows.

    density is the timing density of T_vco t[n] at the divider (s^2/Hz). Every
    combination of RC product and loop gain must keep the margin above its
    row, and the crossover within the bandwidth row (only at the nominal
    product and gain when bandwidth_everywhere is false). icp_range bounds
    the pump current and c3_floor the capacitance at VTUNE (the oscillator's
    input).
    """
    from scipy import optimize

    inside = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    if np.count_nonzero(inside) < 10:
        raise NoiseError("the quantization density has too few points in the band")

    # Resample the density once onto a coarse log grid of the band
    grid = log_grid(points=400)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    frequency = grid
    bounds = [np.log(icp_range), np.log((1e3, 200e3)), np.log((10e-12, 2e-9)),
              np.log((0.5e-12, 100e-12)), np.log((1e3, 200e3)), np.log((c3_floor, 100e-12))]

    def unpack(values):
        return Loop(*np.exp(values))

    def cost(values):
        candidate = unpack(values)
        shaped = _Filter(candidate.r1, candidate.c1, candidate.c2, candidate.r3, candidate.c3)
        moved = LoopPoint(candidate.icp, point.kvco, point.ratio, point.fref)
        try:
            corners = spread(shaped, moved)
        except NoiseError:
            return 1e3
        penalty = 0.0
        for index, (unity, margin) in enumerate(corners):
            if bandwidth_everywhere or index == NOMINAL_CORNER:
                penalty += (max(BANDWIDTH_HZ[0] - unity, 0) + max(unity - BANDWIDTH_HZ[1], 0)) / 1e5
            penalty += max(MARGIN_DEG - margin, 0)
        return quantization_shaped(frequency, density, shaped, moved) + 10 * penalty

    result = optimize.differential_evolution(cost, bounds, seed=seed, maxiter=iterations,
                                             popsize=12, tol=1e-6, polish=True)
    best = unpack(result.x)
    shaped = _Filter(best.r1, best.c1, best.c2, best.r3, best.c3)
    moved = LoopPoint(best.icp, point.kvco, point.ratio, point.fref)
    corners = spread(shaped, moved)
    judged = corners if bandwidth_everywhere else [corners[NOMINAL_CORNER]]
    if any(not BANDWIDTH_HZ[0] * 0.999 <= unity <= BANDWIDTH_HZ[1] * 1.001 for unity, _ in judged) or any(
            margin < MARGIN_DEG - 0.05 for _, margin in corners):
        raise NoiseError(f"the search found no loop inside the rows (best {best}, corners {corners})")
    return best, quantization_shaped(frequency, density, shaped, moved), corners
