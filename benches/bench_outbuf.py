"""Output buffer bench"""
import numpy as np

from bench_divider import tank_source
from benchlib import ROOT, DeckTemplate, progress
from loopmeasure import MeasurementError, mean_power, read_raw, rising_edges

FREQUENCY = 2.46e9
STEPS_PER_CYCLE = 50
CYCLES = 40

# The tank-like source rings in about 2Q/omega = 1.3 ns, so the swing is read
# over the last half of the run
SETTLE_CYCLES = 20

DECK = """Output buffer at 2.46 GHz
.include @{header}
.include @{netlist}

* supply the buffer from its own source
VDDA vdda 0 {vdd}
VBUF vbuf 0 {vdd}

* bias from the bias block, its other outputs left open
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias

@{tank}

* drive the converter's 200 fF
XDUT vbuf 0 inp inn outp outn ib_buf cmlbuf
CLOAD outp outn 200f

.option klu
.control
set filetype=binary
save v(outp) v(outn) v(inp) v(inn) i(vbuf)
tran @{step} @{stop} 0 @{step}
write outbuf.raw
.endc
.end
"""


# Measurements

def whole_cycles(time, wave, start):
    """Rising zero crossings of a differential wave after start, bounding whole cycles."""
    edges = rising_edges(time, wave, 0.0)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} rising crossings after {start * 1e9:.2f} ns")
    periods = np.diff(edges)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.1):
        raise MeasurementError("cycles differ by over 10 %, the wave has a glitch")
    return edges


def least_swing(time, wave, start):
    """Least peak-to-peak swing over the whole cycles after start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    edges = whole_cycles(time, wave, start)
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time < last)
        if np.count_nonzero(inside) < 4:
            raise MeasurementError(f"fewer than 4 points in the cycle at {first * 1e9:.3f} ns")
        swings.append(wave[inside].max() - wave[inside].min())
    return float(min(swings))


def mean_duty(time, wave, start):
    """Share of each whole cycle after start for which the wave is above zero, averaged."""
    edges = whole_cycles(time, wave, start)
    falls = rising_edges(time, -np.asarray(wave, dtype=float), 0.0)
    duties = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling crossings in the cycle at {first * 1e9:.3f} ns")
        duties.append((inside[0] - first) / (last - first))
    return float(np.mean(duties))


# Run

def run(context):
    period = 1 / FREQUENCY
    text = DeckTemplate(DECK).substitute(
        header=context.header, netlist=context.netlist, root=ROOT,
        tank=tank_source(context.corner, FREQUENCY),
        step=f"{period / STEPS_PER_CYCLE:.4g}", stop=f"{CYCLES * period:.5g}")
    context.run("outbuf", text)
    vectors = read_raw(context.folder / "outbuf.raw")

    time = vectors["time"]
    start = SETTLE_CYCLES * period
    output = vectors["v(outp)"] - vectors["v(outn)"]
    clock = vectors["v(inp)"] - vectors["v(inn)"]
    swing = least_swing(time, output, start)
    figures = {
        "swing_mvpp": swing * 1e3,
        "duty_pct": mean_duty(time, output, start) * 100,
        "input_swing_mvpp": least_swing(time, clock, start) * 1e3,
        "supply_ma": mean_power(time, vectors["i(vbuf)"], 1.0, start, time[-1]) * 1e3,
    }
    progress(f"outbuf: {figures['swing_mvpp']:.0f} mVpp, duty {figures['duty_pct']:.2f} %")
    return figures
