# Second-order successive requantizer reference

import math
from fractions import Fraction

STAGES = 16
FRAC_BITS = 16
P_OFFSET = 16

# 127-bit Fibonacci LFSR, x^127 + x^63 + 1, advanced 48 bits a cycle
LFSR_BITS = 127
LFSR_TAP = 63
BITS_PER_CYCLE = 3 * STAGES
LFSR_MASK = (1 << LFSR_BITS) - 1
FRESH_MASK = (1 << BITS_PER_CYCLE) - 1

# Seed with the first 127 fraction bits of sqrt(2)
LFSR_SEED = math.isqrt(2 << (2 * LFSR_BITS)) & LFSR_MASK


def input_word(nint, frac):
    return (nint << FRAC_BITS) | frac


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


def stage_step(x, d, v, sign_bit, magnitude_a, magnitude_b):
    """One stage: returns (x + s) / 2 and the new d and v."""

    # pick |t| so that t has the parity of d + x and t^2 averages 1
    if (d + x) & 1:
        magnitude = 1
    else:
        magnitude = 2 if (magnitude_a and magnitude_b) else 0

    # steer t against v so that v stays in -2..2
    if v > 0:
        sign = -1
    elif v < 0:
        sign = 1
    else:
        sign = 1 if sign_bit else -1

    t = sign * magnitude
    s = t - d
    return (x + s) >> 1, t, v + t


class Requantizer:
    """Register-level copy of rtl/requant2.sv."""

    def __init__(self, nint, frac):
        self.reset(nint, frac)

    def reset(self, nint, frac):
        word = input_word(nint, frac)
        self.x = [word >> stage for stage in range(STAGES)]
        self.d = [0] * STAGES
        self.v = [0] * STAGES
        self.lfsr = LFSR_SEED
        self.p = (nint - P_OFFSET) & 0xF

    def clock(self, nint, frac, hold=False):
        """Advance one DIV edge and return the new P."""
        next_x = [input_word(nint, frac)] + [0] * STAGES
        for stage in range(STAGES):
            sign_bit, magnitude_a, magnitude_b = stage_bits(self.lfsr, stage)
            next_x[stage + 1], self.d[stage], self.v[stage] = stage_step(
                self.x[stage], self.d[stage], self.v[stage], sign_bit, magnitude_a, magnitude_b)
        self.x = next_x[:STAGES]
        self.lfsr = lfsr_advance(self.lfsr)
        self.p = 3 if hold else (next_x[STAGES] - P_OFFSET) & 0xF
        return self.p

    def potential(self):
        """Sum of (x - d) / 2^(16 - stage), which makes N[n+1] = Nint + alpha + potential[n] - potential[n+1]."""
        return sum(Fraction(self.x[stage] - self.d[stage], 1 << (STAGES - stage))
                   for stage in range(STAGES))


def moduli(nint, frac, cycles):
    """Modulus N = P + 16 from reset (element 0) and after each of the next cycles - 1 edges."""
    requantizer = Requantizer(nint, frac)
    sequence = [requantizer.p + P_OFFSET]
    for _ in range(cycles - 1):
        sequence.append(requantizer.clock(nint, frac) + P_OFFSET)
    return sequence
