"""Parallel devices of an extraction merged"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge_parallel import NetlistError, merge, number  # noqa: E402

HEAD = [".subckt top A B VDD VSS\n"]
TAIL = [".ends\n"]


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_two_parallel_units_become_one_of_two():
    lines = HEAD + [
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15\n",
        "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.58 ps=4.58 w=1 l=0.15\n",
        "C0 A VSS 1f\n",
    ] + TAIL
    merged, groups = merge(lines)
    assert groups == 1
    assert devices(merged) == ["X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=1 l=0.15 m=2 mult=2\n"]
    assert "C0 A VSS 1f\n" in merged


def test_swapped_drain_and_source_merge_with_their_areas():
    lines = HEAD + [
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=3 ps=30 w=1 l=0.15\n",
        "X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=1 ps=10 w=1 l=0.15\n",
    ] + TAIL
    merged, groups = merge(lines)
    assert groups == 1
    (line,) = devices(merged)
    assert "ad=1 pd=10 as=3 ps=30" in line and line.endswith("m=2 mult=2\n")


def test_different_sizes_or_nets_stay_apart():
    lines = HEAD + [
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
        "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n",
        "X2 A H B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
        "X3 A G B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n",
    ] + TAIL
    merged, groups = merge(lines)
    assert groups == 4
    assert not any("m=" in line or "mult=" in line for line in devices(merged))


def test_existing_multiplier_adds_up():
    lines = HEAD + [
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 as=1 w=1 l=1 m=3\n",
        "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=2 as=2 w=1 l=1\n",
    ] + TAIL
    (line,) = devices(merge(lines)[0])
    assert line.endswith("m=4 mult=4\n")
    assert "ad=1.25" in line


def test_units_with_mult_add_up_and_a_disagreeing_mult_fails():
    lines = HEAD + [
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 mult=3\n",
        "X1 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    ] + TAIL
    (line,) = devices(merge(lines)[0])
    assert line.endswith("w=1 l=1 m=4 mult=4\n")
    with pytest.raises(NetlistError):
        merge(HEAD + ["X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 mult=1\n"] + TAIL)


def test_parallel_capacitors_merge_but_not_across_plates():
    lines = HEAD + [
        "X0 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n",
        "X1 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n",
        "X2 VSS A sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n",
    ] + TAIL
    merged, groups = merge(lines)
    assert groups == 2
    assert devices(merged)[0].endswith("m=2 mult=2\n")


def test_spice_suffixes():
    assert number("4.3171k", "") == pytest.approx(4317.1)
    assert number("2meg", "") == pytest.approx(2e6)
    assert number("5m", "") == pytest.approx(5e-3)
    assert number("1.5e-3", "") == pytest.approx(1.5e-3)


@pytest.mark.parametrize("line", [
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=abc\n",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1x w=1 l=1\n",
    "X0 A G sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    "X0 sky130_fd_pr__nfet_01v8\n",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 w= l=1\n",
])
def test_garbled_device_fails(line):
    lines = HEAD + [line, line] + TAIL
    with pytest.raises(NetlistError):
        merge(lines)


def test_command_line_refuses_a_missing_or_empty_netlist(tmp_path):
    script = ROOT / "layout" / "merge_parallel.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(script), str(empty), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no subcircuit" in result.stderr


def test_command_line_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("".join(HEAD + ["X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"] * 3 + TAIL))
    out = tmp_path / "merged.spice"
    script = ROOT / "layout" / "merge_parallel.py"
    result = subprocess.run([sys.executable, str(script), str(source), str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "3 devices written as 1" in result.stdout
    assert out.read_text().count(" m=3 mult=3") == 1
