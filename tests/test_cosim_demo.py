"""Cosim demo measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))
sys.path.insert(0, str(ROOT / "model"))
import requant  # noqa: E402
import run_demo  # noqa: E402
from loopmeasure import MeasurementError  # noqa: E402
from waves import VDD, stepped  # noqa: E402


# Cosim demo check

NINT, FRAC = 24, 6554
DELAY = 0.4e-9


def demo_record(delays=None, moduli=None, count=30):
    """Waves and log of the demo deck: clock edges at 2 + 10 k ns, reset released at 5.05 ns."""
    time = np.arange(0, 300e-9, 5e-12)
    edges = 2e-9 + 10e-9 * np.arange(count)
    clock = stepped(time, 0.0, [(e, VDD) for e in edges] + [(e + 5e-9, 0.0) for e in edges], 100e-12)
    reset = stepped(time, 0.0, [(5.05e-9, VDD)], 100e-12)
    if moduli is None:
        moduli = [NINT] + requant.moduli(NINT, FRAC, count)[1:]
    if delays is None:
        delays = [DELAY] * count

    # P follows each logged modulus after its delay, and the log lags the analog edge by 50 ps
    bits = []
    for bit in (3, 2, 1, 0):
        start = VDD * ((NINT - 16) >> bit & 1)
        changes = [(e + d, VDD * ((n - 16) >> bit & 1)) for e, d, n in zip(edges, delays, moduli)]
        bits.append(stepped(time, start, changes, 100e-12))
    log = [(round((e + 50e-12) * 1e12) * 1e-12, n) for e, n in zip(edges, moduli)]
    return time, clock, bits, reset, log


def run_check(record, nint=NINT):
    time, clock, bits, reset, log = record
    return run_demo.check(time, clock, bits, reset, log, VDD, nint, FRAC)


def test_demo_check_clean_run():
    print("checking a clean demo record with P moving 0.4 ns after each clock edge")
    record = demo_record()
    figures, failures = run_check(record)
    moduli = [n for _, n in record[4]]
    toggles = sum(bin((a - 16) ^ (b - 16)).count("1") for a, b in zip(moduli, moduli[1:]))
    assert failures == []
    assert (figures["logged_edges"], figures["clock_edges"]) == (30, 30)
    assert figures["p_transitions"] == toggles > 10
    assert figures["clock_to_p_min_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["clock_to_p_max_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["model_mismatches"] == 0


@pytest.mark.parametrize("order", ["early", "late"])
def test_demo_check_delay_extremes(order):
    print(f"checking a demo record with the 0.25 ns and 0.9 ns delays placed {order}")
    delays = [DELAY] * 30
    moduli = [NINT] + requant.moduli(NINT, FRAC, 30)[1:]
    changing = [k for k in range(1, 30) if moduli[k] != moduli[k - 1]]
    fast, slow = (changing[0], changing[1]) if order == "early" else (changing[-1], changing[-2])
    delays[fast], delays[slow] = 0.25e-9, 0.9e-9
    figures, failures = run_check(demo_record(delays))
    assert failures == []
    assert figures["clock_to_p_min_ns"] == pytest.approx(0.25, abs=1e-3)
    assert figures["clock_to_p_max_ns"] == pytest.approx(0.9, abs=1e-3)

    # A delay past the 1 ns limit must fail
    delays[slow] = 1.2e-9
    figures, failures = run_check(demo_record(delays))
    assert figures["clock_to_p_max_ns"] == pytest.approx(1.2, abs=1e-3)
    assert any("outside" in failure for failure in failures)


def test_demo_check_catches_wrong_words():
    print("checking demo records with P read in reverse, a wrong logged modulus and a wrong sequence")
    time, clock, bits, reset, log = demo_record()
    assert run_check((time, clock, bits[::-1], reset, log))[1]

    wrong = list(log)
    wrong[12] = (wrong[12][0], 31 if wrong[12][1] != 31 else 30)
    figures, failures = run_check((time, clock, bits, reset, wrong))
    assert any("P reads" in failure for failure in failures)
    assert figures["model_mismatches"] == 1

    moduli = [n for _, n in log]
    moduli[20] = 16 if moduli[20] != 16 else 17
    figures, failures = run_check(demo_record(moduli=moduli))
    assert figures["model_mismatches"] == 1 and failures

    assert run_check(demo_record(), nint=25)[1]


def test_demo_check_missing_inputs():
    print("checking demo records with a flat clock, no reset release and a short log")
    time, clock, bits, reset, log = demo_record()
    with pytest.raises(MeasurementError):
        run_check((time, np.zeros_like(time), bits, reset, log))
    with pytest.raises(MeasurementError):
        run_check((time, clock, bits, np.zeros_like(time), log))
    assert any("logged" in failure for failure in run_check((time, clock, bits, reset, log[:-1]))[1])
    assert any("reset release" in failure for failure in run_check((time, clock, bits, reset, log[:1]))[1])


def test_demo_crossings_both_directions():
    print("finding crossings of a 1 GHz triangle, both rising and falling")
    time = np.arange(0, 3e-9, 1e-12) + 0.3e-12
    triangle = 2 * np.abs((time / 1e-9) % 1 - 0.5) * VDD
    found = run_demo.crossings(time, triangle, VDD / 2)
    assert np.allclose(found, np.arange(6) * 0.5e-9 + 0.25e-9, atol=1e-15)
    slope = np.diff(triangle)[np.searchsorted(time, found[:2])]
    assert slope[0] < 0 < slope[1]


def test_demo_log_and_wave_files(tmp_path):
    print("reading demo logs and waves: good, missing, garbled, empty and short of columns")
    log = tmp_path / "requant2_moduli.log"
    log.write_text("# nint 24 frac 6554\n# time_ps modulus\n2050 24\n12050 25\n")
    entries = run_demo.read_log(log)
    assert [modulus for _, modulus in entries] == [24, 25]
    assert [moment for moment, _ in entries] == pytest.approx([2.05e-9, 12.05e-9])
    for text in ("2050 24\n12050\n", "2050 24\n12050 x\n", "# time_ps modulus\n", "2050 24\n12050 40\n"):
        log.write_text(text)
        with pytest.raises(MeasurementError):
            run_demo.read_log(log)
    with pytest.raises(MeasurementError):
        run_demo.read_log(tmp_path / "missing.log")

    waves = tmp_path / "cosim_demo.txt"
    np.savetxt(waves, np.arange(36.0).reshape(3, 12))
    assert run_demo.read_waves(waves).shape == (3, 12)
    np.savetxt(waves, np.arange(30.0).reshape(3, 10))
    with pytest.raises(MeasurementError):
        run_demo.read_waves(waves)
    waves.write_text("0 1\nerror\n")
    with pytest.raises(MeasurementError):
        run_demo.read_waves(waves)
    with pytest.raises(MeasurementError):
        run_demo.read_waves(tmp_path / "missing.txt")
