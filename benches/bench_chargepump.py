"""Charge pump bench"""
import re
from pathlib import Path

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

# Small-signal frequency at which the dummy amplifier's open-loop gain is read
GAIN_HZ = 10

# The dummy amplifier's input devices in a flat netlist, by the nets of their channels
AMPLIFIER_INPUTS = {frozenset({"xamp_fa", "xamp_ntail"}): "n", frozenset({"xamp_ga", "xamp_ptail"}): "p"}
INCLUDE = re.compile(r"(?im)^[ \t]*\.include[ \t]+(\S+)[ \t]*$")

# The PFD's output stage at four times its size, so that its 10 to 90 % edges at the drawn pump's
# pins come near the row's 40 ps ramps (35 ps at tt); each pulse from one flop output into the
# true and complement pins
DRIVER = """.subckt drive_inv a y vdd vss wn=0.42 wp=0.84
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends drive_inv

.subckt drive_pair q out outb vdd vss
X1 q qn vdd vss drive_inv wn=3.36 wp=6.72
X2 qn out vdd vss drive_inv wn=10.08 wp=20.16
XTN q vdd qt vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XTP q vss qt vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
X3 qt outb vdd vss drive_inv wn=10.08 wp=20.16
X4 out outb vdd vss drive_inv wn=3.36 wp=3.36
X5 outb out vdd vss drive_inv wn=3.36 wp=3.36
.ends drive_pair
"""


def drive_points(offsets, vdd, side):
    """UP or DN as the tri-state PFD drives them: both pulses end together, the earlier one longer."""
    low, high = 0.0, vdd
    points = [(0.0, low)]
    for end, offset in zip(ref_edges(len(offsets)) + DRIVE_END, offsets):
        lead = max(offset, 0.0) if side == "up" else max(-offset, 0.0)
        start = end - DRIVE_WIDTH - lead
        points += [(start - DRIVE_RAMP / 2, low), (start + DRIVE_RAMP / 2, high),
                   (end - DRIVE_RAMP / 2, high), (end + DRIVE_RAMP / 2, low)]
    return points


def drive_deck(context):
    """The pump alone with CP held, UP and DN from the PFD's output stage, whose inputs the runs set."""
    vdd = context.vdd
    pins = {f"s{bit}": (SCALE >> bit) & 1 for bit in range(3)}
    pins.update({f"t{bit}": (TRIM_MID >> bit) & 1 for bit in range(TRIM_BITS)})
    pins["hold"] = 0
    pins["lin"] = 0
    return f"""Charge pump bench, pump alone with CP held
.include {context.header}
.include {context.netlist}
.option reltol=1e-4

{DRIVER}
VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
VUQ uq 0 PWL(0 0 1 0)
VDQ dq 0 PWL(0 0 1 0)
XUO uq up upb vdda 0 drive_pair
XDO dq dn dnb vdda 0 drive_pair
Xcp vdda 0 up upb dn dnb ib_amp vmid hold lin t0 t1 t2 t3 t4 s0 s1 s2 cp chargepump
Vsense cp 0 DC {(vdd - 0.1) / 2:.4f} AC 1
{tie_lines(pins)}
.end
"""


def drive_levels(context):
    """Gain, zero-width offset, departure and drive edge with CP held at the window's ends and middle."""
    vdd = context.vdd
    offsets = [0.0] * WARM_CYCLES + list(curve_order(DRIVE_OFFSETS))
    found = {}
    with Session(context, "chargepump_drive", drive_deck(context)) as session:
        for name, level in window_levels(vdd).items():
            session.send([f"alter vsense dc = {level:.4f}"] +
                         [f"alter @v{pin}[pwl] = [ {pwl(drive_points(offsets, vdd, side))} ]"
                          for pin, side in (("uq", "up"), ("dq", "dn"))] +
                         [tran(stop_time(len(offsets)))])
            vectors = session.vectors(f"chargepump_drive_{name}", "i(vsense) v(up) v(dn)")
            charges = window_charges(vectors["time"], vectors["i(vsense)"], window_starts(len(offsets)))
            found[name] = level_figures(offsets[WARM_CYCLES:], charges[WARM_CYCLES:])
            found[name]["edge_s"] = max(rise_time(vectors["time"], vectors[f"v({pin})"], vdd) for pin in ("up", "dn"))
            progress(f"CP at {level:.3f} V: gain {found[name]['gain_a'] * 1e6:.1f} uA, "
                     f"offset {found[name]['offset_s'] * 1e12:+.2f} ps, "
                     f"departure {found[name]['departure_s'] * 1e12:.2f} ps, "
                     f"edge {found[name]['edge_s'] * 1e12:.1f} ps, {session.lap():.1f} CPU s")
    return found


def rise_time(time, wave, vdd):
    """10 to 90 % time of the first rising edge of a pulse train; an edge that falls back first fails."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise BenchError("the drive record is empty or not finite")
    low, high = 0.1 * vdd, 0.9 * vdd
    starts = np.flatnonzero((wave[:-1] < low) & (wave[1:] >= low))
    if not starts.size:
        raise BenchError("the drive never rises through 10 % of the supply")
    start = starts[0]
    after = wave[start + 1:]
    tops = np.flatnonzero(after >= high)
    falls = np.flatnonzero(after < low)
    if not tops.size or (falls.size and falls[0] < tops[0]):
        raise BenchError("the drive's first pulse does not reach 90 % of the supply")
    top = start + tops[0]
    rise = np.interp(low, wave[start:start + 2], time[start:start + 2])
    return np.interp(high, wave[top:top + 2], time[top:top + 2]) - rise


def inline_netlist(path, seen=()):
    """A netlist with every include replaced by the included text."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error})") from None

    def expand(match):
        return inline_netlist((path.parent / match[1].strip("'\"")).resolve(), (*seen, path))
    return INCLUDE.sub(expand, text)


def open_amplifier(text):
    """The pump with its dummy amplifier's inverting input on a new port AMP_INN and the dummy node on
    a port of its own, from either the schematic, where the amplifier is a subcircuit, or a flat
    extraction, where its input devices are found by the nets of their channels."""
    lines = text.splitlines()
    pins = None
    for line in lines:
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1].lower() == "chargepump_amp":
            pins = [pin.lower() for pin in fields[2:]]
    opened = set()
    inside = None
    result = []
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            inside = fields[1].lower()
            if inside == "chargepump":
                line += " AMP_INN dummy"
        elif head.startswith(".ends"):
            inside = None
        elif inside == "chargepump" and head.startswith("x"):
            if fields[-1].lower() == "chargepump_amp" and pins and len(fields) == len(pins) + 2:
                fields[1 + pins.index("inn")] = "AMP_INN"
                opened.update("np")
                line = " ".join(fields)
            elif len(fields) > 5 and fields[5].lower().startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
                kind = AMPLIFIER_INPUTS.get(frozenset({fields[1].lower(), fields[3].lower()}))
                if kind and fields[2].lower() == "dummy":
                    fields[2] = "AMP_INN"
                    opened.add(kind)
                    line = " ".join(fields)
        result.append(line)
    if opened != set("np"):
        raise BenchError("the dummy amplifier's inputs were not found in the pump netlist, "
                         f"so its loop cannot be opened (found {sorted(opened) or 'none'})")
    return "\n".join(result) + "\n"


def amplifier_deck(context, netlist, levels):
    """The pump at rest with its dummy amplifier's loop opened, closed at DC through a large inductor."""
    vdd = context.vdd
    pins = {f"s{bit}": (SCALE >> bit) & 1 for bit in range(3)}
    pins.update({f"t{bit}": (TRIM_MID >> bit) & 1 for bit in range(TRIM_BITS)})
    pins.update({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "hold": 0, "lin": 0})
    runs = []
    for index, level in enumerate(levels):
        runs += [f"alter vsense dc = {level:.4f}", f"ac dec 10 {GAIN_HZ} {10 * GAIN_HZ}",
                 f"meas ac gain{index} find vm(out) at={GAIN_HZ}"]
    return f"""Charge pump bench, dummy amplifier in open loop
.include {context.header}
.include {netlist}

VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
Xcp vdda 0 up upb dn dnb ib_amp vmid hold lin t0 t1 t2 t3 t4 s0 s1 s2 cp inn out chargepump
Vsense cp 0 {(vdd - 0.1) / 2:.4f}
LFB out inn 1e6
CIN inn ac 1
VAC ac 0 0 ac 1
{tie_lines(pins)}

.control
{chr(10).join(runs)}
.endc
.end
"""


def amplifier_gain(context):
    """Smallest open-loop gain of the dummy amplifier, loaded by the pump, over the window's ends and middle."""
    netlist = context.folder / "chargepump_open.spice"
    netlist.write_text(open_amplifier(inline_netlist(Path(context.netlist))))
    levels = list(window_levels(context.vdd).values())
    log = context.run("chargepump_amplifier", amplifier_deck(context, netlist, levels))
    values = measures(log, [f"gain{index}" for index in range(len(levels))])
    progress("amplifier gain " + ", ".join(f"{value:.0f}" for value in values.values()))
    return min(values.values())


def level_figures(offsets, charges):
    """Gain, offset of zero charge and departure from the least-squares line, from cycles in any order."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape:
        raise BenchError("offsets and charges differ in length")
    order = np.argsort(offsets)
    slope, intercept, departure = line_departure(offsets[order], charges[order])
    return {"gain_a": slope, "offset_s": -intercept / slope, "departure_s": departure}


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
    figures["drive_edge_ps"] = max(found["edge_s"] for found in drive.values()) * 1e12

    # Open the dummy amplifier's loop
    figures["amplifier_gain_min"] = amplifier_gain(context)

    # Start the bias block
    figures.update(bias_figures(context))
    progress("bias block done")
    return figures
