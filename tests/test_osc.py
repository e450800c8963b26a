"""Oscillator bench measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_osc as osc  # noqa: E402
from benchlib import BenchError, Context, band_pins  # noqa: E402

F0 = 2.41e9


def tank(frequency=F0, amplitude=0.6, ripple=0.04, stop=20e-9, steps=50, offset=0.0):
    """Differential sine on TP and TN with a 2 f0 ripple and a slow ramp on VTUNE."""
    time = np.arange(0, stop, 1 / (frequency * steps))
    phase = 2 * np.pi * frequency * time
    tp = 0.9 + offset + amplitude / 2 * np.sin(phase)
    tn = 0.9 + offset - amplitude / 2 * np.sin(phase)
    vtune = 0.85 + 1e6 * time * 1e-3 + ripple / 2 * np.cos(2 * phase)
    return time, tp, tn, vtune


# Waveform measurements

def test_oscillation_reads_a_known_tank():
    print("measuring a 2.41 GHz tank of 600 mV differential peak with 40 mVpp of 2 f0 ripple")
    frequency, mean, amplitude, ripple, drift = osc.oscillation(*tank(), 10e-9)
    assert frequency == pytest.approx(F0, rel=1e-5)
    assert amplitude == pytest.approx(0.6, rel=3e-3)
    assert ripple == pytest.approx(0.04, rel=0.02)
    assert mean == pytest.approx(0.85 + 15e-9 * 1e3, abs=1e-3)
    assert abs(drift) < 1e3


def test_oscillation_tells_frequencies_and_ripples_apart():
    print("measuring tanks at 2.2 and 2.6 GHz with 10 and 80 mVpp of ripple")
    low = osc.oscillation(*tank(2.2e9, ripple=0.01), 10e-9)
    high = osc.oscillation(*tank(2.6e9, ripple=0.08), 10e-9)
    assert low[0] == pytest.approx(2.2e9, rel=1e-5) and high[0] == pytest.approx(2.6e9, rel=1e-5)
    assert low[3] == pytest.approx(0.01, rel=0.05) and high[3] == pytest.approx(0.08, rel=0.02)


def test_oscillation_rejects_a_dead_or_short_tank():
    print("measuring a tank of 100 mV peak, a record too short to time, and a garbled record")
    with pytest.raises(BenchError):
        osc.oscillation(*tank(amplitude=0.1), 10e-9)
    with pytest.raises(BenchError):
        osc.oscillation(*tank(stop=14e-9), 10e-9)
    with pytest.raises(BenchError):
        osc.oscillation(*tank(), 25e-9)
    time, tp, tn, vtune = tank()
    tp[500] = np.nan
    with pytest.raises(Exception):
        osc.oscillation(time, tp, tn, vtune, 10e-9)


# Netlist parsing and stress

NETLIST = """* test cells
.subckt vco VDD VSS VTUNE B0 B1 B2 B3 TP TN IB_VCO
XMN1 TP TN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP1 TP TN VDD
+ VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XCFIX TP TN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Cw tail VSS 1f
.ends vco
"""


def test_subcircuit_is_found_through_an_include(tmp_path):
    print("finding the vco subcircuit behind an include, with a continued line")
    (tmp_path / "cells.sp").write_text(NETLIST)
    (tmp_path / "top.sp").write_text(f".include {tmp_path / 'cells.sp'}\n")
    text = osc.subcircuit(tmp_path / "top.sp", "vco")
    ports, devices = osc.transistors(text)
    assert ports[:3] == ["vdd", "vss", "vtune"] and len(ports) == 10
    assert devices == [("xmn1", "n", "tp", "tn", "tail", "vss"), ("xmp1", "p", "tp", "tn", "vdd", "vdd")]
    assert osc.subcircuit(tmp_path / "top.sp", "mmd") is None
    with pytest.raises(BenchError):
        osc.subcircuit(tmp_path / "absent.sp", "vco")


def test_transistors_rejects_a_wrong_terminal_count():
    print("parsing a transistor with three terminals and a subcircuit with none")
    with pytest.raises(BenchError):
        osc.transistors(NETLIST.replace("TP TN tail VSS sky130_fd_pr__nfet", "TP TN tail sky130_fd_pr__nfet"))
    with pytest.raises(BenchError):
        osc.transistors(".subckt vco A B\nR1 A B 1k\n.ends\n")


def waves(values):
    return lambda node: np.asarray(values[node], dtype=float)


@pytest.mark.parametrize("order", ["first", "last"])
def test_stress_picks_the_worst_device(order):
    print(f"judging two devices with the higher stress {order}")
    devices = [("xmhigh", "n", "plate", "gate", "vss", "vss"), ("xmlow", "n", "d2", "g2", "vss", "vss")]
    if order == "last":
        devices.reverse()
    values = {"plate": [0.2, 2.1, 0.4], "gate": [0, 0, 0], "vss": [0, 0, 0],
              "d2": [0.5, 1.0, 0.5], "g2": [1.2, 1.2, 1.2]}
    worst, where, forward = osc.stress(devices, waves(values))
    assert worst == pytest.approx(2.1) and where == "xmhigh oxide"
    assert forward == pytest.approx(0.0)


def test_stress_sees_a_forward_biased_pfet_drain_and_a_reverse_junction():
    print("judging a pfet whose drain swings 0.75 V above its well, and an nfet drain 2.3 V above its body")
    pfet = [("xmu", "p", "plate", "gate", "vdd", "vdd")]
    values = {"plate": [1.0, 2.55, 1.0], "gate": [0.9, 0.9, 0.9], "vdd": [1.8, 1.8, 1.8]}
    worst, where, forward = osc.stress(pfet, waves(values))
    assert forward == pytest.approx(0.75)
    assert worst == pytest.approx(1.8) and where == "xmu junction"

    nfet = [("xmd", "n", "drain", "gate", "source", "vss")]
    values = {"drain": [0.0, 2.3], "gate": [0.6, 0.6], "source": [0.6, 0.6], "vss": [0.0, 0.0]}
    worst, where, forward = osc.stress(nfet, waves(values))
    assert worst == pytest.approx(2.3) and where == "xmd junction"
    assert forward == pytest.approx(0.0)


def test_deck_nodes_maps_ports_and_refuses_other_ports():
    print("mapping the vco's nodes onto the bench deck, then a vco with an extra port")
    ports, devices = osc.transistors(NETLIST)
    nodes = osc.deck_nodes(ports, devices)
    assert nodes == {"tp": "tp", "tn": "tn", "tail": "xvco.tail", "vss": "0", "vdd": "vdda"}
    with pytest.raises(BenchError):
        osc.deck_nodes(ports + ["extra"], devices)


# Bank fit and figures

LEVELS = (0.45, 0.85, 1.25)
WEIGHTS = np.array([0.0021, 0.0043, 0.0085, 0.0172])


def bank(band, level):
    """1/f^2 in 1/GHz^2 falls with VTUNE and with each open bit."""
    inverse = 0.2065 - 0.0045 * (level - 0.45) / 0.8 - float(np.dot(band_pins(band), WEIGHTS))
    return 1e9 / np.sqrt(inverse)


def points_of(cases, function=bank):
    return [osc.Point(band, level, function(band, level), level, 1.2, 0.03, 0.0) for band, level in cases]


CASES = [(0, 0.45), (0, 0.85), (0, 1.25), (15, 0.45), (15, 1.25),
         (1, 0.45), (2, 0.45), (4, 0.45), (8, 0.45), (7, 1.25), (8, 1.25)]


def test_bank_fit_recovers_a_known_bank():
    print("fitting a binary bank with known bit weights from eleven points")
    model, error = osc.bank_fit(points_of(CASES))
    assert error < 1e3
    for band in (3, 9, 12):
        for level in LEVELS:
            assert model(band, level) == pytest.approx(bank(band, level), rel=1e-9)


def test_bank_fit_reports_a_bank_that_is_not_binary():
    print("fitting a bank whose band 8 sits 3 MHz above the binary law")
    def uneven(band, level):
        return bank(band, level) + (3e6 if band == 8 else 0.0)
    _, error = osc.bank_fit(points_of(CASES, uneven))
    assert 1e6 < error < 3e6


def test_bank_fit_needs_every_bit():
    print("fitting a bank with no point that tells bit 2 from the others")
    cases = [case for case in CASES if case[0] not in (4, 7, 15)]
    with pytest.raises(BenchError):
        osc.bank_fit(points_of(cases))
    model, _ = osc.bank_fit(points_of(CASES))
    with pytest.raises(BenchError):
        model(3, 0.6)


def test_overlaps_and_used_band():
    print("overlaps of a known band table, and the band nearest 2.34 GHz")
    model, _ = osc.bank_fit(points_of(CASES))
    table = osc.band_table(model, {}, LEVELS)
    ranges, shares = osc.overlaps(table, 0.45, 1.25)
    band = 5
    expected_range = bank(band, 1.25) - bank(band, 0.45)
    assert ranges[band] == pytest.approx(expected_range)
    assert shares[band] == pytest.approx((bank(band, 1.25) - bank(band + 1, 0.45)) / expected_range)
    centres = [bank(b, 0.85) for b in range(16)]
    nearest = int(np.argmin(np.abs(np.array(centres) - 2.34e9)))
    assert osc.used_band(table, 0.85, 2.34e9) == nearest

    # Measured entries replace the fit
    table = osc.band_table(model, {(band, 0.45): 1e9}, LEVELS)
    assert table[(band, 0.45)] == 1e9
    flipped = dict(table)
    flipped[(3, 1.25)], flipped[(3, 0.45)] = table[(3, 0.45)], table[(3, 1.25)]
    with pytest.raises(BenchError):
        osc.overlaps(flipped, 0.45, 1.25)


PROFILE = [(0.45, 2.300e9), (0.55, 2.308e9), (0.70, 2.320e9), (0.85, 2.332e9),
           (1.00, 2.344e9), (1.15, 2.356e9), (1.25, 2.364e9)]


def test_reach_of_a_linear_band():
    print("reach of a band of 80 MHz/V for +-20 MHz, then for +-40 MHz")
    low, high, spare = osc.reach(PROFILE, 2.312e9, 2.352e9)
    assert low == pytest.approx(0.60) and high == pytest.approx(1.10)
    assert spare == pytest.approx(12e6)
    _, _, spare = osc.reach(PROFILE, 2.292e9, 2.372e9)
    assert spare == pytest.approx(-8e6)
    with pytest.raises(BenchError):
        osc.reach(list(reversed(PROFILE)), 2.312e9, 2.352e9)


@pytest.mark.parametrize("where", ["bottom", "top"])
def test_flatness_finds_the_weak_segment(where):
    print(f"flatness of a band whose gain is 10 % low in its {where} segment")
    levels = [level for level, _ in PROFILE]
    gains = [80e6] * 6
    gains[0 if where == "bottom" else -1] = 72e6
    frequencies = np.concatenate(([2.3e9], 2.3e9 + np.cumsum(np.diff(levels) * gains)))
    profile = list(zip(levels, frequencies))
    spread, mean = osc.flatness(profile, 0.45, 1.25)
    expected_mean = (frequencies[-1] - frequencies[0]) / 0.8
    assert mean == pytest.approx(expected_mean)
    assert spread == pytest.approx((1 - 72e6 / expected_mean) * 100)

    # The weak segment leaves the span when the span keeps clear of its middle's reach
    inner, _ = osc.flatness(profile, 0.7, 1.0)
    assert inner == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(BenchError):
        osc.flatness(profile, 0.3, 1.1)


def test_flatness_interpolates_at_the_span_ends():
    print("gain at a span end that falls between a flat segment and a weak one")
    levels = [0.45, 0.65, 0.85, 1.05, 1.25]
    gains = [80e6, 80e6, 80e6, 60e6]
    frequencies = np.concatenate(([2.3e9], 2.3e9 + np.cumsum(np.diff(levels) * gains)))
    profile = list(zip(levels, frequencies))
    spread, mean = osc.flatness(profile, 0.55, 1.1)
    # The span ends three quarters of the way from the last flat middle (0.95 V) to the weak one
    local = 80e6 + (1.1 - 0.95) / 0.2 * (60e6 - 80e6)
    assert spread == pytest.approx(abs(local / mean - 1) * 100)


# Start-up

def test_startup_gain_of_a_known_tank():
    print("start-up gain of a 300 ohm tank with pairs of 12 and 8 mS")
    loss = 1 / 300
    negative = (12e-3 + 8e-3) / 2
    assert osc.startup_gain(12e-3, 8e-3, loss - negative) == pytest.approx(3.0)
    assert osc.startup_gain(8e-3, 12e-3, loss - negative) == pytest.approx(3.0)
    assert osc.startup_gain(6e-3, 4e-3, loss - 5e-3) == pytest.approx(1.5)
    with pytest.raises(BenchError):
        osc.startup_gain(12e-3, 8e-3, -0.02)


def test_pair_gains_finds_the_cross_coupled_devices():
    print("finding the cross-coupled pair, then a vco without one")
    _, devices = osc.transistors(NETLIST)
    assert osc.pair_gains(devices) == {"n": "xmn1", "p": "xmp1"}
    with pytest.raises(BenchError):
        osc.pair_gains(devices[:1])


# One run through ngspice

FAKE_CELLS = """* stand-in cells with a sine tank
.model nfet_test nmos level=1
.subckt vco VDD VSS VTUNE B0 B1 B2 B3 TP TN IB_VCO
BTP TP VSS v = 0.9 + (0.3 + 0.2 * v(B3) / 1.8) * sin(2 * pi * 2.4e9 * time)
BTN TN VSS v = 0.9 - (0.3 + 0.2 * v(B3) / 1.8) * sin(2 * pi * 2.4e9 * time)
XMS plate B0 VSS VSS nfet_test_cell
RPLATE TP plate 1
.ends vco
.subckt nfet_test_cell d g s b
M1 d g s b nfet_test w=1u l=1u
.ends
.subckt bias VDD VSS IB_VCO IB_DIV IB_BUF IB_AMP VMID
RV VMID VSS 1k
RI1 IB_VCO VSS 1k
RI2 IB_DIV VSS 1k
RI3 IB_BUF VSS 1k
.ends
.subckt loopfilter CP VTUNE HOLD VMID VSS
R3 CP VTUNE 1k
C3 VTUNE VSS 1p
.ends
.subckt coil TP TN VSS
.ends
.subckt div23_cml VDD VSS INP INN MODIN P MODOUT OUT IB_DIV
RMOD MODOUT VSS 1k
ROUT OUT VSS 1k
.ends
.subckt cmlbuf VDD VSS INP INN OUTP OUTN IB_BUF
ROUTP OUTP VSS 1k
ROUTN OUTN VSS 1k
.ends
"""


class FakeContext:
    run = Context.run

    def __init__(self, folder):
        self.folder = folder
        self.vdd = 1.8
        self.header = folder / "header.spice"
        self.header.write_text(".param vdd=1.8\n")
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(FAKE_CELLS)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")


@pytest.mark.filterwarnings("ignore")
def test_measure_runs_each_case_in_one_deck(tmp_path):
    print("running two cases of a stand-in tank through ngspice, whose swing grows with B3")
    context = FakeContext(tmp_path)
    points = osc.measure(context, [(0, 0.6), (15, 1.0)], "fake")
    assert [point.band for point in points] == [0, 15]
    assert points[0].frequency == pytest.approx(2.4e9, rel=1e-4)
    assert points[0].amplitude == pytest.approx(0.6, rel=1e-2)
    assert points[1].vcp == 1.0 and points[1].amplitude == pytest.approx(1.0, rel=1e-2)
    assert points[0].stress == pytest.approx(1.2, abs=0.01) and points[0].stress_device == "xms oxide"
    assert points[1].stress == pytest.approx(1.8, abs=0.01)


@pytest.mark.filterwarnings("ignore")
def test_measure_steps_each_case_from_its_ceiling(tmp_path):
    print("running the 2.4 GHz stand-in tank at T/50 of a 2.5 GHz ceiling, then of a 1.2 GHz one")
    context = FakeContext(tmp_path)
    point = osc.measure(context, [(0, 0.6)], "ceiling", ceilings=[2.5e9])[0]
    assert point.frequency == pytest.approx(2.4e9, rel=1e-4)
    assert "tran 8.0000e-12 " in (tmp_path / "ceiling.sp").read_text()
    with pytest.raises(BenchError, match="steps a cycle"):
        osc.measure(context, [(0, 0.6)], "coarse", ceilings=[1.2e9])


def test_time_points_reads_the_last_totals():
    print("reading cumulative time points and iterations from two rusage reports")
    log = ("Transient timepoints = 1008\nTransient iterations = 2014\n"
           "Transient timepoints = 3016\nTransient iterations = 6028\n")
    assert osc.time_points(log) == (3016, 6028)
    with pytest.raises(BenchError):
        osc.time_points("Initial Transient Solution\n")
    with pytest.raises(BenchError):
        osc.time_points("Transient timepoints = 1008\n")


def test_case_steps_need_one_ceiling_a_case():
    print("checking steps from ceilings and refusing a missing or zero ceiling")
    assert osc.case_steps(2) == [osc.STEP, osc.STEP]
    assert osc.case_steps(2, [2e9, 2.5e9]) == pytest.approx([10e-12, 8e-12])
    with pytest.raises(BenchError):
        osc.case_steps(2, [2e9])
    with pytest.raises(BenchError):
        osc.case_steps(1, [0.0])


def test_expected_frequency_interpolates_between_levels():
    print("interpolating a band's frequency between the table's three levels")
    table = {(3, 0.45): 2.30e9, (3, 0.85): 2.34e9, (3, 1.25): 2.36e9}
    levels = (0.45, 0.85, 1.25)
    assert osc.expected_frequency(table, 3, 0.65, levels) == pytest.approx(2.32e9)
    assert osc.expected_frequency(table, 3, 1.05, levels) == pytest.approx(2.35e9)
    assert osc.expected_frequency(table, 3, 0.85, levels[::-1]) == pytest.approx(2.34e9)


def test_measure_fails_without_a_vco(tmp_path):
    print("running the bench on a netlist without a vco")
    context = FakeContext(tmp_path)
    context.netlist.write_text(FAKE_CELLS.replace(".subckt vco", ".subckt other").replace(".ends vco", ".ends"))
    with pytest.raises(BenchError):
        osc.measure(context, [(0, 0.6)], "fake")
    with pytest.raises(BenchError):
        osc.measure(context, [], "fake")


def test_common_mode_start_reaches_the_deck(tmp_path):
    print("finding the stand-in tank's 0.9 V common mode, then starting a case from it")
    context = FakeContext(tmp_path)
    start = osc.common_mode(context)
    assert start == pytest.approx(0.9, abs=2e-3)
    point = osc.frequency(context, 3, 0.7, name="started", start=start)
    assert point.frequency == pytest.approx(2.4e9, rel=1e-4)
    deck = (tmp_path / "started.sp").read_text()
    assert f".ic v(tp)={start + 0.02:.4f} v(tn)={start - 0.02:.4f}" in deck


def test_expected_reach_of_a_known_bank():
    print("reach half-width of band 5 and of the end bands in a known bank")
    model, _ = osc.bank_fit(points_of(CASES))
    table = osc.band_table(model, {}, LEVELS)
    below, above = osc.steps_about(table, 5, 0.85)
    assert below == pytest.approx(bank(5, 0.85) - bank(4, 0.85))
    assert above == pytest.approx(bank(6, 0.85) - bank(5, 0.85))
    gain = (bank(5, 1.25) - bank(5, 0.45)) / 0.8
    expected = (max(below, above) / 2 + osc.COUNT_RESOLUTION) / gain
    assert osc.expected_reach(table, 5, 0.85, 0.45, 1.25) == pytest.approx(expected)
    assert osc.steps_about(table, 0, 0.85)[0] == osc.steps_about(table, 0, 0.85)[1]
    assert osc.steps_about(table, 15, 0.85)[0] == osc.steps_about(table, 15, 0.85)[1]
