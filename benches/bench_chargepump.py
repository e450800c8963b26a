"""Charge pump bench"""
import re

import numpy as np

from bench_pump import (SCALE, TRIM_BITS, TRIM_MID, Session, curve_order, line_departure, pwl, ref_edges,
                        stop_time, tran, window_charges, window_levels, window_starts)
from benchlib import BenchError, measures, progress, tie_lines

# UP and DN as the tri-state PFD drives them: the later pulse 250 ps, 40 ps edges
DRIVE_WIDTH = 250e-12
DRIVE_RAMP = 40e-12
DRIVE_END = 0.5e-9
DRIVE_OFFSETS = np.round(np.linspace(-1e-9, 1e-9, 11), 15)
WARM_CYCLES = 1

# Bias outputs, each into a diode load
BIAS_CURRENTS = ["ib_vco", "ib_div", "ib_buf", "ib_amp"]

AMPLIFIER = re.compile(r"(?im)^\s*\.subckt\s+chargepump_amp\b")
INCLUDE = re.compile(r"(?im)^\s*\.include\s+(\S+)")


def drive_points(offsets, vdd, side, complement=False):
    """UP or DN as the tri-state PFD drives them: both pulses end together, the earlier one longer."""
    low, high = (vdd, 0.0) if complement else (0.0, vdd)
    points = [(0.0, low)]
    for end, offset in zip(ref_edges(len(offsets)) + DRIVE_END, offsets):
        lead = max(offset, 0.0) if side == "up" else max(-offset, 0.0)
        start = end - DRIVE_WIDTH - lead
        points += [(start - DRIVE_RAMP / 2, low), (start + DRIVE_RAMP / 2, high),
                   (end - DRIVE_RAMP / 2, high), (end + DRIVE_RAMP / 2, low)]
    return points


def drive_deck(context):
    """The pump alone with CP held, UP and DN from sources that the runs set."""
    vdd = context.vdd
    pins = {f"s{bit}": (SCALE >> bit) & 1 for bit in range(3)}
    pins.update({f"t{bit}": (TRIM_MID >> bit) & 1 for bit in range(TRIM_BITS)})
    pins["hold"] = 0
    pins["lin"] = 0
    return f"""Charge pump bench, pump alone with CP held
.include {context.header}
.include {context.netlist}
.option reltol=1e-4

VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
VUP up 0 PWL(0 0 1 0)
VUPB upb 0 PWL(0 {vdd} 1 {vdd})
VDN dn 0 PWL(0 0 1 0)
VDNB dnb 0 PWL(0 {vdd} 1 {vdd})
Xcp vdda 0 up upb dn dnb ib_amp vmid hold lin t0 t1 t2 t3 t4 s0 s1 s2 cp chargepump
Vsense cp 0 {(vdd - 0.1) / 2:.4f}
{tie_lines(pins)}
.end
"""


def drive_levels(context):
    """Gain, zero-width offset and departure of the pump with CP held at the window's ends and middle."""
    vdd = context.vdd
    offsets = [0.0] * WARM_CYCLES + list(curve_order(DRIVE_OFFSETS))
    found = {}
    with Session(context, "chargepump_drive", drive_deck(context)) as session:
        for name, level in window_levels(vdd).items():
            session.send([f"alter vsense dc = {level:.4f}"] +
                         [f"alter @v{pin}[pwl] = [ {pwl(drive_points(offsets, vdd, side, complement))} ]"
                          for pin, side, complement in (("up", "up", False), ("upb", "up", True),
                                                        ("dn", "dn", False), ("dnb", "dn", True))] +
                         [tran(stop_time(len(offsets)))])
            vectors = session.vectors(f"chargepump_drive_{name}", "i(vsense)")
            charges = window_charges(vectors["time"], vectors["i(vsense)"], window_starts(len(offsets)))
            found[name] = level_figures(offsets[WARM_CYCLES:], charges[WARM_CYCLES:])
            progress(f"CP at {level:.3f} V: gain {found[name]['gain_a'] * 1e6:.1f} uA, "
                     f"offset {found[name]['offset_s'] * 1e12:+.2f} ps, "
                     f"departure {found[name]['departure_s'] * 1e12:.2f} ps, {session.lap():.1f} CPU s")
    return found


def level_figures(offsets, charges):
    """Gain, offset of zero charge and departure from the least-squares line, from cycles in any order."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape:
        raise BenchError("offsets and charges differ in length")
    order = np.argsort(offsets)
    slope, intercept, departure = line_departure(offsets[order], charges[order])
    return {"gain_a": slope, "offset_s": -intercept / slope, "departure_s": departure}


def netlist_text(path, seen=None):
    """A netlist with its includes read in, so that its subcircuits can be listed."""
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error})") from None
    parts = [text]
    for name in INCLUDE.findall(text):
        included = (path.parent / name.strip("'\"")).resolve()
        if included.is_file():
            parts.append(netlist_text(included, seen))
    return "\n".join(parts)


def amplifier_deck(context, levels):
    """The dummy amplifier alone in open loop, closed at DC through a large inductor."""
    vdd = context.vdd
    runs = []
    for index, level in enumerate(levels):
        runs += [f"alter vcm dc = {level:.4f}", "ac dec 10 10 100", f"meas ac gain{index} find vm(out) at=10"]
    return f"""Charge pump bench, dummy amplifier in open loop
.include {context.header}
.include {context.netlist}

VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
XMB ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
VCM inp 0 {(vdd - 0.1) / 2:.4f}
LFB out inn 1e6
CIN inn ac 1
VAC ac 0 0 ac 1
XCD out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=10
Xamp vdda 0 inp inn out ib_amp chargepump_amp

.control
{chr(10).join(runs)}
.endc
.end
"""


def amplifier_gain(context):
    """Smallest open-loop gain of the dummy amplifier over the window's ends and middle."""
    # The amplifier is reached as its own subcircuit, so a drawn pump must keep it as a cell
    if not AMPLIFIER.search(netlist_text(context.netlist)):
        raise BenchError(f"{context.netlist} defines no chargepump_amp, so the dummy amplifier cannot be opened")
    levels = list(window_levels(context.vdd).values())
    log = context.run("chargepump_amplifier", amplifier_deck(context, levels))
    values = measures(log, [f"gain{index}" for index in range(len(levels))])
    progress("amplifier gain " + ", ".join(f"{value:.0f}" for value in values.values()))
    return min(values.values())


def bias_deck(context):
    """The bias block from a supply ramp, each current into a diode behind an ammeter."""
    vdd = context.vdd
    loads = "\n".join(f"V{name} {name} d{name} 0\nXD{name} d{name} d{name} 0 0 sky130_fd_pr__nfet_01v8 "
                      f"w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58" for name in BIAS_CURRENTS)
    late = " or ".join(f"(abs(i(v{name}) - ${name}_dc) gt 0.01 * ${name}_dc)" for name in BIAS_CURRENTS)
    keep = "\n".join(f"let {name}_dc = i(v{name})\nset {name}_dc = $&{name}_dc" for name in BIAS_CURRENTS)
    show = " ".join(f"{name}_ua" for name in BIAS_CURRENTS)
    scale = "\n".join(f"let {name}_ua = {name}_dc * 1e6" for name in BIAS_CURRENTS)
    return f"""Charge pump bench, bias block
.include {context.header}
.include {context.netlist}

VDDA vdda 0 DC {vdd} PWL(0 0 10n 0 110n {vdd})
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
{loads}
IPROBE 0 vmid DC 0 AC 1

.control
op
{keep}
let vmid_dc = v(vmid)
set vmid_dc = $&vmid_dc
{scale}
let vmid_error_mv = (v(vmid) - ({vdd} - 0.1) / 2) * 1e3
print {show} vmid_error_mv
ac dec 10 1k 10meg
meas ac vmid_zout_ohm max vm(vmid) from=1k to=1meg
tran 2n 3u 0 5n uic
let late = ({late} or (abs(v(vmid) - $vmid_dc) gt 5m))
let startup_us = (vecmax(time * late) - 10n) * 1e6
print startup_us
.endc
.end
"""


def bias_figures(context):
    """Currents and VMID at the operating point, VMID's output impedance and the start-up time."""
    log = context.run("chargepump_bias", bias_deck(context))
    names = [f"{name}_ua" for name in BIAS_CURRENTS] + ["vmid_error_mv", "vmid_zout_ohm", "startup_us"]
    values = measures(log, names)
    return {f"bias_{name}": value for name, value in values.items()}


def run(context):
    figures = {}

    # Drive the pump at three CP levels
    drive = drive_levels(context)
    for name, found in drive.items():
        figures[f"gain_{name}_ua"] = found["gain_a"] * 1e6
        figures[f"offset_{name}_ps"] = found["offset_s"] * 1e12
        figures[f"nonlinearity_{name}_ps"] = found["departure_s"] * 1e12
    figures["nonlinearity_ps"] = max(found["departure_s"] for found in drive.values()) * 1e12

    # Open the dummy amplifier's loop
    figures["amplifier_gain_min"] = amplifier_gain(context)

    # Start the bias block
    figures.update(bias_figures(context))
    progress("bias block done")
    return figures
