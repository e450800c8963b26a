"""Loop model stepped one reference cycle a call"""
import dataclasses
import math

import numpy as np

import loop

# Oscillator rate used to judge whether two DIV edges can fall in one cycle
HOLD_MODULUS = 19
WORD_UNIT = 1 << 16


class PlantError(RuntimeError):
    pass


def with_latency_zero(parameters):
    """The model registers each modulus for the very next period.

    The logic's P registered at DIV edge j sets the period after edge j + 1, so the
    harness feeds the model, at edge j + 1, the P that was registered at edge j. That
    value is always known before the cycle runs.
    """
    return dataclasses.replace(parameters, latency=0)


def window_limited(parameters, slope=1e3):
    """Bands that stop tuning at the pump's compliance window.

    Outside the window the transistor pump loses its current, so VTUNE cannot hold the
    oscillator there. The model's pump has no such limit, so the bench flattens every
    band beyond the window edges (slope in Hz/V, kept positive for the model's checks).
    """
    low, high = parameters.window
    grid = np.asarray(parameters.band_vtune, dtype=float)
    inside = grid[(grid > low) & (grid < high)]
    outside_low = np.array([0.0]) if low > 0.0 else np.zeros(0)
    outside_high = np.array([parameters.vdd])
    points = np.concatenate((outside_low, [low], inside, [high], outside_high))
    table = np.empty((parameters.bands, points.size))
    for band in range(parameters.bands):
        row = [loop.oscillator_frequency(parameters, band, value) for value in (low, high)]
        for index, value in enumerate(points):
            if value < low:
                table[band, index] = row[0] - slope * (low - value)
            elif value > high:
                table[band, index] = row[1] + slope * (value - high)
            else:
                table[band, index] = loop.oscillator_frequency(parameters, band, value)
    return dataclasses.replace(parameters, band_vtune=points, band_frequency=table)


def shifted(parameters, shifts):
    """Every band moved by its own frequency shift in Hz."""
    shifts = np.broadcast_to(np.asarray(shifts, dtype=float), (parameters.bands,))
    table = parameters.band_frequency + shifts[:, None]
    return dataclasses.replace(parameters, band_frequency=table)


def count_of(parameters, frequency):
    """DIV edges at the hold modulus in a 256-cycle count, as a real number."""
    return 256 * frequency / (HOLD_MODULUS * parameters.fref)


def pushed(parameters, sign):
    """Bands moved so that every count at VMID reads its ceiling (+1) or floor (-1).

    A count of a steady DIV is within one edge of its true value. Moving each band to
    the nearest whole count above or below makes every count take that extreme.
    """
    unit = HOLD_MODULUS * parameters.fref / 256
    shifts = []
    for band in range(parameters.bands):
        frequency = loop.oscillator_frequency(parameters, band, parameters.vmid)
        edges = count_of(parameters, frequency)
        whole = math.ceil(edges) if sign > 0 else math.floor(edges)
        shifts.append(whole * unit - frequency)
    return shifted(parameters, shifts)


def mismatched(parameters, missing=0.03):
    """Pump whose up current falls short by a fraction (long where negative), in both PFD modes."""
    charge = parameters.pump_charge - missing * parameters.icp_up * (
        np.maximum(parameters.pump_offset, 0.0) + parameters.overlap)
    if not parameters.has_linear:
        return dataclasses.replace(parameters, pump_charge=charge)
    up, _ = parameters.linear_currents
    linear = parameters.linear_charge - missing * up * np.maximum(
        parameters.linear_offset + parameters.linear_delay + parameters.overlap, 0.0)
    return dataclasses.replace(parameters, pump_charge=charge, linear_charge=linear)


def linear_shift(parameters, band, ratio, trim, scale):
    """Move of the settled REF-to-DIV offset from the tri-state to the linear mode, in s."""
    points = [loop.settled_state(parameters, band, ratio, trim=trim, scale=scale, linear=linear).offset
              for linear in (False, True)]
    return points[1] - points[0]


@dataclasses.dataclass
class Step:
    div_times: tuple
    vtune: float
    vtune_mean: float
    frequency: float
    offset: float
    early: int
    pwin: int


class Plant:
    """model/loop.py's Loop, advanced through its kernel with buffers kept between calls.

    Loop.step spends most of its time checking and allocating, about 80 us a call
    against 13 us in the kernel, which is too slow for a bench of a million cycles.
    The fast path is compared with Loop.step on a copy at construction, so a change
    of the kernel's arguments stops the bench rather than giving wrong figures.
    """

    def __init__(self, parameters, state, band):
        self.parameters = with_latency_zero(parameters)
        self.loop = loop.Loop(self.parameters, state, band, first_periods=[])
        self._tables = {}
        self._gains = {}
        self._moduli = np.zeros(2, dtype=np.int64)
        self._bands = np.zeros(1, dtype=np.int64)
        self._holds = np.zeros(1, dtype=np.bool_)
        self._linears = np.zeros(1, dtype=np.bool_)
        self._up = np.zeros(1)
        self._down = np.zeros(1)
        # one row of a block for each output, read back in one call
        self._block = np.zeros((7, 1))
        self._outputs = list(self._block)
        self._use(self.parameters)
        self._check_against_loop(state, band)

    def _use(self, parameters):
        """Switch the tables that the next steps use."""
        key = id(parameters)
        if key not in self._tables:
            rates, vectors, inverse = parameters.eigen
            self._tables[key] = (parameters, rates, vectors, inverse, parameters.scalars(),
                                 parameters.pump_offset, parameters.pump_charge,
                                 parameters.band_vtune, parameters.band_frequency,
                                 *parameters.linear_tables())
        self._active = self._tables[key]

    def use(self, parameters):
        if parameters.latency != 0:
            parameters = with_latency_zero(parameters)
        self._use(parameters)
        return parameters

    def _gain(self, trim, scale):
        key = (trim, scale)
        if key not in self._gains:
            self._gains[key] = self.parameters.gains(trim, scale)
        return self._gains[key]

    def snapshot(self):
        return self.loop.vector.copy(), self.loop.pipe.copy()

    def restore(self, saved):
        self.loop.vector[:] = saved[0]
        self.loop.pipe[:] = saved[1]

    @property
    def time(self):
        return self.loop.time

    def step(self, band, hold, trim, scale, first, second, linear=False):
        """One reference cycle; first and second are the moduli of its DIV edges."""
        loop_ = self.loop
        (parameters, rates, vectors, inverse, scalars, offsets, charges, grid, table,
         linear_offsets, linear_charges) = self._active
        if linear and not parameters.has_linear:
            raise PlantError("LIN is high but the parameters carry no linear-mode pump curve")
        self._moduli[0] = first
        self._moduli[1] = second
        self._bands[0] = band
        self._holds[0] = hold
        self._linears[0] = linear
        self._up[0], self._down[0] = self._gain(trim, scale)
        loop_.cursor[0] = 0
        loop_.edge_count[0] = 0
        status, _ = loop._advance(1, loop_.vector, loop_.pipe, loop_.cursor, self._moduli,
                                  self._bands, self._holds, self._up, self._down, rates, vectors,
                                  inverse, scalars, offsets, charges, grid, table, *self._outputs,
                                  loop_.edges, loop_.edge_count, self._linears, linear_offsets,
                                  linear_charges)
        if status != loop.OK:
            raise PlantError(f"loop model stopped with status {status} "
                             f"in cycle {int(loop_.vector[loop.CYCLE]) - 1}")
        edges = int(loop_.edge_count[0])
        if edges > 2:
            raise PlantError(f"{edges} DIV edges in one reference cycle")
        # plain floats, because rounding numpy scalars costs more than the model step
        offset, vtune, mean, frequency, _, early, pwin = self._block[:, 0].tolist()
        return Step(tuple(loop_.edges[:edges].tolist()), vtune, mean, frequency, offset,
                    int(early), int(pwin))

    def _check_against_loop(self, state, band):
        """Run both paths from the same state and require the same edges and voltages."""
        reference = loop.Loop(self.parameters, state, band, first_periods=[])
        saved = self.snapshot()
        pattern = [24, 23, 25, 24, 22, 26, 24]
        for cycle in range(60):
            hold = cycle < 10
            linear = cycle >= 40 and self.parameters.has_linear
            modulus = pattern[cycle % len(pattern)]
            expected = reference.step(band, hold, 16, 4, [modulus, modulus], linear)
            got = self.step(band, hold, 16, 4, modulus, modulus, linear)
            same = (len(expected.div_times) == len(got.div_times)
                    and np.allclose(expected.div_times, got.div_times, rtol=0, atol=1e-18)
                    and abs(expected.vtune - got.vtune) < 1e-12
                    and expected.early == got.early and expected.pwin == got.pwin)
            if not same:
                raise PlantError(f"the fast step differs from Loop.step in cycle {cycle}: "
                                 f"{got} against {expected}")
        self.restore(saved)
