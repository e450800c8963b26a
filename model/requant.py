# Second-order successive requantizer reference

import math

import numba
import numpy as np

STAGES = 16
FRAC_BITS = 16
WORD_BITS = 21
PERIOD = 1 << FRAC_BITS
P_OFFSET = 16
P_PARKED = 3

# Legal integer parts
NINT_LOW = 23
NINT_HIGH = 24

# DIV edges from reset release to the first modulus of sample 0
SYNC_EDGES = 2
LATENCY = SYNC_EDGES + STAGES + 1

# 127-bit Fibonacci LFSR, x^127 + x^63 + 1, advanced 48 bits a cycle
LFSR_BITS = 127
LFSR_TAP = 63
BITS_PER_CYCLE = 3 * STAGES
LFSR_MASK = (1 << LFSR_BITS) - 1
FRESH_MASK = (1 << BITS_PER_CYCLE) - 1

# Seed with the first 127 fraction bits of sqrt(2)
LFSR_SEED = math.isqrt(2 << (2 * LFSR_BITS)) & LFSR_MASK


def input_word(nint, frac):
    """The word that enters stage 0, with an illegal integer part moved to the nearest legal word."""
    if nint < NINT_LOW:
        return NINT_LOW << FRAC_BITS
    if nint > NINT_HIGH:
        return ((NINT_HIGH + 1) << FRAC_BITS) - 1
    return (nint << FRAC_BITS) | (frac & (PERIOD - 1))


def stage_mask(stage):
    return (1 << (WORD_BITS - stage)) - 1


def lfsr_advance(state):
    # Take all 48 new bits from the old state, which works because the nearer tap lags by 64
    far = LFSR_BITS - BITS_PER_CYCLE
    near = LFSR_BITS - LFSR_TAP - BITS_PER_CYCLE
    fresh = ((state >> far) ^ (state >> near)) & FRESH_MASK
    return ((state << BITS_PER_CYCLE) | fresh) & LFSR_MASK


def stage_bits(state, stage):
    """Sign bit and the two magnitude bits of stage 0..15 this cycle."""
    group = (state >> (3 * stage)) & 0b111
    return group & 1, (group >> 1) & 1, (group >> 2) & 1


def stage_choice(x, d, v, reference, valid, last, sign_bit, magnitude_a, magnitude_b):
    """The stage's running sum t for this cycle."""
    odd = (x ^ d) & 1

    # stay at zero until the first sample arrives
    if not valid:
        return 0

    # return to the reference on the period's last sample, or to its nearest neighbour of the
    # parity that the input allows
    if last:
        if reference & 1 == odd:
            return reference
        if reference == 2:
            return 1
        if reference == -2:
            return -1
        return reference + 1 if sign_bit else reference - 1

    # |t| is 1 on odd parity, else 2 one time in four, so t^2 averages 1
    if odd:
        magnitude = 1
    else:
        magnitude = 2 if (magnitude_a and magnitude_b) else 0

    # steer t against v
    if v > 0:
        sign = -1
    elif v < 0:
        sign = 1
    else:
        sign = 1 if sign_bit else -1
    return sign * magnitude


class Requantizer:
    """Register-level copy of rtl/requant2.sv with its reset synchroniser."""

    def __init__(self):
        self.reset()

    def reset(self):
        """Asynchronous reset: every register to its constant."""
        self.sync = [0, 0]
        self.x = [0] * STAGES
        self.valid = [0] * STAGES
        self.last = [0] * STAGES
        self.d = [0] * STAGES
        self.v = [0] * STAGES
        self.reference = [0] * STAGES
        self.count = 0
        self.lfsr = LFSR_SEED
        self.p = P_PARKED

    def clock(self, nint, frac, hold=False):
        """Advance one DIV edge with reset released and return the new P."""
        core_running = self.sync[1]
        self.sync = [1, self.sync[0]]
        if not core_running:
            return self.p

        # stage outputs from the present state
        outputs = []
        for stage in range(STAGES):
            sign_bit, magnitude_a, magnitude_b = stage_bits(self.lfsr, stage)
            t = stage_choice(self.x[stage], self.d[stage], self.v[stage], self.reference[stage],
                             self.valid[stage], self.last[stage], sign_bit, magnitude_a, magnitude_b)
            outputs.append(((self.x[stage] + t - self.d[stage]) >> 1) & stage_mask(stage + 1))
            if self.valid[stage] and self.last[stage]:
                self.reference[stage] = t
            self.d[stage] = t
            self.v[stage] += t

        # register P from the last stage
        if hold or not self.valid[-1]:
            self.p = P_PARKED
        else:
            self.p = (outputs[-1] - P_OFFSET) & 0xF

        # move every sample one stage on
        self.x = [input_word(nint, frac)] + outputs[:-1]
        self.valid = [1] + self.valid[:-1]
        self.last = [int(self.count == PERIOD - 1)] + self.last[:-1]
        self.count = (self.count + 1) % PERIOD
        self.lfsr = lfsr_advance(self.lfsr)
        return self.p


def edge_moduli(nint, frac, edges, schedule=()):
    """Modulus 16 + P after each of edges DIV edges from reset release.

    schedule holds (edge, kind, first, second) entries, edges numbered from 1, each applied
    just before its edge: ("word", nint, frac), ("hold", level, 0), and ("reset", held, 0), an
    asynchronous reset asserted before the edge and held over that many edges (0 for a pulse
    between two edges).
    """
    requantizer = Requantizer()
    word = (nint, frac)
    hold = False
    reset_edges = 0
    moduli = []
    entries = sorted(schedule, key=lambda entry: entry[0])
    index = 0
    for edge in range(1, edges + 1):
        while index < len(entries) and entries[index][0] == edge:
            _, kind, first, second = entries[index]
            if kind == "word":
                word = (first, second)
            elif kind == "hold":
                hold = bool(first)
            elif kind == "reset":
                requantizer.reset()
                reset_edges = first
            else:
                raise ValueError(f"unknown schedule entry {kind!r}")
            index += 1
        if reset_edges:
            reset_edges -= 1
        else:
            requantizer.clock(word[0], word[1], hold)
        moduli.append(requantizer.p + P_OFFSET)
    return moduli


# Fast generator

_SEED_LOW = np.uint64(LFSR_SEED & ((1 << 64) - 1))
_SEED_HIGH = np.uint64(LFSR_SEED >> 64)


@numba.njit
def _run(word, change_samples, change_words, cycles, seed_low, seed_high):
    output = np.empty(cycles, dtype=np.int64)
    x = np.zeros(STAGES, dtype=np.int64)
    valid = np.zeros(STAGES, dtype=np.int64)
    last = np.zeros(STAGES, dtype=np.int64)
    d = np.zeros(STAGES, dtype=np.int64)
    v = np.zeros(STAGES, dtype=np.int64)
    reference = np.zeros(STAGES, dtype=np.int64)
    low = seed_low
    high = seed_high
    count = 0
    change = 0
    shift15 = np.uint64(15)
    shift16 = np.uint64(16)
    shift48 = np.uint64(48)
    seven = np.uint64(7)

    # The LFSR's 127 bits are split into 63 high and 64 low bits. Core edge k (from 0) takes
    # sample k in and registers P of sample k - 16.
    for edge in range(cycles + STAGES):
        while change < change_samples.size and change_samples[change] <= edge:
            word = change_words[change]
            change += 1

        # stages from the last one back, so that each input is read before it is replaced
        for stage in range(STAGES - 1, -1, -1):
            group = np.int64((low >> np.uint64(3 * stage)) & seven)
            sign_bit = group & 1
            both = (group >> 1) & (group >> 2) & 1
            xs = x[stage]
            ds = d[stage]
            odd = (xs ^ ds) & 1

            # choose t as stage_choice does
            if valid[stage] == 0:
                t = 0
            elif last[stage] == 1:
                r = reference[stage]
                if (r & 1) == odd:
                    t = r
                elif r == 2:
                    t = 1
                elif r == -2:
                    t = -1
                elif sign_bit == 1:
                    t = r + 1
                else:
                    t = r - 1
                reference[stage] = t
            else:
                if odd == 1:
                    magnitude = 1
                elif both == 1:
                    magnitude = 2
                else:
                    magnitude = 0
                vs = v[stage]
                if vs > 0:
                    t = -magnitude
                elif vs < 0:
                    t = magnitude
                elif sign_bit == 1:
                    t = magnitude
                else:
                    t = -magnitude

            # add s, halve and pass the sample on
            y = ((xs + t - ds) >> 1) & ((1 << (WORD_BITS - stage - 1)) - 1)
            d[stage] = t
            v[stage] += t
            if stage == STAGES - 1:
                if edge >= STAGES:
                    output[edge - STAGES] = y
            else:
                x[stage + 1] = y
                valid[stage + 1] = valid[stage]
                last[stage + 1] = last[stage]

        # take the next sample in and mark the period's last
        x[0] = word
        valid[0] = 1
        last[0] = 1 if count == PERIOD - 1 else 0
        count = (count + 1) % PERIOD

        # advance the LFSR by 48 bits
        fresh = ((high >> shift15) ^ (low >> shift16)) & np.uint64(FRESH_MASK)
        high = ((high << shift48) | (low >> shift16)) & np.uint64((1 << 63) - 1)
        low = ((low << shift48) | fresh) & np.uint64(0xFFFFFFFFFFFFFFFF)
    return output


def fast_moduli(nint, frac, cycles, changes=None):
    """N - nint for samples 0 .. cycles - 1, bit-exact with the RTL.

    Sample i leaves the requantizer as the modulus registered at DIV edge i + LATENCY after
    reset release, and aligned 2^16-cycle periods start at sample 0. changes lists
    (sample, nint, frac) words that take effect from that sample on.
    """
    if cycles < 0:
        raise ValueError("cycles must not be negative")
    changes = sorted(changes or [], key=lambda change: change[0])
    change_samples = np.array([change[0] for change in changes], dtype=np.int64)
    change_words = np.array([input_word(change[1], change[2]) for change in changes], dtype=np.int64)
    result = _run(np.int64(input_word(nint, frac)), change_samples, change_words, int(cycles),
                  _SEED_LOW, _SEED_HIGH)
    return (result - nint).astype(np.int8)


def moduli(nint, frac, cycles):
    """Moduli N of samples 0 .. cycles - 1, as a loop started with the pipeline full sees them."""
    return (fast_moduli(nint, frac, cycles).astype(np.int64) + nint).tolist()


def sample_words(nint, frac, cycles, changes=None):
    """The word of each sample, as fast_moduli applies them."""
    words = np.full(cycles, input_word(nint, frac), dtype=np.int64)
    for sample, change_nint, change_frac in sorted(changes or [], key=lambda change: change[0]):
        words[max(sample, 0):] = input_word(change_nint, change_frac)
    return words


def period_sums(offsets, nint, words):
    """Excess of each whole aligned period over its target, and whether it held one word.

    offsets are N - nint per sample as fast_moduli returns them, words the word of each sample.
    The excess is 2^16 times the sum of N less the sum of the words, so an exact period reads 0.
    """
    periods = len(offsets) // PERIOD
    excess = np.zeros(periods, dtype=np.int64)
    single = np.zeros(periods, dtype=bool)
    for period in range(periods):
        span = slice(period * PERIOD, (period + 1) * PERIOD)
        moduli = offsets[span].astype(np.int64) + nint
        target = int(words[span].sum())
        excess[period] = int(moduli.sum()) * PERIOD - target
        single[period] = bool(np.all(words[span] == words[span.start]))
    return excess, single


# Dithered second-order delta-sigma control

@numba.njit
def _mash(word, dither, cycles):
    modulus = 1 << (FRAC_BITS + 1)
    output = np.empty(cycles, dtype=np.int64)
    first = 0
    second = 0
    carry_before = 0
    for n in range(cycles):
        first += 2 * word - 1 + 2 * dither[n]
        carry_first = first // modulus
        first -= carry_first * modulus
        second += first
        carry_second = second // modulus
        second -= carry_second * modulus
        output[n] = carry_first + carry_second - carry_before
        carry_before = carry_second
    return output


def mash11(frac, cycles, seed=1):
    """N - Nint of a MASH 1-1 with a zero-mean dither of half an LSB from a seeded generator.

    The accumulators are 17 bits wide and take 2 FRAC - 1 + 2 b[n] with random bits b[n], so
    the dither sits below the word's LSB and the output's mean stays 2^-16 FRAC.
    """
    dither = np.random.default_rng(seed).integers(0, 2, size=cycles, dtype=np.int64)
    return _mash(np.int64(frac), dither, int(cycles)).astype(np.int8)


def running_sum(offsets, alpha):
    """t[n], the running sum of the quantization error N - Nint - alpha."""
    return np.cumsum(np.asarray(offsets, dtype=np.float64) - alpha)
