"""Loop bench tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(1, str(ROOT / "model"))
import bench_loop as bl  # noqa: E402
import loopmeasure as lm  # noqa: E402
from benchlib import BenchError  # noqa: E402

TARGET = bl.TARGET_HZ


# Band choice

def bank(centre):
    """Sixteen bands 24 MHz apart with band 9 at centre."""
    return {band: centre + 24e6 * (band - 9) for band in range(16)}


@pytest.mark.parametrize("centre, expected", [(TARGET - 5e6, 9), (TARGET - 15e6, 10),
                                              (TARGET + 5e6, 9), (TARGET + 15e6, 8)])
def test_pick_band_keeps_the_nearer_of_the_two_bracketing_bands(centre, expected):
    print(f"picking a band with band 9 at {(centre - TARGET) / 1e6:+.0f} MHz from the target")
    frequencies = bank(centre)
    lower = max(band for band, value in frequencies.items() if value <= TARGET)
    pair = {band: frequencies[band] for band in (lower, lower + 1)}
    assert bl.pick_band(pair, TARGET) == expected


def test_pick_band_is_not_the_highest_below_when_the_next_is_nearer():
    print("picking between a band 20 MHz below and one 4 MHz above the target")
    assert bl.pick_band({6: TARGET - 20e6, 7: TARGET + 4e6}, TARGET) == 7


def test_band_runs_keep_their_own_lengths(monkeypatch):
    print("checking the run lengths that the band runs ask of the oscillator bench")
    asked = []

    class Point:
        def __init__(self, band):
            self.band, self.frequency = band, 2.4e9 + band * 1e6

    def measure(context, cases, name, keep_stress=True, stop=None, settle=None):
        asked.append((name, stop, settle))
        return [Point(band) for band, _ in cases]

    class Context:
        vdd = 1.8

    monkeypatch.setattr(bl.bench_osc, "measure", measure)
    bl.band_frequencies(Context, [4, 11], "band_spread", short=True)
    bl.band_frequencies(Context, [9, 10], "band_9")
    assert asked == [("band_spread", 20e-9, 10e-9), ("band_9", 40e-9, 30e-9)]


def test_pick_band_refuses_a_target_outside_or_a_broken_table():
    print("picking with the target above both bands, with a gap and with a falling bank")
    assert bl.pick_band({6: TARGET - 40e6, 7: TARGET - 16e6}, TARGET) is None
    with pytest.raises(BenchError):
        bl.pick_band({6: TARGET - 4e6, 8: TARGET + 20e6}, TARGET)
    with pytest.raises(BenchError):
        bl.pick_band({6: TARGET + 4e6, 7: TARGET - 20e6}, TARGET)


# Oscillator fit

def test_oscillator_fit_and_lock_vtune():
    print("solving a fit of 80 MHz/V for the target")

    class Corner:
        vdd = 1.8
    fit = bl.OscillatorFit(9, 0.87, TARGET + 2.4e6, 80e6, 0.0, 0.0, {})
    assert fit.at(0.84) == pytest.approx(TARGET, abs=1)
    assert bl.lock_vtune(Corner, fit) == pytest.approx(0.84, abs=1e-9)
    with pytest.raises(BenchError):
        bl.lock_vtune(Corner, bl.OscillatorFit(9, 0.87, TARGET + 40e6, 80e6, 0.0, 0.0, {}))


def test_cycle_nodes_kick_the_tank_around_its_common_mode():
    print("building the transistor run's initial voltages from settled averages")
    fit = bl.OscillatorFit(9, 0.87, TARGET, 80e6, 0.0, 0.0, {"xvco.vcm": 1.07, "xvco.plate0p": 0.62}, 0.14)
    nodes = bl.cycle_nodes(fit)
    assert nodes["tp"] - nodes["tn"] == pytest.approx(0.14)
    assert (nodes["tp"] + nodes["tn"]) / 2 == pytest.approx(1.07)
    assert nodes["xvco.plate0p"] == 0.62
    with pytest.raises(BenchError):
        bl.cycle_nodes(bl.OscillatorFit(9, 0.87, TARGET, 80e6, 0.0, 0.0, {"xvco.plate0p": 0.62}))
    with pytest.raises(BenchError):
        bl.cycle_nodes(bl.OscillatorFit(9, 0.87, TARGET, 80e6, 0.0, 0.0, {"xvco.vcm": 1.07}, 1.2))


# Corrected trajectories

def locked_record(offset=20e-12, cycles=40, first=25, shift=0):
    """REF and DIV edges of a locked loop, and a log of the moduli registered at each edge."""
    rng = np.random.default_rng(3)
    error = first - bl.RATIO
    moduli = []
    for _ in range(cycles + 2):
        moduli.append(int(np.clip(round(bl.RATIO - error + rng.integers(-1, 2)), 20, 28)))
        error += moduli[-1] - bl.RATIO
    moduli = np.array(moduli)
    periods = np.concatenate(([first], moduli[:-1]))
    running = np.concatenate(([0.0], np.cumsum(periods - bl.RATIO)))
    ref = 11e-9 + np.arange(cycles + 1) / bl.FREF
    div = ref - offset + bl.T_VCO * running[:cycles + 1]
    log = (div + 3e-12, np.roll(moduli[:cycles + 1], shift))
    return ref, div, log


def test_trajectory_takes_out_the_quantization():
    print("correcting the offsets of a record locked 20 ps late")
    ref, div, log = locked_record()
    times, offsets = bl.trajectory(ref, div, log, 25)
    assert np.allclose(offsets, 20e-12, atol=1e-15)
    assert times[0] == div[0]


def test_trajectory_with_a_wrong_first_period_or_shifted_log_is_not_flat():
    print("correcting with the first period one count off and with the log one edge late")
    ref, div, log = locked_record()
    _, offsets = bl.trajectory(ref, div, log, 26)
    assert np.ptp(offsets) > 0.3e-9
    ref, div, log = locked_record(shift=1)
    _, offsets = bl.trajectory(ref, div, log, 25)
    assert np.ptp(offsets) > 0.3e-9


def test_trajectory_refuses_a_log_that_misses_the_record():
    print("correcting with a log 5 ns away from every DIV edge")
    ref, div, log = locked_record()
    with pytest.raises(BenchError):
        bl.trajectory(ref, div, (log[0] + 5e-9, log[1]), 25)


def test_check_sequence_compares_the_first_moduli():
    print("checking a transistor run's moduli against the settling run's")
    reference = (np.arange(12) * 1e-8, np.array([24, 25, 23, 24, 26, 22, 24, 25, 24, 23, 24, 25]))
    bl.check_sequence(reference, (reference[0] + 5e-9, reference[1].copy()), 12)
    other = reference[1].copy()
    other[7] = 26
    with pytest.raises(BenchError):
        bl.check_sequence(reference, (reference[0], other), 12)
    with pytest.raises(BenchError):
        bl.check_sequence(reference, (reference[0][:5], reference[1][:5]), 12)


# Model from the bench's own figures

class Corner:
    vdd = 1.8
    corner = "tt"


def test_model_parameters_carry_the_bench_figures_and_the_oscillator_load():
    print("building loop model parameters from a fit, a filter and a pump curve")
    fit = bl.OscillatorFit(9, 0.87, TARGET + 2.4e6, 80e6, 0.0, 2e-6, {})
    elements = {"r1": 6.7e3, "c1": 140e-12, "c2": 5.3e-12, "r3": 6.7e3, "c3": 2.0e-12}
    offsets = np.linspace(-1.5e-9, 1.5e-9, 7)
    pump = (offsets, 300e-6 * offsets, 210e-12)
    parameters = bl.model_parameters(Corner, fit, elements, 1.7e-12, pump)
    assert parameters.c3 == pytest.approx(3.7e-12)
    assert parameters.icp_up == pytest.approx(300e-6)
    assert parameters.pump_charge[3] == pytest.approx(-2e-6 / bl.FREF)
    assert parameters.band_frequency.shape == (1, 13)
    assert np.interp(0.84, parameters.band_vtune, parameters.band_frequency[0]) == pytest.approx(TARGET, abs=1)


def test_model_trajectory_of_a_locked_model_is_flat_and_steps_decay():
    print("running the loop model locked and after a 1 ns REF step")
    fit = bl.OscillatorFit(9, 0.87, TARGET + 2.4e6, 80e6, 0.0, 0.0, {})
    elements = {"r1": 6.7e3, "c1": 140e-12, "c2": 5.3e-12, "r3": 6.7e3, "c3": 2.0e-12}
    offsets = np.linspace(-1.5e-9, 1.5e-9, 7)
    parameters = bl.model_parameters(Corner, fit, elements, 1.7e-12, (offsets, 300e-6 * offsets, 210e-12))
    rng = np.random.default_rng(1)
    moduli = rng.choice([23, 24, 25, 26], 400, p=[0.2, 0.4, 0.3, 0.1])
    locked = bl.loop_model.State(0.84, 0.84, 0.84, 0.0)
    flat = bl.model_trajectory(parameters, locked, moduli, 24, 300)
    stepped = bl.model_trajectory(parameters, bl.loop_model.State(0.84, 0.84, 0.84, -1e-9), moduli, 24, 300)
    assert stepped[0] - flat[0] == pytest.approx(1e-9, abs=5e-12)
    assert abs(np.mean(stepped[-20:] - flat[-20:])) < 0.1e-9


def quiet_waves(ref_edge, div_edge):
    """Filter waves of a linear-mode cycle: flat until DIV's edge, then CP pulled 85 mV down
    by the pump, and a 30 mV ripple at 4.8 GHz on VTUNE throughout."""
    time = np.arange(0.0, 12e-9, 1e-12)
    pulled = (time > div_edge) & (time < ref_edge + 0.3e-9)
    cp = np.where(pulled, 0.645, 0.73)
    vtune = 0.74 + 0.03 * np.sin(2 * np.pi * 4.8e9 * time + 1.0)
    return {"time": time, "v(xpll.cp)": cp, "v(xpll.xlf.c1top)": np.full(time.size, 0.731),
            "v(vtune)": vtune}


def test_quiet_state_reads_the_filter_before_the_pulses_and_averages_the_ripple():
    print("reading the model's start from a cycle in which DIV leads REF by 2.5 ns")
    parameters = bl.loop_model.nominal_parameters()
    state = bl.quiet_state(parameters, quiet_waves(9e-9, 6.5e-9), 9e-9, 6.5e-9)
    print(f"state {state}")
    assert state.offset == pytest.approx(-2.5e-9)
    # CP at the REF edge reads 0.645 V, and VTUNE's ripple reaches 30 mV
    assert state.cp == pytest.approx(0.73, abs=2e-3)
    assert state.vtune == pytest.approx(0.74, abs=3e-3)
    # with REF leading, the window ends before REF's edge
    state = bl.quiet_state(parameters, quiet_waves(9e-9, 10e-9), 9e-9, 10e-9)
    assert state.offset == pytest.approx(1e-9)
    assert state.cp == pytest.approx(0.73, abs=2e-3)


def test_quiet_state_refuses_a_run_without_a_quiet_window():
    print("reading the model's start from a cycle whose edges come before 2 ns")
    parameters = bl.loop_model.nominal_parameters()
    with pytest.raises(BenchError, match="quiet window"):
        bl.quiet_state(parameters, quiet_waves(3e-9, 1.5e-9), 3e-9, 1.5e-9)


def test_model_top_swaps_the_blocks_and_refuses_a_changed_top():
    print("swapping the oscillator and divider of the top for their models")
    text = (ROOT / "circuits" / "pll.sp").read_text()
    swapped = bl.model_top(text, {"fcentre": 2.41e9})
    assert "vco_model fcentre=2.41e+09" in swapped and "mmd_model" in swapped
    assert "Xcoil" not in swapped and "Xbuf" not in swapped
    with pytest.raises(BenchError):
        bl.model_top(text.replace("Xmmd", "Xdivider"), {"fcentre": 2.41e9})


# Edge-placing control script

@pytest.fixture
def deck_context(tmp_path, monkeypatch):
    """A run folder for loop decks, with the oscillator model's compile left out."""
    class Context:
        folder = tmp_path
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
        vdd = 1.8

    monkeypatch.setattr(bl, "compile_model", lambda context, name: tmp_path / f"{name}.osdi")
    return Context


def test_loop_deck_places_ref_after_the_first_edge(deck_context):
    print("checking the control script of a settling deck")
    start = {"vtune": 0.84, "cp": 0.84, "c1top": 0.84}
    text = bl.loop_deck(deck_context, "settle", 9, start, 10.9e-9, 5e-6, model={"fcentre": 2.41e9})
    assert "PULSE(0 {vdd} 1.09000e-08 200p 200p 4.8n 10n)" in text
    assert "tran 2.000e-10 5.00000e-06 0 2.000e-10" in text
    assert "pre_osdi" in text and ".option xtrtol=7" in text
    assert ".ic v(vtune)=0.84000" in text
    assert "Rlin lin 0 1k" in text and "s2 hold lin" in text
    linear = bl.loop_deck(deck_context, "settle", 9, start, 10.9e-9, 5e-6, model={"fcentre": 2.41e9}, lin=1)
    assert "Rlin lin vdda 1k" in linear


def test_only_the_settling_run_from_a_probe_takes_device_bypass(deck_context):
    print("checking where the decks set device bypass")
    start = {"vtune": 0.84, "cp": 0.84, "c1top": 0.84}
    guess = {"xpll.xbias.vn": 0.67}
    probe = bl.loop_deck(deck_context, "settle", 9, start, 1.0, 20e-9, model={"fcentre": 2.41e9})
    settle = bl.loop_deck(deck_context, "settle", 9, start, 10.9e-9, 5e-6, model={"fcentre": 2.41e9},
                          guess=guess)
    cycles = bl.loop_deck(deck_context, "cycles", 9, start, 10.9e-9, 110e-9, nodes={"xvco.vcm": 0.9},
                          lin=1, guess=guess)
    assert ".option bypass=1" in settle and ".nodeset v(xpll.xbias.vn)=0.67" in settle
    assert "bypass" not in probe
    assert "bypass" not in cycles
    assert ".option klu" in cycles and "klu" not in settle and "klu" not in probe


def test_transistor_runs_clear_the_linear_mode_flops(deck_context):
    print("checking that only the transistor decks preset the PFD's linear-mode flops")
    start = {"vtune": 0.84, "cp": 0.84, "c1top": 0.84}
    guess = {"xpll.xpfd.aq": 1.8, "xpll.xpfd.hq": 1.8, "xpll.xpfd.late": 1.8}
    cycles = bl.loop_deck(deck_context, "cycles", 9, start, 10.9e-9, 110e-9, nodes={"xvco.vcm": 0.9},
                          lin=1, guess=guess)
    settle = bl.loop_deck(deck_context, "settle", 9, start, 10.9e-9, 5e-6, model={"fcentre": 2.41e9},
                          guess=guess)
    assert "v(xpll.xpfd.aq)=0 v(xpll.xpfd.hq)=0 v(xpll.xvco.vcm)=0.90000" in cycles
    assert "v(xpll.xpfd.aq)=1.8" not in cycles and ".nodeset v(xpll.xpfd.late)=1.8" in cycles
    assert "v(xpll.xpfd.aq)=0" not in settle and "v(xpll.xpfd.aq)=1.8" in settle


# Edge guard of the divider model

GUARD_DECK = """edge guard check
Vphase phase 0 PWL(0 {start} 10n {stop})
Vthreshold threshold 0 20.3
{guard}
Bdiv divint 0 V = 0.9 + 0.9*tanh(20*(V(phase) - 20.3))
Rdiv divint div 200
Cdiv div 0 30f
* a code model, so that XSPICE's own tolerance applies
Vclock clock 0 PULSE(0 1 1n 1n 1n 100n 200n)
Aclock [clock] [clock_d] clock_bridge
.model clock_bridge adc_bridge(in_low=0.5 in_high=0.5)
.option xtrtol=7
.control
pre_osdi {osdi}
set filetype=binary
tran 200p 10n 0 200p
write {raw} v(div)
.endc
.end
"""


def guarded_edge(folder, osdi, start, guard):
    import subprocess
    text = GUARD_DECK.format(start=start, stop=start + 24.1, osdi=osdi, raw="guard.raw",
                             guard="Nguard phase threshold guard_model\n"
                                   ".model guard_model edge_guard frequency=2.41e9" if guard else "")
    (folder / "guard.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "guard.sp"], cwd=folder, check=True, capture_output=True)
    vectors = lm.read_raw(folder / "guard.raw")
    return lm.rising_edges(vectors["time"], vectors["v(div)"], 0.9)[0]


def test_edge_guard_keeps_the_divider_edge_on_time(tmp_path):
    print("timing a tanh edge of the phase at xtrtol 7, with and without the guard")

    class Context:
        folder = tmp_path
    osdi = bl.compile_model(Context, "edge_guard")
    errors_guarded, errors_bare = [], []
    for start in np.linspace(0, 0.45, 4):
        # the phase reaches 20.3 cycles at this time, and the RC adds 6 ps to the 0.9 V crossing
        exact = (20.3 - start) / 24.1 * 10e-9
        errors_guarded.append(guarded_edge(tmp_path, osdi, start, True) - exact)
        errors_bare.append(guarded_edge(tmp_path, osdi, start, False) - exact)
    spread_guarded = np.ptp(errors_guarded)
    assert spread_guarded < 1e-12
    assert np.ptp(errors_bare) > 10e-12


# Lock offset of a pump curve

def test_lock_offset_finds_where_the_charge_meets_the_load():
    print("finding the lock of a 300 uA curve centred 1.8 ns early, against a 2 fC load")
    offsets = -1.8e-9 + np.linspace(-1.0e-9, 1.0e-9, 9)
    charges = 300e-6 * (offsets + 1.8e-9)
    assert bl.lock_offset(offsets, charges, 0.0) == pytest.approx(-1.8e-9, abs=1e-15)
    assert bl.lock_offset(offsets, charges, 2e-15) == pytest.approx(-1.8e-9 + 2e-15 / 300e-6, abs=1e-15)
    assert bl.lock_offset(offsets, 2 * charges, 2e-15) == pytest.approx(-1.8e-9 + 1e-15 / 300e-6, abs=1e-15)


def test_lock_offset_refuses_a_curve_that_misses_the_level_or_is_garbled():
    print("finding the lock of curves that never reach the level, fall, or hold a NaN")
    offsets = np.linspace(-1e-9, 1e-9, 5)
    charges = 300e-6 * offsets
    with pytest.raises(BenchError):
        bl.lock_offset(offsets, charges, 1e-12)
    with pytest.raises(BenchError):
        bl.lock_offset(offsets, -charges, 0.0)
    with pytest.raises(BenchError):
        bl.lock_offset(offsets, np.where(offsets > 0, np.nan, charges), 0.0)
    with pytest.raises(BenchError):
        bl.lock_offset(offsets[:3], charges, 0.0)


# Correction of the phase step in the ten cycles

def test_step_correction_nets_out_the_motion_without_the_step():
    print("a step taken back by 40 ps while the requantizer alone moves the offset by 15 ps")
    drift = np.linspace(0, 15e-12, 11)
    measured = 200e-12 + drift - np.linspace(0, 40e-12, 11)
    model = 200e-12 + drift - np.linspace(0, 30e-12, 11)
    correction, correction_model = bl.step_correction(measured, model, drift)
    assert correction == pytest.approx(-36e-12, abs=1e-15)
    assert correction_model == pytest.approx(-27e-12, abs=1e-15)


def test_step_correction_refuses_short_unequal_or_garbled_runs():
    print("correcting from runs of 3 cycles, of unequal length, and with a NaN")
    values = np.linspace(0, 1e-12, 11)
    with pytest.raises(BenchError):
        bl.step_correction(values[:3], values[:3], values[:3])
    with pytest.raises(BenchError):
        bl.step_correction(values, values[:10], values)
    with pytest.raises(BenchError):
        bl.step_correction(np.where(values > 5e-13, np.nan, values), values, values)


@pytest.mark.parametrize("correction, step, expected", [(-40e-12, 190e-12, True), (40e-12, 190e-12, False),
                                                         (-40e-12, -190e-12, False), (40e-12, -190e-12, False)])
def test_corrects_step_wants_the_step_in_and_taken_back(correction, step, expected):
    print(f"judging a correction of {correction * 1e12:+.0f} ps after a step of {step * 1e12:+.0f} ps")
    assert bl.corrects_step(correction, step, 200e-12) is expected


def test_corrects_step_refuses_a_missing_figure():
    print("judging a correction that is NaN and a step intended as zero")
    with pytest.raises(BenchError):
        bl.corrects_step(float("nan"), 190e-12, 200e-12)
    with pytest.raises(BenchError):
        bl.corrects_step(-40e-12, 190e-12, 0.0)


# Capacitance at VTUNE from the filter's transfer

def rc_transfer(frequency, r3, capacitance):
    return 1 / (1 + 2j * np.pi * frequency * r3 * capacitance)


def test_input_capacitance_of_a_plain_capacitor():
    print("reading 2.4 pF behind 6.5 kOhm from its transfer")
    frequency = np.logspace(4, 9, 41)
    value = bl.input_capacitance(frequency, rc_transfer(frequency, 6.5e3, 2.4e-12), 6.5e3, (1e5, 4e6))
    assert value == pytest.approx(2.4e-12, rel=1e-9)
    half = bl.input_capacitance(frequency, rc_transfer(frequency, 6.5e3, 2.4e-12), 13e3, (1e5, 4e6))
    assert half == pytest.approx(1.2e-12, rel=1e-9)


def test_input_capacitance_refuses_a_spread_input_a_gap_or_a_nan():
    print("reading a capacitance that halves inside the band, one with no points there, and a NaN")
    frequency = np.logspace(4, 9, 41)
    falling = np.where(frequency < 1e6, 2.4e-12, 1.2e-12)
    with pytest.raises(BenchError):
        bl.input_capacitance(frequency, rc_transfer(frequency, 6.5e3, falling), 6.5e3, (1e5, 4e6))
    with pytest.raises(BenchError):
        bl.input_capacitance(frequency, rc_transfer(frequency, 6.5e3, 2.4e-12), 6.5e3, (2e9, 3e9))
    garbled = rc_transfer(frequency, 6.5e3, 2.4e-12)
    garbled[20] = np.nan
    with pytest.raises(BenchError):
        bl.input_capacitance(frequency, garbled, 6.5e3, (1e5, 4e6))


# Operating point of a probe, as a guess for the run after it

PROBE_LOG = """Note: Source stepping completed
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdda                                       1.8
vtune                                   0.9025
xpll.xbias.vn                         0.671484
xpll.xvco.vcm                            1.064
abridge_out#branch_1_1                   1e-12

Reference value :  0.00000e+00
"""


def test_operating_point_reads_the_node_table():
    print("reading the initial transient solution of a probe's log")
    values = bl.operating_point(PROBE_LOG)
    assert values == {"vdda": 1.8, "vtune": 0.9025, "xpll.xbias.vn": 0.671484, "xpll.xvco.vcm": 1.064}


def test_operating_point_refuses_a_missing_or_garbled_table():
    print("reading logs with no solution, two solutions, no table and a garbled value")
    with pytest.raises(BenchError):
        bl.operating_point("Note: Source stepping completed\n")
    with pytest.raises(BenchError):
        bl.operating_point(PROBE_LOG + PROBE_LOG)
    with pytest.raises(BenchError):
        bl.operating_point("Initial Transient Solution\n---\n")
    with pytest.raises(BenchError):
        bl.operating_point(PROBE_LOG.replace("0.671484", "0.67x"))


def test_nodeset_leaves_out_the_preset_nodes():
    print("writing a .nodeset from a probe's solution with VTUNE and vcm preset")
    text = bl.nodeset_lines(bl.operating_point(PROBE_LOG), {"vtune", "xpll.xvco.vcm"})
    assert ".nodeset v(vdda)=1.8 v(xpll.xbias.vn)=0.671484" in text
    assert "vtune" not in text and "vcm" not in text
    assert bl.nodeset_lines({}, set()) == ""


def test_probe_guess_maps_each_run_onto_the_loop_top():
    print("piecing the transistor probe's start from the oscillator, pump and divider solutions")
    oscillator = {"xvco.vcm": 1.06, "xbias.vn": 0.67, "ib_div": 0.95, "outp": 1.68, "xdiv.tail1": 0.3,
                  "xfilter.c1top": 0.9, "vtune": 0.9}
    pump = {"xpfd.uq": 0.0, "xcp.x_up": 1.11, "up": 1.8, "early": 0.0, "xbias.vn": 0.61, "ib_div": 1.0}
    divider = {"xmmd.out1": 1.8, "xmmd.xcell1.tail1": 0.28, "div": 0.0, "tp": 1.13, "ib_div": 0.9}
    guess = bl.probe_guess(oscillator, pump, divider)
    assert guess == {"xpll.xvco.vcm": 1.06, "xpll.xbias.vn": 0.67, "xpll.ib_div": 0.95, "outp": 1.68,
                     "xpll.xpfd.uq": 0.0, "xpll.xcp.x_up": 1.11, "xpll.up": 1.8, "early": 0.0,
                     "xpll.xmmd.out1": 1.8, "xpll.xmmd.xcell1.tail1": 0.28, "div": 0.0}


def test_probe_guess_refuses_a_missing_solution():
    print("piecing the probe's start with the divider solution missing")
    with pytest.raises(BenchError):
        bl.probe_guess({"xvco.vcm": 1.06}, {"xpfd.uq": 0.0}, {})
    with pytest.raises(BenchError):
        bl.probe_guess(None, {"xpfd.uq": 0.0}, {"div": 0.0})


# CPU ledger

RUSAGE = """Total analysis time (seconds) = 62.4381
Transient iterations = 101088
Transient timepoints = 25065
Accepted timepoints = 25054
Rejected timepoints = 11
Transient iterations for the last time point = 0
"""


def test_run_counts_reads_the_rusage_report():
    print("reading the counts of an ngspice rusage report")
    assert bl.run_counts(RUSAGE) == {"iterations": 101088, "timepoints": 25065, "rejected": 11}


@pytest.mark.parametrize("log", [RUSAGE.replace("Rejected timepoints = 11\n", ""),
                                 RUSAGE.replace("= 101088", "= 1.0e5"),
                                 RUSAGE + "Transient timepoints = 3\n", ""])
def test_run_counts_refuses_a_missing_garbled_or_doubled_line(log):
    print("reading a broken rusage report")
    with pytest.raises(BenchError):
        bl.run_counts(log)


def test_cpu_ledger_reports_each_run(capsys):
    print("timing two runs through the ledger")

    class Context:
        def run(self, name, text):
            return RUSAGE if "rusage" in text else "no report"

    context = Context()
    clock = bl.CpuClock()
    clock.watch(context)
    assert context.run("settle", "tran 1n 1u\nrusage all") == RUSAGE
    assert context.run("band", "tran 1n 1u") == "no report"
    assert context.run("band_9", "tran 7p 40n\nrusage tranpoints traniter\ntran 7p 40n\n"
                       "rusage tranpoints traniter") == RUSAGE
    lines = [line for line in capsys.readouterr().err.splitlines() if "CPU s" in line]
    assert len(lines) == 3
    assert "settle.sp took" in lines[0] and "25065 time points, 11 rejected, 101088 iterations" in lines[0]
    assert "band.sp took" in lines[1] and "iterations" not in lines[1]
    assert "band_9.sp took" in lines[2] and "iterations" not in lines[2]


def test_cpu_ledger_fails_on_a_run_without_its_report():
    print("timing a run whose rusage report is missing")

    class Context:
        def run(self, name, text):
            return "no report"

    context = Context()
    bl.CpuClock().watch(context)
    with pytest.raises(BenchError):
        context.run("settle", "tran 1n 1u\nrusage all")


# Settled oscillator window

def settled_wave(frequency=2.4e9, stop=60e-9):
    time = np.arange(0, stop, 1 / (frequency * 50))
    swing = np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(tp)": 0.9 + swing / 2, "v(tn)": 0.9 - swing / 2,
            "v(vtune)": np.full_like(time, 0.84), "v(xvco.gate)": 0.6 + 0.01 * swing,
            "v(xcoil.mid)": 0.9 - swing / 2 + 0.05 * np.cos(2 * np.pi * frequency * time)}


def test_settled_window_reads_a_known_oscillator():
    print("checking the settled window on a 2.4 GHz sine")
    found = bl.settled_window(settled_wave(), 10e-9, 50e-9, ["xvco.gate"], "a test run")
    assert found.frequency == pytest.approx(2.4e9, rel=1e-4)
    assert found.vtune == pytest.approx(0.84, abs=1e-9)
    assert found.averages["xvco.gate"] == pytest.approx(0.6, abs=1e-4)
    assert found.coil_peak == pytest.approx(0.05, rel=1e-2)


def test_settled_window_refuses_a_short_window():
    print("checking that a window of too few cycles fails")
    with pytest.raises(bl.BenchError, match="cycles in a window of a test run"):
        bl.settled_window(settled_wave(), 10e-9, 20e-9, ["xvco.gate"], "a test run")
