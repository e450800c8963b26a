# Time-domain loop model

import math
from dataclasses import dataclass, field

import numpy as np
from numba import njit

TRIM_CODES = 32
SCALE_CODES = 8
MODULUS_RANGE = (16, 31)

# Slots of the state vector that the kernel carries from cycle to cycle
(CYCLE, TIME, Z0, Z1, Z2, PHASE, PERIOD, PENDING, START, DELIVERED, EARLY, PWIN,
 DUE, DUE_TIME, DUE_OFFSET) = range(15)
STATE_SLOTS = 15
UP, DN = 1.0, -1.0

# Slots of the scalar parameter vector
(FREF, C2, ICP_UP, ICP_DN, OVERLAP, VMID, VDD, PWIN_THRESHOLD, HOLD_TAU, HOLD_MODULUS,
 LINEAR_DELAY, LINEAR_UP, LINEAR_EARLY, LINEAR_ICP_UP, LINEAR_ICP_DN) = range(15)
SCALAR_SLOTS = 15

# Kernel status codes
OK, EXHAUSTED, STALLED = 0, 1, 2


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Loop parameters in SI units (s, C, A, Ohm, F, V, Hz).

    The pump table gives the net charge per reference cycle against the
    REF-to-DIV offset (DIV edge time less REF edge time, so positive when REF
    leads), positive into the filter, measured at trim code table_trim and
    scale code table_scale with the PFD in its tri-state mode (LIN low).
    Beyond the table the charge grows at icp_up or icp_dn. The up current's
    share of a pulse, icp_up times the positive part of the offset plus the
    reset overlap, is what the trim code scales.

    The linear table is the same curve with LIN high, measured at trim code
    linear_trim. There DN runs from the DIV edge to the REF edge and UP from
    the REF edge to DIV delayed by linear_delay (D), each with the reset
    overlap added, so the up share is linear_icp_up times (offset + D +
    overlap). The pump's currents in that mode, linear_icp_up and
    linear_icp_dn, default to half the table's least-squares slope each.
    EARLY compares the offset with linear_early (-D/2 unless given) and PWIN
    is set when the offset leaves -D..0. A model without a linear table
    refuses linear-mode runs.

    The filter is C2 from CP to ground, R1 and C1 in series from CP to ground,
    and R3 from CP to VTUNE with C3 from VTUNE to ground. C3 must include the
    oscillator's VTUNE input.

    band_frequency[b, i] is the oscillator's frequency in band b at
    band_vtune[i], interpolated linearly and extended along the end segments.
    """

    fref: float
    pump_offset: np.ndarray
    pump_charge: np.ndarray
    icp_up: float
    icp_dn: float
    overlap: float
    table_trim: int
    table_scale: int
    trim_step: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    band_vtune: np.ndarray
    band_frequency: np.ndarray
    vdd: float
    vmid: float
    window: tuple
    pwin_threshold: float = 1.5e-9
    hold_tau: float = 110e-9
    hold_modulus: int = 19
    latency: int = 1
    trim_centre: int = 16
    source: str = "unstated"
    linear_offset: np.ndarray = None
    linear_charge: np.ndarray = None
    linear_delay: float = None
    linear_trim: int = None
    linear_early: float = None
    linear_icp_up: float = None
    linear_icp_dn: float = None
    eigen: tuple = field(init=False, repr=False)

    def __post_init__(self):
        self.pump_offset = np.asarray(self.pump_offset, dtype=float)
        self.pump_charge = np.asarray(self.pump_charge, dtype=float)
        if self.linear_offset is not None:
            self.linear_offset = np.asarray(self.linear_offset, dtype=float)
        if self.linear_charge is not None:
            self.linear_charge = np.asarray(self.linear_charge, dtype=float)
        self.band_vtune = np.asarray(self.band_vtune, dtype=float)
        self.band_frequency = np.atleast_2d(np.asarray(self.band_frequency, dtype=float))
        self.window = tuple(float(value) for value in self.window)
        check_parameters(self)
        self.eigen = filter_modes(self)

    @property
    def bands(self):
        return self.band_frequency.shape[0]

    @property
    def has_linear(self):
        return self.linear_offset is not None

    @property
    def linear_code(self):
        return self.table_trim if self.linear_trim is None else self.linear_trim

    @property
    def linear_threshold(self):
        return -0.5 * self.linear_delay if self.linear_early is None else self.linear_early

    @property
    def linear_currents(self):
        """Up and down currents with LIN high, by default half the linear table's slope each."""
        if not self.has_linear:
            raise ModelError("these parameters carry no linear-mode pump curve")
        half = 0.5 * np.polyfit(self.linear_offset, self.linear_charge, 1)[0]
        up = half if self.linear_icp_up is None else self.linear_icp_up
        down = half if self.linear_icp_dn is None else self.linear_icp_dn
        return up, down

    def linear_tables(self):
        """The linear-mode table, or empty rows when the model has none."""
        if self.has_linear:
            return self.linear_offset, self.linear_charge
        return np.zeros(0), np.zeros(0)

    def pump_tables(self, linear):
        if not linear:
            return self.pump_offset, self.pump_charge
        if not self.has_linear:
            raise ModelError("these parameters carry no linear-mode pump curve")
        return self.linear_offset, self.linear_charge

    def gains(self, trim, scale):
        """Charge gains of the up and down currents at a trim and scale code."""
        if trim is None:
            trim = self.table_trim
        if scale is None:
            scale = self.table_scale
        if not (0 <= trim < TRIM_CODES and 0 <= scale < SCALE_CODES):
            raise ModelError(f"trim {trim} or scale {scale} outside the codes")
        down = scale / self.table_scale
        up = down * (1 + self.trim_step * (trim - self.trim_centre)) \
            / (1 + self.trim_step * (self.table_trim - self.trim_centre))
        return up, down

    def scalars(self):
        values = np.zeros(SCALAR_SLOTS)
        values[[FREF, C2, ICP_UP, ICP_DN, OVERLAP, VMID, VDD, PWIN_THRESHOLD, HOLD_TAU,
                HOLD_MODULUS]] = [self.fref, self.c2, self.icp_up, self.icp_dn, self.overlap,
                                  self.vmid, self.vdd, self.pwin_threshold, self.hold_tau,
                                  self.hold_modulus]
        if self.has_linear:
            # the linear table was measured at its own trim code
            values[LINEAR_DELAY] = self.linear_delay
            values[LINEAR_UP] = (1 + self.trim_step * (self.table_trim - self.trim_centre)) \
                / (1 + self.trim_step * (self.linear_code - self.trim_centre))
            values[LINEAR_EARLY] = self.linear_threshold
            values[LINEAR_ICP_UP], values[LINEAR_ICP_DN] = self.linear_currents
        return values


def _finite_array(name, values, length=None):
    if values.ndim != 1 or (length is not None and values.size != length):
        raise ModelError(f"{name} must be one row of {length or 'several'} values, "
                         f"got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a value that is not finite")


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value)
            and value > 0):
        raise ModelError(f"{name} must be a positive number, got {value!r}")


def _check_table(name, offsets, charges):
    _finite_array(f"{name}_offset", offsets)
    _finite_array(f"{name}_charge", charges, offsets.size)
    if offsets.size < 3:
        raise ModelError(f"the {name} table needs at least three points")
    if np.any(np.diff(offsets) <= 0):
        raise ModelError(f"{name} offsets must increase")
    if np.any(np.diff(charges) <= 0):
        raise ModelError(f"{name} charge must increase with the offset")
    if not charges[0] < 0 < charges[-1]:
        raise ModelError(f"the {name} charge must change sign over the table")


# A cycle spans half a period either side of its REF edge, so DIV at -D/2 with T_vco t[n]
# of +-1 ns about it stays inside the cycle up to D of 0.6 periods.
LINEAR_DELAY_LIMIT = 0.6


def _check_linear(p):
    """The linear-mode table and its delay come together or not at all."""
    given = [p.linear_offset is not None, p.linear_charge is not None, p.linear_delay is not None]
    if not any(given):
        return
    if not all(given):
        raise ModelError("a linear-mode curve needs linear_offset, linear_charge and linear_delay")
    _check_table("linear", p.linear_offset, p.linear_charge)
    if not (isinstance(p.linear_delay, (int, float, np.floating)) and math.isfinite(p.linear_delay)
            and 0 < p.linear_delay < LINEAR_DELAY_LIMIT / p.fref):
        raise ModelError(f"linear_delay {p.linear_delay!r} must lie between 0 and "
                         f"{LINEAR_DELAY_LIMIT} of a reference period")
    trim = p.linear_code
    if not (isinstance(trim, (int, np.integer)) and 0 <= trim < TRIM_CODES):
        raise ModelError(f"linear_trim {trim!r} is outside the codes")
    early = p.linear_threshold
    if not (isinstance(early, (int, float, np.floating)) and math.isfinite(early)
            and -p.linear_delay < early < 0):
        raise ModelError(f"linear_early {early!r} must lie inside -D..0")
    for name, value in zip(("linear_icp_up", "linear_icp_dn"), p.linear_currents):
        _positive(name, value)


def check_parameters(parameters):
    """Refuse tables that are short, out of order or not finite, and values out of range."""
    p = parameters

    # Pump tables
    _check_table("pump", p.pump_offset, p.pump_charge)
    if not p.pump_offset[0] < 0 < p.pump_offset[-1]:
        raise ModelError("the pump table must span zero offset")
    for name in ("icp_up", "icp_dn", "r1", "c1", "c2", "r3", "c3", "fref", "vdd",
                 "pwin_threshold", "hold_tau"):
        _positive(name, getattr(p, name))
    if not (math.isfinite(p.overlap) and p.overlap >= 0):
        raise ModelError(f"overlap must be zero or more, got {p.overlap!r}")
    if not (math.isfinite(p.trim_step) and 0 <= p.trim_step < 0.1):
        raise ModelError(f"trim_step {p.trim_step!r} is not a fraction per code")
    if not (0 <= p.table_trim < TRIM_CODES and 0 < p.table_scale < SCALE_CODES):
        raise ModelError("the table's trim or scale code is outside the codes")
    _check_linear(p)

    # Oscillator table
    _finite_array("band_vtune", p.band_vtune)
    if p.band_vtune.size < 2 or np.any(np.diff(p.band_vtune) <= 0):
        raise ModelError("band_vtune needs two or more increasing voltages")
    if p.band_frequency.ndim != 2 or p.band_frequency.shape[1] != p.band_vtune.size:
        raise ModelError(f"band_frequency has shape {p.band_frequency.shape}, "
                         f"expected (bands, {p.band_vtune.size})")
    if not np.all(np.isfinite(p.band_frequency)) or np.any(p.band_frequency <= 0):
        raise ModelError("band_frequency holds a value that is not finite and positive")
    if np.any(np.diff(p.band_frequency, axis=1) <= 0):
        raise ModelError("each band's frequency must rise with VTUNE")

    # Supply, window and divider
    low, high = p.window
    if not 0 < low < p.vmid < high < p.vdd:
        raise ModelError(f"VMID {p.vmid} and window {p.window} do not fit inside 0..{p.vdd} V")
    if not (isinstance(p.latency, (int, np.integer)) and 0 <= p.latency <= 4):
        raise ModelError(f"divider latency {p.latency!r} must be 0 to 4 edges")
    if not MODULUS_RANGE[0] <= p.hold_modulus <= MODULUS_RANGE[1]:
        raise ModelError(f"hold modulus {p.hold_modulus} is outside the divider's range")


# Filter

def filter_matrices(parameters):
    """Capacitance and conductance matrices over the nodes CP, C1 top and VTUNE."""
    p = parameters
    capacitance = np.diag([p.c2, p.c1, p.c3])
    g1, g3 = 1 / p.r1, 1 / p.r3
    conductance = np.array([[g1 + g3, -g1, -g3],
                            [-g1, g1, 0.0],
                            [-g3, 0.0, g3]])
    return capacitance, conductance


def filter_modes(parameters):
    """Eigenvalues and vectors of dv/dt = -C^-1 G v, found through a symmetric form."""
    capacitance, conductance = filter_matrices(parameters)
    root = np.sqrt(np.diag(capacitance))
    symmetric = -conductance / np.outer(root, root)
    rates, modes = np.linalg.eigh(symmetric)
    vectors = modes / root[:, None]
    inverse = (modes * root[:, None]).T

    # The floating charge mode has a rate of exactly zero
    rates[np.argmin(np.abs(rates))] = 0.0
    return rates, vectors, inverse


def filter_impedance(parameters, s):
    """Transimpedance from pump current at CP to VTUNE, in Ohm, at complex frequency s."""
    p = parameters
    s = np.asarray(s, dtype=complex)
    inner = (p.c2 * (1 + s * p.r1 * p.c1) * (1 + s * p.r3 * p.c3)
             + p.c1 * (1 + s * p.r3 * p.c3) + p.c3 * (1 + s * p.r1 * p.c1))
    return (1 + s * p.r1 * p.c1) / (s * inner)


def oscillator_gain(parameters, band, vtune):
    """Slope of the band's table at VTUNE, in Hz/V."""
    grid, row = parameters.band_vtune, parameters.band_frequency[band]
    index = int(np.clip(np.searchsorted(grid, vtune) - 1, 0, grid.size - 2))
    return (row[index + 1] - row[index]) / (grid[index + 1] - grid[index])


def oscillator_frequency(parameters, band, vtune):
    return float(_interpolate(float(vtune), parameters.band_vtune, parameters.band_frequency[band]))


def vtune_for(parameters, band, frequency):
    """VTUNE at which a band runs at a frequency, by inverting its table."""
    grid, row = parameters.band_vtune, parameters.band_frequency[band]
    index = int(np.clip(np.searchsorted(row, frequency) - 1, 0, grid.size - 2))
    slope = (row[index + 1] - row[index]) / (grid[index + 1] - grid[index])
    return grid[index] + (frequency - row[index]) / slope


def open_loop_gain(parameters, frequency, kvco, ratio, icp):
    """Open-loop gain Icp Z(s) Kvco / (N s) at frequencies in Hz (phase in radians at DIV)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * filter_impedance(parameters, s) * kvco / (ratio * s)


# Kernel

@njit(cache=True)
def _interpolate(x, grid, row):
    count = grid.shape[0]
    index = np.searchsorted(grid, x) - 1
    if index < 0:
        index = 0
    if index > count - 2:
        index = count - 2
    return row[index] + (row[index + 1] - row[index]) * (x - grid[index]) / (grid[index + 1] - grid[index])


@njit(cache=True)
def _pump_charge(offset, gain_up, gain_down, scalars, offsets, charges, linear=False):
    """Net charge of one PFD pulse pair at a trim and scale."""
    count = offsets.shape[0]
    if linear:
        up, down = scalars[LINEAR_ICP_UP], scalars[LINEAR_ICP_DN]
    else:
        up, down = scalars[ICP_UP], scalars[ICP_DN]
    if linear:
        # beyond the table both currents act inside the window and one outside it
        delay = scalars[LINEAR_DELAY]
        if offset > offsets[count - 1]:
            edge = offsets[count - 1]
            inside = max(min(offset, 0.0) - edge, 0.0)
            outside = max(offset - max(edge, 0.0), 0.0)
            table = charges[count - 1] + (up + down) * inside + up * outside
        elif offset < offsets[0]:
            edge = offsets[0]
            inside = max(edge - max(offset, -delay), 0.0)
            outside = max(min(edge, -delay) - offset, 0.0)
            table = charges[0] - (up + down) * inside - down * outside
        else:
            table = _interpolate(offset, offsets, charges)
        up_share = up * max(offset + delay + scalars[OVERLAP], 0.0)
        gain_up = gain_up * scalars[LINEAR_UP]
    else:
        if offset > offsets[count - 1]:
            table = charges[count - 1] + up * (offset - offsets[count - 1])
        elif offset < offsets[0]:
            table = charges[0] + down * (offset - offsets[0])
        else:
            table = _interpolate(offset, offsets, charges)
        up_share = up * (max(offset, 0.0) + scalars[OVERLAP])
    return gain_down * table + (gain_up - gain_down) * up_share


@njit(cache=True)
def _node(state, rates, vectors, node, after):
    value = 0.0
    for mode in range(3):
        weight = vectors[node, mode] * state[Z0 + mode]
        value += weight if rates[mode] == 0.0 else weight * math.exp(rates[mode] * after)
    return value


@njit(cache=True)
def _segment(vtune, grid):
    count = grid.shape[0]
    index = np.searchsorted(grid, vtune) - 1
    return min(max(index, 0), count - 2)


@njit(cache=True)
def _span(state, rates, vectors, span, grid, row):
    """Oscillator cycles, VTUNE integral and final VTUNE over the next span seconds.

    VTUNE is a sum of exponentials, so both integrals are exact while it stays
    on one segment of the band's table. A span that crosses a breakpoint falls
    back to Gauss-Legendre quadrature on four parts.
    """
    start = 0.0
    end = 0.0
    area = 0.0
    first, second = -1, -1
    for mode in range(3):
        weight = vectors[2, mode] * state[Z0 + mode]
        if rates[mode] == 0.0:
            start += weight
            end += weight
            area += weight * span
        else:
            growth = math.expm1(rates[mode] * span)
            start += weight
            end += weight * (1.0 + growth)
            area += weight * growth / rates[mode]
            if first < 0:
                first = mode
            else:
                second = mode

    # VTUNE has at most one turning point between its two decaying modes
    index = _segment(start, grid)
    same = _segment(end, grid) == index
    if same and second >= 0:
        lead = vectors[2, first] * state[Z0 + first] * rates[first]
        trail = vectors[2, second] * state[Z0 + second] * rates[second]
        if lead != 0.0 and -trail / lead > 0.0:
            turn = math.log(-trail / lead) / (rates[first] - rates[second])
            if 0.0 < turn < span:
                same = _segment(_node(state, rates, vectors, 2, turn), grid) == index
    if same:
        slope = (row[index + 1] - row[index]) / (grid[index + 1] - grid[index])
        cycles = (row[index] - slope * grid[index]) * span + slope * area
        return cycles, area, end

    cycles = 0.0
    area = 0.0
    part = span / 4.0
    for piece in range(4):
        for point in range(3):
            after = part * (piece + 0.5 + (point - 1) * 0.5 * math.sqrt(0.6))
            weight = part * (8.0 / 18.0 if point == 1 else 5.0 / 18.0)
            vtune = _node(state, rates, vectors, 2, after)
            cycles += weight * _interpolate(vtune, grid, row)
            area += weight * vtune
    return cycles, area, end


@njit(cache=True)
def _move(state, rates, span):
    for mode in range(3):
        if rates[mode] != 0.0:
            state[Z0 + mode] *= math.exp(rates[mode] * span)
    state[TIME] += span


@njit(cache=True)
def _inject(state, charge, vectors, inverse, scalars):
    """Put a charge on CP as an impulse, short of the rails."""
    step = charge / scalars[C2]
    cp = 0.0
    for mode in range(3):
        cp += vectors[0, mode] * state[Z0 + mode]
    if cp + step > scalars[VDD]:
        step = max(scalars[VDD] - cp, 0.0)
    if cp + step < 0.0:
        step = min(-cp, 0.0)
    for mode in range(3):
        state[Z0 + mode] += inverse[mode, 0] * step
    return step * scalars[C2]


@njit(cache=True)
def _close(state, offset, hold, gain_up, gain_down, scalars, offsets, charges, vectors, inverse,
           linear=False):
    """End a pulse pair: the rest of its charge, EARLY and PWIN."""
    charge = _pump_charge(offset, gain_up, gain_down, scalars, offsets, charges, linear) \
        - state[DELIVERED]
    delivered = 0.0
    if not hold:
        delivered = _inject(state, charge, vectors, inverse, scalars)
    if linear:
        state[EARLY] = 1.0 if offset > scalars[LINEAR_EARLY] else 0.0
        state[PWIN] = 1.0 if offset < -scalars[LINEAR_DELAY] or offset > 0.0 else 0.0
    else:
        state[EARLY] = 1.0 if offset > 0 else 0.0
        state[PWIN] = 1.0 if abs(offset) > scalars[PWIN_THRESHOLD] else 0.0
    state[PENDING] = 0.0
    state[DELIVERED] = 0.0
    return delivered


@njit(cache=True)
def _advance(count, state, pipe, cursor, moduli, bands, holds, gains_up, gains_down,
             rates, vectors, inverse, scalars, offsets, charges, grid, table,
             out_offset, out_vtune, out_mean, out_frequency, out_charge, out_early, out_pwin,
             div_times, div_count, linears=None, linear_offsets=None, linear_charges=None):
    """Run count reference cycles, each centred on its REF edge.

    linears marks the cycles with LIN high, which use the linear tables. A call
    without them runs every cycle in the tri-state mode.
    """
    if linears is None:
        modes = np.zeros(count, dtype=np.bool_)
    else:
        modes = linears
    if linear_offsets is None:
        lin_offsets = offsets
        lin_charges = charges
    else:
        lin_offsets = linear_offsets
        lin_charges = linear_charges
    period_ref = 1.0 / scalars[FREF]
    latency = pipe.shape[0] - 1
    for step in range(count):
        cycle = state[CYCLE]
        ref_time = cycle * period_ref
        end_time = ref_time + 0.5 * period_ref
        begin = state[TIME]
        row = table[bands[step]]
        hold = holds[step]
        linear = modes[step]
        if linear:
            pump_offsets, pump_charges = lin_offsets, lin_charges
        else:
            pump_offsets, pump_charges = offsets, charges
        gain_up, gain_down = gains_up[step], gains_down[step]
        offset_seen = np.nan
        charge = 0.0
        area = 0.0

        # park the filter nodes while HOLD is asserted
        if hold:
            decay = math.exp(-(end_time - begin) / scalars[HOLD_TAU])
            values = np.zeros(3)
            for node in range(3):
                values[node] = scalars[VMID] + (_node(state, rates, vectors, node, 0.0)
                                                - scalars[VMID]) * decay
            for mode in range(3):
                state[Z0 + mode] = inverse[mode, 0] * values[0] + inverse[mode, 1] * values[1] \
                    + inverse[mode, 2] * values[2]

        # Stops: the REF edge, a linear-mode pair's end at DIV + D, the cycle's end
        ref_done = False
        while True:
            stop = end_time if ref_done else ref_time
            due_stop = state[DUE] != 0.0 and state[DUE_TIME] < stop
            if due_stop:
                stop = state[DUE_TIME]

            # run the oscillator to the stop, firing DIV edges on the way
            while True:
                span = max(stop - state[TIME], 0.0)
                need = state[PERIOD] - state[PHASE]
                cycles, part, vtune = _span(state, rates, vectors, span, grid, row)
                if cycles < need:
                    _move(state, rates, span)
                    state[PHASE] += cycles
                    area += part
                    break

                # solve for the edge by Newton steps from the present frequency
                frequency = _interpolate(_node(state, rates, vectors, 2, 0.0), grid, row)
                if frequency <= 0:
                    return STALLED, step
                guess = min(need / frequency, span)
                # the last step's own span is kept, so a converged edge costs no further span
                for _ in range(40):
                    cycles, part, vtune = _span(state, rates, vectors, guess, grid, row)
                    slope = _interpolate(vtune, grid, row)
                    if slope <= 0:
                        return STALLED, step
                    change = (cycles - need) / slope
                    if abs(change) < 1e-16:
                        break
                    guess = min(max(guess - change, 0.0), span)
                _move(state, rates, guess)
                area += part
                edge = state[TIME]
                if div_count[0] < div_times.shape[0]:
                    div_times[div_count[0]] = edge
                div_count[0] += 1

                # register the modulus and take the one for the next period
                if hold:
                    registered = int(scalars[HOLD_MODULUS])
                else:
                    if cursor[0] >= moduli.shape[0]:
                        return EXHAUSTED, step
                    registered = moduli[cursor[0]]
                    cursor[0] += 1
                pipe[latency] = registered
                state[PERIOD] = pipe[0]
                for index in range(latency):
                    pipe[index] = pipe[index + 1]
                state[PHASE] = 0.0

                # a pair still waiting for DIV + D ends before a new DIV edge starts one
                if state[DUE] != 0.0:
                    state[DUE] = 0.0
                    charge += _close(state, state[DUE_OFFSET], hold, gain_up, gain_down, scalars,
                                     pump_offsets, pump_charges, vectors, inverse, linear)

                # DIV edge at the PFD
                if state[PENDING] == UP:
                    offset_seen = edge - state[START]
                    charge += _close(state, offset_seen, hold, gain_up, gain_down, scalars,
                                     pump_offsets, pump_charges, vectors, inverse, linear)
                elif state[PENDING] == 0.0:
                    state[PENDING] = DN
                    state[START] = edge
                    state[DELIVERED] = 0.0

            # end of a linear-mode pair at DIV + D
            if due_stop:
                if state[DUE] != 0.0:
                    state[DUE] = 0.0
                    charge += _close(state, state[DUE_OFFSET], hold, gain_up, gain_down, scalars,
                                     pump_offsets, pump_charges, vectors, inverse, linear)
                continue

            if ref_done:
                break
            ref_done = True

            # REF edge at the PFD; with LIN high a DIV-led pair ends at DIV + D
            if state[PENDING] == DN:
                offset_seen = state[START] - ref_time
                finish = state[START] + scalars[LINEAR_DELAY]
                if linear and finish > ref_time:
                    state[DUE] = 1.0
                    state[DUE_TIME] = min(finish, end_time)
                    state[DUE_OFFSET] = offset_seen
                else:
                    charge += _close(state, offset_seen, hold, gain_up, gain_down, scalars,
                                     pump_offsets, pump_charges, vectors, inverse, linear)
            elif state[PENDING] == 0.0:
                state[PENDING] = UP
                state[START] = ref_time
                state[DELIVERED] = 0.0

        # deliver the charge of a pulse still open at the end of the cycle
        if state[PENDING] != 0.0 and state[DUE] == 0.0:
            if state[PENDING] == UP:
                current = scalars[LINEAR_ICP_UP if linear else ICP_UP] * gain_up
                if linear:
                    current *= scalars[LINEAR_UP]
            else:
                current = -scalars[LINEAR_ICP_DN if linear else ICP_DN] * gain_down
            due = current * (end_time - state[START]) - state[DELIVERED]
            if not hold:
                charge += _inject(state, due, vectors, inverse, scalars)
            state[DELIVERED] += due

        vtune = _node(state, rates, vectors, 2, 0.0)
        out_offset[step] = offset_seen
        out_vtune[step] = vtune
        out_mean[step] = area / (end_time - begin) if end_time > begin else vtune
        out_frequency[step] = _interpolate(vtune, grid, row)
        out_charge[step] = charge
        out_early[step] = state[EARLY]
        out_pwin[step] = state[PWIN]
        state[CYCLE] += 1.0
    return OK, count


# Runs

@dataclass
class State:
    """Loop state at REF edge 0, which falls at time zero.

    cp, c1 and vtune are the filter's node voltages in V. offset is the time
    of DIV edge 0 less that of REF edge 0 in s, positive when REF leads, and
    must lie within half a reference period.
    """

    cp: float
    c1: float
    vtune: float
    offset: float = 0.0


def state_from_quiet(parameters, cp, c1, vtune, offset, at):
    """State at REF edge 0 from the filter's voltages read at time at, in s from REF edge 0.

    A run starts the filter at the earlier of the two edges, relaxed freely back from
    REF edge 0, since no pulse comes before that edge. When DIV leads, as in the PFD's
    linear mode, the pump runs between the edges, so voltages read at REF edge 0 hold
    part of the cycle's charge, which the run would then add again. Read them where the
    pump is idle, at or before the earlier edge, and this relaxes them freely to REF
    edge 0, so that the run finds them unchanged at that edge.
    """
    values = np.array([cp, c1, vtune, offset, at], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError(f"the filter's voltages or times {values.tolist()} are not finite")
    if at > min(0.0, offset):
        raise ModelError(f"voltages read at {at:.3e} s come after the earlier edge at "
                         f"{min(0.0, offset):.3e} s, where the first pulse may start")
    if at <= -1.0 / parameters.fref:
        raise ModelError(f"voltages read at {at:.3e} s come a reference period or more before REF edge 0")
    rates, vectors, inverse = parameters.eigen
    modes = (inverse @ values[:3]) * np.exp(rates * -at)
    moved = vectors @ modes
    return State(float(moved[0]), float(moved[1]), float(moved[2]), float(offset))


@dataclass
class Trajectory:
    """Per reference cycle k, centred on REF edge k at k / fref."""

    ref_time: np.ndarray
    offset: np.ndarray
    vtune: np.ndarray
    vtune_mean: np.ndarray
    frequency: np.ndarray
    charge: np.ndarray
    early: np.ndarray
    pwin: np.ndarray
    div_times: np.ndarray
    period_moduli: np.ndarray

    def vco_error(self, ratio, fref):
        """Timing error of the oscillator at each DIV edge, in s.

        This is the DIV edge's offset from its REF edge less T_vco t[n], the
        divider's own quantization, so it carries only the oscillator's phase.
        """
        count = min(self.div_times.size, self.period_moduli.size + 1)
        running = np.concatenate(([0.0], np.cumsum(self.period_moduli[:count - 1] - ratio)))
        ideal = np.arange(count) / fref
        return self.div_times[:count] - ideal - running / (ratio * fref)


def _check_moduli(name, values):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"{name} must be one non-empty row, got shape {values.shape}")
    if not np.issubdtype(values.dtype, np.integer):
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise ModelError(f"{name} must hold whole moduli")
    values = values.astype(np.int64)
    if np.any(values < MODULUS_RANGE[0]) or np.any(values > MODULUS_RANGE[1]):
        raise ModelError(f"{name} leaves the divider's range {MODULUS_RANGE}")
    return values


def _check_band(parameters, band):
    if not (isinstance(band, (int, np.integer)) and 0 <= band < parameters.bands):
        raise ModelError(f"band {band!r} is not one of the {parameters.bands} bands")
    return int(band)


def _start(parameters, state, band, first_periods):
    """Kernel state, pipe and cursor at the earlier of REF edge 0 and DIV edge 0."""
    values = np.array([state.cp, state.c1, state.vtune, state.offset], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError(f"the initial state {state} is not finite")
    if abs(state.offset) >= 0.5 / parameters.fref:
        raise ModelError(f"initial offset {state.offset:.3e} s is not within half a reference period")
    band = _check_band(parameters, band)
    first = _check_moduli("first_periods", first_periods) if parameters.latency else np.zeros(0, np.int64)
    if first.size != parameters.latency:
        raise ModelError(f"first_periods needs {parameters.latency} moduli, got {first.size}")

    rates, vectors, inverse = parameters.eigen
    vector = np.zeros(STATE_SLOTS)
    vector[Z0:Z0 + 3] = inverse @ values[:3]

    # Begin at DIV edge 0 when it comes first, so that no pulse predates the state
    begin = min(0.0, state.offset)
    _move(vector, rates, begin)
    vector[TIME] = begin
    if state.offset > 0:
        cycles, _, _ = _span(vector, rates, vectors, state.offset, parameters.band_vtune,
                             parameters.band_frequency[band])
        vector[PERIOD] = cycles
    pipe = np.zeros(parameters.latency + 1, dtype=np.int64)
    pipe[:parameters.latency] = first
    return vector, pipe, np.zeros(1, dtype=np.int64)


def _kernel(parameters, count, vector, pipe, cursor, moduli, bands, holds, gains_up, gains_down,
            outputs, div_times, div_count, linears):
    if np.any(linears) and not parameters.has_linear:
        raise ModelError("these parameters carry no linear-mode pump curve")
    rates, vectors, inverse = parameters.eigen
    linear_offsets, linear_charges = parameters.linear_tables()
    status, done = _advance(count, vector, pipe, cursor, moduli, bands, holds, gains_up, gains_down,
                            rates, vectors, inverse, parameters.scalars(), parameters.pump_offset,
                            parameters.pump_charge, parameters.band_vtune, parameters.band_frequency,
                            *outputs, div_times, div_count, linears, linear_offsets, linear_charges)
    if status == EXHAUSTED:
        raise ModelError(f"the modulus sequence ran out in cycle {int(vector[CYCLE])}")
    if status == STALLED:
        raise ModelError(f"the oscillator stalled in cycle {int(vector[CYCLE])} (frequency not positive)")
    return done


def _outputs(count):
    return [np.full(count, np.nan), np.zeros(count), np.zeros(count), np.zeros(count),
            np.zeros(count), np.zeros(count), np.zeros(count)]


def run(parameters, moduli, state, band, cycles=None, first_periods=(), trim=None, scale=None,
        linear=False):
    """Run the loop for a number of reference cycles driven by a modulus sequence.

    moduli[j] is the modulus registered at DIV edge j. With the divider's
    latency L, the period from edge j to edge j + 1 lasts moduli[j - L]
    oscillator cycles, and first_periods gives the first L periods. trim and
    scale default to the codes at which the pump table was measured, and
    linear selects the PFD's linear mode (LIN high) for the whole run. A
    sequence that runs out before the last cycle is an error.
    """
    moduli = _check_moduli("moduli", moduli)
    band = _check_band(parameters, band)
    if cycles is None:
        cycles = moduli.size - 2
    if not (isinstance(cycles, (int, np.integer)) and cycles > 0):
        raise ModelError(f"cycles must be a positive count, got {cycles!r}")

    vector, pipe, cursor = _start(parameters, state, band, first_periods)
    gain_up, gain_down = parameters.gains(trim, scale)
    outputs = _outputs(cycles)
    div_times = np.zeros(2 * cycles + 4)
    div_count = np.zeros(1, dtype=np.int64)
    _kernel(parameters, cycles, vector, pipe, cursor, moduli,
            np.full(cycles, band, dtype=np.int64), np.zeros(cycles, dtype=np.bool_),
            np.full(cycles, gain_up), np.full(cycles, gain_down), outputs, div_times, div_count,
            np.full(cycles, bool(linear)))

    edges = div_times[:min(div_count[0], div_times.size)]
    first = np.asarray(first_periods, dtype=np.int64)
    periods = np.concatenate((first, moduli))[:max(edges.size - 1, 0)]
    offset, vtune, mean, frequency, charge, early, pwin = outputs
    return Trajectory(np.arange(cycles) / parameters.fref, offset, vtune, mean, frequency, charge,
                      early.astype(np.int8), pwin.astype(np.int8), edges, periods)


@dataclass
class Cycle:
    """One reference cycle of the stepping loop; times in s, voltages in V."""

    ref_time: float
    div_times: tuple
    used: int
    vtune: float
    vtune_mean: float
    frequency: float
    offset: float
    early: int
    pwin: int


class Loop:
    """The loop advanced one reference cycle a call, for a bench that closes logic around it.

    Call k covers the cycle centred on REF edge k, from the falling REF edge
    before it to the one after, where the logic samples EARLY and PWIN.
    first_periods gives the divider's first L periods (default: the hold
    modulus).
    """

    def __init__(self, parameters, state, band, first_periods=None):
        if first_periods is None:
            first_periods = [parameters.hold_modulus] * parameters.latency
        self.parameters = parameters
        self.vector, self.pipe, self.cursor = _start(parameters, state, band, first_periods)
        self.edges = np.zeros(8)
        self.edge_count = np.zeros(1, dtype=np.int64)

    @property
    def time(self):
        return float(self.vector[TIME])

    def step(self, band, hold, trim, scale, moduli, linear=False):
        """Advance one reference cycle.

        band, trim (T) and scale (S) are the codes applied over the cycle,
        hold is HOLD and linear is LIN. moduli lists the modulus to register
        at each DIV edge in turn; the cycle takes as many as edges fall in it
        and reports that count as used. While HOLD is asserted the filter
        nodes are pulled to VMID, the pump delivers nothing and every edge
        registers the hold modulus without taking an entry. EARLY is 1 when
        REF led the last decided pair (in linear mode, when REF came before
        DIV + D/2), and PWIN is 1 when that pair's pulse outlasted the PWIN
        threshold (in linear mode, when REF fell outside DIV to DIV + D).
        Both hold their level until the next pair ends.
        """
        band = _check_band(self.parameters, band)
        moduli = _check_moduli("moduli", moduli) if len(moduli) else np.zeros(0, np.int64)
        gain_up, gain_down = self.parameters.gains(trim, scale)
        outputs = _outputs(1)
        self.cursor[0] = 0
        self.edge_count[0] = 0
        ref_time = self.vector[CYCLE] / self.parameters.fref
        _kernel(self.parameters, 1, self.vector, self.pipe, self.cursor, moduli,
                np.array([band], dtype=np.int64), np.array([bool(hold)]),
                np.array([gain_up]), np.array([gain_down]), outputs, self.edges, self.edge_count,
                np.array([bool(linear)]))
        if self.edge_count[0] > self.edges.size:
            raise ModelError(f"{self.edge_count[0]} DIV edges fell in one reference cycle")
        offset, vtune, mean, frequency, _, early, pwin = (values[0] for values in outputs)
        return Cycle(float(ref_time), tuple(self.edges[:self.edge_count[0]]), int(self.cursor[0]),
                     float(vtune), float(mean), float(frequency), float(offset), int(early), int(pwin))


def settled_state(parameters, band, ratio, trim=None, scale=None, linear=False):
    """The locked state at a constant ratio: every node at the VTUNE that gives ratio fref,
    and DIV at the offset where the pump's net charge is zero."""
    vtune = vtune_for(parameters, band, ratio * parameters.fref)
    gain_up, gain_down = parameters.gains(trim, scale)
    offsets, charges = parameters.pump_tables(linear)
    scalars = parameters.scalars()
    low, high = offsets[0], offsets[-1]
    net = lambda offset: _pump_charge(offset, gain_up, gain_down, scalars,  # noqa: E731
                                      offsets, charges, bool(linear))
    if not net(low) < 0 < net(high):
        raise ModelError("the pump's charge does not change sign over its table at these codes")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if net(middle) > 0:
            high = middle
        else:
            low = middle
    return State(vtune, vtune, vtune, 0.5 * (low + high))


# Nominal parameters

# Oscillator bands at VMID, fitted to the first-cut oscillator's figures at tt:
# 2.21 to 2.66 GHz over 16 bands less the 11 MHz of the wire loads, and band 7
# running at 2.41 GHz at VTUNE 1.176 V with 78.2 MHz/V.
NOMINAL_CENTRES_MHZ = [2228, 2248, 2269, 2291, 2313, 2336, 2360, 2384,
                       2409, 2435, 2462, 2489, 2518, 2547, 2578, 2610]
NOMINAL_KVCO = 78.2e6
NOMINAL_KVCO_AT = 2384.5e6

# Linear-mode delay D, the middle of the PFD's 2.5 to 4 ns
NOMINAL_LINEAR_DELAY = 3e-9


def nominal_parameters(vdd=1.8):
    """Parameters typed from the tt schematic, for benches that run no transistors.

    Filter from the loop filter's schematic with its wire loads, C3 being the
    oscillator's VTUNE input with its 1 pF decoupling (2.47 pF at tt, the model
    bench's AC run), Icp 300 uA at S = 4 as a straight line with the
    PFD's 262 ps overlap, trim step 0.621 %, and the band table above. The
    linear-mode curve is nominal too: a straight line of slope Iup + Idn
    through the middle of the -D..0 window, with D = 3 ns.
    """
    vmid = (vdd - 0.1) / 2
    window = (0.45, vdd - 0.55)
    grid = np.linspace(window[0] - 0.2, window[1] + 0.2, 13)
    centres = np.array(NOMINAL_CENTRES_MHZ) * 1e6
    gains = NOMINAL_KVCO * (centres / NOMINAL_KVCO_AT) ** 3
    table = centres[:, None] + gains[:, None] * (grid[None, :] - vmid)
    icp = 300e-6
    offsets = np.linspace(-2e-9, 2e-9, 41)
    delay = NOMINAL_LINEAR_DELAY
    linear = np.linspace(-delay, 0.0, 31)
    return Parameters(
        fref=100e6, pump_offset=offsets, pump_charge=icp * offsets, icp_up=icp, icp_dn=icp,
        overlap=262e-12, table_trim=16, table_scale=4, trim_step=0.00621,
        r1=5.6e3, c1=176e-12, c2=2.1e-12 + 20e-15, r3=6.5e3, c3=20e-15 + 2.47e-12,
        band_vtune=grid, band_frequency=table, vdd=vdd, vmid=vmid, window=window,
        linear_offset=linear, linear_charge=2 * icp * (linear + 0.5 * delay), linear_delay=delay,
        source="nominal, typed from the tt schematic (no simulation); linear-mode curve nominal")
