"""Divider bench"""
import random
import re

import numpy as np

from bench_osc import cpu_seconds, time_points
from benchlib import ROOT, BenchError, DeckTemplate, progress
from loopmeasure import MeasurementError, mean_power, read_raw, rising_edges

# Tank swing a side and common mode at band 0 and the bottom of the VTUNE
# window, where the swing is least. Measured in runs of 40 to 100 ns of the
# oscillator with its coil, bias, divider and buffer loads (schematic).
TANK = {
    "tt": (0.608, 1.023),
    "ss": (0.546, 0.955),
    "ff": (0.663, 1.094),
    "ss_cold": (0.361, 0.792),
    "ff_hot_low": (0.693, 0.969),
    "ss_passives_low": (0.704, 0.908),
    "ff_passives_high": (0.427, 1.089),
}

# Half of the coil (2 nH differential) and its Q of 10
COIL_SIDE = 1e-9
COIL_Q = 10

# Clock-to-Q of the logic's P flops after the DIV edge: sky130_fd_sc_hd dfrtp_1
# into 10 fF (0.35, 0.73 and 0.23 ns at tt, ss and ff) plus the DIV clock tree
CLOCK_TO_Q = {"tt": 0.5e-9, "ss": 1.0e-9, "ff": 0.35e-9}

FREQUENCIES = (1.9e9, 2.9e9)
SUPPLY_FREQUENCY = 2.41e9

# Word sequences
SEED = 2410
FIXED_REPEAT = 2
RANDOM_PERIODS = 14
SUPPLY_PERIODS = 4
SETTLE_PERIODS = 2
TAIL_PERIODS = 1
MODULI_FIXED = range(16, 32)
MODULI_RANDOM = (19, 28)

# Timing of the count: P registered at DIV edge k sets the period from edge k + 1
LATENCY = 1
SAMPLE_AFTER_EDGE = 2e-9

# Steps a cycle. Counting needs no jitter accuracy: 12 steps a cycle gave the
# same counts as 100 steps a cycle at tt at 1.9 and 2.9 GHz, with margins
# within 20 ps and the supply current within 0.1 %.
STEPS_PER_CYCLE = 12

DECK = """Divider count at @{frequency_ghz} GHz
.include @{header}
.include @{netlist}
.include @{root}/circuits/mmd.sp

* supply the divider from its own source
VDDA vdda 0 {vdd}
VDIV vdiv 0 {vdd}

* bias from the bias block, its other outputs left open
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias

@{tank}

* Keep the usual trtol with the XSPICE word sequencer in the deck, because
* ngspice otherwise cuts it to 1 and takes twice the steps
.option klu xtrtol=7 @{bypass}
@{nodeset}

* divide
XDUT vdiv 0 inp inn p0 p1 p2 p3 div ib_div mmd

* load DIV with the PFD's input stage, the logic's clock root and the route
XLP divb div vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as the PFD's DIV input
XLN divb div 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the PFD's DIV input
Cwdivb divb 0 5f $ estimated wire load, the PFD's next stage
CLOGIC div 0 5f $ clock buffer input of the logic
Cwdiv div 0 15f $ estimated wire load, 150 um to the PFD and the logic

* register P on DIV as the logic's flops do
VZERO zero_a 0 0
Adiv [div zero_a] [div_d zero] sample
.model sample adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aword [zero] div_d zero [w0 w1 w2 w3] words
.model words d_state(clk_delay=@{clock_to_q} reset_delay=1p reset_state=0 state_file="@{words}")
Adrive [w0 w1 w2 w3] [q0 q1 q2 q3] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
RQ0 q0 p0 1k
RQ1 q1 p1 1k
RQ2 q2 p2 1k
RQ3 q3 p3 1k
Cwp0 p0 0 10f $ estimated wire load, 100 um from the logic
Cwp1 p1 0 10f $ estimated wire load
Cwp2 p2 0 10f $ estimated wire load
Cwp3 p3 0 10f $ estimated wire load

.control
set filetype=binary
@{analysis}
.endc
.end
"""

COUNT = """save v(inp) v(inn) v(div) v(p0) v(p1) v(p2) v(p3) v(xdut.mod2) v(xdut.mod3) v(xdut.out1)
+ v(xdut.xcell1.state_p) v(xdut.xcell1.state_n) i(vdiv)
tran @{step} @{stop} 0 @{step}
rusage tranpoints traniter
write @{raw}"""


# Word sequences

def fixed_moduli(repeat=FIXED_REPEAT):
    return [modulus for modulus in MODULI_FIXED for _ in range(repeat)]


def random_moduli(count=RANDOM_PERIODS, seed=SEED):
    """Moduli in 19..28 that change every period, with both full jumps in the sequence."""
    low, high = MODULI_RANDOM
    generator = random.Random(seed)
    moduli = [low, high, low]
    while len(moduli) < count:
        modulus = generator.randint(low, high)
        if modulus != moduli[-1]:
            moduli.append(modulus)
    return moduli


def words_text(moduli):
    """A d_state file that steps through the words P = N - 16 on each DIV edge and stops on the last."""
    lines = ["* P0 P1 P2 P3 a DIV edge, written by the divider bench"]
    for index, modulus in enumerate(moduli):
        word = modulus - 16
        if not 0 <= word <= 15:
            raise BenchError(f"modulus {modulus} is outside 16..31")
        bits = " ".join(f"{(word >> bit) & 1}s" for bit in range(4))
        lines.append(f"{index} {bits} x -> {min(index + 1, len(moduli) - 1)}")
    return "\n".join(lines) + "\n"


TANK_SOURCE = """* drive each side through half a coil resonant at the input frequency
* The sines start at their peaks, which spares the operating point a balanced clock.
VSP sp 0 SIN(@{common} @{amplitude} @{frequency} 0 0 90)
VSN sn 0 SIN(@{common} -@{amplitude} @{frequency} 0 0 90)
RTP sp inp @{resistance}
LTP sp inp @{inductance}
CTP sp inp @{capacitance}
RTN sn inn @{resistance}
LTN sn inn @{inductance}
CTN sn inn @{capacitance}
Cwinp inp 0 10f $ estimated wire load, 100 um of metal3 from the tank
Cwinn inn 0 10f $ estimated wire load
"""


def tank_source(corner, frequency):
    """Deck lines of the tank-like source that drives inp and inn."""
    amplitude, common = tank_settings(corner)
    resistance, inductance, capacitance = tank_values(frequency)
    return DeckTemplate(TANK_SOURCE).substitute(
        common=f"{common:.4g}", amplitude=f"{amplitude:.4g}", frequency=f"{frequency:.6g}",
        resistance=f"{resistance:.5g}", inductance=f"{inductance:.5g}",
        capacitance=f"{capacitance:.5g}")


def tank_values(frequency):
    """Resistance, inductance and capacitance of one side of the tank, resonant at frequency."""
    omega = 2 * np.pi * frequency
    return COIL_Q * omega * COIL_SIDE, COIL_SIDE, 1 / (omega**2 * COIL_SIDE)


def tank_settings(corner):
    name = corner.lower()
    if name not in TANK:
        raise BenchError(f"no tank swing for corner {corner!r}")
    return TANK[name]


def clock_to_q(corner):
    process = corner.lower().split("_")[0]
    if process not in CLOCK_TO_Q:
        raise BenchError(f"no clock-to-Q for corner {corner!r}")
    return CLOCK_TO_Q[process]


# Measurements

def crossings(time, wave, threshold):
    """Times where a wave crosses threshold either way, in order."""
    wave = np.asarray(wave, dtype=float)
    both = np.concatenate([rising_edges(time, wave, threshold), rising_edges(time, -wave, -threshold)])
    return np.sort(both)


def cycle_counts(time, clock, div, vdd):
    """DIV edges and the input cycles in each DIV period.

    Each boundary is moved from its DIV edge to halfway between input edges,
    by the mean phase of the DIV edges, so a DIV edge close to an input edge
    can't make the count jitter by one.
    """
    inputs = rising_edges(time, clock, 0.0)
    edges = rising_edges(time, div, vdd / 2)
    if len(inputs) < 3:
        raise MeasurementError(f"only {len(inputs)} input clock edges")
    edges = edges[(edges > inputs[0]) & (edges < inputs[-1])]
    if len(edges) < 2:
        raise MeasurementError(f"only {len(edges)} DIV edges inside the input record")
    period = float(np.median(np.diff(inputs)))

    last = np.searchsorted(inputs, edges, side="right") - 1
    phase = (edges - inputs[last]) / period
    mean_phase = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
    boundaries = edges - ((mean_phase - 0.5) % 1.0) * period
    return edges, np.diff(np.searchsorted(inputs, boundaries))


def registered_words(time, edges, bits, vdd, delay=SAMPLE_AFTER_EDGE):
    """The word P0..P3 a little after each DIV edge, once P has settled."""
    if len(bits) != 4:
        raise MeasurementError(f"{len(bits)} P bits, 4 expected")
    moments = np.asarray(edges) + delay
    if len(moments) == 0 or moments[-1] > time[-1]:
        raise MeasurementError("the record ends before the last word is read")
    words = np.zeros(len(moments), dtype=int)
    for bit, pin in enumerate(bits):
        pin = np.asarray(pin, dtype=float)
        if pin.shape != np.shape(time) or not np.all(np.isfinite(pin)):
            raise MeasurementError(f"P{bit} is garbled")
        level = np.interp(moments, time, pin)
        if np.any(np.abs(level - vdd / 2) < 0.3 * vdd):
            raise MeasurementError(f"P{bit} sits between the rails when read")
        words += (level > vdd / 2).astype(int) << bit
    return words


def count_miscounts(counts, words, skip=SETTLE_PERIODS, latency=LATENCY):
    """Periods whose count differs from 16 plus the word registered latency edges before.

    Returns the miscounts and the programmed modulus of every checked period.
    """
    counts = np.asarray(counts)
    words = np.asarray(words)
    if len(words) < len(counts):
        raise MeasurementError(f"{len(words)} words for {len(counts)} periods")
    first = max(skip, latency)
    if len(counts) <= first:
        raise MeasurementError(f"only {len(counts)} DIV periods, none after the first {first}")
    expected = 16 + words[first - latency:len(counts) - latency]
    return int(np.count_nonzero(counts[first:] != expected)), expected


def reading_edges(time, clock, state, before=5e-12):
    """Rising clock edges at which the state is low, the only edges where cell 1 reads MODIN."""
    edges = rising_edges(time, clock, 0.0)
    state = np.asarray(state, dtype=float)
    if state.shape != np.shape(time) or not np.all(np.isfinite(state)):
        raise MeasurementError("the cell 1 state is garbled")
    low = np.interp(edges - before, time, state) < 0
    if not np.any(low):
        raise MeasurementError("cell 1 state is never low at a clock edge")
    return edges[low]


def least_lead(events, references):
    """Least time from an event to the first reference after it."""
    events = np.asarray(events, dtype=float)
    references = np.asarray(references, dtype=float)
    if len(events) == 0 or len(references) == 0:
        raise MeasurementError("no events or no reference edges to time them against")
    following = np.searchsorted(references, events, side="right")
    inside = following < len(references)
    if not np.any(inside):
        raise MeasurementError("no reference edge after any event")
    return float(np.min(references[following[inside]] - events[inside]))


# Runs

def source_nodes(text):
    """Nodes that an independent voltage source of a deck drives against ground."""
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][0] in "Vv" and fields[2] == "0":
            nodes.add(fields[1].lower())
    return nodes


def nodeset_lines(solution, driven):
    """.nodeset lines from an operating point's vectors, less device-internal and driven nodes."""
    lines = []
    for vector, value in solution.items():
        match = re.fullmatch(r"v\((.+)\)", vector)
        if not match or "#" in match[1] or match[1] in driven:
            continue
        value = float(np.ravel(value)[0])
        if not np.isfinite(value):
            raise BenchError(f"operating point of {match[1]} is {value}")
        lines.append(f".nodeset v({match[1]})={value:.6g}")
    if not lines:
        raise BenchError("the operating point holds no node voltage")
    return "\n".join(lines)


def run_case(context, name, frequency, moduli):
    """Run the divider on one word sequence and return its waves' figures."""
    words = context.folder / f"{name}_words.txt"
    words.write_text(words_text(moduli))
    stop = (sum(moduli) + 16 * TAIL_PERIODS) / frequency + SAMPLE_AFTER_EDGE
    values = dict(header=context.header, netlist=context.netlist, root=ROOT, words=words,
                  frequency_ghz=f"{frequency / 1e9:g}", tank=tank_source(context.corner, frequency),
                  clock_to_q=f"{clock_to_q(context.corner):.4g}")

    # Find the operating point without device bypass, because with it DIV settles at mid-rail
    text = DeckTemplate(DECK).substitute(values, bypass="", nodeset="",
                                         analysis=f"op\nwrite {name}_op.raw")
    context.run(f"{name}_op", text)
    solution = nodeset_lines(read_raw(context.folder / f"{name}_op.raw"), source_nodes(text))

    # Count from there with bypass, which skips the idle cells and the bias
    count = DeckTemplate(COUNT).substitute(step=f"{1 / (STEPS_PER_CYCLE * frequency):.4g}",
                                           stop=f"{stop:.5g}", raw=f"{name}.raw")
    text = DeckTemplate(DECK).substitute(values, bypass="bypass=1", nodeset=solution, analysis=count)
    log = context.run(name, text)
    steps, iterations = time_points(log)
    progress(f"{name}: {steps} time points, {iterations} iterations, {cpu_seconds():.0f} CPU s so far")
    return measure_case(context, name, read_raw(context.folder / f"{name}.raw"), moduli)


def measure_case(context, name, vectors, moduli):
    vdd = context.vdd
    time = vectors["time"]
    clock = vectors["v(inp)"] - vectors["v(inn)"]
    edges, counts = cycle_counts(time, clock, vectors["v(div)"], vdd)
    bits = [vectors[f"v(p{bit})"] for bit in range(4)]
    words = registered_words(time, edges[:len(counts)], bits, vdd)
    miscounts, checked = count_miscounts(counts, words)

    # Every programmed modulus must have been counted. A divider that miscounts
    # runs through the words at the wrong pace, so only a clean run must cover them.
    missing = sorted(set(moduli[SETTLE_PERIODS + LATENCY:-TAIL_PERIODS]) - set(checked.tolist()))
    if missing and miscounts == 0:
        raise MeasurementError(f"{name}: moduli {missing} were never counted")
    if missing:
        progress(f"{name}: moduli {missing} were never reached")

    # Margins after the settling periods
    start = edges[SETTLE_PERIODS]
    p_changes = np.concatenate([crossings(time, pin, vdd / 2) for pin in bits])
    p_changes = np.sort(p_changes[p_changes > start])
    loads = rising_edges(time, vectors["v(xdut.mod3)"], vdd / 2)
    loads = loads[loads > start]
    modin = crossings(time, vectors["v(xdut.mod2)"], vdd / 2)
    modin = modin[modin > start]
    state = vectors["v(xdut.xcell1.state_p)"] - vectors["v(xdut.xcell1.state_n)"]
    readings = reading_edges(time, clock, state)
    readings = readings[readings > start]
    launches = rising_edges(time, vectors["v(xdut.out1)"], vdd / 2)
    launches = launches[launches > start]
    current = mean_power(time, vectors["i(vdiv)"], 1.0, start, edges[-1])

    progress(f"{name}: {miscounts} miscounts in {len(checked)} periods")
    return {
        "miscounts": miscounts,
        "periods": len(checked),
        "modin_setup_ps": least_lead(modin, readings) * 1e12,
        "modin_hold_ps": least_lead(readings, modin) * 1e12,
        "retime_setup_ps": least_lead(modin, launches) * 1e12,
        "retime_hold_ps": least_lead(launches, modin) * 1e12,
        "p_setup_ns": least_lead(p_changes, loads) * 1e9,
        "p_hold_ns": least_lead(loads, p_changes) * 1e9,
        "supply_ma": current * 1e3,
    }


def sequence(moduli):
    """Settling words, the moduli under test, and the tail that closes the last period."""
    return [moduli[0]] * SETTLE_PERIODS + list(moduli) + [moduli[-1]] * TAIL_PERIODS


def run(context):
    figures = {}
    total = 0
    for frequency in FREQUENCIES:
        label = f"{frequency / 1e9:g}".replace(".", "g")
        moduli = sequence(fixed_moduli() + random_moduli())
        result = run_case(context, f"divider_{label}", frequency, moduli)
        total += result["miscounts"]
        for key, value in result.items():
            figures[f"{key}_{label}"] = value

    # Supply current near the middle of the range
    result = run_case(context, "divider_supply", SUPPLY_FREQUENCY,
                      sequence(random_moduli(SUPPLY_PERIODS, SEED + 1)))
    total += result["miscounts"]
    figures["supply_ma"] = result["supply_ma"]
    return {"miscounts": total, **figures}
