"""Loop bench: settling run on the models, then ten cycles on transistors"""
import re
import shutil

import numpy as np

import loopmeasure
from benchlib import (ROOT, BenchError, DeckTemplate, band_pins, compile_logic, measures,
                      progress, tie_lines)

DECKS = ROOT / "benches" / "decks"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
COSIM = ROOT / "benches" / "cosim"

FREF = 100e6
TARGET_HZ = 2.41e9
NINT = 24
FRAC = round((TARGET_HZ / FREF - NINT) * 2**16)
REF_STEP = 1e-9

# Controls held during the loop run
TRIM = 16
SCALE = 4

# Loop runs
STOP = 5.5e-6
CYCLES = 10
PROBE_REF = 1e-6
PROBE_STOP = 30e-9
MODEL_STEP = 200e-12
OSC_CYCLES = 40
POWER_WINDOW = 50e-9

# REF lags DIV by 1 ns at the start, so the pump must lower VTUNE
EXPECTED_CORRECTION = -1

# Divider latency: P registered at DIV edge k sets the period from edge k+1
MMD_LATENCY = 1

# Requantizer behind bridges whose delays are all set
LOGIC_SOURCES = [ROOT / "rtl" / "requant2.sv", COSIM / "requant2_cosim.sv"]
MODULUS_LOG = "requant2_moduli.log"
LOGIC_TRANSISTORS = """
VRESET resetsource 0 PWL(0 0 2n 0 2.1n {{vdd}})
RRESET resetsource reset 1k
CRESET reset 0 5f
Abridge_in [div reset hold] [clock_d reset_d hold_d] bridge_in
.model bridge_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=50p fall_delay=50p)
Arequant [clock_d reset_d hold_d] [p3_d p2_d p1_d p0_d] requant
.model requant d_cosim(simulation="ivlng" delay=300p
+ sim_args=["{image}" "+nint={nint}" "+frac={frac}"])
Abridge_out [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p)
"""
LOGIC_MODEL = """
.model loop_logic d_cosim(simulation="ivlng" delay=1p
+ sim_args=["{image}" "+nint={nint}" "+frac={frac}"])
"""


# Oscillator preset

def oscillator_frequency(context, band, vtune):
    """Frequency of the oscillator with its loads at one band and VTUNE."""
    pins = dict(zip(["b0", "b1", "b2", "b3"], band_pins(band)))
    text = DeckTemplate((DECKS / "osc_point.sp").read_text()).substitute(
        header=context.header, netlist=context.netlist, root=ROOT,
        vtune=f"{vtune:.4f}", controls=tie_lines(pins))
    log = context.run(f"osc_b{band}_v{vtune:.3f}", text)
    values = measures(log, ["first_rise", "last_rise"])
    return OSC_CYCLES / (values["last_rise"] - values["first_rise"])


def preset(context):
    """Highest band at or below the target at mid-window, VTUNE by interpolation, and the gain."""
    centre = (context.vdd - 0.1) / 2
    low, high = 0, 15
    while low < high:
        middle = (low + high + 1) // 2
        if oscillator_frequency(context, middle, centre) <= TARGET_HZ:
            low = middle
        else:
            high = middle - 1
    band = low
    lower, upper = centre - 0.2, centre + 0.2
    f_lower = oscillator_frequency(context, band, lower)
    f_upper = oscillator_frequency(context, band, upper)
    gain = (f_upper - f_lower) / (upper - lower)
    if gain <= 0:
        raise BenchError(f"oscillator gain is not positive in band {band}")
    vtune = lower + (TARGET_HZ - f_lower) / gain
    window = (0.45, context.vdd - 0.55)
    if not window[0] <= vtune <= window[1]:
        raise BenchError(f"preset VTUNE {vtune:.3f} V of band {band} is outside {window}")
    progress(f"preset band {band}, VTUNE {vtune:.3f} V, Kvco {gain / 1e6:.1f} MHz/V")
    return band, vtune, gain


# Loop decks

def loop_deck(context, kind, band, vtune, gain, ref_delay, stop):
    """A closed-loop deck: 'settle' with the oscillator and divider models, else transistors."""
    pins = dict(zip(["b0", "b1", "b2", "b3"], band_pins(band)))
    pins.update({f"t{bit}": (TRIM >> bit) & 1 for bit in range(5)})
    pins.update({f"s{bit}": (SCALE >> bit) & 1 for bit in range(3)})
    pins["hold"] = 0

    top = (ROOT / "circuits" / "pll.sp").read_text()
    saved = "v(ref) v(div) v(vtune) i(vdda)"
    if kind == "settle":
        top = model_top(top, {"fcentre": TARGET_HZ, "kvco": gain, "vcentre": vtune})
        levels = [BEHAVIOURAL / "vco_model.sp", BEHAVIOURAL / "mmd_model.sp"]
        logic = LOGIC_MODEL.format(image="loop_logic_model", nint=NINT, frac=FRAC)
        step = MODEL_STEP
        kick = ""
        load = "* outputs left open by the absent buffer\nROUTP outp 0 1meg\nROUTN outn 0 1meg"
    else:
        levels = [ROOT / "circuits" / "mmd.sp"]
        logic = LOGIC_TRANSISTORS.format(image="requant2_cosim", nint=NINT, frac=FRAC)
        step = 1 / (TARGET_HZ * 50)
        kick = "v(xpll.tp)=1.0 v(xpll.tn)=0.8"
        load = "* output load across the buffer\nCLOAD outp outn 200f"
        saved += " v(xpll.tp) v(xpll.tn)"
    top_file = context.folder / f"top_{kind}.sp"
    top_file.write_text(top)

    return DeckTemplate((DECKS / "loop.sp").read_text()).substitute(
        header=context.header, netlist=context.netlist,
        levels="\n".join(f".include {path}" for path in levels),
        top=top_file, controls=tie_lines(pins), logic=logic, load=load,
        ref_delay=f"{ref_delay:.4e}", vtune=f"{vtune:.4f}", kick=kick,
        saved=saved, raw=f"{kind}.raw", step=f"{step:.3e}", stop=f"{stop:.4e}")


def model_top(text, fit):
    """Swap the oscillator and divider for their phase-domain models."""
    # The models carry no tank, so the coil and the output buffer leave the run
    text, removed = re.subn(r"(?m)^X(coil|buf) .*\n", "", text)
    parameters = " ".join(f"{key}={value:.6g}" for key, value in fit.items())
    text, swapped_vco = re.subn(r"(?m)^(Xvco .*) vco$", rf"\1 vco_model {parameters}", text)
    text, swapped_mmd = re.subn(r"(?m)^(Xmmd .*) mmd$", r"\1 mmd_model", text)
    if (removed, swapped_vco, swapped_mmd) != (2, 1, 1):
        raise BenchError("the top's coil, buffer, oscillator or divider instance is not where expected")
    return text


def run_with_reference_step(context, kind, band, vtune, gain, stop):
    """Find the first whole DIV period, then run with REF's first edge 1 ns after its start."""
    probe = loop_deck(context, kind, band, vtune, gain, PROBE_REF, PROBE_STOP)
    context.run(f"{kind}_probe", probe)
    vectors = loopmeasure.read_raw(context.folder / f"{kind}.raw")
    edges = loopmeasure.rising_edges(vectors["time"], vectors["v(div)"], context.vdd / 2)

    # Skip the short periods a transistor divider gives while the oscillator starts
    whole = np.nonzero(np.diff(edges) > 0.8 / FREF)[0]
    if whole.size == 0:
        raise BenchError(f"no whole DIV period in the first {PROBE_STOP * 1e9:.0f} ns of the {kind} run")
    ref_delay = edges[whole[0]] + REF_STEP - 100e-12

    context.run(kind, loop_deck(context, kind, band, vtune, gain, ref_delay, ref_delay + stop))
    vectors = loopmeasure.read_raw(context.folder / f"{kind}.raw")
    log = context.folder / MODULUS_LOG
    shutil.copy(log, context.folder / f"{kind}_moduli.log")
    vectors["ref_edges"] = loopmeasure.rising_edges(vectors["time"], vectors["v(ref)"], context.vdd / 2)
    vectors["div_edges"] = loopmeasure.rising_edges(vectors["time"], vectors["v(div)"], context.vdd / 2)
    vectors["log"] = loopmeasure.read_modulus_log(log)
    return vectors


def judge_settling(vectors):
    log_times, log_moduli = vectors["log"]
    return loopmeasure.judge(vectors["ref_edges"], vectors["div_edges"], log_times, log_moduli,
                             vectors["time"], vectors["v(vtune)"], NINT, FRAC, FREF,
                             MMD_LATENCY, start=vectors["ref_edges"][0])


def vtune_change(vectors, cycles):
    """VTUNE's mean over the last of the first cycles REF periods less its value at the first REF edge."""
    edges = vectors["ref_edges"]
    if len(edges) < cycles + 1:
        raise BenchError(f"{len(edges)} REF edges, {cycles + 1} needed")
    start = np.interp(edges[0], vectors["time"], vectors["v(vtune)"])
    end = loopmeasure.window_means(vectors["time"], vectors["v(vtune)"], edges[cycles - 1:cycles + 1])[0]
    return end - start


# Benches

def run(context):
    """Settling run on the models, then ten reference cycles on transistors."""
    band, vtune, gain = preset(context)
    compile_logic(context, "loop_logic_model", LOGIC_SOURCES + [BEHAVIOURAL / "loop_logic_model.sv"])
    compile_logic(context, "requant2_cosim", LOGIC_SOURCES)

    settle = run_with_reference_step(context, "settle", band, vtune, gain, STOP)
    result = judge_settling(settle)

    cycles = run_with_reference_step(context, "cycles", band, vtune, gain, (CYCLES + 0.5) / FREF)
    log_times, log_moduli = cycles["log"]
    moduli = loopmeasure.period_moduli(cycles["div_edges"], log_times, log_moduli, MMD_LATENCY)
    crossings = loopmeasure.rising_edges(cycles["time"], cycles["v(xpll.tp)"] - cycles["v(xpll.tn)"], 0.0)
    miscounts = loopmeasure.count_errors(crossings, cycles["div_edges"], moduli)
    change = vtune_change(cycles, CYCLES)
    change_model = vtune_change(settle, CYCLES)
    same_sign = np.sign(change) == np.sign(change_model) == np.sign(EXPECTED_CORRECTION)
    end = cycles["ref_edges"][CYCLES]
    power = loopmeasure.mean_power(cycles["time"], cycles["i(vdda)"], context.vdd,
                                   end - POWER_WINDOW, end)

    return {
        "band": band,
        "vtune_preset_v": vtune,
        "kvco_mhz_v": gain / 1e6,
        "locked": int(result.locked and miscounts == 0 and same_sign),
        "settle_locked": int(result.locked),
        "residual_ps": result.residual_ps,
        "vtune_step_mv": result.vtune_step_mv,
        "settle_us": result.settle_us,
        "miscounts": miscounts,
        "vtune_change_mv": change * 1e3,
        "vtune_change_model_mv": change_model * 1e3,
        "power_mw": power * 1e3,
    }


def loop_full(context):
    """The whole transistor loop through the settling time."""
    band, vtune, gain = preset(context)
    compile_logic(context, "requant2_cosim", LOGIC_SOURCES)
    vectors = run_with_reference_step(context, "full", band, vtune, gain, STOP)
    result = judge_settling(vectors)
    end = vectors["time"][-1]
    power = loopmeasure.mean_power(vectors["time"], vectors["i(vdda)"], context.vdd,
                                   end - POWER_WINDOW, end)
    return {
        "band": band,
        "vtune_preset_v": vtune,
        "locked": int(result.locked),
        "residual_ps": result.residual_ps,
        "vtune_step_mv": result.vtune_step_mv,
        "settle_us": result.settle_us,
        "power_mw": power * 1e3,
    }


