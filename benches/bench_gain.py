"""Loop gain bench"""
import numpy as np

import bench_osc
import pump_scale
from benchlib import BenchError, DeckTemplate, band_pins, measures, progress

FREF = 100e6
RANGE = (2.34e9, 2.46e9)
TRIM = 16
HOLD_SETTLE_BAND = 1e-3

# Profile offsets from VMID; the reach ends fall between the inner and outer pairs
INNER = 0.2
OUTER = 0.3

# The profile points are timed from 14 to 22 ns, which moves the worst crossover
# by 0.2 % and the margin by 0.1 deg against 22 to 32 ns. Their steps are T/50 at
# VMID's frequency with room for 0.3 V of tuning and the two-point bank's error.
PROFILE_SETTLE = 14e-9
PROFILE_STOP = 22e-9
PROFILE_CEILING = 1.04

# The two bank points only pick bands, so a few MHz of settling does not matter
BANK_SETTLE = 8e-9
BANK_STOP = 16e-9

# Pump transient: settling cycles at zero offset, then the offsets out and back
# in a palindrome, which takes a linear drift out of the slope
SETTLE_CYCLES = 2
OFFSETS = (-150e-12, -50e-12, 50e-12, 150e-12, 150e-12, 50e-12, -50e-12, -150e-12)
EDGE = 200e-12
FIRST_EDGE = 2e-9

# AC sweep for the loop transfer
AC_POINTS = 100
AC_START = 1e4
AC_STOP = 3e8

AC_DECK = """Loop filter with the oscillator's VTUNE input
.include @{header}
.include @{netlist}

* supply and static controls
VDDA vdda 0 {vdd}
VB0 b0source 0 0
VB1 b1source 0 0
VB2 b2source 0 0
VB3 b3source 0 0
RB0 b0source b0 1k
RB1 b1source b1 1k
RB2 b2source b2 1k
RB3 b3source b3 1k
RHOLD hold 0 1k

* CP set through 1 GOhm for the operating point, AC test current into CP
VCP cpsource 0 0.8
RCP cpsource cp 1g
IAC 0 cp dc 0 ac 1
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
Xfilter cp vtune hold vmid 0 loopfilter
Xvco vdda 0 vtune b0 b1 b2 b3 tp tn ib_vco vco
Xcoil tp tn 0 coil
RAMP ib_amp 0 40k
Xdiv vdda 0 tp tn modin pin modout divout ib_div div23_cml
RMODIN modin 0 1k
RPIN pin 0 1k
CDIVOUT divout 0 25f
CMODOUT modout 0 5f
Xbuf vdda 0 tp tn outp outn ib_buf cmlbuf
CLOAD outp outn 200f

* a second oscillator driven at VTUNE for its input capacitance
VT tsource 0 0.8 ac 1
Xbiasb vdda 0 ib_vcob ib_divb ib_bufb ib_ampb vmidb bias
Xvcob vdda 0 tsource b0 b1 b2 b3 tpb tnb ib_vcob vco
Xcoilb tpb tnb 0 coil
RAMPB ib_ampb 0 40k
RDIVB ib_divb 0 10k
RBUFB ib_bufb 0 10k
RVMIDB vmidb 0 100k

.control
set noaskquit
@{runs}
quit 0
.endc
.end
"""

PUMP_DECK = """Pump gain from the charge per cycle
.include @{header}
.include @{netlist}

* supply, bias and the pump's controls
VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
RVCO ib_vco 0 5k
RDIV ib_div 0 10k
RBUF ib_buf 0 10k
@{controls}
VS0 s0source 0 0
VS1 s1source 0 0
VS2 s2source 0 0
RS0 s0source s0 1k
RS1 s1source s1 1k
RS2 s2source s2 1k

* REF and DIV from 50 Ohm with 200 ps edges
VREF refsource 0 PULSE(0 {vdd} @{first} @{edge} @{edge} @{high} @{period})
RREF refsource ref 50
VDIV divsource 0 PWL(@{div})
RDIV2 divsource div 50

* phase detector and pump, CP held at the level under test
Xpfd vdda 0 ref div 0 up upb dn dnb early pwin refck pfd
Xcp vdda 0 up upb dn dnb ib_amp vmid hold 0 t0 t1 t2 t3 t4 s0 s1 s2 cp chargepump
VCP cp 0 0.8
CEARLY early 0 5f
CPWIN pwin 0 5f
CREFCK refck 0 20f

* Start with UP and DN low. An operating point found with UP on left the pump at ss
* recovering for about 80 ns, which the palindrome did not take out.
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.options method=trap
.option klu
.control
set noaskquit
@{runs}
quit 0
.endc
.end
"""

HOLD_DECK = """Loop filter settling under HOLD
.include @{header}
.include @{netlist}

* supply, bias, oscillator held still by a dead tail
VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
RAMP ib_amp 0 40k
RDIV ib_div 0 10k
RBUF ib_buf 0 10k
RVCO ib_vco 0 1
VHOLD holdsource 0 PULSE(0 {vdd} 10n 100p 100p 10u 20u)
RHOLD holdsource hold 1k
Xfilter cp vtune hold vmid 0 loopfilter
Xvco vdda 0 vtune 0 0 0 0 tp tn ib_vco vco
Xcoil tp tn 0 coil

* start every filter node at the window edge
.ic v(cp)=@{start} v(vtune)=@{start} v(xfilter.c1top)=@{start}
.options method=trap
.control
set noaskquit
tran 1n 1.5u 0 2n
wrdata @{name}.txt v(cp) v(vtune) v(xfilter.c1top) v(vmid)
quit 0
.endc
.end
"""


# Words and scales

def words():
    """The first and last word of each pump scale inside the range, with its scale and ratio."""
    first = int(np.ceil(RANGE[0] / FREF * 2**pump_scale.FRAC_BITS))
    last = int(np.floor(RANGE[1] / FREF * 2**pump_scale.FRAC_BITS))
    edges = [first, last]
    for start, _ in pump_scale.BOUNDARIES:
        if first < start <= last:
            edges += [start - 1, start]
    chosen = []
    for value in sorted(set(edges)):
        nint, frac = divmod(value, 2**pump_scale.FRAC_BITS)
        scale = pump_scale.pump_scale(nint, frac)
        if scale is None:
            raise BenchError(f"no pump scale for word {value}")
        chosen.append((value, scale, value / 2**pump_scale.FRAC_BITS))
    return chosen


# Measurements

def charge_slope(time, current, edges, offsets, period):
    """Charge per cycle against REF-to-DIV offset: the slope, in A, and the charge at zero."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or not np.all(np.isfinite(current)):
        raise BenchError("pump current record is empty or not finite")
    charges = []
    for edge in edges:
        start, stop = edge - 0.3 * period, edge + 0.7 * period
        if start < time[0] or stop > time[-1]:
            raise BenchError(f"cycle at {edge * 1e9:.1f} ns lies outside the record")
        grid = np.linspace(start, stop, 4001)
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    offsets = np.asarray(offsets, dtype=float)
    if len(set(np.round(offsets * 1e15))) < 2:
        raise BenchError("the offsets do not span a slope")
    slope, zero = np.polyfit(offsets, np.array(charges), 1)
    return slope, zero


def loop_margins(frequencies, transfer, gain):
    """Unity-gain frequency and phase margin of gain * transfer / (j 2 pi f).

    transfer is the filter's transimpedance from CP to the tuning voltage, in Ohm,
    and gain is Icp * Kvco / N in A Hz / V.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    loop = gain * np.asarray(transfer) / (2j * np.pi * frequencies)
    magnitude = np.log(np.abs(loop))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if below.size != 1:
        raise BenchError(f"the loop gain crosses unity {below.size} times in the sweep")
    index = below[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    crossing = np.exp(np.log(frequencies[index]) + share * np.log(frequencies[index + 1] / frequencies[index]))
    # Unwrap from the lowest frequency, taken in (-360, 0] degrees
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.ceil(phase[0] / (2 * np.pi))
    at = phase[index] + share * (phase[index + 1] - phase[index])
    return crossing, 180 + np.degrees(at)


def settle_time(time, values, target, start, band=HOLD_SETTLE_BAND):
    """Time from start until every trace stays within band of target."""
    time = np.asarray(time, dtype=float)
    last = start
    for trace in values:
        outside = np.nonzero(np.abs(np.asarray(trace) - np.asarray(target)) > band)[0]
        if outside.size and outside[-1] == time.size - 1:
            raise BenchError("a node has not settled by the end of the record")
        if outside.size:
            last = max(last, time[outside[-1] + 1])
    return last - start


def worst_bandwidth(values, low=0.75, high=1.25):
    """The bandwidth with the least room to its limits, in the unit of the limits."""
    values = list(values)
    if not values:
        raise BenchError("no bandwidth to judge")
    return min(values, key=lambda value: min(value - low, high - value))


# Runs

def read_complex(path, count):
    """Frequency and count complex vectors from an ngspice wrdata file."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 3 * count or len(data) < 2:
        raise BenchError(f"{path}: {data.shape[1]} columns, {3 * count} expected")
    frequencies = data[:, 0]
    vectors = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]
    return frequencies, vectors


def filter_response(context, cases, name):
    """For each (band, level): the transimpedance from CP to the varactors' tuning voltage and
    the oscillator's VTUNE input capacitance at 1 MHz.

    The tuning voltage is VTUNE less the mean of the varactor gates, so the gate bias
    network's lag above a few MHz enters the loop.
    """
    text = bench_osc.subcircuit(context.netlist, "vco")
    if text is None:
        raise BenchError(f"no vco subcircuit in {context.netlist}")
    _, devices = bench_osc.transistors(text)
    gates = sorted({gate for _, polarity, _, gate, _, body in devices
                    if polarity == "p" and body == "vtune"})
    if not gates:
        raise BenchError("no varactor with its well on VTUNE in the vco")
    vectors = ["v(vtune)"] + [f"v(xvco.{gate})" for gate in gates] + ["i(vt)"]

    runs = []
    for index, (band, level) in enumerate(cases):
        runs += [f"alter vb{bit} dc = {context.vdd * value:.4f}" for bit, value in enumerate(band_pins(band))]
        runs += [f"alter vcp dc = {level:.5f}", f"alter vt dc = {level:.5f}", "op",
                 f"ac dec {AC_POINTS} {AC_START:.3e} {AC_STOP:.3e}",
                 f"wrdata {name}_{index}.txt {' '.join(vectors)}", "destroy all"]
    deck = DeckTemplate(AC_DECK).substitute(header=context.header, netlist=context.netlist,
                                            runs="\n".join(runs))
    context.run(name, deck)

    results = []
    for index, _ in enumerate(cases):
        frequencies, values = read_complex(context.folder / f"{name}_{index}.txt", len(vectors))
        tuning = values[0] - np.mean(values[1:-1], axis=0)
        admittance = -values[-1]
        capacitance = np.interp(1e6, frequencies, admittance.imag / (2 * np.pi * frequencies))
        results.append((frequencies, tuning, capacitance))
    return results


def pump_gains(context, scales, levels, name):
    """Pump gain at each (scale, CP level), from the charge per cycle over REF-to-DIV offsets."""
    period = 1 / FREF
    points = ["0 0"]
    cycles = (0.0,) * SETTLE_CYCLES + OFFSETS
    for cycle, offset in enumerate(cycles):
        rise = FIRST_EDGE + cycle * period + offset
        points += [f"{rise - EDGE / 2:.5e} 0", f"{rise + EDGE / 2:.5e} {context.vdd}",
                   f"{rise + period / 2 - EDGE / 2:.5e} {context.vdd}",
                   f"{rise + period / 2 + EDGE / 2:.5e} 0"]
    stop = FIRST_EDGE + len(cycles) * period
    pins = {f"t{bit}": (TRIM >> bit) & 1 for bit in range(5)}
    pins["hold"] = 0
    controls = "\n".join(f"R{pin} {pin} {'vdda' if level else '0'} 1k" for pin, level in pins.items())

    cases = [(scale, level) for scale in scales for level in levels]
    runs = []
    for index, (scale, level) in enumerate(cases):
        runs += [f"alter vs{bit} dc = {context.vdd * ((scale >> bit) & 1):.4f}" for bit in range(3)]
        runs += [f"alter vcp dc = {level:.5f}", f"tran 2p {stop:.4e} 0 50p",
                 "rusage tranpoints traniter",
                 f"wrdata {name}_{index}.txt i(vcp)", "destroy all"]
    deck = DeckTemplate(PUMP_DECK).substitute(
        header=context.header, netlist=context.netlist, controls=controls,
        first=f"{FIRST_EDGE - EDGE / 2:.4e}", edge=f"{EDGE:.3e}", high=f"{period / 2 - EDGE:.4e}",
        period=f"{period:.4e}", div=" ".join(points), runs="\n".join(runs))
    log = context.run(name, deck)
    count, iterations = bench_osc.time_points(log)
    progress(f"{name}: {len(cases)} runs, {count} time points, {iterations} iterations")

    # REF's mid-swing edges of the measured cycles
    edges = FIRST_EDGE + np.arange(SETTLE_CYCLES, len(cycles)) * period
    gains = {}
    for index, case in enumerate(cases):
        path = context.folder / f"{name}_{index}.txt"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2:
            raise BenchError(f"{path}: {data.shape[1]} columns, 2 expected")
        slope, zero = charge_slope(data[:, 0], data[:, 1], edges, OFFSETS, period)
        gains[case] = slope
        progress(f"pump at S = {case[0]}, CP {case[1]:.3f} V: {slope * 1e6:.1f} uA, "
                 f"{zero * 1e15:.2f} fC at zero offset")
    return gains


def hold_settling(context, levels, name):
    """Time for CP, VTUNE and C1's plate to settle within 1 mV of VMID after HOLD rises."""
    times = []
    for index, level in enumerate(levels):
        label = f"{name}_{index}"
        deck = DeckTemplate(HOLD_DECK).substitute(header=context.header, netlist=context.netlist,
                                                  start=f"{level:.4f}", name=label)
        context.run(label, deck)
        path = context.folder / f"{label}.txt"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 8:
            raise BenchError(f"{path}: {data.shape[1]} columns, 8 expected")
        time = data[:, 0]
        target = data[:, 7]
        times.append(settle_time(time, [data[:, 1], data[:, 3], data[:, 5]], target, 10.05e-9))
    return max(times)


def profile_gains(profile, centre, half):
    """Mean gain about VMID and the gains at VMID - half and VMID + half, in Hz/V."""
    levels = np.array([level for level, _ in profile]) - centre
    frequencies = np.array([value for _, value in profile])
    slopes = np.diff(frequencies) / np.diff(levels)
    middles = (levels[1:] + levels[:-1]) / 2
    if np.any(slopes <= 0):
        raise BenchError("the tuning profile does not rise with VTUNE")
    inner = np.nonzero((levels[:-1] < 0) & (levels[1:] > 0))[0]
    if inner.size != 1:
        raise BenchError("the profile does not straddle VMID")
    mean = slopes[inner[0]]
    return mean, float(np.interp(-half, middles, slopes)), float(np.interp(half, middles, slopes))


# Bench

def run(context):
    """Loop bandwidth and phase margin over the words and both ends of the reachable window."""
    low, high, centre = bench_osc.window(context.vdd)

    start = bench_osc.common_mode(context)

    # Find the bands from band 0 and band 15 at VMID, as a binary bank
    progress("bank ends")
    ends = bench_osc.measure(context, [(0, centre), (15, centre)], "gain_bank", keep_stress=False,
                             common_mode=start, stop=BANK_STOP, settle=BANK_SETTLE)
    inverse = [1 / point.frequency**2 for point in ends]
    weight = (inverse[0] - inverse[1]) / 15

    def middle(band):
        return 1 / np.sqrt(inverse[0] - band * weight)

    def nearest(target):
        return min(range(bench_osc.BANDS), key=lambda band: abs(middle(band) - target))

    chosen = words()
    ends_of_range = sorted({nearest(chosen[0][2] * FREF), nearest(chosen[-1][2] * FREF)})

    # Profile the bands of the lowest and highest words about VMID
    offsets = (-OUTER, -INNER, INNER, OUTER)
    cases = [(band, centre + offset) for band in ends_of_range for offset in offsets]
    ceilings = [PROFILE_CEILING * middle(band) for band, _ in cases]
    swept = bench_osc.measure(context, cases, "gain_profiles", keep_stress=False, common_mode=start,
                              stop=PROFILE_STOP, settle=PROFILE_SETTLE, ceilings=ceilings)
    measured = {}
    for band in ends_of_range:
        profile = [(point.vcp, point.frequency) for point in swept if point.band == band]
        f_centre = float(np.interp(centre, *zip(*profile)))
        step = max(middle(min(band + 1, 15)) - middle(band), middle(band) - middle(max(band - 1, 0)))
        mean, _, _ = profile_gains(profile, centre, INNER)
        half = (step / 2 + bench_osc.COUNT_RESOLUTION) / mean
        if not centre + half <= high or not centre - half >= low:
            raise BenchError(f"band {band}'s reach of +-{half:.3f} V leaves the window")
        _, gain_low, gain_high = profile_gains(profile, centre, half)
        measured[band] = {"frequency": f_centre, "half": half, "gain": (gain_low, gain_high)}
        progress(f"band {band}: {f_centre / 1e6:.1f} MHz at VMID, reach +-{half:.3f} V, "
                 f"Kvco {gain_low / 1e6:.1f} and {gain_high / 1e6:.1f} MHz/V at its ends")
    half = max(entry["half"] for entry in measured.values())
    levels = (centre - half, centre + half)

    # Filter with the oscillator's input, and the pump, at both ends
    cases = [(band, level) for band in ends_of_range for level in levels]
    responses = dict(zip(cases, filter_response(context, cases, "gain_filter")))
    progress(f"filter responses done, {bench_osc.cpu_seconds():.0f} CPU s so far")
    scales = sorted({scale for _, scale, _ in chosen})
    pumps = pump_gains(context, scales, levels, "gain_pump")
    progress(f"pump gains done, {bench_osc.cpu_seconds():.0f} CPU s so far")
    settle = hold_settling(context, (low, high), "gain_hold")
    progress(f"hold settling done, {bench_osc.cpu_seconds():.0f} CPU s so far")

    # Open loop for every word at both ends
    bandwidths, margins = [], []
    for value, scale, ratio in chosen:
        target = ratio * FREF
        band = nearest(target)
        for end, level in enumerate(levels):
            reference = min(measured, key=lambda key: abs(measured[key]["frequency"] - target))
            others = [key for key in measured if key != reference]
            gain = measured[reference]["gain"][end]
            if others:
                other = others[0]
                exponent = (np.log(measured[other]["gain"][end] / gain)
                            / np.log(measured[other]["frequency"] / measured[reference]["frequency"]))
                gain *= (target / measured[reference]["frequency"]) ** exponent
            frequencies, tuning, _ = responses[(reference, level)]
            loop_gain = pumps[(scale, level)] * gain / ratio
            crossing, margin = loop_margins(frequencies, tuning, loop_gain)
            bandwidths.append(crossing / 1e6)
            margins.append(margin)
            progress(f"word {value} ({target / 1e9:.4f} GHz, band {band}, S = {scale}) at "
                     f"{level:.3f} V: Kvco {gain / 1e6:.1f} MHz/V, crossover "
                     f"{crossing / 1e6:.3f} MHz, margin {margin:.1f} deg")

    progress("measured: the two profiled bands' Kvco, the pump gains, the filter responses; "
             "derived: Kvco of words between the profiled bands (power law between them)")
    figures = {
        "bw_mhz": worst_bandwidth(bandwidths),
        "pm_deg": min(margins),
        "bw_min_mhz": min(bandwidths),
        "bw_max_mhz": max(bandwidths),
        "reach_half_v": half,
        "hold_settle_ns": settle * 1e9,
    }
    for end, level in zip(("low", "high"), levels):
        capacitances = [responses[(band, level)][2] for band in ends_of_range]
        figures[f"vtune_cin_{end}_pf"] = max(capacitances) * 1e12
        for scale in scales:
            figures[f"icp_s{scale}_{end}_ua"] = pumps[(scale, level)] * 1e6
    return figures
