# Spectral line search

from dataclasses import dataclass

import numpy as np
from scipy import ndimage, signal, stats

# Hann main lobe, bins either side of a line's peak
LOBE_BINS = 2


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    frequency: float
    excess_db: float
    power: float


@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    density: np.ndarray
    floor: np.ndarray
    segments: int

    @property
    def excess_db(self):
        return 10 * np.log10(self.density / self.floor)


def spectrum(sequence, rate, segment=1 << 14, floor_bins=65, lowest_bins=4):
    """Welch density (Hann, half overlap, mean removed) and its running median floor.

    Bins below lowest_bins and the Nyquist bin are dropped. The floor is corrected for the
    median's bias against the mean of a chi-squared estimate, so that noise sits at 0 dB.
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
    segments = (len(values) - segment // 2) // (segment // 2)
    if segments < 4:
        raise SpectrumError(f"{len(values)} samples give {max(segments, 0)} segments of {segment}, "
                            "at least 4 needed")

    frequency, density = signal.welch(values, fs=rate, window="hann", nperseg=segment,
                                      noverlap=segment // 2, detrend="constant",
                                      scaling="density", return_onesided=True)
    frequency, density = frequency[lowest_bins:-1], density[lowest_bins:-1]
    if not np.all(density > 0):
        raise SpectrumError("the spectrum has bins with no power, so it has no floor")

    # Half-overlapped Hann segments are correlated by 1/6, which lowers the degrees of freedom
    freedom = 2 * segments / (1 + 2 * (1 / 6) ** 2)
    bias = stats.chi2.median(freedom) / freedom
    floor = ndimage.median_filter(density, size=floor_bins, mode="nearest") / bias
    return Spectrum(frequency, density, floor, segments)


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


def _peaks(result):
    excess = result.excess_db
    step = result.frequency[1] - result.frequency[0]

    # local maxima of the excess, each taken once
    rising = np.concatenate(([True], excess[1:] > excess[:-1]))
    falling = np.concatenate((excess[:-1] >= excess[1:], [True]))
    peaks = np.nonzero(rising & falling)[0]

    found = []
    for peak in peaks:
        lobe = slice(max(peak - LOBE_BINS, 0), peak + LOBE_BINS + 1)
        power = float(np.sum(result.density[lobe] - result.floor[lobe]) * step)
        found.append(Line(float(result.frequency[peak]), float(excess[peak]), power))
    found.sort(key=lambda line: line.excess_db, reverse=True)
    return found
