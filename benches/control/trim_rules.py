#!/usr/bin/env python3
"""Trim decision rules on the loop model"""
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
for path in (str(HERE), str(HERE.parent.parent / "model")):
    if path not in sys.path:
        sys.path.insert(0, path)

import loop  # noqa: E402
import plant  # noqa: E402
import requant  # noqa: E402

WINDOW = 4096
HALF = 2048
SETTLE = 512
SWITCH_SETTLE = 256
MARGIN = 32
OFFSET = 64
WORD_UNIT = 1 << 16

# The bench writes its word over the reset word, so every run starts from that history
RESET_WORD = (24 << 16) | 6554
WRITTEN_AT = 30000
TRIM_AT = 3 * WORD_UNIT // 2

RULES = ("majority", "reference", "first_order", "swept_majority", "swept_reference")


class RuleError(ValueError):
    pass


def counted(place):
    """Cycles of a window that the trim counts."""
    place = np.asarray(place)
    return ((place >= SETTLE) & (place < HALF)) | \
        ((place >= HALF + SWITCH_SETTLE) & (place < WINDOW - MARGIN))


def first_order(word, samples, start=12345):
    """Moduli of an accumulator's carry at a word, which has no shaping of its own."""
    accumulator = (start + np.arange(1, samples + 1, dtype=np.int64) * (word & 0xFFFF))
    carries = np.diff(np.concatenate(([start], accumulator)) >> 16)
    return (word >> 16) + carries


def sample_words(word, samples, swept):
    """The word of every sample: the written word, swept by +-OFFSET on windows from TRIM_AT."""
    words = np.full(samples, RESET_WORD, dtype=np.int64)
    words[WRITTEN_AT:] = word
    if swept:
        place = np.arange(samples) % WINDOW
        sweep = np.where(place < HALF, OFFSET, -OFFSET)
        words[TRIM_AT:] += sweep[TRIM_AT:]
    return words


def moduli_of(words, rule):
    """Moduli of the requantizer, or of a first-order accumulator, for each sample's word."""
    if rule == "first_order":
        return first_order(int(words[-1]), words.size)
    changes = [(int(sample), int(words[sample]) >> 16, int(words[sample]) & 0xFFFF)
               for sample in np.flatnonzero(np.diff(words)) + 1]
    nint = RESET_WORD >> 16
    return requant.fast_moduli(nint, RESET_WORD & 0xFFFF, words.size, changes).astype(np.int64) + nint


def band_for(parameters, frequency):
    return min(range(parameters.bands),
               key=lambda band: abs(loop.vtune_for(parameters, band, frequency) - parameters.vmid))


def run_rule(parameters, word, code, rule, windows):
    """Model run from a window before the first decision: moduli, words, t, EARLY and offsets."""
    swept = rule.startswith("swept")
    samples = TRIM_AT + (windows + 1) * WINDOW + 64
    words = sample_words(word, samples, swept)
    moduli = moduli_of(words, rule)
    band = band_for(parameters, word / WORD_UNIT * parameters.fref)
    state = loop.settled_state(parameters, band, word / WORD_UNIT, trim=code, scale=4)
    model = plant.Plant(parameters, state, band)

    # one model step a reference cycle, t kept per DIV edge
    index = TRIM_AT - 2000
    t = np.zeros(samples + 1)
    early = np.zeros(samples, dtype=np.int64)
    offsets = np.full(samples, np.nan)
    while index < samples - 2:
        step = model.step(band, False, code, 4, int(moduli[index]), int(moduli[index + 1]))
        for _ in step.div_times:
            t[index + 1] = t[index] + moduli[index] - words[index] / WORD_UNIT
            index += 1
        early[index - 1] = step.early
        offsets[index - 1] = step.offset
    return t, early, offsets


def step_residual(parameters, word, code=16, windows=2):
    """Offset less T_vco (t - mean t) under the sweep, in s.

    Returns the largest 64-cycle mean, the mean over the counted cycles and the rms.
    """
    t, _, offsets = run_rule(parameters, word, code, "swept_reference", windows)
    period = 1 / (word / WORD_UNIT * parameters.fref)
    span = np.arange(TRIM_AT + WINDOW, TRIM_AT + (windows + 1) * WINDOW)
    residual = offsets[span] - period * (t[span] - t[span].mean())
    place = (span - TRIM_AT) % WINDOW
    means = [np.nanmean(residual[(place >= start) & (place < start + 64)])
             for start in range(0, WINDOW, 64)]
    return (float(np.max(np.abs(means))), float(np.nanmean(residual[counted(place)])),
            float(np.nanstd(residual)))


def offset_centres(parameters, word, code=16, windows=2):
    """Mean and median of the REF-to-DIV offset without the sweep, in s."""
    _, _, offsets = run_rule(parameters, word, code, "majority", windows)
    span = offsets[TRIM_AT + WINDOW:TRIM_AT + (windows + 1) * WINDOW]
    return float(np.nanmean(span)), float(np.nanmedian(span))


def statistics(parameters, word, code, rule, windows=4):
    """Per window, the statistic that decides the trim's bit at a fixed code.

    The majority rules give the count of EARLY less half the counted cycles, the reference
    rules the count of EARLY less the count of t above its mean over the window before.
    A positive value raises the code.
    """
    if rule not in RULES:
        raise RuleError(f"unknown rule {rule!r}, expected one of {', '.join(RULES)}")
    t, early, _ = run_rule(parameters, word, code, rule, windows)

    values = []
    for window in range(1, windows + 1):
        start = TRIM_AT + window * WINDOW
        span = np.arange(start, start + WINDOW)
        mask = counted(span - start)
        early_count = int(early[span[mask]].sum())
        if rule.endswith("majority") or rule == "first_order":
            values.append(early_count - int(mask.sum()) // 2)
        else:
            mean = t[start - WINDOW:start].mean()
            values.append(early_count - int(np.count_nonzero(t[span[mask]] > mean)))
    return values


def table(parameters, words, codes, rules=RULES):
    """Statistic of every rule at every word and code, as rows of (word, rule, code, values)."""
    rows = []
    for word in words:
        for rule in rules:
            for code in codes:
                print(f"trim_rules: word {word >> 16}/{word & 0xFFFF}, {rule}, code {code}",
                      file=sys.stderr, flush=True)
                rows.append((word, rule, code, statistics(parameters, word, code, rule)))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Trim decision rules on the loop model")
    parser.add_argument("--codes", type=int, nargs="+", default=[12, 16, 20])
    args = parser.parse_args()
    parameters = plant.window_limited(loop.nominal_parameters())
    words = [24 << 16, (24 << 16) | 6554, (24 << 16) | 32768]
    for word, rule, code, values in table(parameters, words, args.codes):
        print(f"{word / WORD_UNIT:.4f} {rule:16s} T={code:2d} " + " ".join(f"{v:+5d}" for v in values))
    for word in words:
        mean, median = offset_centres(parameters, word)
        peak, counted_mean, rms = step_residual(parameters, word)
        print(f"{word / WORD_UNIT:.4f} offset without the sweep: mean {mean * 1e12:+.1f} ps, "
              f"median {median * 1e12:+.1f} ps")
        print(f"{word / WORD_UNIT:.4f} sweep steps: largest 64-cycle mean {peak * 1e12:.1f} ps, "
              f"counted mean {counted_mean * 1e12:+.2f} ps, oscillator phase {rms * 1e12:.1f} ps rms")


if __name__ == "__main__":
    main()
