# Spectral line search

import math
from dataclasses import dataclass

import numpy as np
from scipy import ndimage, signal, stats

# Hann main lobe, bins either side of a line's peak
LOBE_BINS = 2


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    """A peak of the spectrum.

    power is the lobe's power above the floor. level is the line's power read
    from its peak bin through the window's noise bandwidth, exact for a tone
    on a bin and up to 1.42 dB low half a bin off, and unaffected by lines two
    bins away. Both are in the sequence's units squared.
    """

    frequency: float
    excess_db: float
    power: float
    level: float = math.nan


@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    density: np.ndarray
    floor: np.ndarray
    segments: int
    bandwidth_bins: float = 1.5

    @property
    def excess_db(self):
        return 10 * np.log10(self.density / self.floor)


def spectrum(sequence, rate, segment=1 << 14, floor_bins=65, lowest_bins=4, min_segments=4):
    """Welch density (Hann, half overlap, mean removed) and its running median floor.

    Bins below lowest_bins and the Nyquist bin are dropped. The floor is corrected for the
    median's bias against the mean of a chi-squared estimate, so that noise sits at 0 dB.
    A single segment (min_segments 1) gives one periodogram, whose floor comes from its
    neighbouring bins alone.
    """
    values = np.asarray(sequence, dtype=np.float64)
    if values.ndim != 1:
        raise SpectrumError(f"sequence has {values.ndim} dimensions, not 1")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("sequence holds values that are not finite")
    if not (np.isfinite(rate) and rate > 0):
        raise SpectrumError(f"sample rate {rate} is not positive")
    if segment < 8 * floor_bins:
        raise SpectrumError(f"segment of {segment} is short for a floor of {floor_bins} bins")
    if floor_bins < 3 or floor_bins % 2 == 0:
        raise SpectrumError(f"floor width {floor_bins} must be odd and at least 3")
    if not (isinstance(min_segments, int) and min_segments >= 1):
        raise SpectrumError(f"min_segments {min_segments!r} must be a count of one or more")
    segments = (len(values) - segment // 2) // (segment // 2)
    if segments < min_segments:
        raise SpectrumError(f"{len(values)} samples give {max(segments, 0)} segments of {segment}, "
                            f"at least {min_segments} needed")

    frequency, density = signal.welch(values, fs=rate, window="hann", nperseg=segment,
                                      noverlap=segment // 2, detrend="constant",
                                      scaling="density", return_onesided=True)
    frequency, density = frequency[lowest_bins:-1], density[lowest_bins:-1]
    if not np.all(density > 0):
        raise SpectrumError("the spectrum has bins with no power, so it has no floor")

    # Half-overlapped Hann segments are correlated by 1/6, which lowers the degrees of freedom
    freedom = 2.0 if segments == 1 else 2 * segments / (1 + 2 * (1 / 6) ** 2)
    bias = stats.chi2.median(freedom) / freedom
    floor = ndimage.median_filter(density, size=floor_bins, mode="nearest") / bias
    window = signal.get_window("hann", segment)
    bandwidth = segment * np.sum(window ** 2) / np.sum(window) ** 2
    return Spectrum(frequency, density, floor, segments, float(bandwidth))


def lines(sequence, rate, threshold_db=6.0, **settings):
    """Lines that rise threshold_db or more over the floor, largest first."""
    found = _peaks(spectrum(sequence, rate, **settings))
    return [line for line in found if line.excess_db >= threshold_db]


def largest_line(sequence, rate, **settings):
    """The highest peak over the floor, whatever its height."""
    found = _peaks(spectrum(sequence, rate, **settings))
    if not found:
        raise SpectrumError("the spectrum has no peak")
    return found[0]


def peaks(sequence, rate, band=None, **settings):
    """Every peak inside band (low, high in Hz), highest over the floor first."""
    if band is not None:
        low, high = band
        if not (np.isfinite(low) and np.isfinite(high) and 0 <= low < high):
            raise SpectrumError(f"band {band!r} is not a rising pair of frequencies")
    found = _peaks(spectrum(sequence, rate, **settings), band)
    if not found:
        raise SpectrumError("no peak lies in the band" if band is not None else "the spectrum has no peak")
    return found


def phase_dbc(power):
    """Level in dBc of a phase tone of power rad^2 (its sidebands are each half its amplitude)."""
    if not (np.isfinite(power) and power > 0):
        raise SpectrumError(f"phase tone power {power!r} is not positive")
    return 10 * math.log10(power / 2)


def _peaks(result, band=None):
    excess = result.excess_db
    step = result.frequency[1] - result.frequency[0]

    # local maxima of the excess, each taken once
    rising = np.concatenate(([True], excess[1:] > excess[:-1]))
    falling = np.concatenate((excess[:-1] >= excess[1:], [True]))
    peaks = np.nonzero(rising & falling)[0]
    if band is not None:
        inside = result.frequency[peaks]
        peaks = peaks[(inside >= band[0]) & (inside <= band[1])]

    # lobe sums from a running sum, clipped at the ends
    above = np.concatenate(([0.0], np.cumsum(result.density - result.floor)))
    first = np.maximum(peaks - LOBE_BINS, 0)
    last = np.minimum(peaks + LOBE_BINS + 1, excess.size)
    powers = (above[last] - above[first]) * step
    levels = result.density[peaks] * result.bandwidth_bins * step

    order = np.argsort(-excess[peaks], kind="stable")
    return [Line(float(result.frequency[peaks[index]]), float(excess[peaks[index]]),
                 float(powers[index]), float(levels[index])) for index in order]
