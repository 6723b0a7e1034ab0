"""The loop in the phase domain, advanced a reference cycle at a time, and the runs made on it."""

import math

import numpy as np
from scipy.optimize import brentq

from model.errors import ModelError
from model.loop import Loop
from model.pump import ConstantPump

REF_PERIOD = 4e-9
TAPS = {"low": 0.3, "mid": 0.5, "high": 0.7}
HOLD_TAU = 0.3e-6
# longest stretch over which the ring's frequency is taken as linear in time
PIECES_PER_CYCLE = 4
TABLE_STEP = 0.5e-3
TABLE_REACH = 0.1


class LinearRing:
    """f = f0 + kvco (V - v0) for every band and temperature, for the linear loop's step response."""

    temps = (0.0, 105.0)

    def __init__(self, f0, kvco, v0):
        self.f0, self.kvco, self.v0 = float(f0), float(kvco), float(v0)

    def bracket(self, temp_c):
        return 0.0, 105.0, 0.0

    def frequency(self, band, vctrl, temp_c):
        return self.f0 + self.kvco * (np.asarray(vctrl, dtype=float) - self.v0)

    def gain(self, band, vctrl, temp_c):
        return self.kvco


def _expm_apply(a, t, x):
    """exp(A t) x for a 2 x 2 matrix A with real distinct eigenvalues (an RC network), by Sylvester."""
    (a11, a12), (a21, a22) = a
    half = (a11 + a22) / 2
    root = math.sqrt(max(half * half - (a11 * a22 - a12 * a21), 0.0))
    l1, l2 = half + root, half - root
    e1, e2 = math.exp(l1 * t), math.exp(l2 * t)
    x1, x2 = x
    # (e1 (A - l2) - e2 (A - l1)) / (l1 - l2)
    p1, p2 = a11 * x1 + a12 * x2, a21 * x1 + a22 * x2
    return ((e1 * (p1 - l2 * x1) - e2 * (p1 - l1 * x1)) / (l1 - l2),
            (e1 * (p2 - l2 * x2) - e2 * (p2 - l1 * x2)) / (l1 - l2))


class Plant:
    """Filter, ring and divider with the detector and pump, between reference edges.

    The filter's two states (vctrl on C2, zero on C1) are solved exactly while the pump current and the
    hold stay the same. The ring runs at the frequency of the present Vctrl, taken as linear in time over
    each piece of at most a quarter reference period, and a divided edge falls each time its phase
    passes N ring cycles. The ring needs frequency(band, volts, temp_c) on an array of volts and
    bracket(temp_c), as RingModel gives them; the pump needs current(code, vctrl, direction)."""

    def __init__(self, ring, pump, filter, vdd, temp_c, comparator_offset=0.0, ref_period=REF_PERIOD):
        self.ring, self.pump, self.filter = ring, pump, filter
        self.vdd = float(vdd)
        self.temp_c = float(temp_c)
        self.comparator_offset = float(comparator_offset)
        self.ref_period = float(ref_period)
        self.reset_delay = 0.0
        self.pieces = PIECES_PER_CYCLE
        self.vctrl = self.zero = TAPS["mid"] * self.vdd
        self.phase = 0.0
        self.time = None
        self.up = self.down = False
        self.reset_at = None
        self.above_high = self.below_low = False
        self._tables = {}
        self._band = None
        self._bracket_temp = None

        c1, c2, r = filter.c1, filter.c2, filter.r
        self.total = c1 + c2
        self.tau = r * c1 * c2 / self.total
        # hold resistance that makes the slow root of the held filter -1 / HOLD_TAU
        slow, inner = -1 / HOLD_TAU, -1 / (r * c1)
        if inner >= slow:
            raise ModelError(f"R C1 = {r * c1:.3g} s is longer than the hold's {HOLD_TAU:g} s")
        g = -c2 * (slow + 1 / (r * r * c1 * c2) / (inner - slow)) - 1 / r
        if g <= 0:
            raise ModelError("the filter settles more slowly than the hold's time constant on its own")
        self.hold_r = 1 / g
        self.hold_matrix = ((-(1 / r + g) / c2, 1 / (r * c2)), (1 / (r * c1), -1 / (r * c1)))

    # ring frequency
    def _table(self, band, temp):
        key = (band, temp)
        if key not in self._tables:
            volts = np.arange(-TABLE_REACH, self.vdd + TABLE_REACH + TABLE_STEP / 2, TABLE_STEP)
            freqs = np.asarray(self.ring.frequency(band, volts, temp), dtype=float)
            if freqs.shape != volts.shape or not np.all(np.isfinite(freqs)):
                raise ModelError(f"the ring gave no usable curve for band {band} at {temp} C")
            self._tables[key] = (float(volts[0]), TABLE_STEP, freqs.tolist(), band, temp)
        return self._tables[key]

    def _lookup(self, table, v):
        low, step, freqs, band, temp = table
        x = (v - low) / step
        k = int(x) if x >= 0 else -1
        if k < len(freqs) - 1 and k >= 0:
            return freqs[k] + (x - k) * (freqs[k + 1] - freqs[k])
        return float(self.ring.frequency(band, v, temp))

    def frequency(self, band, v):
        if not self._bias_en:
            return 0.0
        if band != self._band:
            self._band = band
            self._bracket_temp = None
        self._select()
        f = self._lookup(self._cold, v)
        if self._weight:
            f += self._weight * (self._lookup(self._hot, v) - f)
        return f if f > 0 else 0.0

    def _select(self):
        if self._bracket_temp != self.temp_c:
            cold, hot, weight = self.ring.bracket(self.temp_c)
            self._cold, self._hot = self._table(self._band, cold), self._table(self._band, hot)
            self._weight, self._bracket_temp = weight, self.temp_c

    # filter
    def _advance_filter(self, v, z, dt, current):
        if self._hold is None:
            c1, c2 = self.filter.c1, self.filter.c2
            charge = c1 * z + c2 * v + current * dt
            settled = current * self.filter.r * c1 / self.total
            difference = settled + (v - z - settled) * math.exp(-dt / self.tau)
            return (charge + c1 * difference) / self.total, (charge - c2 * difference) / self.total
        final = self._hold + current * self.hold_r
        dv, dz = _expm_apply(self.hold_matrix, dt, (v - final, z - final))
        return final + dv, final + dz

    def _current(self):
        if not self._cp_en or self.up == self.down:
            if self._cp_en and self.up:
                return (self.pump.current(self._code, self.vctrl, "up")
                        - self.pump.current(self._code, self.vctrl, "down"))
            return 0.0
        if self.up:
            return self.pump.current(self._code, self.vctrl, "up")
        return -self.pump.current(self._code, self.vctrl, "down")

    # detector
    def _reference_edge(self):
        if self.down:
            self._both_on()
        else:
            self.up = True

    def _divided_edge(self):
        if self.up:
            self._both_on()
        else:
            self.down = True

    def _both_on(self):
        self.up = self.down = True
        if self.reset_delay > 0:
            self.reset_at = self.time + self.reset_delay
        else:
            self.up = self.down = False

    # time
    def _run(self, until, edges):
        """Advance to until, appending the divided edges on the way."""
        band, n = self._band, self._n
        longest = self.ref_period / self.pieces
        while self.time < until:
            stop = until
            if self.reset_at is not None:
                stop = min(stop, self.reset_at)
            current = self._current()
            edge = None
            f1 = self.frequency(band, self.vctrl)
            while self.time < stop:
                h = min(longest, stop - self.time)
                f0 = f1
                v1, z1 = self._advance_filter(self.vctrl, self.zero, h, current)
                f1 = self.frequency(band, v1)
                gained = (f0 + f1) / 2 * h
                if self.phase + gained >= n:
                    tau = self._crossing(n - self.phase, f0, f1, h)
                    self.vctrl, self.zero = self._advance_filter(self.vctrl, self.zero, tau, current)
                    self.time += tau
                    self.phase = 0.0
                    edge = self.time
                    break
                self.vctrl, self.zero = v1, z1
                self.phase += gained
                self.time += h
            if edge is not None:
                edges.append(edge)
                self._divided_edge()
            elif self.reset_at is not None and self.time >= self.reset_at:
                self.up = self.down = False
                self.reset_at = None

    @staticmethod
    def _crossing(remaining, f0, f1, h):
        """tau in [0, h] with f0 tau + (f1 - f0) tau^2 / 2h = remaining"""
        a = (f1 - f0) / (2 * h)
        if abs(a * h) < 1e-9 * max(f0, f1):
            return min(remaining / f0, h)
        disc = f0 * f0 + 4 * a * remaining
        return min(max((-f0 + math.sqrt(max(disc, 0.0))) / (2 * a), 0.0), h)

    def _apply(self, controls):
        try:
            band, code, m = int(controls["band"]), int(controls["code"]), int(controls["m"])
            cp_en, bias_en, hold = bool(controls["cp_en"]), bool(controls["bias_en"]), controls["hold"]
        except KeyError as missing:
            raise ModelError(f"controls miss {missing}") from None
        if hold is not None and hold not in TAPS:
            raise ModelError(f"hold is low, mid, high or None, not {hold!r}")
        if not 10 <= m <= 15:
            raise ModelError(f"M = {m} is outside 10 to 15")
        self._band, self._code, self._n = band, code, 2 * m
        self._cp_en, self._bias_en = cp_en, bias_en
        self._hold = None if hold is None else TAPS[hold] * self.vdd
        self._bracket_temp = None

    def advance(self, controls, until):
        """Run to until with no reference edge. Returns the divided edges on the way."""
        self._apply(controls)
        if self.time is None:
            self.time = until
        if until < self.time - 1e-18:
            raise ModelError(f"time runs backwards: {until} after {self.time}")
        edges = []
        self._run(until, edges)
        return edges

    def cycle(self, controls, ref_edge):
        """One reference cycle from the rising edge at ref_edge to ref_edge + ref_period. Returns the divided
        rising edges before the next reference edge. The comparators sample Vctrl at the falling edge and
        see Vctrl + comparator_offset against 0.7 and 0.3 vdd."""
        edges = self.advance(controls, ref_edge)
        self._reference_edge()
        self._run(ref_edge + self.ref_period / 2, edges)
        seen = self.vctrl + self.comparator_offset
        self.above_high = seen > TAPS["high"] * self.vdd
        self.below_low = seen < TAPS["low"] * self.vdd
        self._run(ref_edge + self.ref_period, edges)
        return edges

    def cycles(self, controls, ref_edges, temps=None):
        """cycle() at each of ref_edges in turn, with temp_c set to temps[k] ahead of cycle k where temps is
        given. Returns every divided edge on the way.

        The long runs (temperature ramps and lock times) spend their time here. With the hold open, the bias
        on and no reset delay, the loop runs on local variables with the ring's table lookup and the free
        filter's step written out. That path does the arithmetic of _run in the same order, so it gives the
        same edges to the last bit. Any other state takes cycle() a cycle at a time."""
        ref_edges = [float(edge) for edge in ref_edges]
        temps = [self.temp_c] * len(ref_edges) if temps is None else [float(temp) for temp in temps]
        if len(temps) != len(ref_edges):
            raise ModelError(f"{len(temps)} temperatures for {len(ref_edges)} reference edges")
        self._apply(controls)
        if (self._hold is not None or not self._bias_en or self.reset_delay > 0 or self.reset_at is not None
                or (self.up and self.down)):
            divided = []
            for edge, temp in zip(ref_edges, temps):
                self.temp_c = temp
                divided += self.cycle(controls, edge)
            return divided
        if self.time is None and ref_edges:
            self.time = ref_edges[0]

        ring, pump, band, n, code, cp_en = self.ring, self.pump, self._band, self._n, self._code, self._cp_en
        period = self.ref_period
        longest = period / self.pieces
        c1, c2, r, total, tau = self.filter.c1, self.filter.c2, self.filter.r, self.total, self.tau
        longest_decay = math.exp(-longest / tau)
        high, low = TAPS["high"] * self.vdd, TAPS["low"] * self.vdd
        time, phase, v, z, up, down = self.time, self.phase, self.vctrl, self.zero, self.up, self.down
        cold = hot = weight = None
        # the last Vctrl looked up and its frequency, since each piece starts where the last one ended
        last = [None, 0.0]
        divided = []
        lookup = self._lookup

        def frequency(v):
            if v == last[0]:
                return last[1]
            f = lookup(cold, v)
            if weight:
                f += weight * (lookup(hot, v) - f)
            last[0], last[1] = v, f if f > 0 else 0.0
            return last[1]

        def run(until):
            nonlocal time, phase, v, z, up, down
            while time < until:
                if not cp_en or up == down:
                    current = 0.0
                elif up:
                    current = pump.current(code, v, "up")
                else:
                    current = -pump.current(code, v, "down")
                settled = current * r * c1 / total
                edge = None
                f1 = frequency(v)
                while time < until:
                    h = min(longest, until - time)
                    f0 = f1
                    charge = c1 * z + c2 * v + current * h
                    decay = longest_decay if h == longest else math.exp(-h / tau)
                    difference = settled + (v - z - settled) * decay
                    v1, z1 = (charge + c1 * difference) / total, (charge - c2 * difference) / total
                    f1 = frequency(v1)
                    gained = (f0 + f1) / 2 * h
                    if phase + gained >= n:
                        step = self._crossing(n - phase, f0, f1, h)
                        charge = c1 * z + c2 * v + current * step
                        difference = settled + (v - z - settled) * math.exp(-step / tau)
                        v, z = (charge + c1 * difference) / total, (charge - c2 * difference) / total
                        time += step
                        phase = 0.0
                        edge = time
                        break
                    v, z = v1, z1
                    phase += gained
                    time += h
                if edge is not None:
                    divided.append(edge)
                    if up:
                        up = False
                    else:
                        down = True

        for edge, temp in zip(ref_edges, temps):
            if edge < time - 1e-18:
                raise ModelError(f"time runs backwards: {edge} after {time}")
            self.temp_c = temp
            cold_temp, hot_temp, weight = ring.bracket(temp)
            cold, hot = self._table(band, cold_temp), self._table(band, hot_temp)
            last[0] = None
            run(edge)
            if down:
                down = False
            else:
                up = True
            run(edge + period / 2)
            seen = v + self.comparator_offset
            above, below = seen > high, seen < low
            run(edge + period)
            self.above_high, self.below_low = above, below

        self.time, self.phase, self.vctrl, self.zero, self.up, self.down = time, phase, v, z, up, down
        self._bracket_temp = None
        return divided

    def lock_voltage(self, band, frequency):
        """Vctrl at which the ring runs at frequency, at the present temperature"""
        def offset(v):
            return float(self.ring.frequency(band, v, self.temp_c)) - frequency
        low, high = -TABLE_REACH, self.vdd + TABLE_REACH
        if offset(low) > 0 or offset(high) < 0:
            raise ModelError(f"band {band} can't reach {frequency / 1e9:.4f} GHz between {low:g} and {high:g} V")
        return brentq(offset, low, high, xtol=1e-9)

    def start(self, controls, vctrl, first_edge, time=0.0):
        """Filter at rest at vctrl, detector idle, and the ring's phase set so that, running at its present
        frequency, it gives its next divided edge at first_edge."""
        self._apply(controls)
        self.vctrl = self.zero = float(vctrl)
        self.up = self.down = False
        self.reset_at = None
        self.time = float(time)
        f = self.frequency(self._band, self.vctrl)
        if f <= 0:
            raise ModelError("the ring is stopped, so it has no phase to set")
        ahead = (first_edge - time) * f
        if not 0 < ahead <= self._n:
            raise ModelError("the first divided edge must fall within one divided period of the start")
        self.phase = self._n - ahead


def pair_errors(reference, divided, period):
    """Detector error at each reference edge (divided edge less reference edge, unwrapped) and the slips,
    paired from the divided edge nearest the first reference edge."""
    reference, divided = np.asarray(reference, dtype=float), np.asarray(divided, dtype=float)
    if reference.size < 1 or divided.size < 1:
        raise ModelError("no edges to pair")
    first = int(np.argmin(np.abs(divided - reference[0])))
    count = min(reference.size, divided.size - first)
    errors = divided[first:first + count] - reference[:count]
    slips = int(np.sum(np.abs(np.diff(np.round(errors / period)))))
    return errors, slips


def _plant_from(loop_or_plant_args):
    if isinstance(loop_or_plant_args, Loop):
        loop = loop_or_plant_args
        vdd = 0.7
        ring = LinearRing(loop.n / loop.ref_period, loop.kvco, TAPS["mid"] * vdd)
        plant = Plant(ring, ConstantPump(loop.icp), loop.filter, vdd, 25.0, ref_period=loop.ref_period)
        if loop.n % 2:
            raise ModelError(f"N = {loop.n} is odd, and the divider is a divide-by-2 and a counter")
        controls = {"band": 0, "code": 1, "m": int(loop.n) // 2, "cp_en": 1, "bias_en": 1, "hold": None}
        return plant, controls
    args = dict(loop_or_plant_args)
    try:
        controls = dict(args.pop("controls"))
    except KeyError:
        raise ModelError("plant arguments need the controls (band, code, m)") from None
    controls = {"cp_en": 1, "bias_en": 1, "hold": None} | controls
    return Plant(**args), controls


def step_response(loop_or_plant_args, initial_error_s, initial_freq_error_hz, static_offset_s, cycles):
    """Detector errors at cycles reference edges after a step, the first being initial_error_s.

    loop_or_plant_args is a Loop (ring of constant gain, pump of constant current) or the arguments of Plant
    with a "controls" dict (band, code, m). The ring starts initial_freq_error_hz off N / Tref (at the ring,
    positive when fast) with the filter at rest, and the loop settles to static_offset_s, which the
    transistor run holds and the model does not make."""
    plant, controls = _plant_from(loop_or_plant_args)
    period = plant.ref_period
    plant._apply(controls)
    n = plant._n
    start_error = initial_error_s - static_offset_s
    if not abs(start_error) < period / 2:
        raise ModelError(f"initial error {initial_error_s} s is half a reference period or more off the offset")
    if cycles < 1:
        raise ModelError("step response needs one cycle or more")
    vctrl = plant.lock_voltage(controls["band"], n / period + initial_freq_error_hz)

    def run(first_edge, count):
        # start half a period early so that a divided edge ahead of the reference is seen by the detector
        plant.start(controls, vctrl, first_edge, time=-period / 2)
        divided = plant.advance(controls, 0.0)
        reference = period * np.arange(count)
        for edge in reference:
            divided += plant.cycle(controls, edge)
        errors, _ = pair_errors(reference, divided, period)
        if errors.size < count:
            raise ModelError(f"{errors.size} divided edges for {count} reference edges")
        return errors

    # The pump pulse that the first reference edge starts moves the ring before the divided edge ends it,
    # so the edge is placed by a few secant steps until the first error is the one measured.
    first_edge = start_error
    for _ in range(4):
        miss = run(first_edge, 1)[0] - start_error
        if abs(miss) < 1e-16:
            break
        first_edge -= miss
    return run(first_edge, cycles) + static_offset_s


def locked_plant(ring, pump, filter, vdd, temp_c, n, band, code, ref_period=REF_PERIOD):
    """A plant in lock at temp_c: filter at rest at the lock voltage, divided edge on the reference."""
    plant = Plant(ring, pump, filter, vdd, temp_c, ref_period=ref_period)
    controls = {"band": band, "code": code, "m": n // 2, "cp_en": 1, "bias_en": 1, "hold": None}
    plant.start(controls, plant.lock_voltage(band, n / ref_period), 0.0, time=-ref_period / 2)
    return plant, controls


def temperature_ramp(ring, pump, filter, vdd, n, band, code, start_c, stop_c, duration=1e-3,
                     ref_period=REF_PERIOD):
    """Lock at start_c, then the die moves linearly to stop_c over duration with the band and code fixed.
    Returns (largest |detector error| in s, cycle slips)."""
    plant, controls = locked_plant(ring, pump, filter, vdd, start_c, n, band, code, ref_period)
    # In lock, half-period pieces give the same largest error as quarter periods (within 0.01 fs over
    # 0.2 ms) in three quarters of the time.
    plant.pieces = 2
    cycles = int(round(duration / ref_period))
    divided = plant.advance(controls, 0.0)
    reference = ref_period * np.arange(cycles + 1)
    temps = [start_c + (stop_c - start_c) * k / cycles for k in range(cycles + 1)]
    divided += plant.cycles(controls, reference, temps)
    errors, slips = pair_errors(reference, divided, ref_period)
    if errors.size < reference.size - 1:
        raise ModelError(f"{errors.size} divided edges for {reference.size} reference edges")
    return float(np.max(np.abs(errors))), slips


LOCK_BAND = 5e-12
LOCK_RUN = 10e-6


def lock_time(ring, pump, filter, vdd, temp_c, n, band, code, step=0.01, ref_period=REF_PERIOD):
    """Time from a step of the reference frequency by the share step, in lock before it, until the detector
    error stays within LOCK_BAND (5 ps) to the end of a LOCK_RUN (10 us) run. A loop that is still outside
    the band at the end reads as the whole run."""
    plant, controls = locked_plant(ring, pump, filter, vdd, temp_c, n, band, code, ref_period)
    new_period = ref_period / (1 + step)
    plant.ref_period = new_period
    cycles = int(LOCK_RUN / new_period)
    reference = new_period * np.arange(cycles)
    divided = plant.advance(controls, 0.0)
    divided += plant.cycles(controls, reference)
    errors, _ = pair_errors(reference, divided, new_period)
    outside = np.nonzero(np.abs(errors) > LOCK_BAND)[0]
    if errors.size < cycles - 1 or (outside.size and outside[-1] >= errors.size - 1):
        return LOCK_RUN
    return 0.0 if outside.size == 0 else float(reference[outside[-1] + 1])
