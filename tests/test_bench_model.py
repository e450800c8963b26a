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


def tone(frequency, level_dbc, count=COUNT, noise=1e-18, seed=3):
    """Timing error carrying one line of a given level over white noise."""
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
    spur = bm.in_band_spur(tone(on_bin, -50.0, noise=20e-15), FOUT)
    assert spur.line
    assert spur.offset_hz == pytest.approx(on_bin)
    assert spur.level_dbc == pytest.approx(-50.0, abs=0.2)


def test_tone_twice_as_large_reads_6_db_higher():
    print("measuring lines of two amplitudes")
    on_bin = 100 * bm.FREF / COUNT
    small = bm.in_band_spur(tone(on_bin, -56.0), FOUT)
    large = bm.in_band_spur(2 * tone(on_bin, -56.0), FOUT)
    assert large.level_dbc - small.level_dbc == pytest.approx(6.02, abs=0.05)
    assert small.level_dbc == pytest.approx(-56.0, abs=0.05)


def test_the_larger_of_two_lines_is_reported_in_either_order():
    print("measuring lines of -48 and -55 dBc at 200 and 700 kHz, swapped")
    first, second = 262 * bm.FREF / COUNT, 918 * bm.FREF / COUNT
    for low, high in ((first, second), (second, first)):
        errors = tone(low, -48.0) + tone(high, -55.0, seed=4) + 1e-15 * np.random.default_rng(1).standard_normal(COUNT)
        spur = bm.in_band_spur(errors, FOUT)
        assert spur.offset_hz == pytest.approx(low)
        assert spur.level_dbc == pytest.approx(-48.0, abs=0.2)


def test_tone_out_of_band_is_not_an_in_band_line():
    print("measuring a line at 5 MHz, outside the band")
    errors = tone(5e6, -30.0, noise=5e-15)
    spur = bm.in_band_spur(errors, FOUT)
    assert not spur.line
    assert spur.level_dbc < -60


def test_noise_alone_reads_as_a_bound_not_a_line():
    print("measuring white timing noise alone")
    errors = np.random.default_rng(9).standard_normal(COUNT) * 50e-15
    spur = bm.in_band_spur(errors, FOUT)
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
    (np.zeros(COUNT), FOUT, "no power"),
])
def test_garbled_records_fail(errors, frequency, message):
    print(f"measuring a garbled record ({message})")
    with pytest.raises(BenchError, match=message):
        bm.in_band_spur(errors, frequency)


def test_garbled_bands_and_results_fail():
    print("searching an empty band and picking from empty results")
    with pytest.raises(BenchError, match="no peak"):
        bm.in_band_spur(tone(1e5, -50.0), FOUT, band=(60e6, 70e6))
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
    spur = bm.in_band_spur(errors, ratio * bm.FREF)

    # A square wave of one cycle peak to peak, through the closed loop
    frequency = bm.FREF / period
    kvco = loop.oscillator_gain(parameters, 8, state.vtune)
    gain = loop.open_loop_gain(parameters, frequency, kvco, ratio, 300e-6)
    closed = abs(gain / (1 + gain))
    amplitude = (2 / period) / np.sin(np.pi / period)
    expected = 20 * np.log10(np.pi * amplitude * closed)
    assert spur.line
    assert spur.offset_hz == pytest.approx(frequency)
    assert spur.level_dbc == pytest.approx(expected, abs=0.3)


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


def test_bend_residual_of_a_cubic_is_its_third_harmonic():
    print("sweeping a cubic curve with a sine: residual is the third harmonic")
    offsets = np.linspace(-2e-9, 2e-9, 4001)
    slope, cubic = 300e-6, 300e-6 / 1e-18
    charges = slope * offsets + cubic * offsets ** 3
    amplitude, count = 0.8e-9, 4096
    angle = 2 * np.pi * 7 * np.arange(count) / count
    residual, fitted = bm.bend_residual(amplitude * np.sin(angle), offsets, charges, 0.0)
    expected = -cubic * amplitude ** 3 / 4 * np.sin(3 * angle)
    assert fitted == pytest.approx(slope + 0.75 * cubic * amplitude ** 2, rel=1e-3)
    assert np.max(np.abs(residual - expected)) < 0.01 * np.max(np.abs(expected))

    # beyond the table the curve goes on at its end slopes
    residual, fitted = bm.bend_residual(np.linspace(-3e-9, 3e-9, 101), offsets[1800:2201],
                                        slope * offsets[1800:2201], 0.0)
    assert fitted == pytest.approx(slope)
    assert np.max(np.abs(residual)) < 1e-20


def test_bend_residual_refuses_a_falling_curve():
    print("sweeping a curve whose charge falls with the offset")
    offsets = np.linspace(-1e-9, 1e-9, 11)
    with pytest.raises(BenchError, match="slope"):
        bm.bend_residual(np.linspace(-0.5e-9, 0.5e-9, 64), offsets, -300e-6 * offsets, 0.0)


def test_estimate_follows_the_model_and_doubles_with_the_bend(near_integer_word):
    print("estimated and modelled spur of a kinked linear-mode curve, kink 2.5 and 5 %")
    nint, frac, moduli = near_integer_word
    levels = []
    for kink in (0.025, 0.05):
        bent = bm.model_parameters(Corner(), nominal_filter(), nominal_table(),
                                   linear_curve(kink=kink), "kinked", mode=bm.LINEAR)
        estimate = bm.spur_estimate(bent, nint, frac, moduli, linear=True)
        modelled = bm.word_spur(bent, nint, frac, moduli, linear=True)
        assert estimate.line and modelled.line
        assert estimate.offset_hz == pytest.approx(modelled.offset_hz)
        assert estimate.level_dbc == pytest.approx(modelled.level_dbc, abs=1.0)
        levels.append(estimate.level_dbc)
    assert levels[1] - levels[0] == pytest.approx(6.0, abs=0.5)

    straight = bm.model_parameters(Corner(), nominal_filter(), nominal_table(),
                                   linear_curve(ratio=1.1), "straight", mode=bm.LINEAR)
    assert bm.spur_estimate(straight, nint, frac, moduli, linear=True).level_dbc < -100


def test_estimate_refuses_short_moduli(near_integer_word):
    print("estimating a word with a short modulus sequence")
    nint, frac, moduli = near_integer_word
    with pytest.raises(BenchError, match="moduli"):
        bm.spur_estimate(loop.nominal_parameters(), nint, frac, moduli[:50000])


# Block figures into the model

def test_filter_elements_are_placed_from_the_schematic():
    print("sorting the loop filter's elements by the nodes they join")
    cards = bm.subckt_cards((ROOT / "circuits" / "loopfilter.sp").read_text(), "loopfilter")
    places = bm.filter_elements(cards)
    names = {place: sorted(element.name for element in elements) for place, elements in places.items()}
    assert names == {"C2": ["CwCP", "XC2"], "R1": ["XR1"], "C1": ["XC1"], "R3": ["XR3"],
                     "C3": ["CwVTUNE"]}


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
    assert bm.departure_ps(sorted_offsets, charges) > 5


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
    print("fitting 16 bands from three centres and one gain of the nominal table")
    nominal = loop.nominal_parameters()
    centres = {band: loop.oscillator_frequency(nominal, band, nominal.vmid) for band in (0, 8, 15)}
    gain = loop.oscillator_gain(nominal, bm.GAIN_BAND, nominal.vmid)
    grid, table = bm.fitted_table(Corner(), centres, gain)
    for band in range(16):
        expected = loop.oscillator_frequency(nominal, band, nominal.vmid)
        fitted = np.interp(nominal.vmid, grid, table[band])
        assert fitted == pytest.approx(expected, rel=2e-3)
        slope = np.interp(nominal.vmid + 0.05, grid, table[band]) - np.interp(nominal.vmid - 0.05, grid, table[band])
        assert slope / 0.1 == pytest.approx(loop.oscillator_gain(nominal, band, nominal.vmid), rel=0.02)


@pytest.mark.parametrize("centres, gain, message", [
    ({0: 2.30e9, 8: 2.40e9, 15: 2.60e9}, -20e6, "gain"),
    ({0: 2.30e9, 8: 2.28e9, 15: 2.60e9}, 80e6, "centres"),
    ({0: 2.30e9, 15: 2.60e9}, 80e6, "three centres"),
    ({0: 2.30e9, 8: 2.40e9, 15: 2.60e9}, float("nan"), "gain"),
])
def test_band_fit_refuses_garbled_bands(centres, gain, message):
    print(f"fitting bands with {message} garbled")
    with pytest.raises(BenchError, match=message):
        bm.fitted_table(Corner(), centres, gain)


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
    for header in ("* chargepump, extracted by Magic", "* chargepump, extracted by the project"):
        extracted.write_text(f"{header}\n.subckt chargepump VDD VSS\n.ends\n")
        assert bm.pump_source(Netlisted(extracted)) == "extracted layout"
    extracted.write_text("* pfd, extracted by Magic\n.subckt pfd VDD VSS\n.ends\n* chargepump\n")
    assert bm.pump_source(Netlisted(extracted)) == "schematic"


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
        result = bm.spur_table(FakeCorner(netlist), curves, filter_values, table, moduli, words,
                               bm.TRISTATE, fitted=True)
        assert dict(samples)[result.label] is bent
        assert result.source == "schematic"
        assert [word for word, _ in result.rows] == words
        assert bm.worst(result.rows)[1].level_dbc > -45
        assert result.fitted.level_dbc > -45
        assert bm.spur_figures(result, "frac_spur")["frac_spur_sample"] == int(result.label[-1])


def linear_curve(slope=300e-6, ratio=1.0, delay=3e-9, bend=0.0, kink=0.0, trim=16):
    """A linear-mode curve over -D..0: Iup (x + D) + Idn x with Iup/Idn = ratio, plus bends."""
    offsets = np.linspace(-delay, 0.0, 21)
    down = slope / (1 + ratio)
    charges = ratio * down * (offsets + delay) + down * offsets
    centre = -ratio * delay / (1 + ratio)
    charges = charges + bend * slope * ((offsets - centre) / 1e-9) ** 2 * 1e-9
    charges = charges + kink * slope * np.maximum(offsets - centre, 0.0)
    return {"offsets_s": offsets, "charge_c": charges, "trim": trim, "centre_s": -delay / 2}


def test_linear_curve_reads_its_slope_delay_and_lock_point():
    print("reading a linear-mode curve with its up current 10 % strong")
    offsets, charges, slope, trim, delay, centre = bm.linear_table(linear_curve(ratio=1.1, trim=19))
    assert (slope, trim, delay, centre) == (pytest.approx(300e-6), 19, pytest.approx(3e-9),
                                            pytest.approx(-1.5e-9))
    given = dict(linear_curve(), linear_delay_s=3.4e-9)
    assert bm.linear_table(given)[4] == pytest.approx(3.4e-9)
    assert bm.lock_offset(offsets, charges) == pytest.approx(-1.1 * 3e-9 / 2.1, abs=1e-15)
    assert bm.departure_ps(offsets, charges) < 0.01
    bent = linear_curve(bend=0.02)
    assert bm.departure_ps(*bm.linear_table(bent)[:2]) == pytest.approx(
        2 / 3 * 0.02 * 1.05 ** 2 * 1e3, rel=0.1)


def test_five_point_linear_curve_is_enough_and_four_are_not():
    print("reading a linear-mode curve of five points about its lock point, then of four")
    curve = linear_curve(ratio=1.1)
    keep = np.argsort(np.abs(curve["offsets_s"] + 1.1 * 3e-9 / 2.1))[:5]
    short = dict(curve, offsets_s=curve["offsets_s"][keep], charge_c=curve["charge_c"][keep])
    assert bm.linear_table(short)[2] == pytest.approx(300e-6)
    assert "slope 300.0 uA" in bm.curve_summary(short, bm.LINEAR)
    keep = keep[:4]
    shorter = dict(curve, offsets_s=curve["offsets_s"][keep], charge_c=curve["charge_c"][keep])
    with pytest.raises(BenchError, match="offsets"):
        bm.linear_table(shorter)


@pytest.mark.parametrize("change, message", [
    ({"centre_s": None}, "threshold"),
    ({"centre_s": -3.5e-9}, "out of range"),
    ({"linear_delay_s": 2e-9, "centre_s": -2.5e-9}, "outside the window"),
    ({"charge_c": -linear_curve()["charge_c"]}, "slope|cross"),
    ({"charge_c": np.full(21, 1e-13)}, "slope|cross"),
])
def test_garbled_linear_curves_fail(change, message):
    print(f"reading a garbled linear-mode curve ({message})")
    curve = linear_curve()
    for key, value in change.items():
        if value is None:
            del curve[key]
        else:
            curve[key] = value
    with pytest.raises(BenchError, match=message):
        parameters = bm.model_parameters(Corner(), nominal_filter(), nominal_table(), curve,
                                         "garbled", mode=bm.LINEAR)
        bm.lock_offset(parameters.linear_offset, parameters.linear_charge)


def nominal_filter():
    nominal = loop.nominal_parameters()
    return {name: getattr(nominal, name) for name in ("r1", "c1", "c2", "r3", "c3")}


def nominal_table():
    nominal = loop.nominal_parameters()
    return nominal.band_vtune, nominal.band_frequency


def test_linear_curve_makes_linear_parameters():
    print("building model parameters from a linear-mode curve")
    parameters = bm.model_parameters(Corner(), nominal_filter(), nominal_table(),
                                     linear_curve(ratio=1.1, trim=12), "linear", mode=bm.LINEAR)
    assert parameters.has_linear
    assert parameters.linear_delay == pytest.approx(3e-9)
    assert parameters.linear_code == 12
    assert parameters.linear_threshold == pytest.approx(-1.5e-9)
    assert sum(parameters.linear_currents) == pytest.approx(300e-6)
    state = loop.settled_state(parameters, 8, 24, trim=12, linear=True)
    assert state.offset == pytest.approx(-1.1 * 3e-9 / 2.1, abs=0.1e-12)


def test_linear_mode_leaves_mismatch_without_a_spur(near_integer_word):
    print("spur of the word 500 kHz above 2.40 GHz: 10 % mismatch in each mode, then bends")
    nint, frac, moduli = near_integer_word
    linear = bm.model_parameters(Corner(), nominal_filter(), nominal_table(),
                                 linear_curve(ratio=1.1), "linear", mode=bm.LINEAR)
    spur = bm.word_spur(linear, nint, frac, moduli, linear=True)
    tristate = bm.word_spur(asymmetric(loop.nominal_parameters(), 0.1), nint, frac, moduli)
    assert spur.level_dbc < -50
    assert tristate.line and tristate.level_dbc > -42

    # SR2 keeps the powers of t free of tones, so a square bend stays quiet and a kink does not
    for bend, kink, loud in ((0.05, 0.0, False), (0.0, 0.05, True)):
        bent = bm.model_parameters(Corner(), nominal_filter(), nominal_table(),
                                   linear_curve(bend=bend, kink=kink), "bent", mode=bm.LINEAR)
        curved = bm.word_spur(bent, nint, frac, moduli, linear=True)
        assert curved.line == loud
        assert (curved.level_dbc > -45) == loud


def test_worst_linear_sample_is_taken_in_either_order(tmp_path):
    print("building the linear-mode spur table from a straight and a bent sample, in both orders")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {ROOT / 'circuits' / 'chargepump.sp'}\n")
    straight, slight, bent = linear_curve(ratio=1.05), linear_curve(kink=0.02), linear_curve(kink=0.05)
    words = [(24, 328)]
    moduli = {word: bm.word_moduli(*word) for word in words}
    for samples in ([("seed 3", straight), ("seed 4", slight), ("seed 5", bent)],
                    [("seed 3", bent), ("seed 4", slight), ("seed 5", straight)]):
        result = bm.spur_table(FakeCorner(netlist), [("nominal", straight)] + samples, nominal_filter(),
                               nominal_table(), moduli, words, bm.LINEAR)
        assert dict(samples)[result.label] is bent
        assert result.mode == bm.LINEAR
        assert len(result.screened) == bm.CANDIDATES
        assert result.fitted is None
        assert "frac_spur_fitted_dbc" not in bm.spur_figures(result, "frac_spur")

    # a bent nominal curve is never the worst beside samples, but stands alone without them
    result = bm.spur_table(FakeCorner(netlist), [("nominal", bent), ("seed 1", straight)],
                           nominal_filter(), nominal_table(), moduli, words, bm.LINEAR)
    assert result.label == "seed 1"
    alone = bm.spur_table(FakeCorner(netlist), [("nominal", bent)], nominal_filter(), nominal_table(),
                          moduli, words, bm.LINEAR)
    assert alone.label == "nominal"
    assert bm.spur_figures(alone, "frac_spur")["frac_spur_sample"] == 0
    assert bm.spur_figures(alone, "frac_spur")["frac_spur_dbc"] > -45
    with pytest.raises(BenchError, match="no pump curve"):
        bm.spur_table(FakeCorner(netlist), [], nominal_filter(), nominal_table(), moduli, words,
                      bm.LINEAR)


class FakePump:
    def __init__(self, with_mode):
        self.calls = []
        if with_mode:
            self.post_trim_curve = lambda context, header, mode, curve_offsets=None: \
                self.calls.append((mode, curve_offsets)) or {"mode": mode}
        else:
            self.post_trim_curve = lambda context, header: self.calls.append(None) or {}


def test_pump_curve_asks_for_the_mode(monkeypatch):
    print("asking a pump bench with and without a mode for the linear-mode curve")
    pump = FakePump(True)
    monkeypatch.setitem(sys.modules, "bench_pump", pump)
    assert bm.pump_curve(None, None, bm.LINEAR) == {"mode": bm.LINEAR}
    bm.pump_curve(None, None, bm.LINEAR, bm.CI_CURVE_OFFSETS)
    assert pump.calls[0] == (bm.LINEAR, None)
    assert pump.calls[1][1] is bm.CI_CURVE_OFFSETS
    old = FakePump(False)
    monkeypatch.setitem(sys.modules, "bench_pump", old)
    assert bm.pump_curve(None, None, bm.TRISTATE) == {}
    with pytest.raises(BenchError, match="no mode"):
        bm.pump_curve(None, None, bm.LINEAR)


def test_instances_are_wired_by_port_name(tmp_path):
    print("wiring a cell by its port names, then one with a port left over")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell A LIN B\n.ends cell\n")
    context = Netlisted(netlist)
    assert bm.instance(context, "cell", "X1", {"a": "n1", "b": "n2", "lin": "0"}) == "X1 n1 0 n2 cell"
    assert bm.has_port(context, "cell", "LIN")
    assert not bm.has_port(context, "cell", "HOLD")
    with pytest.raises(BenchError, match="LIN"):
        bm.instance(context, "cell", "X1", {"A": "n1", "B": "n2"})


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


# Jitter budget

def flat_sources(up=1e-24, down=1e-24, both=2e-24):
    grid = np.geomspace(1e3, 1e10, 71)
    offsets = bm.noise.log_grid((bm.SPECTRUM_FROM, bm.noise.BAND_HZ[1]))
    pump = {"both": (grid, np.full(grid.size, both)), "up_linear": (grid, np.full(grid.size, up)),
            "down_linear": (grid, np.full(grid.size, down))}
    return bm.NoiseSources(offsets, np.full(offsets.size, 1e-16), pump, 1e-15, 300.0)


def halved(delay):
    """Nominal parameters whose linear curve has the slope of one current, as the pump halves both."""
    nominal = loop.nominal_parameters()
    offsets = np.linspace(-delay, 0.0, 31)
    return dataclasses.replace(nominal, linear_offset=offsets, linear_charge=300e-6 * (offsets + delay / 2),
                               linear_delay=delay)


def test_linear_pump_noise_follows_the_time_each_switch_conducts():
    print("pump jitter with LIN high for D of 3 and 1 ns, and with the up switch twice as noisy")
    sources = flat_sources()
    wide, _, _ = bm.loop_budget(halved(3e-9), sources, bm.LINEAR)
    narrow, _, _ = bm.loop_budget(halved(1e-9), sources, bm.LINEAR)
    overlap = loop.nominal_parameters().overlap
    assert wide["pump"] / narrow["pump"] == pytest.approx(
        np.sqrt((3e-9 + 2 * overlap) / (1e-9 + 2 * overlap)), rel=0.01)
    noisy, _, _ = bm.loop_budget(halved(3e-9), flat_sources(up=2e-24), bm.LINEAR)
    assert noisy["pump"] / wide["pump"] == pytest.approx(np.sqrt(1.5), rel=0.01)
    assert wide["total"] == pytest.approx(np.sqrt(sum(value ** 2 for key, value in wide.items()
                                                      if key != "total")))


def test_tristate_pump_noise_is_far_below_the_linear_one():
    print("pump jitter of one loop with LIN low and LIN high")
    parameters = halved(3e-9)
    linear, _, _ = bm.loop_budget(parameters, flat_sources(), bm.LINEAR)
    tristate, _, _ = bm.loop_budget(parameters, flat_sources(), bm.TRISTATE)
    assert 1.5 < linear["pump"] / tristate["pump"] < 3.5
