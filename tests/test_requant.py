# Requantizer RTL against its reference

import functools
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import requant  # noqa: E402

RTL = ROOT / "rtl" / "requant2.sv"
BENCH = ROOT / "tests" / "requant2_tb.sv"

WORDS = [(nint, frac) for nint in (23, 24) for frac in (6554, 1, 32768, 65535, 0)]
TRACE_CYCLES = 4096
PERIOD = 1 << 16

# The window starts once the words loaded at reset have left all 16 stages
WINDOW_START = 17


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the RTL cannot be checked")
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("requant2")
    image = folder / "requant2_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", "requant2_tb", "-o", str(image),
               str(RTL), str(BENCH)]
    print("compiling:", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    return folder, image


def run_rtl(bench, nint, frac, cycles, hold_from=-1, hold_to=-1):
    folder, image = bench
    trace = folder / f"trace_{nint}_{frac}_{hold_from}.txt"
    command = [tool("vvp"), "-n", str(image), f"+nint={nint}", f"+frac={frac}",
               f"+cycles={cycles}", f"+hold_from={hold_from}", f"+hold_to={hold_to}",
               f"+trace={trace}"]
    print("running:", " ".join(command[2:]))
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    values = trace.read_text().split()
    assert len(values) == cycles, f"trace has {len(values)} values, expected {cycles}"
    return values


@functools.lru_cache(maxsize=None)
def long_run(nint, frac):
    """Moduli and the stage potential at the window's two ends."""
    requantizer = requant.Requantizer(nint, frac)
    moduli = [requantizer.p + 16]
    for _ in range(WINDOW_START):
        moduli.append(requantizer.clock(nint, frac) + 16)
    start = requantizer.potential()
    for _ in range(PERIOD):
        moduli.append(requantizer.clock(nint, frac) + 16)
    end = requantizer.potential()
    return moduli, start, end


@pytest.mark.parametrize("nint,frac", WORDS)
def test_rtl_matches_model(bench, nint, frac):
    print(f"RTL against model: nint {nint}, frac {frac}, {TRACE_CYCLES} cycles")
    values = run_rtl(bench, nint, frac, TRACE_CYCLES)
    expected = requant.moduli(nint, frac, TRACE_CYCLES)
    for cycle, (value, modulus) in enumerate(zip(values, expected)):
        assert value != "x", f"P unknown at cycle {cycle}"
        assert int(value) + 16 == modulus, f"cycle {cycle}: RTL N {int(value) + 16}, model N {modulus}"


@pytest.mark.parametrize("nint,frac", [(23, 65535), (24, 0)])
def test_no_unknown_after_reset(bench, nint, frac):
    print(f"reset test: nint {nint}, frac {frac}, P known from reset on")
    values = run_rtl(bench, nint, frac, 64)
    assert "x" not in values, f"P unknown at cycle {values.index('x')}"
    assert int(values[0]) == nint - 16


def test_hold_parks_modulus_at_19(bench):
    nint, frac, first, last = 24, 6554, 100, 150
    print(f"hold from cycle {first} to {last}: P must read 3 there and follow the model elsewhere")
    values = run_rtl(bench, nint, frac, 300, first, last)
    expected = requant.moduli(nint, frac, 300)
    for cycle, value in enumerate(values):
        wanted = 3 if first <= cycle < last else expected[cycle] - 16
        assert int(value) == wanted, f"cycle {cycle}: P {value}, expected {wanted}"


@pytest.mark.parametrize("nint,frac", WORDS)
def test_modulus_range(nint, frac):
    print(f"range: nint {nint}, frac {frac}, {WINDOW_START + PERIOD + 1} cycles")
    moduli, _, _ = long_run(nint, frac)
    alpha = Fraction(frac, PERIOD)
    offsets = [modulus - nint for modulus in moduli]
    print(f"  N - Nint spans {min(offsets)}..{max(offsets)}")
    assert all(-4 <= offset <= 4 for offset in offsets)
    assert all(abs(offset - alpha) < 4 for offset in offsets)
    assert all(19 <= modulus <= 28 for modulus in moduli)


@pytest.mark.parametrize("nint,frac", WORDS)
def test_window_sum(nint, frac):
    # Over a window the sum is FRAC plus the drop of the stage potential, which is an integer
    # in -3..3 and is not always zero, so the test checks that identity exactly
    window = slice(WINDOW_START + 1, WINDOW_START + 1 + PERIOD)
    print(f"sum over cycles {window.start}..{window.stop - 1}: nint {nint}, frac {frac}")
    moduli, start, end = long_run(nint, frac)
    excess = sum(moduli[window]) - PERIOD * nint - frac
    print(f"  sum - 2^16 Nint - FRAC = {excess}, potential drop {start - end}")
    assert excess == start - end
    assert abs(excess) <= 3


def test_window_sum_exact_at_241_ghz():
    nint, frac = 24, 6554
    print(f"sum over cycles {WINDOW_START + 1}..{WINDOW_START + PERIOD}: exactly 2^16 (Nint + alpha)")
    moduli, _, _ = long_run(nint, frac)
    assert sum(moduli[WINDOW_START + 1:WINDOW_START + 1 + PERIOD]) == PERIOD * nint + frac


def test_lfsr_polynomial_is_primitive():
    # 2^127 - 1 is prime, so irreducibility is enough
    print("LFSR: x^127 + x^63 + 1 irreducible, seed nonzero")
    degree = requant.LFSR_BITS
    polynomial = (1 << degree) | (1 << requant.LFSR_TAP) | 1

    def multiply(a, b):
        product = 0
        while b:
            if b & 1:
                product ^= a
            b >>= 1
            a <<= 1
            if a >> degree:
                a ^= polynomial
        return product

    power = 2
    for _ in range(degree):
        power = multiply(power, power)
    assert power == 2
    assert requant.LFSR_SEED != 0


def test_lfsr_matches_serial_recurrence():
    print("LFSR: 48-bit step equals b[n] = b[n-127] ^ b[n-64]")
    state = requant.LFSR_SEED
    bits = [(state >> k) & 1 for k in range(requant.LFSR_BITS - 1, -1, -1)]
    for _ in range(5):
        state = requant.lfsr_advance(state)
        for _ in range(requant.BITS_PER_CYCLE):
            bits.append(bits[-127] ^ bits[-64])
        window = [(state >> k) & 1 for k in range(requant.LFSR_BITS - 1, -1, -1)]
        assert window == bits[-requant.LFSR_BITS:]
