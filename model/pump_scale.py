# Pump scale from the frequency word

FREF = 100e6
FRAC_BITS = 16

# Kvco/N follows f^2 over the range, so the pump scale S steps down as the target rises.
# Word boundaries are Nint * 2^16 + FRAC, the first word of each scale.
BOUNDARIES = [
    (0, 5),
    (1559757, 4),   # 2.38 GHz
    (1585971, 3),   # 2.42 GHz
]


def word(nint, frac):
    return (nint << FRAC_BITS) | frac


def pump_scale(nint, frac):
    """Scale code S that the sequencer sets for a committed word."""
    value = word(nint, frac)
    scale = None
    for first, code in BOUNDARIES:
        if value >= first:
            scale = code
    return scale
