"""Synthetic waves for measurement tests"""
import re

import numpy as np

VDD = 1.8
RAMP = 20e-12


def stepped(time, start, changes, ramp=RAMP):
    """Piecewise-linear wave that reaches the middle of each step at the given time."""
    moments, levels = [time[0]], [start]
    level = start
    for moment, new in sorted(changes):
        if new != level:
            moments += [moment - ramp / 2, moment + ramp / 2]
            levels += [level, new]
            level = new
    moments.append(time[-1])
    levels.append(level)
    return np.interp(time, moments, levels)


def pulses(time, rises, width, high=VDD, ramp=RAMP):
    changes = [(rise, high) for rise in rises] + [(rise + width, 0.0) for rise in rises]
    return stepped(time, 0.0, changes, ramp)


def figure_lines(text):
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", text, flags=re.M)}


def control_block(deck):
    text = deck.read_text()
    return text[text.index(".control"):]


