# Control logic RTL in Icarus

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import control_bench  # noqa: E402
import pump_scale  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the RTL cannot be checked")
    return path


def run_bench(folder, top, bench, *plusargs):
    image = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image),
               *map(str, RTL), str(bench)]
    print("compiling:", top)
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True,
                            text=True, cwd=folder, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_scale_table_matches_the_model(tmp_path):
    # every boundary word, its neighbours and both ends of the word range
    words = {23 << 16, (24 << 16) | 0xFFFF}
    for first, _ in pump_scale.BOUNDARIES:
        words.update(word for word in (first - 1, first, first + 1) if word >= 0)
    words = sorted(words)
    print(f"pump scale: {len(words)} words against model/pump_scale.py")
    (tmp_path / "words.txt").write_text("".join(f"{word}\n" for word in words))
    log = run_bench(tmp_path, "pump_scale_tb", ROOT / "tests" / "pump_scale_tb.sv",
                    f"+words={tmp_path / 'words.txt'}", f"+scales={tmp_path / 'scales.txt'}")
    assert f"pump_scale_tb: {len(words)} words" in log
    rows = [line.split() for line in (tmp_path / "scales.txt").read_text().splitlines()]
    assert len(rows) == len(words)
    for (word, scale), expected in zip(rows, words):
        assert int(word) == expected
        wanted = pump_scale.pump_scale(expected >> 16, expected & 0xFFFF)
        assert int(scale) == wanted, f"word {expected}: RTL S {scale}, model S {wanted}"


def test_registers_commit_nint_with_frac(tmp_path):
    print("registers: reset values, refused NINT, one-word commit, overrides")
    log = run_bench(tmp_path, "control_regs_tb", ROOT / "tests" / "control_regs_tb.sv")
    found = re.findall(r"^control_regs_tb: (\d+) errors$", log, re.M)
    assert found == ["0"], log


def test_reset_leaves_no_unknown_output(tmp_path):
    print("reset: whole top in Icarus, DIV stopped through the first reset")
    assert control_bench.reset_unknowns(tmp_path) == 0


def test_linear_mode_follows_lock(tmp_path):
    print("linear mode: LIN after lock, trim after the wait, PWIN mask, drops on loss and HOLD")
    log = run_bench(tmp_path, "control_linear_tb", ROOT / "tests" / "control_linear_tb.sv")
    found = re.findall(r"^control_linear_tb: (\d+) errors$", log, re.M)
    assert found == ["0"], log
    assert "LIN rises 7 cycles after the lock flag" in log
