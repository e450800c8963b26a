"""Model bench measurement tests"""
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import bench_model as bm  # noqa: E402
import loop  # noqa: E402
from benchlib import BenchError  # noqa: E402

FOUT = 2.4e9
COUNT = bm.RECORD_CYCLES


def tone(frequency, level_dbc, count=COUNT, noise=0.0, seed=3):
    """Timing error carrying one line of a given level, with optional white noise."""
    amplitude = 10 ** (level_dbc / 20) / (np.pi * FOUT)
    k = np.arange(count)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * frequency * k / bm.FREF + 0.3) + noise * rng.standard_normal(count)


def asymmetric(parameters, share):
    """The nominal pump with its down current lowered by a share."""
    offsets = parameters.pump_offset
    charges = np.where(offsets > 0, 300e-6 * offsets, 300e-6 * (1 - share) * offsets)
    return dataclasses.replace(parameters, pump_charge=charges, icp_dn=300e-6 * (1 - share))


# Spectrum and line search

def test_known_tone_reads_its_level():
    print("measuring a -50 dBc line at 500 kHz over white timing noise")
    on_bin = 656 * bm.FREF / COUNT
    spur = bm.in_band_spur(*bm.phase_lines(tone(on_bin, -50.0, noise=20e-15), FOUT))
    assert spur.line
    assert spur.offset_hz == pytest.approx(on_bin)
    assert spur.level_dbc == pytest.approx(-50.0, abs=0.2)


def test_tone_twice_as_large_reads_6_db_higher():
    print("measuring lines of two amplitudes")
    on_bin = 100 * bm.FREF / COUNT
    small = bm.in_band_spur(*bm.phase_lines(tone(on_bin, -56.0), FOUT))
    large = bm.in_band_spur(*bm.phase_lines(2 * tone(on_bin, -56.0), FOUT))
    assert large.level_dbc - small.level_dbc == pytest.approx(6.02, abs=0.05)
    assert small.level_dbc == pytest.approx(-56.0, abs=0.05)


def test_tone_out_of_band_is_not_an_in_band_line():
    print("measuring a line at 5 MHz, outside the band")
    errors = tone(5e6, -30.0, noise=5e-15)
    spur = bm.in_band_spur(*bm.phase_lines(errors, FOUT))
    assert not spur.line
    assert spur.level_dbc < -60


def test_noise_alone_reads_as_a_bound_not_a_line():
    print("measuring white timing noise alone")
    errors = np.random.default_rng(9).standard_normal(COUNT) * 50e-15
    spur = bm.in_band_spur(*bm.phase_lines(errors, FOUT))
    assert not spur.line


def test_worst_is_picked_in_either_order():
    print("picking the worst spur from two orders")
    low, high = bm.Spur(-60.0, 1e5, True), bm.Spur(-48.0, 2e5, True)
    assert bm.worst([("a", low), ("b", high)])[0] == "b"
    assert bm.worst([("b", high), ("a", low)])[0] == "b"


@pytest.mark.parametrize("errors, frequency, message", [
    (np.full(COUNT, np.nan), FOUT, "not finite"),
    (np.zeros(100), FOUT, "too short"),
    (np.zeros((2, COUNT)), FOUT, "too short"),
    (np.zeros(COUNT), float("nan"), "not positive"),
])
def test_garbled_records_fail(errors, frequency, message):
    print(f"measuring a garbled record ({message})")
    with pytest.raises(BenchError, match=message):
        bm.phase_lines(errors, frequency)


def test_garbled_spectra_and_results_fail():
    print("searching garbled spectra and empty results")
    bins, level, floor = bm.phase_lines(tone(1e5, -50.0), FOUT)
    with pytest.raises(BenchError, match="shape"):
        bm.in_band_spur(bins[:-1], level, floor)
    with pytest.raises(BenchError, match="no bin"):
        bm.in_band_spur(bins, level, floor, band=(60e6, 70e6))
    with pytest.raises(BenchError, match="no spur"):
        bm.worst([])
    with pytest.raises(BenchError, match="not finite"):
        bm.worst([("a", bm.Spur(float("nan"), 1e5, True))])


# Words

def test_words_cover_the_range_and_the_in_band_points():
    print("checking the 64 frequency words")
    words = bm.frequency_words()
    frequencies = np.array([bm.word_frequency(*word) for word in words])
    assert len(set(words)) == 64
    assert np.all((frequencies >= bm.RANGE_HZ[0]) & (frequencies <= bm.RANGE_HZ[1]))
    assert np.sum(np.abs(frequencies - 2.4e9) <= 1e6) >= 16
    assert all(nint == (23 if frequency < 2.4e9 else 24) for (nint, _), frequency in
               zip(words, frequencies))


# Pipeline through the loop model

def test_pulse_train_of_moduli_matches_the_linear_loop():
    print("driving the model with one extra cycle every 1024 and reading the line at 97.7 kHz")
    parameters = loop.nominal_parameters()
    period = 1024
    cycles = bm.SETTLE_CYCLES + COUNT + 16
    moduli = np.full(cycles, 24)
    moduli[::period] += 1
    moduli[period // 2::period] -= 1
    ratio = 24
    state = loop.settled_state(parameters, 8, ratio)
    trajectory = loop.run(parameters, moduli, state, 8, cycles=cycles - 4, first_periods=[24])
    errors = trajectory.vco_error(ratio, bm.FREF)[bm.SETTLE_CYCLES:bm.SETTLE_CYCLES + COUNT]
    bins, level, _ = bm.phase_lines(errors, ratio * bm.FREF)

    # A square wave of one cycle peak to peak, through the closed loop
    frequency = bm.FREF / period
    kvco = loop.oscillator_gain(parameters, 8, state.vtune)
    gain = loop.open_loop_gain(parameters, frequency, kvco, ratio, 300e-6)
    closed = abs(gain / (1 + gain))
    amplitude = (2 / period) / np.sin(np.pi / period)
    expected = 20 * np.log10(np.pi * amplitude * closed)
    index = int(round(frequency / (bm.FREF / COUNT)))
    assert level[index] == pytest.approx(expected, abs=0.3)


@pytest.fixture(scope="module")
def near_integer_word():
    nint, frac = 24, 328
    return nint, frac, bm.word_moduli(nint, frac)


def test_pump_asymmetry_raises_the_spur_of_a_near_integer_word(near_integer_word):
    print("spur of the word 500 kHz above 2.40 GHz with a straight and a 5 % asymmetric pump")
    nint, frac, moduli = near_integer_word
    nominal = loop.nominal_parameters()
    straight = bm.word_spur(nominal, nint, frac, moduli)
    bent = bm.word_spur(asymmetric(nominal, 0.05), nint, frac, moduli)
    assert straight.level_dbc < -50
    assert bent.line
    assert bent.offset_hz == pytest.approx(frac / 2**16 * bm.FREF, abs=1.0)
    assert -45 < bent.level_dbc < -38


def test_missing_moduli_fail(near_integer_word):
    print("running a word with a short modulus sequence")
    nint, frac, moduli = near_integer_word
    with pytest.raises(loop.ModelError, match="ran out"):
        bm.word_spur(loop.nominal_parameters(), nint, frac, moduli[:5000])


# Block figures into the model

def test_filter_elements_are_placed_from_the_schematic():
    print("sorting the loop filter's elements by the nodes they join")
    cards = bm.subckt_cards((ROOT / "circuits" / "loopfilter.sp").read_text(), "loopfilter")
    places = bm.filter_elements(cards)
    names = {place: sorted(element.name for element in elements) for place, elements in places.items()}
    assert names == {"C2": ["CwCP", "XC2"], "R1": ["XR1"], "C1": ["XC1"], "R3": ["XR3"],
                     "C3": ["CwVTUNE", "XC3"]}


def test_filter_with_a_stray_element_fails():
    print("sorting a filter with a resistor from VTUNE to ground")
    text = (ROOT / "circuits" / "loopfilter.sp").read_text().replace(
        ".ends loopfilter", "Rstray VTUNE VSS 1meg\n.ends loopfilter")
    with pytest.raises(BenchError, match="no place"):
        bm.filter_elements(bm.subckt_cards(text, "loopfilter"))


def test_missing_or_open_subcircuit_fails(tmp_path):
    print("reading a netlist without the filter and one without its .ends")
    with pytest.raises(BenchError, match="not in the netlist"):
        bm.subckt_cards(".subckt other A B\nR1 A B 1k\n.ends\n", "loopfilter")
    with pytest.raises(BenchError, match="no .ends"):
        bm.subckt_cards(".subckt loopfilter CP VTUNE HOLD VMID VSS\nR1 CP VTUNE 1k\n", "loopfilter")
    with pytest.raises(BenchError, match="missing"):
        bm.netlist_text(tmp_path / "absent.spice")


def test_netlist_includes_are_followed(tmp_path):
    print("reading a netlist through two includes")
    (tmp_path / "inner.sp").write_text(".subckt loopfilter CP VTUNE HOLD VMID VSS\n.ends\n")
    (tmp_path / "middle.sp").write_text(".include inner.sp\n")
    (tmp_path / "top.sp").write_text(f".include {tmp_path / 'middle.sp'}\n")
    assert ".subckt loopfilter" in bm.netlist_text(tmp_path / "top.sp")


def curve_of(parameters, trim=16):
    offsets = np.linspace(-1e-9, 1e-9, 21)
    return {"offsets_s": offsets, "charge_c": np.interp(offsets, parameters.pump_offset,
                                                         parameters.pump_charge), "trim": trim}


def test_pump_table_reads_each_side_current():
    print("reading a pump curve with 270 uA below zero and 300 uA above")
    offsets = np.linspace(-1e-9, 1e-9, 21)
    curve = {"offsets_s": offsets[::-1], "charge_c": np.where(offsets > 0, 300e-6, 270e-6)[::-1]
             * offsets[::-1], "trim": 20}
    sorted_offsets, charges, up, down, trim = bm.pump_table(curve)
    assert np.all(np.diff(sorted_offsets) > 0)
    assert (up, down, trim) == (pytest.approx(300e-6), pytest.approx(270e-6), 20)
    assert bm.departure_ps(curve) > 5


@pytest.mark.parametrize("change, message", [
    ({"charge_c": None}, "incomplete"),
    ({"trim": "x"}, "incomplete"),
    ({"charge_c": np.full(21, np.nan)}, "not finite"),
    ({"charge_c": np.zeros(20)}, "offsets"),
    ({"offsets_s": np.linspace(0, 1e-9, 21)}, "each side"),
])
def test_garbled_pump_curves_fail(change, message):
    print(f"reading a garbled pump curve ({message})")
    curve = curve_of(loop.nominal_parameters())
    for key, value in change.items():
        if value is None:
            del curve[key]
        else:
            curve[key] = value
    with pytest.raises(BenchError, match=message):
        bm.pump_table(curve)


class Corner:
    vdd = 1.8
    corner = "tt"


def test_band_fit_recovers_a_known_table():
    print("fitting 16 bands from three measured ones of the nominal table")
    nominal = loop.nominal_parameters()
    low, high = nominal.vmid - bm.TABLE_SWING, nominal.vmid + bm.TABLE_SWING
    measured = {band: ((low, high), (loop.oscillator_frequency(nominal, band, low),
                                     loop.oscillator_frequency(nominal, band, high)))
                for band in bm.TABLE_BANDS}
    grid, table = bm.fitted_table(Corner(), measured)
    for band in range(16):
        expected = loop.oscillator_frequency(nominal, band, nominal.vmid)
        fitted = np.interp(nominal.vmid, grid, table[band])
        assert fitted == pytest.approx(expected, rel=2e-3)


def test_band_fit_refuses_a_falling_gain():
    print("fitting bands whose gain is negative")
    measured = {0: ((0.65, 1.05), (2.30e9, 2.28e9)), 8: ((0.65, 1.05), (2.40e9, 2.42e9)),
                15: ((0.65, 1.05), (2.60e9, 2.63e9))}
    with pytest.raises(BenchError, match="gains"):
        bm.fitted_table(Corner(), measured)


def test_screening_takes_the_words_near_the_reference_multiple():
    print("choosing the screening words")
    screen = bm.screening_words(bm.frequency_words())
    assert len(screen) == 16
    assert all(abs(bm.word_frequency(*word) - 2.4e9) <= 1e6 for word in screen)


def test_spice_numbers_read_their_scale():
    print("reading SPICE values with scale letters")
    assert bm.spice_number("2n") == pytest.approx(2e-9)
    assert bm.spice_number("3.016") == pytest.approx(3.016)
    assert bm.spice_number("1meg") == pytest.approx(1e6)
    assert bm.spice_number("30fF") == pytest.approx(30e-15)
    with pytest.raises(BenchError, match="unreadable"):
        bm.spice_number("two")


class Netlisted:
    def __init__(self, path):
        self.netlist = path


def test_coil_and_pump_source_from_a_netlist(tmp_path):
    print("reading the coil and the pump's source from netlists")
    schematic = tmp_path / "cells.spice"
    schematic.write_text(f".include {ROOT / 'circuits' / 'coil.sp'}\n"
                         f".include {ROOT / 'circuits' / 'chargepump.sp'}\n")
    assert bm.coil_loss(Netlisted(schematic)) == (pytest.approx(2e-9), pytest.approx(3.016))
    assert bm.pump_source(Netlisted(schematic)) == "schematic"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* NGSPICE file created from chargepump.ext - technology: sky130A\n"
                         ".subckt chargepump VDD VSS\n.ends\n")
    assert bm.pump_source(Netlisted(extracted)) == "extracted layout"


def test_coil_without_its_loss_fails(tmp_path):
    print("reading a coil with no series resistor")
    path = tmp_path / "coil.spice"
    path.write_text(".subckt coil TP TN VSS\nL1 TP TN 2n\n.ends coil\n")
    with pytest.raises(BenchError, match="series resistor"):
        bm.coil_loss(Netlisted(path))


class FakeCorner:
    vdd = 1.8
    corner = "tt"

    def __init__(self, netlist):
        self.netlist = netlist


def test_worst_pump_curve_is_taken_in_either_order(tmp_path):
    print("building the spur table from a straight and a bent sample, in both orders")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {ROOT / 'circuits' / 'chargepump.sp'}\n")
    nominal = loop.nominal_parameters()
    straight = curve_of(nominal)
    bent = curve_of(asymmetric(nominal, 0.05))
    filter_values = {name: getattr(nominal, name) for name in ("r1", "c1", "c2", "r3", "c3")}
    table = (nominal.band_vtune, nominal.band_frequency)
    words = [(24, 328), (24, 6554)]
    moduli = {word: bm.word_moduli(*word) for word in words}
    for samples in ([("seed 1", straight), ("seed 2", bent)], [("seed 1", bent), ("seed 2", straight)]):
        curves = [("nominal", straight)] + samples
        label, source, rows, _, fitted = bm.spur_table(FakeCorner(netlist), curves, filter_values,
                                                       table, moduli, words)
        assert dict(samples)[label] is bent
        assert source == "schematic"
        assert [word for word, _ in rows] == words
        assert bm.worst(rows)[1].level_dbc > -45
        assert fitted.level_dbc > -45


def test_smoothing_keeps_the_bend_and_drops_the_scatter():
    print("fitting a curve bent at zero with 0.3 fC of scatter on its points")
    offsets = np.linspace(-1e-9, 1e-9, 21)
    true = np.where(offsets > 0, 300e-6, 270e-6) * offsets + 2e-6 * offsets ** 2 / 1e-9
    scatter = 0.3e-15 * np.random.default_rng(4).standard_normal(offsets.size)
    fine, fitted, residual = bm.smooth_curve(offsets, true + scatter)
    expected = np.where(fine > 0, 300e-6, 270e-6) * fine + 2e-6 * fine ** 2 / 1e-9
    assert np.max(np.abs(fitted - expected)) < 0.3e-15
    assert 0.15e-15 < residual < 0.4e-15
    slopes = np.diff(fitted) / np.diff(fine)
    middle = fine.size // 2
    assert slopes[middle - 2] == pytest.approx(270e-6, rel=0.03)
    assert slopes[middle + 2] == pytest.approx(300e-6, rel=0.03)


def test_smoothing_refuses_a_one_sided_curve():
    print("fitting a curve with two points below zero")
    offsets = np.linspace(-0.2e-9, 1e-9, 13)
    with pytest.raises(BenchError, match="each side"):
        bm.smooth_curve(offsets, 300e-6 * offsets)


def test_point_scatter_reads_as_spurs_and_the_fit_removes_it(near_integer_word):
    print("spur of a straight pump with 0.2 fC of point scatter, as measured and fitted")
    nint, frac, moduli = near_integer_word
    nominal = loop.nominal_parameters()
    offsets = np.linspace(-1e-9, 1e-9, 21)
    charges = 300e-6 * offsets + 0.2e-15 * np.random.default_rng(5).standard_normal(21)
    curve = {"offsets_s": offsets, "charge_c": charges, "trim": 16}
    filter_values = {name: getattr(nominal, name) for name in ("r1", "c1", "c2", "r3", "c3")}
    table = (nominal.band_vtune, nominal.band_frequency)
    measured = bm.model_parameters(FakeCorner(None), filter_values, table, curve, "measured")
    fitted = bm.model_parameters(FakeCorner(None), filter_values, table, curve, "fitted", smooth=True)
    raw_spur = bm.word_spur(measured, nint, frac, moduli)
    smooth_spur = bm.word_spur(fitted, nint, frac, moduli)
    assert raw_spur.line and raw_spur.level_dbc > -47
    assert smooth_spur.level_dbc < raw_spur.level_dbc - 4
