#!/usr/bin/env python3
"""PFD bench"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeasure  # noqa: E402
from bench_pump import (PERIOD, SCALE, TRIM_BITS, TRIM_MID, LockRun, Session, div_points,  # noqa: E402
                        div_rises, divider_buffer, falling_edges, pulse_widths, pwl, ref_edges)
from benchlib import ROOT, BenchError, progress, tie_lines  # noqa: E402

# Cycles with REF and DIV together: the first places DIV, the last few are measured
CYCLES = 6
SETTLED = 3
SETTLE_LIMIT = 2e-12
OFFSET_LIMIT = 5e-12

# Each run stops this long after its last REF edge, once both pulses have ended
RECORD_AFTER = 4.6e-9

SAVED = "v(ref) v(div) i(vsense) v(early) v(pwin) v(refck) v(up) v(dn)"
PLAIN_FILES = ("chargepump", "bias")


def overlap_deck(context, netlist):
    """The PFD in its tri-state mode with the pump's switch inputs as load.

    The pump and its bias are included as plain files, because the configuration lists the
    PFD alone. CP is held at the middle of the window.
    """
    vdd = context.vdd
    pins = {f"s{bit}": (SCALE >> bit) & 1 for bit in range(3)}
    pins.update({f"t{bit}": (TRIM_MID >> bit) & 1 for bit in range(TRIM_BITS)})
    pins["hold"] = 0
    plain = "\n".join(f".include {ROOT / 'circuits' / name}.sp" for name in PLAIN_FILES)
    return f"""PFD bench, reset overlap into the pump
.include {context.header}
.include {netlist}
{plain}
{divider_buffer()}
.option reltol=1e-4

VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias

* reference from 50 Ohm with 200 ps edges
VREF refsource 0 PULSE(0 {vdd} 8e-9 200e-12 200e-12 4.8e-9 10e-9)
RREF refsource ref 50

* divider edges through the divider's own buffer
VDIV divsource 0 PWL(0 {vdd} 1 {vdd})
Xdivbuf vdda 0 divsource div pump_divider_buffer

* phase detector in its tri-state mode, with its logic loads
VLIN linsource 0 0
RLIN linsource lin 1k
Xpfd vdda 0 ref div lin up upb dn dnb early pwin refck pfd
CREFCK refck 0 20f
CEARLY early 0 5f
CPWIN pwin 0 5f

* pump with CP held
Xcp vdda 0 up upb dn dnb ib_amp vmid hold lin t0 t1 t2 t3 t4 s0 s1 s2 cp chargepump
Vsense cp cpheld 0
VCP cpheld 0 {(vdd - 0.1) / 2:.4f}
{tie_lines(pins)}
.end
"""


def overlap_figures(widths, settle_limit=SETTLE_LIMIT):
    """Mean UP and DN widths over the settled cycles, and how far the last cycles still move.

    widths holds one (UP, DN) pair for each measured cycle, in seconds.
    """
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 2 or widths.shape[1] != 2 or widths.shape[0] < 2:
        raise BenchError("the overlap needs UP and DN widths of two cycles or more")
    if not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise BenchError("a pulse width is missing or not positive")
    means = widths.mean(axis=1)
    drift = float(np.max(np.abs(np.diff(means))))
    if drift > settle_limit:
        raise BenchError(f"the pulse widths still move by {drift * 1e12:.2f} ps from cycle to cycle")
    up, down = widths.mean(axis=0)
    return {"overlap_ps": 0.5 * (up + down) * 1e12, "up_ps": up * 1e12, "dn_ps": down * 1e12,
            "settle_ps": drift * 1e12}


def offsets_at_pins(vectors, vdd):
    """DIV's rise less REF's at the PFD pins, cycle by cycle."""
    time = vectors["time"]
    refs = loopmeasure.rising_edges(time, vectors["v(ref)"], vdd / 2)
    divs = loopmeasure.rising_edges(time, vectors["v(div)"], vdd / 2)
    count = min(len(refs), len(divs))
    if count == 0:
        raise BenchError("REF or DIV never rises")
    return np.asarray(divs[:count]) - np.asarray(refs[:count])


def refck_delay(vectors, vdd, count):
    """Latest fall of REFCK after a falling REF edge at the pins, over the last count REF falls."""
    time = vectors["time"]
    ref_falls = falling_edges(time, vectors["v(ref)"], vdd / 2)
    clock_falls = falling_edges(time, vectors["v(refck)"], vdd / 2)
    if ref_falls.size < count:
        raise BenchError(f"REF falls {ref_falls.size} times where {count} are measured")
    delays = []
    for edge in ref_falls[-count:]:
        later = clock_falls[(clock_falls > edge) & (clock_falls < edge + PERIOD / 2)]
        if later.size == 0:
            raise BenchError(f"REFCK does not fall within half a period of REF's fall at {edge * 1e9:.2f} ns")
        delays.append(later[0] - edge)
    return max(delays)


def run(context):
    vdd = context.vdd
    netlist = context.netlist
    if context.standalone:
        netlist = context.folder / "pfd_cells.spice"
        netlist.write_text(f".include {ROOT / 'circuits' / 'pfd.sp'}\n")
    deck = overlap_deck(context, netlist)
    with Session(context, "pfd_overlap", deck) as session:
        lock = LockRun(session, vdd, SAVED)

        def cycles(count):
            first = len(lock.rises)
            lock.rises += list(div_rises([0.0] * count, lock.delay, first))
            session.send([f"alter @vdiv[pwl] = [ {pwl(div_points(lock.rises, vdd))} ]"])
            lock.advance(ref_edges(len(lock.rises))[-1] + RECORD_AFTER)
            progress(f"pfd_overlap: cycles {first} to {len(lock.rises) - 1}, {session.lap():.1f} CPU s")
            return session.vectors(session.name, SAVED)

        # The first cycle measures the divider buffer's delay, which places the later DIV edges
        lock.delay += offsets_at_pins(cycles(1), vdd)[0]
        vectors = cycles(CYCLES - 1)
    offsets = offsets_at_pins(vectors, vdd)
    if len(offsets) < CYCLES:
        raise BenchError(f"{len(offsets)} of {CYCLES} cycles have both edges")
    settled = offsets[CYCLES - SETTLED:CYCLES]
    if np.max(np.abs(settled)) > OFFSET_LIMIT:
        raise BenchError(f"DIV lands {np.max(np.abs(settled)) * 1e12:.1f} ps from REF")
    cycles_measured = range(CYCLES - SETTLED, CYCLES)
    widths = [pulse_widths(vectors, vdd, cycle) for cycle in cycles_measured]
    for cycle, (up, down) in zip(cycles_measured, widths):
        progress(f"cycle {cycle}: UP {up * 1e12:.1f} ps, DN {down * 1e12:.1f} ps")
    result = overlap_figures(widths)
    result["offset_ps"] = float(np.max(np.abs(settled))) * 1e12
    result["refck_ns"] = refck_delay(vectors, vdd, SETTLED) * 1e9
    progress(f"REFCK falls {result['refck_ns']:.3f} ns after REF")
    return result
