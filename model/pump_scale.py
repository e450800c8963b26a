# Pump scale from the frequency word

FREF = 100e6
FRAC_BITS = 16

# Kvco/N rises by about 5 % over 2.34 to 2.46 GHz, less than one scale step of 8 %,
# so one scale serves every word. Entries are (first word, S), the first word
# being Nint * 2^16 + FRAC.
BOUNDARIES = [
    (0, 4),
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
