"""Control logic closed around the loop model"""
import dataclasses
import gc
import json
import math
import os
import pickle
import sys
import time
import traceback
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import FallingEdge

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
for path in (str(HERE), str(ROOT / "model")):
    if path not in sys.path:
        sys.path.insert(0, path)

import loop  # noqa: E402
import measure  # noqa: E402
import plant  # noqa: E402
import requant  # noqa: E402

PERIOD_PS = 10000
REF_DELAY_PS = 2000
HALF_PS = PERIOD_PS // 2
ARBITER_PS = 50
WORD_UNIT = 1 << 16
SPARE = 6554

# registers
CTRL, NINT, FRAC, BAND, TRIM, ICP, STATUS = range(7)
LOCKED, LOST, CAL_DONE, CAL_FAIL, TRIM_DONE, WORD_ERROR, LINEAR = (1 << bit for bit in range(7))
# CTRL at reset: enable, calibration, relock, order 2, linear mode, phase step of 4
CTRL_RESET = 0x137
CTRL_LINEAR = 1 << 5
PHASE_STEPS = 4

# Cycles from the lock flag to LIN, from LIN to the trim's start, and of the lock
# detector's PWIN mask, all REFCK cycles
LIN_CYCLES = 7
LINEAR_SETTLE_CYCLES = 512
SWITCH_MASK = 64
# The sweep judges VTUNE this many cycles after LIN. With the divider's phase step the
# phase error settles within 128 cycles of the switch, and the last 100 cycles are judged.
SWEEP_SETTLE_CYCLES = 256
# The short trim case watches 0.12 ms after trim_done. A trim that started again there
# would make its first decision about 10000 cycles later, and the line search needs at
# least 8000 cycles to resolve 150 to 250 kHz.
AFTER_TRIM_CYCLES = 12000
# PWIN reaches the lock detector through two flops
PWIN_LATENCY = 2
# Move of the oscillator's phase at the switch against the model's. The loop still carries
# up to 60 ps of its acquisition tail when LIN rises, and a missing phase step reads 1.6 ns.
SHIFT_TOLERANCE = 100e-12


def word_of(frequency, fref=100e6):
    return int(round(frequency / fref * WORD_UNIT))


class Harness:
    """Drives control_harness: one model step and one schedule each reference cycle."""

    def __init__(self, dut, parameters):
        self.dut = dut
        self.base = parameters
        self.limited = plant.window_limited(parameters)
        self.fref = parameters.fref

        # look the per-cycle handles up once
        self.status_signal = dut.status
        self.schedule_signal = dut.schedule
        self.falling = FallingEdge(dut.ref_clock)

    async def begin(self, frequency=None, skew_ps=0, parameters=None, state=None):
        """Reset the logic with DIV stopped, then start the model at REF edge 0."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.bus_write.value = 0
        dut.bus_address.value = STATUS
        dut.ref_delay_ps.value = REF_DELAY_PS
        dut.refck_delay_ps.value = REF_DELAY_PS + skew_ps
        for _ in range(4):
            await FallingEdge(dut.ref_clock)
        dut.rst_n.value = 1

        self.parameters = parameters or self.limited
        self.plant = plant.Plant(self.parameters, state or loop.State(0.0, 0.0, 0.0), 8)
        self.hold_parameters = self.plant.parameters
        self.closed_parameters = self.plant.parameters
        self.active = None
        self.force_scale = None
        self.force_band = None
        self.fixed_div = None
        self.read_word = False
        self.writes = []
        self.writing = False
        self.cycle = 0
        self.start_ps = self._now_ps() + HALF_PS
        self.word = (24 << 16) | 6554
        self.pending_nint = 24
        self.saved = None
        self.pending_fix = None
        self.last_edge = None

        self.hold, self.lin, self.locked, self.band, self.trim, self.scale = [], [], [], [], [], []
        self.flags, self.vtune, self.vtune_mean, self.frequency = [], [], [], []
        self.early, self.pwin = [], []
        self.edge_time, self.edge_modulus, self.edge_ratio, self.edge_hold = [], [], [], []
        self.edge_cycle = []
        self.last_flags = 0
        if frequency is not None:
            self.set_word(word_of(frequency, self.fref))

    def _now_ps(self):
        return cocotb.utils.get_sim_time("ps")

    def write(self, address, data):
        self.writes.append((address, data))

    def set_word(self, word):
        """NINT into its shadow, then FRAC, which commits both."""
        self.write(NINT, word >> 16)
        self.write(FRAC, word & 0xFFFF)

    async def run(self, cycles, until=None):
        """Run up to cycles reference cycles, or until until(self) holds after one."""
        for _ in range(cycles):
            await self._cycle()
            if until is not None and until(self):
                return True
        return until is None

    async def _cycle(self):
        dut = self.dut
        status = int(self.status_signal.value)

        # P is unknown until DIV has clocked the requantizer out of its reset
        if self.cycle % 256 == 8:
            fields = {name: getattr(dut, name).value
                      for name in ("p_before", "p", "hold", "lin", "locked", "band", "trim",
                                   "scale")}
            if not all(value.is_resolvable for value in fields.values()):
                raise plant.PlantError(f"logic outputs unknown in cycle {self.cycle}: "
                                       f"{ {name: str(value) for name, value in fields.items()} }")

            # the trim's sample count must stay equal to the requantizer's own
            counts = (dut.logic_top.modulator.count.value, dut.logic_top.reference.position.value)
            if str(counts[0]) != str(counts[1]):
                raise plant.PlantError(f"sample counts differ in cycle {self.cycle}: "
                                       f"requantizer {counts[0]}, trim {counts[1]}")

        flags = status & 0x7F
        scale = (status >> 7) & 0x7
        trim = (status >> 10) & 0x1F
        band = (status >> 15) & 0xF
        locked = (status >> 19) & 1
        hold = (status >> 20) & 1
        p_now = (status >> 21) & 0xF
        p_before = (status >> 25) & 0xF
        lin = (status >> 29) & 1

        # STATUS reads back only while no write is on the bus
        if self.writing:
            dut.bus_write.value = 0
            dut.bus_address.value = STATUS
            self.writing = False
            flags = self.last_flags
        # the registers leave reset two REFCK edges after rst_n
        if self.writes and self.cycle >= 4:
            address, data = self.writes.pop(0)
            dut.bus_address.value = address
            dut.bus_write_data.value = data
            dut.bus_write.value = 1
            self.writing = True
            if address == FRAC and (self.pending_nint in (23, 24)):
                self.word = (self.pending_nint << 16) | data
            if address == NINT:
                self.pending_nint = data
        self.last_flags = flags

        ratio = self.word / WORD_UNIT
        if self.read_word:
            ratio = int(dut.logic_top.modulator_word.value) / WORD_UNIT

        # Redo the last cycle when its second edge was fed a guessed modulus
        if self.pending_fix is not None:
            saved, arguments, edges = self.pending_fix
            self.pending_fix = None
            if arguments[5] != p_before + 16:
                self.plant.restore(saved)
                arguments = arguments[:5] + (p_before + 16,) + arguments[6:]
                redo = self.plant.step(*arguments)
                if not np.allclose(redo.div_times, edges, rtol=0, atol=1e-15):
                    raise plant.PlantError("a redone cycle moved its DIV edges")
                self.edge_modulus[-1] = p_before + 16

        if self.fixed_div is not None:
            self._fixed_cycle()
        else:
            self._model_cycle(band, hold, lin, trim, scale, p_now, ratio)

        if hold and lin:
            raise plant.PlantError(f"LIN high while HOLD is asserted in cycle {self.cycle}")
        self.hold.append(hold)
        self.lin.append(lin)
        self.locked.append(locked)
        self.band.append(band)
        self.trim.append(trim)
        self.scale.append(scale)
        self.flags.append(flags)
        self.cycle += 1
        await self.falling

    def _model_cycle(self, band, hold, lin, trim, scale, p_now, ratio):
        model_band = band if self.force_band is None else self.force_band
        model_scale = scale if self.force_scale is None else self.force_scale
        wanted = self.hold_parameters if hold else self.closed_parameters
        if wanted is not self.active:
            self.plant.use(wanted)
            self.active = wanted

        # feed each edge the P registered one edge before it
        first = p_now + 16
        arguments = (model_band, bool(hold), trim, model_scale, first, first, bool(lin))
        saved = self.plant.snapshot()
        step = self.plant.step(*arguments)
        edges = step.div_times
        if len(edges) == 2 and not hold:
            self.pending_fix = (saved, arguments, edges)

        wake_ps = self.start_ps + self.cycle * PERIOD_PS - HALF_PS
        word = 0
        for index, edge in enumerate(edges):
            delay = int(round(edge * 1e12 + self.start_ps - wake_ps))
            delay = min(max(delay, 1), PERIOD_PS - 1)
            word |= delay << (3 + 14 * index)
            self.edge_time.append(edge)
            self.edge_modulus.append(19 if hold else first)
            self.edge_ratio.append(ratio)
            self.edge_hold.append(bool(hold))
            self.edge_cycle.append(self.cycle)
        if not math.isnan(step.offset):
            # a linear-mode pair ends at the later of REF and DIV + D
            late = step.offset + self.plant.parameters.linear_delay if lin else step.offset
            decided = HALF_PS + max(late, 0.0) * 1e12 + ARBITER_PS
            level = (min(int(round(decided)), PERIOD_PS - 1) << 3
                     | 1 | step.early << 1 | step.pwin << 2)
            word |= level << 32
        word |= len(edges) << 1 | (self.cycle & 1)
        self.schedule_signal.value = word

        self.vtune.append(step.vtune)
        self.vtune_mean.append(step.vtune_mean)
        self.frequency.append(step.frequency)
        self.early.append(step.early)
        self.pwin.append(step.pwin)

    def _fixed_cycle(self):
        """DIV from a free-running source instead of the model."""
        period = 1.0 / self.fixed_div
        wake = (self.cycle - 0.5) / self.fref
        end = wake + 1 / self.fref
        if self.last_edge is None:
            self.last_edge = wake
        word = 0
        edges = 0
        wake_ps = self.start_ps + self.cycle * PERIOD_PS - HALF_PS
        while self.last_edge + period < end:
            self.last_edge += period
            delay = int(round(self.last_edge * 1e12 + self.start_ps - wake_ps))
            word |= min(max(delay, 1), PERIOD_PS - 1) << (3 + 14 * edges)
            edges += 1
        word |= edges << 1 | (self.cycle & 1)
        self.schedule_signal.value = word
        self.vtune.append(math.nan)
        self.vtune_mean.append(math.nan)
        self.frequency.append(math.nan)
        self.early.append(0)
        self.pwin.append(0)

    # records

    def save(self, name):
        """Keep the records of a run in the job's folder when CONTROL_RECORDS names one."""
        folder = os.environ.get("CONTROL_RECORDS")
        if not folder:
            return
        np.savez(Path(folder) / f"{name}.npz", hold=self.hold, lin=self.lin, locked=self.locked,
                 band=self.band,
                 trim=self.trim, scale=self.scale, flags=self.flags, vtune=self.vtune,
                 vtune_mean=self.vtune_mean, frequency=self.frequency, early=self.early,
                 pwin=self.pwin, edge_time=self.edge_time, edge_modulus=self.edge_modulus,
                 edge_ratio=self.edge_ratio, edge_hold=self.edge_hold, edge_cycle=self.edge_cycle)

    def flag(self, mask):
        return np.array([(value & mask) != 0 for value in self.flags], dtype=int)

    def phase_errors(self, first_cycle=0):
        """Oscillator timing error at each closed-loop DIV edge from first_cycle on."""
        cycles = np.asarray(self.edge_cycle)
        holds = np.asarray(self.edge_hold, dtype=bool)
        keep = (cycles >= first_cycle) & ~holds
        times = np.asarray(self.edge_time)[keep]
        errors = measure.phase_error(times, np.asarray(self.edge_modulus)[keep],
                                     np.asarray(self.edge_ratio)[keep], self.fref)
        return times, errors, cycles[keep]


def last_release(harness):
    """Cycle at which HOLD last fell."""
    holds = np.asarray(harness.hold)
    falls = np.flatnonzero(np.diff(holds) == -1) + 1
    return int(falls[-1]) if falls.size else None


def closed_means(harness, block=20, acquisition=100):
    """20-cycle means of VTUNE while the loop is closed, less the first 1 us after each release.

    The phase at loop closure is arbitrary, so the first pulses are up to a reference
    period wide and VTUNE dips or peaks for some 20 cycles whatever the landing.
    """
    holds = np.asarray(harness.hold, dtype=bool)
    means = np.asarray(harness.vtune_mean)
    usable = ~holds
    for release in np.flatnonzero(np.diff(holds.astype(int)) == -1) + 1:
        usable[release:release + acquisition] = False
    blocks = []
    for start in range(0, means.size - block + 1, block):
        if usable[start:start + block].all():
            blocks.append(means[start:start + block].mean())
    if not blocks:
        raise measure.MeasureError("no closed-loop stretch to judge VTUNE on")
    return np.asarray(blocks)


def block_means(values, block=20):
    values = np.asarray(values, dtype=float)
    count = values.size // block
    return values[:count * block].reshape(count, block).mean(axis=1)


def searches(harness, after=0):
    holds = np.asarray(harness.hold)
    return [int(index) for index in measure.rising_edges(holds) if index >= after]


# Cases

async def lock_time(dut, parameters, after=1000):
    """Lock from reset release with the default word, from the corrected phase error.

    The loop is judged at its final point, so a switch to the linear mode after the
    lock flag counts until the loop has settled there. The tri-state lock, judged on
    the cycles before LIN rises, is returned beside it.
    """
    harness = Harness(dut, parameters)
    await harness.begin(parameters=parameters)
    harness.locked_at = None

    def done(h):
        if h.locked[-1] and h.locked_at is None:
            h.locked_at = h.cycle
        return h.locked_at is not None and h.cycle > h.locked_at + after

    if not await harness.run(4000 + after, done):
        raise measure.MeasureError("the logic never flagged lock within 40 us")
    harness.save("lock_time")
    release = last_release(harness)
    times, errors, cycles = harness.phase_errors(release)
    index = measure.settle_index(errors, 50e-12)
    result = {"lock_us": times[index] * 1e6, "flag_us": harness.locked_at / harness.fref * 1e6,
              "release_us": release / harness.fref * 1e6, "band": harness.band[-1],
              "lin_us": None, "tristate_lock_us": None}
    switch = measure.first_rise(harness.lin, release)
    if switch is not None:
        before = cycles < switch
        result["lin_us"] = switch / harness.fref * 1e6
        # LIN may rise before the tri-state error settles, because the detector counts
        # clean cycles, not a settled phase; lock_us is judged after the switch anyway
        try:
            result["tristate_lock_us"] = times[measure.settle_index(errors[before], 50e-12)] * 1e6
        except measure.MeasureError:
            result["tristate_lock_us"] = None
    return result


async def case_hold_kept(dut, parameters):
    """R3: the pump stays parked after the search with the oscillator 29 MHz below target."""
    harness = Harness(dut, parameters)
    target = 2.35e9
    await harness.begin(target)
    await harness.run(3000, lambda h: h.cycle > 10 and h.hold[-1] == 0)
    band = harness.band[-1]
    offset = target - 29e6 - loop.oscillator_frequency(harness.limited, band, harness.limited.vmid)
    harness.closed_parameters = plant.shifted(harness.limited, offset)
    harness.force_scale = 0
    start = harness.cycle
    await harness.run(3000)
    locked = int(np.max(harness.locked[start:]))
    return {"passed": locked == 0, "band": band, "locked_cycles": int(np.sum(harness.locked[start:]))}


async def case_frac_rewrite(dut, parameters):
    """R3: locked at 2.35 GHz, FRAC rewritten for 2.39 GHz: lock drops, a search runs, lock returns."""
    harness = Harness(dut, parameters)
    await harness.begin(2.35e9)
    first = await harness.run(4000, lambda h: h.locked[-1] == 1)
    written = harness.cycle
    harness.set_word(word_of(2.39e9))
    dropped = await harness.run(200, lambda h: h.locked[-1] == 0)
    relocked = await harness.run(4000, lambda h: h.locked[-1] == 1)
    await harness.run(300)
    frequency = float(np.mean(harness.frequency[-100:]))
    vtune = float(np.mean(harness.vtune_mean[-100:]))
    low, high = harness.limited.window
    searched = len(searches(harness, written)) > 0
    passed = first and dropped and relocked and searched and abs(frequency - 2.39e9) < 0.5e6 \
        and low < vtune < high
    return {"passed": passed, "locked_first": first, "dropped": dropped, "searched": searched,
            "relocked": relocked, "frequency_ghz": frequency / 1e9, "vtune_v": vtune}


def far_band_target(parameters):
    """Target in the output range whose band one code off on the far side misses it most."""
    low, high = parameters.window
    best = None
    for frequency in np.arange(2.34e9, 2.46e9 + 1, 1e6):
        centres = [loop.oscillator_frequency(parameters, band, parameters.vmid)
                   for band in range(parameters.bands)]
        nearest = int(np.argmin(np.abs(np.array(centres) - frequency)))
        for other in (nearest - 1, nearest + 1):
            if not 0 <= other < parameters.bands:
                continue
            reach = (loop.oscillator_frequency(parameters, other, low),
                     loop.oscillator_frequency(parameters, other, high))
            gap = max(reach[0] - frequency, frequency - reach[1], 0.0)
            if best is None or gap > best[2]:
                best = (float(frequency), other, gap, nearest)
    return best


async def case_band_off(dut, parameters):
    """R3: BAND overridden one code off, on the far side of the target: never locked."""
    harness = Harness(dut, parameters)
    target, band, gap, nearest = far_band_target(harness.limited)
    await harness.begin(target)
    harness.write(BAND, (1 << 8) | band)
    await harness.run(3000, lambda h: h.cycle > 10 and h.hold[-1] == 0)
    start = harness.cycle
    await harness.run(3000)
    locked = int(np.max(harness.locked[start:]))
    passed = locked == 0 and gap >= 5e6 and harness.band[-1] == band
    harness.save("r3_band_off")
    return {"passed": passed, "target_ghz": target / 1e9, "band": band, "search_band": nearest,
            "gap_mhz": gap / 1e6, "band_applied": harness.band[-1],
            "locked_cycles": int(np.sum(harness.locked[start:]))}


async def trim_once(harness, frequency, skew_ps=0, control=None):
    """Lock at a frequency and trim; the cycles of lock and of trim_done, None where missed."""
    await harness.begin(frequency, skew_ps=skew_ps)
    if control is not None:
        harness.write(CTRL, control)
    if not await harness.run(5000, lambda h: h.locked[-1] == 1 and not h.writes):
        return None, None
    locked_at = harness.cycle
    if not await harness.run(40000, lambda h: h.flags[-1] & TRIM_DONE != 0):
        return locked_at, None
    return locked_at, harness.cycle


def switch_timing(harness, locked_at):
    return measure.switch_timing(harness.lin, harness.locked, harness.trim, locked_at - 1)


def switch_passed(timing):
    return (timing["held"] and timing["lin_cycles"] == LIN_CYCLES
            and timing["decision_cycles"] is not None
            and timing["decision_cycles"] > LINEAR_SETTLE_CYCLES)


async def case_trim(dut, parameters, frequency, full=False):
    """R4: trim once after lock, then T frozen, no line near 195 kHz above -55 dBc, T near the null.

    The trim runs with LIN high. The full run lasts 2 ms after lock; the short one stops
    AFTER_TRIM_CYCLES after trim_done.
    """
    harness = Harness(dut, parameters)
    locked_at, frozen = await trim_once(harness, frequency)
    if locked_at is None:
        return {"passed": False, "reason": "never locked"}
    if frozen is None:
        return {"passed": False, "reason": "trim never finished"}
    end = locked_at + 200000 if full else frozen + AFTER_TRIM_CYCLES
    await harness.run(end - harness.cycle)
    harness.save(f"r4_trim_{int(frequency / 1e7)}")
    trims = np.asarray(harness.trim[frozen + 2:])
    constant = bool(np.all(trims == trims[0])) and harness.flag(TRIM_DONE)[-1] == 1
    times, errors, cycles = harness.phase_errors(frozen + 2)
    phase = 2 * math.pi * frequency * (errors - errors.mean())
    line = measure.strongest_line(phase, harness.fref, 150e3, 250e3)
    level = -math.inf if line is None else line[1]
    null = mean_null(harness.limited, harness.band[-1], word_of(frequency), harness.scale[-1],
                     linear=True)
    near = abs(int(trims[0]) - null) <= NULL_TOLERANCE
    timing = switch_timing(harness, locked_at)
    passed = constant and level <= -55 and harness.flag(LOST)[-1] == 0 and near \
        and switch_passed(timing)
    return {"passed": passed, "trim": int(trims[0]), "null": null,
            "trim_us": (frozen - locked_at) / harness.fref * 1e6,
            "trim_done_us": frozen / harness.fref * 1e6,
            "after_lock_us": (harness.cycle - locked_at) / harness.fref * 1e6,
            "line_dbc": level, "line_khz": None if line is None else line[0] / 1e3, **timing}


async def case_sweep(dut, parameters, full=False, signs=(1, -1)):
    """R5: targets over the range with each count at its ceiling and its floor.

    VTUNE is judged once the loop has settled after LIN rises, and the lock flag must
    hold through the switch. The full sweep steps 1 MHz; the short one steps 4 MHz.
    """
    step = 1e6 if full else 4e6
    harness = Harness(dut, parameters)
    low, high = harness.limited.window
    failures = []
    worst = (math.inf, None)
    peak = (-math.inf, None)
    runs = 0
    for sign in signs:
        pushed = plant.pushed(harness.limited, sign)
        for frequency in np.arange(2.34e9, 2.46e9 + step / 2, step):
            await harness.begin(frequency)
            harness.hold_parameters = pushed
            ok = await harness.run(2000, lambda h: h.cycle > 10 and h.hold[-1] == 0)
            await harness.run(500)
            rise = measure.first_rise(harness.lin)
            if rise is not None:
                await harness.run(rise + SWEEP_SETTLE_CYCLES - harness.cycle)
                flag = measure.first_rise(harness.locked)
                ok = ok and bool(np.all(np.asarray(harness.locked[flag:]) == 1))
                after = np.asarray(harness.vtune_mean[rise:])
                highest = float(block_means(after).max())
                if highest > peak[0]:
                    peak = (highest, float(frequency))
            # settled: five 20-cycle means inside the window with a trend under 2 mV a mean
            means = np.asarray(harness.vtune_mean[-100:]).reshape(5, 20).mean(axis=1)
            trend = abs(np.polyfit(np.arange(5), means, 1)[0])
            settled = ok and bool(np.all((means > low) & (means < high))) and trend < 2e-3
            tail = means
            margin = min(means.min() - low, high - means.max())
            if margin < worst[0]:
                worst = (float(margin), float(frequency))
            runs += 1
            if not settled:
                failures.append((float(frequency) / 1e9, sign, float(tail.mean()), float(trend)))
    return {"passed": not failures, "runs": runs, "failures": failures,
            "worst_margin_v": worst[0], "worst_target_ghz": worst[1] / 1e9,
            "switch_peak_v": peak[0],
            "switch_peak_target_ghz": None if peak[1] is None else peak[1] / 1e9}


async def case_counts(dut, parameters):
    """R7: DIV at 100.37 MHz against REFCK: every count within one edge, Gray steps of one bit."""
    harness = Harness(dut, parameters)
    await harness.begin()
    harness.fixed_div = 100.37e6
    expected = 256 * harness.fixed_div / harness.fref
    counts, gray_faults = [], 0
    previous = None
    for search in range(3):
        if search:
            harness.write(CTRL, CTRL_RESET)
        for _ in range(1500):
            await harness.run(1)
            gray = int(dut.logic_top.div_edges.gray.value)
            if previous is not None:
                steps = bin(gray ^ previous).count("1")
                value = _gray_to_binary(gray) - _gray_to_binary(previous)
                if steps > 2 or value % 1024 > 2:
                    gray_faults += 1
            previous = gray
            if int(dut.logic_top.search.count_valid.value):
                counts.append(int(dut.logic_top.search.count.value))
    errors = [abs(count - expected) for count in counts]
    passed = len(counts) >= 12 and max(errors) < 1 and gray_faults == 0
    return {"passed": passed, "counts": len(counts), "worst_error": max(errors) if errors else None,
            "expected": expected, "gray_faults": gray_faults}


def _gray_to_binary(value):
    result = 0
    while value:
        result ^= value
        value >>= 1
    return result


# Up current short or long by 3 %
PUMPS = {"short": 0.03, "long": -0.03}
NULL_TOLERANCE = 2


def mean_null(parameters, band, word, scale, linear=False, cycles=20000, skip=2000, steps=10):
    """Trim code at which the mean REF-to-DIV offset sits on EARLY's threshold.

    The threshold is zero in the tri-state mode and about -D/2 in the linear mode, and
    the code is that of a balanced pump. Found on the model alone, driven by the
    bit-exact reference of the requantizer, by bisection on a real-valued code.
    """
    nint, frac = word >> 16, word & 0xFFFF
    moduli = requant.fast_moduli(nint, frac, cycles + 2).astype(np.int64) + nint
    ratio = word / WORD_UNIT
    threshold = parameters.linear_threshold if linear else 0.0

    def mean_offset(code):
        state = loop.settled_state(parameters, band, ratio, trim=code, scale=scale, linear=linear)
        run = loop.run(parameters, moduli[1:], state, band, cycles=cycles,
                       first_periods=[moduli[0]], trim=code, scale=scale, linear=linear)
        return float(np.nanmean(run.offset[skip:])) - threshold

    return measure.null_code(mean_offset, steps=steps)


async def case_trim_null(dut, parameters, pump, runs=((200, 2.40e9), (400, 2.41e9), (600, 2.45e9))):
    """R8: mismatched pump, sample delay 0.2 to 0.6 ns over three words: T within 2 of the null.

    The trim runs with LIN high, against the null of the linear mode.
    """
    harness = Harness(dut, plant.mismatched(parameters, PUMPS[pump]))
    results = []
    for delay, frequency in runs:
        locked_at, frozen = await trim_once(harness, frequency, skew_ps=delay)
        if frozen is None:
            results.append({"delay_ps": delay, "frequency_ghz": frequency / 1e9, "passed": False,
                            "reason": "never locked" if locked_at is None else "trim never finished"})
            continue
        await harness.run(500)
        trims = np.asarray(harness.trim[frozen + 2:])
        null = mean_null(harness.limited, harness.band[-1], word_of(frequency),
                         harness.scale[-1], linear=True)
        code = int(trims[0])
        timing = switch_timing(harness, locked_at)
        results.append({"delay_ps": delay, "frequency_ghz": frequency / 1e9, "trim": code,
                        "null": null, "trim_us": (frozen - locked_at) / harness.fref * 1e6,
                        **timing,
                        "passed": bool(np.all(trims == code)) and abs(code - null) <= NULL_TOLERANCE
                        and switch_passed(timing)})
    return {"passed": all(result["passed"] for result in results), "runs": results}


# Linear mode

async def switch_run(harness, frequency, steps, tolerance=10e-12, block=64, after=2000):
    """One switch to the linear mode with a given phase step, judged as case_switch says."""
    dut = harness.dut
    await harness.begin(frequency)
    if steps != PHASE_STEPS:
        harness.write(CTRL, (CTRL_RESET & ~(7 << 6)) | steps << 6)
    if not await harness.run(5000, lambda h: h.locked[-1] == 1):
        return {"passed": False, "reason": "never locked"}
    flag = harness.cycle - 1
    if not await harness.run(20, lambda h: h.lin[-1] == 1):
        return {"passed": False, "reason": "LIN did not rise after lock"}
    rise = harness.cycle - 1

    # watch the trim start while the loop settles
    started = None
    for _ in range(after):
        await harness.run(1)
        if started is None and int(dut.logic_top.trim_busy.value):
            started = harness.cycle
    harness.save(f"l1_switch_{steps}")

    times, errors, cycles = harness.phase_errors(rise - 100)
    before = errors[cycles < rise - 10].mean()
    settled = errors[cycles >= rise + after - 500].mean()
    shift = settled - before
    # the divider's phase step takes PHASE_STEPS oscillator periods of the move
    expected = plant.linear_shift(harness.limited, harness.band[-1], word_of(frequency) / WORD_UNIT,
                                  harness.trim[rise], harness.scale[-1]) + steps / frequency
    vtune = np.asarray(harness.vtune_mean)
    # largest move of a 20-cycle mean either way before the trim starts
    moves = block_means(vtune[rise:rise + LINEAR_SETTLE_CYCLES]) - vtune[rise - 100:rise].mean()
    kick = float(moves[np.argmax(np.abs(moves))])
    peak = float(block_means(vtune[rise:rise + LINEAR_SETTLE_CYCLES]).max())
    settle = measure.settle_cycles(errors, cycles, rise, settled, block, tolerance)

    timing = measure.switch_timing(harness.lin, harness.locked, harness.trim, flag)
    pulses = np.flatnonzero(np.asarray(harness.pwin[rise:]) == 1)
    last_pulse = int(pulses[-1]) if pulses.size else None
    masked = last_pulse is None or last_pulse + PWIN_LATENCY < SWITCH_MASK
    start_cycles = None if started is None else started - rise
    passed = bool(timing["held"] and timing["lin_cycles"] == LIN_CYCLES and masked
              and harness.flag(LOST)[-1] == 0 and abs(shift - expected) < SHIFT_TOLERANCE
              and start_cycles is not None and start_cycles >= LINEAR_SETTLE_CYCLES
              and settle < start_cycles)
    return {"passed": passed, "lin_cycles": timing["lin_cycles"], "trim_start_cycles": start_cycles,
            "shift_ps": shift * 1e12, "expected_shift_ps": expected * 1e12,
            "settle_cycles": settle, "vtune_kick_v": kick, "vtune_peak_v": peak,
            "pwin_pulses": int(pulses.size), "last_pwin_cycle": last_pulse, "held": timing["held"],
            "steps": steps}


async def case_switch(dut, parameters, frequency=2.41e9):
    """LIN rises after lock: the loop moves by the model's shift and settles before the trim
    starts, every model PWIN pulse falls inside the lock detector's mask, and lock holds.

    The second run turns the divider's phase step off, so that the loop takes the whole
    move and the mask meets the PWIN pulses it is there for.
    """
    harness = Harness(dut, parameters)
    runs = [await switch_run(harness, frequency, steps) for steps in (PHASE_STEPS, 0)]
    return {"passed": all(run["passed"] for run in runs), "runs": runs}


def with_linear_delay(parameters, delay):
    """The nominal linear-mode curve, a line of slope Iup + Idn through the middle of -D..0."""
    offsets = np.linspace(-delay, 0.0, 31)
    charges = (parameters.icp_up + parameters.icp_dn) * (offsets + 0.5 * delay)
    return dataclasses.replace(parameters, linear_offset=offsets, linear_charge=charges,
                               linear_delay=delay)


async def case_kick_table(dut, parameters, delays=(2.5e-9, 3e-9, 4e-9), steps=(0, 3, 4, 5),
                          frequencies=(2.34e9, 2.46e9)):
    """VTUNE kick and PWIN pulses at the switch over D and the phase step, outside CI."""
    rows = []
    for delay in delays:
        harness = Harness(dut, with_linear_delay(parameters, delay))
        for count in steps:
            for frequency in frequencies:
                run = await switch_run(harness, frequency, count)
                kick = run.get("vtune_kick_v", math.nan) * 1e3
                rows.append({"delay_ns": delay * 1e9, "steps": count,
                             "frequency_ghz": frequency / 1e9, "kick_mv": kick,
                             "peak_v": run.get("vtune_peak_v"),
                             "lin_cycles": run.get("lin_cycles"),
                             "pwin_pulses": run.get("pwin_pulses"), "held": run.get("held", False)})
    return {"passed": all(row["held"] for row in rows), "runs": rows}


async def case_relock(dut, parameters, first=2.41e9, second=2.45e9, disturbance=-40e6):
    """A far word step, then an oscillator jump in lock: each time LIN drops, the search runs
    with LIN low, and LIN rises again after relock."""
    harness = Harness(dut, parameters)
    await harness.begin(first)
    if not await harness.run(5000, lambda h: h.lin[-1] == 1):
        return {"passed": False, "reason": "LIN never rose"}
    await harness.run(LINEAR_SETTLE_CYCLES + 100)
    events = []
    for kind in ("word", "oscillator"):
        start = harness.cycle
        if kind == "word":
            harness.set_word(word_of(second))
        else:
            table = plant.shifted(harness.limited, disturbance)
            harness.hold_parameters = harness.closed_parameters = table
        dropped = await harness.run(2000, lambda h: h.lin[-1] == 0)
        drop = harness.cycle - 1
        relocked = await harness.run(6000, lambda h: h.locked[-1] == 1)
        flag = harness.cycle - 1
        await harness.run(LINEAR_SETTLE_CYCLES + 100)
        rise = measure.first_rise(harness.lin, drop)
        lin = np.asarray(harness.lin[drop:flag + 1])
        searched = len(searches(harness, start)) > 0
        frequency = float(np.mean(harness.frequency[-100:]))
        events.append({"kind": kind, "dropped": bool(dropped), "drop_cycles": drop - start,
                       "searched": searched, "relocked": bool(relocked),
                       "low_until_lock": bool(np.all(lin == 0)),
                       "lin_cycles": None if rise is None else rise - flag,
                       "frequency_ghz": frequency / 1e9,
                       "passed": bool(dropped and relocked and searched and np.all(lin == 0)
                                      and rise is not None and rise - flag == LIN_CYCLES
                                      and abs(frequency - second) < 0.5e6)})
    lost = harness.flag(LOST)[-1] == 1
    harness.save("l2_relock")
    return {"passed": all(event["passed"] for event in events) and lost, "lost_flag": bool(lost),
            "runs": events}


async def case_tristate(dut, parameters, frequency=2.41e9):
    """CTRL's linear bit cleared: lock and trim with LIN low, T near the tri-state null."""
    harness = Harness(dut, parameters)
    locked_at, frozen = await trim_once(harness, frequency, control=CTRL_RESET & ~CTRL_LINEAR)
    if frozen is None:
        return {"passed": False, "reason": "never locked" if locked_at is None else "trim never finished"}
    await harness.run(500)
    lin_high = int(np.sum(harness.lin))
    status_high = int(np.sum(harness.flag(LINEAR)))
    trims = np.asarray(harness.trim[frozen + 2:])
    code = int(trims[0])
    null = mean_null(harness.limited, harness.band[-1], word_of(frequency), harness.scale[-1])
    passed = lin_high == 0 and status_high == 0 and bool(np.all(trims == code)) \
        and abs(code - null) <= NULL_TOLERANCE
    return {"passed": passed, "lin_cycles_high": lin_high, "status_lin_high": status_high,
            "trim": code, "null": null, "trim_us": (frozen - locked_at) / harness.fref * 1e6}


def _sr2_span(word, edges=1 << 16):
    """Span of t[n] at a constant word over a whole 2^16-cycle period, the requantizer's own."""
    moduli = requant.fast_moduli(word >> 16, word & 0xFFFF, edges + 40)[40:] + (word >> 16)
    return measure.sum_span(moduli, [word / WORD_UNIT] * len(moduli))


async def case_hop(dut, parameters):
    """R9: hop 23.999 to 24.001 and back: sum of N - target within SR2's own span, phase under 2 cycles."""
    harness = Harness(dut, parameters)
    low_word, high_word = word_of(2.3999e9), word_of(2.4001e9)
    await harness.begin(2.3999e9)
    if not await harness.run(5000, lambda h: h.locked[-1] == 1):
        return {"passed": False, "reason": "never locked"}
    await harness.run(500)
    harness.read_word = True
    start = harness.cycle
    spans, phases = [], []
    for word in (high_word, low_word):
        before = harness.cycle
        harness.set_word(word)
        await harness.run(1500)
        times, errors, cycles = harness.phase_errors(before - 200)
        reference = errors[cycles < before].mean()
        phases.append(float(np.max(np.abs(errors - reference)) * word / WORD_UNIT * harness.fref))
        keep = np.asarray(harness.edge_cycle) >= before - 100
        spans.append(measure.sum_span(np.asarray(harness.edge_modulus)[keep],
                                      np.asarray(harness.edge_ratio)[keep]))
    bound = max(_sr2_span(low_word), _sr2_span(high_word)) + 16 * (high_word - low_word) / WORD_UNIT
    searched = len(searches(harness, start)) > 0
    passed = max(spans) <= bound and max(phases) < 2 and not searched
    return {"passed": passed, "sum_spans": spans, "bound": bound, "phase_cycles": phases,
            "searched": searched}


async def case_skew(dut, parameters, skews=(-1000, -500, 0, 500, 1000)):
    """S1: dithered DIV edges, REFCK skewed +-1 ns from REF: locks and no false loss."""
    harness = Harness(dut, parameters)
    results = []
    for skew in skews:
        await harness.begin(2.41e9, skew_ps=skew)
        locked = await harness.run(5000, lambda h: h.locked[-1] == 1)
        start = harness.cycle
        await harness.run(3000)
        held = bool(np.all(np.asarray(harness.locked[start:]) == 1))
        lost = int(harness.flag(LOST)[-1])
        results.append({"skew_ps": skew, "locked": bool(locked), "held": held, "lost": lost,
                        "passed": bool(locked) and held and lost == 0})
    return {"passed": all(result["passed"] for result in results), "runs": results}


async def case_steps(dut, parameters, step=4e6, up=5, down=10, spacing=600):
    """S2: small word steps both ways: a search whenever the word leaves the spare, VTUNE in the window."""
    harness = Harness(dut, parameters)
    frequency = 2.40e9
    await harness.begin(frequency)
    if not await harness.run(5000, lambda h: h.locked[-1] == 1):
        return {"passed": False, "reason": "never locked"}
    target = word_of(frequency)
    expected, seen = [], []
    for index, change in enumerate([step] * up + [-step] * down):
        frequency += change
        word = word_of(frequency)
        if abs(word - target) > SPARE:
            expected.append(index)
            target = word
        before = harness.cycle
        harness.set_word(word)
        await harness.run(spacing)
        if searches(harness, before):
            seen.append(index)
        if harness.hold[-1]:
            await harness.run(2000, lambda h: h.hold[-1] == 0)
            await harness.run(spacing)
    means = closed_means(harness)
    low, high = harness.limited.window
    inside = bool(np.all((means > low) & (means < high)))
    passed = seen == expected and inside
    harness.save("s2_steps")
    return {"passed": passed, "expected_searches": expected, "searches": seen,
            "vtune_min": float(means.min()), "vtune_max": float(means.max())}


async def case_cal_fail(dut, parameters, shifts=(400e6, -400e6)):
    """Every band far above or below the target: cal_fail, parked, and a new word searches again."""
    harness = Harness(dut, parameters)
    results = []
    for shift in shifts:
        await harness.begin(2.40e9)
        table = plant.shifted(harness.limited, shift)
        harness.hold_parameters = harness.closed_parameters = table
        failed = await harness.run(2500, lambda h: h.flags[-1] & CAL_FAIL != 0)
        parked = bool(harness.hold[-1]) and harness.flags[-1] & CAL_DONE == 0
        harness.set_word(word_of(2.40e9))
        cleared = await harness.run(300, lambda h: h.flags[-1] & CAL_FAIL == 0)
        again = await harness.run(2500, lambda h: h.flags[-1] & CAL_FAIL != 0)
        results.append({"shift_mhz": shift / 1e6, "cal_fail": bool(failed), "parked": parked,
                        "searched_again": bool(cleared and again),
                        "passed": bool(failed and parked and cleared and again)})
    return {"passed": all(result["passed"] for result in results), "runs": results}


CASES = {
    "r3_hold_kept": case_hold_kept,
    "r3_frac_rewrite": case_frac_rewrite,
    "r3_band_off": case_band_off,
    "r4_trim_240": lambda dut, p, full: case_trim(dut, p, 2.40e9, full),
    "r4_trim_241": lambda dut, p, full: case_trim(dut, p, 2.41e9, full),
    "r4_trim_245": lambda dut, p, full: case_trim(dut, p, 2.45e9, full),
    "r5_sweep": case_sweep,
    "r7_counts": case_counts,
    "r8_trim_short": lambda dut, p: case_trim_null(dut, p, "short"),
    "r8_trim_long": lambda dut, p: case_trim_null(dut, p, "long", ((600, 2.40e9), (200, 2.41e9),
                                                                     (400, 2.45e9))),
    "r9_hop": case_hop,
    "s1_skew": case_skew,
    "s2_steps": case_steps,
    "cal_fail": case_cal_fail,
    "l1_switch": case_switch,
    "l2_relock": case_relock,
    "l3_tristate": case_tristate,
    "l1_kick_table": case_kick_table,
}


# cases whose length the job sets
LONG = ("r4_trim_240", "r4_trim_241", "r4_trim_245", "r5_sweep")


@cocotb.test()
async def control_cases(dut):
    """Run the cases named in the job file and write their results."""
    job = json.loads(Path(os.environ["CONTROL_JOB"]).read_text())
    with open(job["parameters"], "rb") as handle:
        parameters = pickle.load(handle)
    results = {}

    # Keep the loaded modules out of the collector. Numba, scipy and cocotb leave a few
    # hundred thousand objects that every full collection would walk again.
    gc.freeze()
    profile = None
    if os.environ.get("CONTROL_PROFILE"):
        import cProfile
        profile = cProfile.Profile()
        profile.enable()
    for name in job["cases"]:
        started = time.process_time()
        cocotb.log.info(f"case {name}")
        try:
            if name == "lock_time":
                result = await lock_time(dut, parameters)
                result["passed"] = True
            elif name in LONG:
                result = await CASES[name](dut, parameters, job.get("full", False))
            else:
                result = await CASES[name](dut, parameters)
        except Exception as error:  # a crash is a failed case, reported with its cause
            result = {"passed": False, "error": f"{type(error).__name__}: {error}",
                      "trace": traceback.format_exc()}
        # a numpy verdict would reach the JSON as a string, which reads as true
        result["passed"] = bool(result["passed"])
        result["cpu_s"] = time.process_time() - started
        cocotb.log.info(f"case {name}: {'pass' if result['passed'] else 'FAIL'} "
                        f"({result['cpu_s']:.1f} s) {_brief(result)}")
        results[name] = result
        Path(job["results"]).write_text(json.dumps(results, indent=1, default=_plain))
    if profile is not None:
        profile.disable()
        profile.dump_stats(os.environ["CONTROL_PROFILE"])


def _plain(value):
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (np.floating,)):
        return float(value)
    if isinstance(value, np.ndarray):
        return value.tolist()
    return str(value)


def _brief(result):
    return {key: value for key, value in result.items() if key not in ("trace", "runs", "failures")}
