"""Line search tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import spectra  # noqa: E402

RATE = 100e6
SAMPLES = 1 << 19
SEGMENT = 1 << 14
BIN = RATE / SEGMENT


def noise(seed, sigma=1.0, samples=SAMPLES):
    return np.random.default_rng(seed).normal(0.0, sigma, samples)


def tone(amplitude, frequency, samples=SAMPLES, phase=0.3):
    return amplitude * np.cos(2 * np.pi * frequency * np.arange(samples) / RATE + phase)


def expected_excess_db(amplitude, sigma):
    # A bin-centred tone in a Hann-windowed segment against white noise of the same density
    return 10 * np.log10(amplitude ** 2 * SEGMENT / (6 * sigma ** 2))


def test_tone_of_known_level_is_found_at_its_frequency():
    frequency = 1000 * BIN
    amplitude = 0.1
    print(f"tone of {amplitude} at {frequency / 1e6:.4f} MHz in unit white noise")
    found = spectra.lines(tone(amplitude, frequency) + noise(1), RATE, segment=SEGMENT)
    assert len(found) == 1
    line = found[0]
    print(f"found {line.excess_db:.2f} dB at {line.frequency / 1e6:.4f} MHz, power {line.power:.3e}")
    assert line.frequency == pytest.approx(frequency, abs=0.5 * BIN)
    assert line.excess_db == pytest.approx(expected_excess_db(amplitude, 1.0), abs=1.0)
    assert line.power == pytest.approx(amplitude ** 2 / 2, rel=0.2)


def test_tone_between_bins_keeps_its_power():
    frequency = 2345.5 * BIN
    amplitude = 0.1
    print(f"tone of {amplitude} half a bin off at {frequency / 1e6:.4f} MHz")
    line = spectra.largest_line(tone(amplitude, frequency) + noise(2), RATE, segment=SEGMENT)
    assert abs(line.frequency - frequency) <= 0.5 * BIN + 1e-6
    assert line.power == pytest.approx(amplitude ** 2 / 2, rel=0.2)

    # Hann loses 1.4 dB of peak height half a bin off
    assert line.excess_db == pytest.approx(expected_excess_db(amplitude, 1.0) - 1.42, abs=1.0)


def test_tone_twice_as_large_reads_6_db_higher():
    frequency = 3000 * BIN
    small = spectra.largest_line(tone(0.1, frequency) + noise(3), RATE, segment=SEGMENT)
    large = spectra.largest_line(tone(0.2, frequency) + noise(3), RATE, segment=SEGMENT)
    print(f"amplitude 0.1: {small.excess_db:.2f} dB, 0.2: {large.excess_db:.2f} dB")
    assert large.excess_db - small.excess_db == pytest.approx(6.0, abs=1.0)


def test_no_line_in_white_noise():
    print("unit white noise, three seeds: no line at 6 dB, largest peak between 1 and 5 dB")
    for seed in (4, 5, 6):
        sequence = noise(seed)
        assert spectra.lines(sequence, RATE, segment=SEGMENT) == []
        largest = spectra.largest_line(sequence, RATE, segment=SEGMENT)
        print(f"seed {seed}: largest {largest.excess_db:.2f} dB")
        assert 1.0 < largest.excess_db < 5.0


def test_shaped_noise_floor_follows_slope():
    print("noise shaped by (1 - z^-1)^2, 40 dB a decade: floor follows, no line found")
    sequence = np.diff(noise(7, samples=SAMPLES + 2), n=2)
    assert spectra.lines(sequence, RATE, segment=SEGMENT) == []


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_two_unequal_tones_in_both_orders(order):
    low, high = 800 * BIN, 5000 * BIN
    levels = (0.15, 0.06) if order == "larger first" else (0.06, 0.15)
    print(f"tones {levels[0]} at {low / 1e6:.3f} MHz and {levels[1]} at {high / 1e6:.3f} MHz")
    sequence = tone(levels[0], low) + tone(levels[1], high, phase=1.1) + noise(8)
    found = spectra.lines(sequence, RATE, segment=SEGMENT)
    assert len(found) == 2
    larger = low if levels[0] > levels[1] else high
    smaller = high if larger == low else low
    assert found[0].frequency == pytest.approx(larger, abs=BIN)
    assert found[1].frequency == pytest.approx(smaller, abs=BIN)
    assert found[0].excess_db - found[1].excess_db == pytest.approx(20 * np.log10(0.15 / 0.06), abs=1.5)
    assert spectra.largest_line(sequence, RATE, segment=SEGMENT).frequency == found[0].frequency


def test_threshold_splits_a_weak_tone():
    frequency = 1500 * BIN
    amplitude = np.sqrt(6 * 10 ** 0.4 / SEGMENT)
    print(f"tone of {amplitude:.4f}, 4 dB over the floor: found at 3 dB, not at 6 dB")
    sequence = tone(amplitude, frequency) + noise(9)
    assert spectra.lines(sequence, RATE, threshold_db=6.0, segment=SEGMENT) == []
    weak = spectra.lines(sequence, RATE, threshold_db=3.0, segment=SEGMENT)
    assert any(abs(line.frequency - frequency) < BIN for line in weak)


def test_sample_rate_scales_frequency():
    frequency = 1000 * BIN
    sequence = tone(0.1, frequency) + noise(10)
    line = spectra.largest_line(sequence, RATE / 4, segment=SEGMENT)
    assert line.frequency == pytest.approx(frequency / 4, abs=BIN / 4)


@pytest.mark.parametrize("garbled", ["nan", "inf", "matrix", "short", "constant", "rate", "floor"])
def test_garbled_input_fails(garbled):
    print(f"garbled input: {garbled}")
    sequence, rate, settings = noise(11), RATE, {"segment": SEGMENT}
    if garbled == "nan":
        sequence[1000] = np.nan
    elif garbled == "inf":
        sequence[5] = np.inf
    elif garbled == "matrix":
        sequence = sequence.reshape(2, -1)
    elif garbled == "short":
        sequence = sequence[:2 * SEGMENT]
    elif garbled == "constant":
        sequence = np.ones(SAMPLES)
    elif garbled == "rate":
        rate = -RATE
    elif garbled == "floor":
        settings["floor_bins"] = 64
    with pytest.raises(spectra.SpectrumError):
        spectra.largest_line(sequence, rate, **settings)
    with pytest.raises(spectra.SpectrumError):
        spectra.lines(sequence, rate, **settings)


def test_strings_fail():
    with pytest.raises((spectra.SpectrumError, ValueError)):
        spectra.lines(["a", "b"] * 100000, RATE, segment=SEGMENT)


# Absolute levels

LONG = 1 << 17


def test_tone_on_a_bin_reads_its_power_from_one_periodogram():
    frequency = 3001 * RATE / LONG
    amplitude = 0.02
    print(f"tone of {amplitude} on a bin at {frequency / 1e3:.2f} kHz, one segment of {LONG}")
    sequence = tone(amplitude, frequency, samples=LONG) + noise(12, 1e-4, samples=LONG)
    found = spectra.peaks(sequence, RATE, band=(1e3, 10e6), segment=LONG, min_segments=1)
    line = max(found, key=lambda line: line.level)
    assert line.frequency == pytest.approx(frequency)
    assert 10 * np.log10(line.level / (amplitude ** 2 / 2)) == pytest.approx(0.0, abs=0.05)
    doubled = spectra.peaks(2 * sequence, RATE, band=(1e3, 10e6), segment=LONG, min_segments=1)
    ratio = max(line.level for line in doubled) / line.level
    assert 10 * np.log10(ratio) == pytest.approx(6.02, abs=0.05)


def test_phase_tone_reads_in_dbc():
    amplitude = 2 * 10 ** (-50 / 20)
    frequency = 700 * RATE / LONG
    print(f"phase tone of {amplitude:.3e} rad, -50 dBc sidebands")
    sequence = tone(amplitude, frequency, samples=LONG) + noise(13, 1e-7, samples=LONG)
    line = spectra.peaks(sequence, RATE, band=(1e3, 1e6), segment=LONG, min_segments=1)[0]
    assert spectra.phase_dbc(line.level) == pytest.approx(-50.0, abs=0.05)
    assert spectra.phase_dbc(line.power) == pytest.approx(-50.0, abs=0.1)


def test_comb_two_bins_apart_keeps_each_level():
    print("a comb of lines every second bin, alternating 0.01 and 0.007")
    count = np.arange(LONG)
    sequence = noise(14, 1e-6, samples=LONG)
    for index, bin_number in enumerate(range(1000, 1040, 2)):
        amplitude = 0.01 if index % 2 == 0 else 0.007
        sequence = sequence + amplitude * np.cos(2 * np.pi * bin_number * count / LONG + 2 * index)
    found = spectra.peaks(sequence, RATE, band=(1000 * RATE / LONG, 1038.5 * RATE / LONG),
                          segment=LONG, min_segments=1)
    levels = {round(line.frequency * LONG / RATE): line.level for line in found}
    for index, bin_number in enumerate(range(1000, 1040, 2)):
        amplitude = 0.01 if index % 2 == 0 else 0.007
        assert 10 * np.log10(levels[bin_number] / (amplitude ** 2 / 2)) == pytest.approx(0.0, abs=0.05)


def test_tone_half_a_bin_off_reads_low_by_the_scalloping_loss():
    frequency = 2000.5 * RATE / LONG
    print("tone half a bin off, one segment")
    sequence = tone(0.01, frequency, samples=LONG) + noise(15, 1e-6, samples=LONG)
    line = max(spectra.peaks(sequence, RATE, band=(1e3, 5e6), segment=LONG, min_segments=1),
               key=lambda line: line.level)
    assert 10 * np.log10(line.level / (0.01 ** 2 / 2)) == pytest.approx(-1.42, abs=0.05)
    assert line.power == pytest.approx(0.01 ** 2 / 2, rel=0.1)


@pytest.mark.parametrize("garbled", ["band", "empty band", "segments", "power"])
def test_garbled_absolute_requests_fail(garbled):
    print(f"garbled absolute-level request: {garbled}")
    sequence = noise(16, samples=LONG)
    with pytest.raises(spectra.SpectrumError):
        if garbled == "band":
            spectra.peaks(sequence, RATE, band=(2e6, 1e6), segment=LONG, min_segments=1)
        elif garbled == "empty band":
            spectra.peaks(sequence, RATE, band=(60e6, 70e6), segment=LONG, min_segments=1)
        elif garbled == "segments":
            spectra.peaks(sequence[:LONG - 1], RATE, segment=LONG, min_segments=1)
        else:
            spectra.phase_dbc(0.0)
