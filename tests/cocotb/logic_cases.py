"""Cases of the logic bench: the RTL in Icarus with its loop closed around the phase-domain plant."""

import json
import os
import sys
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import dutysearch
import logic

SETUP = json.loads(Path(os.environ["NBC_LOGIC_SETUP"]).read_text())
RESULTS = Path(os.environ["NBC_LOGIC_RESULTS"])
sys.path.insert(0, SETUP["root"])

REF_PERIOD = 4e-9
TICKS = 4000
NO_EDGE = 0xFFFF
WINDOW = 512
FLAG_LIMIT = 1250
STATUS_ADDRESS = 6

# register map
CONTROL, DIVIDE, BAND, PUMP, TRIM_TARGET, SEARCH_LIMIT, STATUS, MEASURE, DUTY, IN_USE = range(10)
ENABLE, START, RECALIBRATE, MANUAL = 1, 2, 4, 8
(BUSY, LOCKED, LOCK_LOST, LOCK_FAILED, DRIFT, MONITOR_FLAG, SEARCH_FAILED, TRIM_FAILED, REF_LOST,
 DUTY_FAILED) = (1 << k for k in range(10))
STICKY = 0x3FC
DUTY_ENABLE, DUTY_TRACK = 1, 2
# the pump's down current settles within about 50 ns of a code change
PUMP_LEAD = 16

# Duty at fclk against the code, and the detector's offset, as the dcc bench recorded them. Another input duty
# moves the whole curve by its difference from the recorded input. The comparator adds the offset to the duty
# error with chop low and takes it off with chop high.
DUTY_CURVE = SETUP["dcc_curve"]["duty_pct"]
DUTY_CURVE_INPUT = SETUP["dcc_curve"]["input_duty_pct"]
DUTY_OFFSET_PCT = SETUP["dcc_curve"]["detector_offset_pct"]
DUTY_STEP_PCT = max(abs(b - a) for a, b in zip(DUTY_CURVE, DUTY_CURVE[1:]))
DUTY_CENTRE = dutysearch.CENTRE
# the detector's low-pass at ss, 1.44 times its typical 70 ns
DUTY_SMOOTHING = 1 - float(np.exp(-REF_PERIOD / 100e-9))


# models

def load_models():
    from model.loop import Filter
    from model.pump import PumpModel
    from model.ring import RingModel
    from model.timedomain import Plant
    ring = RingModel.fit({float(temp): {int(band): tuple(curve) for band, curve in bands.items()}
                          for temp, bands in SETUP["ring"].items()})
    pump = PumpModel.fit({int(code): {direction: tuple(curve) for direction, curve in pair.items()}
                          for code, pair in SETUP["pump"].items()})
    return ring, pump, Plant, Filter(**SETUP["filter"])


RING, PUMP_MODEL, PLANT, FILTER = load_models()
VDD = SETUP["vdd"]
VL, VH = 0.3 * VDD, 0.7 * VDD


class ScaledRing:
    """The fitted ring with every band moved by one factor, for the corner spread."""

    def __init__(self, ring, scale):
        self.ring, self.scale = ring, scale
        self.bracket = ring.bracket

    def frequency(self, band, vctrl, temp_c):
        return self.scale * self.ring.frequency(band, vctrl, temp_c)

    def gain(self, band, vctrl, temp_c):
        return self.scale * self.ring.gain(band, vctrl, temp_c)


class RailRing:
    """The fitted ring seen through the rails: Vctrl beyond 0 or vdd runs it as at the rail, as the pump
    can drive Vctrl no further. The plant itself has no rails."""

    def __init__(self, ring):
        self.ring = ring
        self.bracket = ring.bracket

    def frequency(self, band, vctrl, temp_c):
        return self.ring.frequency(band, np.clip(vctrl, 0.0, VDD), temp_c)

    def gain(self, band, vctrl, temp_c):
        inside = (np.asarray(vctrl) >= 0.0) & (np.asarray(vctrl) <= VDD)
        return np.where(inside, self.ring.gain(band, vctrl, temp_c), 0.0)


def make_plant(ring=None, temp_c=25.0, ref_period=REF_PERIOD, comparator_offset=0.0):
    return PLANT(RailRing(RING if ring is None else ring), PUMP_MODEL, FILTER, VDD, temp_c,
                 comparator_offset=comparator_offset, ref_period=ref_period)


# bench

class Bench:
    """Steps the RTL and the plant one reference cycle at a time and keeps what the checks need."""

    def __init__(self, dut, plant):
        self.dut, self.plant = dut, plant
        self.cycle = 0
        self.observed = 0
        self.status = 0
        self.status_valid = True
        self.controls = None
        self.control_bits = None
        self.comparators = (0, 0)
        self.offset = None
        self.pinned_phase = 0.0
        self.flags = []
        self.lost = []
        self.lock_changes = []
        self.control_log = []
        self.was_locked = False
        self.plant_time = 0.0
        self.input_duty = 50.0
        self.duty_offset = DUTY_OFFSET_PCT
        self.duty_filtered = 50.0
        self.duty_high = 0
        self.duty_log = []
        self.frequency_locks = []
        self.was_running_duty = False
        self.div_stopped = False
        # None for the modelled detector, or "high", "low" or "chop" for one stuck or following chop
        self.detector = None
        self.changes_under_lock = []
        self.code_changed_at = 0
        self.pump_leads = []

    def decode(self, bits):
        holds = {1: "high", 2: "mid", 4: "low"}
        hold_bits = bits & 7
        if hold_bits not in (0, 1, 2, 4):
            raise AssertionError(f"more than one hold at cycle {self.cycle}: {hold_bits:03b}")
        band_bits = (bits >> 13) & 0xFF
        band = bin(band_bits).count("1")
        if band_bits != (1 << band) - 1:
            raise AssertionError(f"band output {band_bits:08b} is not a thermometer code at cycle {self.cycle}")
        return {"band": band, "code": (bits >> 9) & 15, "m": (bits >> 5) & 15, "cp_en": (bits >> 4) & 1,
                "bias_en": (bits >> 3) & 1, "hold": holds.get(hold_bits)}

    def divided_edges(self):
        """Edge offsets in ps of the coming reference period."""
        if self.div_stopped:
            return []
        if self.offset is not None:
            rate = 1 + self.offset
            offsets = []
            next_edge = int(self.pinned_phase) + 1
            while (next_edge - self.pinned_phase) / rate < 1:
                offsets.append((next_edge - self.pinned_phase) / rate * TICKS)
                next_edge += 1
            self.pinned_phase += rate
            return offsets
        period = self.plant.ref_period
        edges = self.plant.cycle(self.controls, self.plant_time)
        offsets = [(edge - self.plant_time) / period * TICKS for edge in edges]
        self.plant_time += period
        return offsets

    async def step(self, count=1):
        dut = self.dut
        for _ in range(count):
            await RisingEdge(dut.ref_clk)
            bits = int(dut.observe.value)
            self.observed = bits
            control_bits = bits & 0x1FFFFF
            if control_bits != self.control_bits:
                self.control_bits = control_bits
                before = self.controls
                self.controls = self.decode(bits)
                if before is not None and self.controls["code"] != before["code"]:
                    self.code_changed_at = self.cycle
                if self.controls["cp_en"] and (before is None or not before["cp_en"]):
                    self.pump_leads.append((self.cycle, self.cycle - self.code_changed_at))
                self.control_log.append((self.cycle, dict(self.controls)))
                if self.controls["m"] not in range(10, 16):
                    raise AssertionError(f"m = {self.controls['m']} reached the core at cycle {self.cycle}")
            if self.status_valid:
                self.status = (bits >> 23) & 0xFFFF
            locked = bool((bits >> 22) & 1)
            was_locked = self.was_locked
            if locked != self.was_locked:
                self.lock_changes.append((self.cycle, locked))
                self.was_locked = locked
            if (bits >> 40) & 1:
                self.flags.append(self.cycle)
            if (bits >> 39) & 1:
                self.lost.append(self.cycle)
            running_duty = bool((bits >> 50) & 1)
            if running_duty and not self.was_running_duty:
                self.frequency_locks.append(self.cycle)
            self.was_running_duty = running_duty
            dcc, chop = (bits >> 41) & 127, (bits >> 48) & 1
            if self.duty_log and self.duty_log[-1][1] != dcc and (locked or was_locked):
                self.changes_under_lock.append((self.cycle, self.duty_log[-1][1], dcc))
            if not self.duty_log or self.duty_log[-1][1:] != (dcc, chop):
                self.duty_log.append((self.cycle, dcc, chop))
            self.drive_duty(dcc, chop)

            offsets = self.divided_edges()
            if len(offsets) > 4:
                raise AssertionError(f"{len(offsets)} divided edges in one reference period at cycle {self.cycle}")
            word = 0
            for k in range(4):
                tick = NO_EDGE if k >= len(offsets) else min(max(int(round(offsets[k])), 0), TICKS - 1)
                word |= tick << (16 * k)
            dut.edges.value = word
            comparators = (int(self.plant.above_high), int(self.plant.below_low))
            if comparators != self.comparators:
                self.comparators = comparators
                dut.above_high.value, dut.below_low.value = comparators
            self.cycle += 1

    def fclk_duty(self, dcc):
        return DUTY_CURVE[dcc] + self.input_duty - DUTY_CURVE_INPUT

    def drive_duty(self, dcc, chop):
        """The detector's low-pass and chopped comparator, one reference cycle."""
        self.duty_filtered += DUTY_SMOOTHING * (self.fclk_duty(dcc) - self.duty_filtered)
        offset = -self.duty_offset if chop else self.duty_offset
        high = int(self.duty_filtered - 50.0 + offset > 0)
        if self.detector is not None:
            high = {"high": 1, "low": 0, "chop": chop}[self.detector]
        if high != self.duty_high:
            self.duty_high = high
            self.dut.duty_high.value = high

    @property
    def dcc(self):
        return (self.observed >> 41) & 127

    def duty_settle(self):
        """(cycles from the last frequency lock to the last change of the duty code before locked rose, final
        code), or None when the loop has not locked since."""
        if not self.frequency_locks or not self.lock_changes or not self.lock_changes[-1][1]:
            return None
        begin, locked_at = self.frequency_locks[-1], self.lock_changes[-1][0]
        changes = [cycle for cycle, dcc, chop in self.duty_log[1:] if begin <= cycle <= locked_at]
        final = [dcc for cycle, dcc, chop in self.duty_log if cycle <= locked_at][-1]
        return (max(changes) if changes else begin) - begin, final

    @property
    def locked(self):
        return bool((self.observed >> 22) & 1)

    async def write(self, address, value):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        self.status_valid = address == STATUS_ADDRESS
        await self.step()
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS_ADDRESS
        await self.step()
        self.status_valid = True

    async def read(self, address):
        self.dut.reg_addr.value = address
        self.status_valid = address == STATUS_ADDRESS
        await self.step(2)
        value = (self.observed >> 23) & 0xFFFF
        self.dut.reg_addr.value = STATUS_ADDRESS
        await self.step()
        self.status_valid = True
        return value

    async def until(self, condition, limit):
        """Steps until condition() holds, at most limit cycles. Returns the cycles taken, or None."""
        for taken in range(limit):
            if condition():
                return taken
            await self.step()
        return taken + 1 if condition() else None


async def reset(dut, cycles=8):
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = STATUS_ADDRESS
    dut.reg_wdata.value = 0
    dut.above_high.value = 0
    dut.below_low.value = 0
    dut.duty_high.value = 0
    dut.div_free.value = 0
    dut.ref_run.value = 1
    dut.edges.value = (NO_EDGE << 48) | (NO_EDGE << 32) | (NO_EDGE << 16) | NO_EDGE
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    # the release passes a two-flop synchroniser before the registers take writes
    for _ in range(4):
        await RisingEdge(dut.ref_clk)


class Case:
    """Checks of one case, written out as one JSON line when the case ends."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.missed = 0
        self.false_flags = 0
        self.notes = {}

    def check(self, what, ok, detail=""):
        self.checks.append({"check": what, "ok": bool(ok), "detail": str(detail)})
        if not ok:
            cocotb.log.warning(f"{self.name}: {what} failed {detail}")

    def write(self, finished, error=""):
        record = {"case": self.name, "finished": finished, "error": error, "checks": self.checks,
                  "monitor_missed": self.missed, "monitor_false_flags": self.false_flags, "notes": self.notes}
        with open(RESULTS, "a") as stream:
            stream.write(json.dumps(record) + "\n")


def case(function):
    """A cocotb test that records its checks, and a crash as an unfinished case."""
    async def wrapper(dut):
        record = Case(function.__name__)
        try:
            await function(dut, record)
        except Exception as error:
            record.write(False, "".join(traceback.format_exception_only(error)).strip())
            raise
        record.write(True)
    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__name__
    return cocotb.test()(wrapper)


# start-up

async def start(bench, n, manual=False, recalibrate=False):
    await bench.write(DIVIDE, n // 2)
    await bench.write(CONTROL, ENABLE | (MANUAL if manual else 0) | (RECALIBRATE if recalibrate else 0))


def search_codes(bench, since=0):
    """Band codes the core saw while the search held Vctrl at mid-window with bias on and pump off."""
    return [controls["band"] for cycle, controls in bench.control_log
            if cycle >= since and controls["hold"] == "mid" and controls["bias_en"] and not controls["cp_en"]]


def first_cycle(bench, key, value, since=0):
    for cycle, controls in bench.control_log:
        if cycle >= since and controls[key] == value:
            return cycle
    return None


async def locked_start(dut, record, n, ring=None, temp_c=25.0, comparator_offset=0.0, recalibrate=False,
                       limit=12000):
    """Reset, start in automatic mode and wait for lock. Checks the sequence on the way."""
    await reset(dut)
    bench = Bench(dut, make_plant(ring, temp_c, comparator_offset=comparator_offset))
    await start(bench, n, recalibrate=recalibrate)
    begin = bench.cycle
    taken = await bench.until(lambda: bench.locked, limit)
    record.check("locks", taken is not None, f"status {bench.status:#06x} after {bench.cycle - begin} cycles")
    record.notes["lock_us"] = None if taken is None else round((bench.cycle - begin) * REF_PERIOD * 1e6, 2)
    return bench


def agrees_with_replica(band, ring, n, temp_c):
    """The band against the model's replica of the calibration. A near tie of the replica's last two
    codes (within one count) may go either way, since the plant's counts carry a count of quantisation."""
    from model.calibration import SEARCH_CYCLES, calibrate
    replica = calibrate(ring, n, temp_c, VDD, SETUP["trim_target"])
    if band == replica.band:
        return True, replica.band
    errors = {code: abs(count - SEARCH_CYCLES) for code, count in replica.counts.items()}
    near_tie = band in errors and abs(errors[band] - errors[replica.band]) <= 1 and abs(band - replica.band) == 1
    return near_tie, replica.band


async def check_start(bench, record, n, ring=None, temp_c=25.0):
    """Sequence timing, the search's walk, the trim's pick and a quiet monitor for two windows in lock."""
    bias_on = first_cycle(bench, "bias_en", 1)
    low_on = first_cycle(bench, "hold", "low")
    closed = first_cycle(bench, "cp_en", 1)
    codes = search_codes(bench)
    record.check("bias 64, hold 512 and 260 cycles a searched code",
                 bias_on is not None and low_on is not None and low_on - bias_on == 576 + 260 * len(codes),
                 f"bias at {bias_on}, hold_low at {low_on}, {len(codes)} codes")
    record.check("trim takes 2050 cycles, the pump's settling 16 and closing one",
                 low_on is not None and closed is not None and closed - low_on == 2067,
                 f"hold_low at {low_on}, cp_en at {closed}")
    band = await bench.read(BAND)
    pump = await bench.read(PUMP)
    measure = await bench.read(MEASURE)
    delta = measure & 0x3FF
    record.notes |= {"band": band, "pump": pump, "delta_count": delta,
                     "search_codes": [code for k, code in enumerate(codes) if k == 0 or code != codes[k - 1]]}
    record.check("search starts at code 4", codes[:1] == [4], codes[:1])
    agrees, replica_band = agrees_with_replica(band, RING if ring is None else ring, n, temp_c)
    record.check("band agrees with the model's calibration", agrees, f"logic {band}, model {replica_band}")
    problem = logic.search_walk_problem(codes, band)
    record.check("search visits no code more than one step faster than the pick", problem is None,
                 f"{problem}: visited {codes}, picked {band}")
    record.check("m reaches the core", bench.controls["m"] == n // 2, bench.controls["m"])
    best = min(range(1, 16), key=lambda code: (abs(code * delta - SETUP["trim_target"]), code))
    record.check("pump code is nearest trim_target", pump == best and bench.controls["code"] == pump,
                 f"code {pump}, delta {delta}, nearest {best}")
    flags_before = len(bench.flags)
    await bench.step(2 * WINDOW + 8)
    false_flags = len(bench.flags) - flags_before
    record.false_flags += false_flags
    record.check("no monitor flag in lock", false_flags == 0, bench.flags)
    record.check("stays locked", bench.locked and not bench.lost, bench.lost)
    record.check("no sticky status bit", bench.status & STICKY == 0, f"status {bench.status:#06x}")
    record.check("alarm low", not (bench.observed >> 21) & 1)
    duty_checks(bench, record)
    pump_lead_checks(bench, record)


def pump_lead_checks(bench, record):
    """Every rise of cp_en comes at least 16 cycles after the pump code last changed."""
    leads = [lead for _, lead in bench.pump_leads]
    record.notes["pump_leads"] = leads
    record.check("pump code set at least 16 cycles before cp_en", leads and min(leads) >= PUMP_LEAD, leads)


def duty_checks(bench, record):
    """The duty search ended within 8 us of frequency lock on a code that corrects the duty."""
    settle = bench.duty_settle()
    record.check("duty search ended before lock", settle is not None, bench.frequency_locks[-1:])
    if settle is None:
        return
    cycles, code = settle
    record.notes |= {"dcc_settle_us": round(cycles * REF_PERIOD * 1e6, 3), "dcc": code,
                     "fclk_duty_pct": round(bench.fclk_duty(code), 3)}
    record.check("duty code final within 8 us of frequency lock", cycles * REF_PERIOD <= 8e-6, cycles)
    record.check("corrected duty within one code step of 50 %", abs(bench.fclk_duty(code) - 50) <= DUTY_STEP_PCT,
                 f"code {code}, duty {bench.fclk_duty(code):.3f} %")
    record.check("no duty code change while locked", not bench.changes_under_lock, bench.changes_under_lock[:4])


# cases

def normal_start(n):
    async def body(dut, record):
        bench = await locked_start(dut, record, n)
        if bench.locked:
            await check_start(bench, record, n)
    body.__name__ = f"start_n{n}"
    return case(body)


start_n20, start_n22, start_n24, start_n26, start_n28, start_n30 = (normal_start(n) for n in range(20, 31, 2))


def spread_start(n, scale, label):
    async def body(dut, record):
        ring = ScaledRing(RING, scale)
        record.notes["model_counts"] = [round(256 * REF_PERIOD * float(ring.frequency(band, 0.5 * VDD, 25.0)) / n)
                                        for band in range(9)]
        bench = await locked_start(dut, record, n, ring=ring)
        if bench.locked:
            await check_start(bench, record, n, ring)
        else:
            record.notes |= {"status": bench.status, "band": bench.controls["band"],
                             "delta_count": await bench.read(MEASURE) & 0x3FF}
    body.__name__ = f"spread_{label}_n{n}"
    return case(body)


spread_ss_n20 = spread_start(20, 0.8, "ss")
spread_ss_n30 = spread_start(30, 0.8, "ss")
spread_ff_n20 = spread_start(20, 1.2, "ff")
spread_ff_n30 = spread_start(30, 1.2, "ff")


def out_of_range(n, band, vctrl, temp_c, share, label):
    """A reference a share beyond what the end band reaches at the window's edge."""
    async def body(dut, record):
        await reset(dut)
        reach = float(RING.frequency(band, vctrl, temp_c))
        period = n / (reach * (1 + share))
        record.notes["reference_mhz"] = round(1e-6 / period, 3)
        bench = Bench(dut, make_plant(temp_c=temp_c, ref_period=period))
        await start(bench, n)
        taken = await bench.until(lambda: bench.status & (SEARCH_FAILED | TRIM_FAILED) or bench.locked, 8000)
        record.check("search_failed set", bench.status & SEARCH_FAILED, f"status {bench.status:#06x}")
        record.check("never locks", not bench.lock_changes, bench.lock_changes)
        await bench.step(8)
        controls = bench.controls
        record.check("loop parked", controls["cp_en"] == 0 and controls["hold"] == "mid", controls)
        record.check("alarm set", (bench.observed >> 21) & 1)
        record.check("done within the start-up", taken is not None, taken)
    body.__name__ = f"out_of_range_{label}"
    return case(body)


out_of_range_fast = out_of_range(30, 0, VH, 105.0, 0.02, "fast")
out_of_range_slow = out_of_range(20, 8, VL, 0.0, -0.02, "slow")


@case
async def manual_band0(dut, record):
    await reset(dut)
    bench = Bench(dut, make_plant())
    await bench.write(BAND, 0)
    await bench.write(PUMP, 8)
    await start(bench, 20, manual=True)
    await bench.until(lambda: bench.controls and bench.controls["cp_en"], 2000)
    closed = bench.cycle
    await bench.until(lambda: bench.status & LOCK_FAILED, 12 * WINDOW)
    flagged = [cycle - closed for cycle in bench.flags if cycle >= closed]
    in_time = bool(flagged) and flagged[0] <= FLAG_LIMIT
    record.missed += not in_time
    record.notes["flag_us"] = flagged[0] * REF_PERIOD * 1e6 if flagged else None
    record.check("flagged within 5 us of close", in_time, flagged[:1])
    record.check("band 0 reached the core", bench.control_log and
                 any(c["band"] == 0 and c["cp_en"] for _, c in bench.control_log))
    record.check("lock_failed set", bench.status & LOCK_FAILED, f"status {bench.status:#06x}")
    record.check("never locks", not bench.lock_changes, bench.lock_changes)
    await bench.step(4)
    record.check("loop parked", bench.controls["cp_en"] == 0 and bench.controls["hold"] == "mid", bench.controls)


@case
async def illegal_writes(dut, record):
    await reset(dut)
    bench = Bench(dut, make_plant())
    defaults = {DIVIDE: 12, BAND: 4, PUMP: 8, TRIM_TARGET: SETUP["trim_target"], SEARCH_LIMIT: 31}
    for address, value in defaults.items():
        got = await bench.read(address)
        record.check(f"reset value of register {address}", got == value, f"{got} against {value}")
    refused = [(DIVIDE, 9), (DIVIDE, 16), (DIVIDE, 0), (DIVIDE, 0x800C), (BAND, 9), (BAND, 15), (BAND, 0x8004),
               (PUMP, 0), (PUMP, 16), (PUMP, 0x8008)]
    for address, value in refused:
        before = await bench.read(address)
        await bench.write(address, value)
        after = await bench.read(address)
        record.check(f"write of {value:#x} to register {address} refused", after == before, f"{before} -> {after}")
    accepted = [(DIVIDE, 10), (DIVIDE, 15), (BAND, 8), (BAND, 0), (PUMP, 15), (PUMP, 1)]
    for address, value in accepted:
        await bench.write(address, value)
        after = await bench.read(address)
        record.check(f"write of {value} to register {address} taken", after == value, after)

    # a new M reaches the core only at the next start
    await bench.write(DIVIDE, 11)
    record.check("m waits for a start", bench.controls["m"] == 12, bench.controls["m"])
    await bench.write(CONTROL, ENABLE)
    await bench.step(4)
    record.check("m taken at the start", bench.controls["m"] == 11, bench.controls["m"])
    await bench.write(CONTROL, 0)
    await bench.step(4)
    record.check("enable off parks everything", bench.controls["bias_en"] == 0 and bench.controls["cp_en"] == 0
                 and bench.controls["hold"] is None, bench.controls)


def pinned_offset(share, label, delay, expect_flag=True, n=24, phase=1 - 1e-3):
    """Lock, then, delay cycles into a monitor window, the divided clock runs a fixed share off the
    reference, as a loop pinned at a rail. phase is the divided clock's starting phase in periods."""
    async def body(dut, record):
        bench = await locked_start(dut, record, n)
        if not bench.locked:
            record.missed += expect_flag
            return
        # Locked rises when the duty search ends, anywhere in a window, so the window is found from the timer.
        await bench.until(lambda: int(dut.dut.sequencer.monitor_timer.value) == delay, WINDOW + 2)
        record.notes["into_window"] = int(dut.dut.sequencer.monitor_timer.value)
        record.false_flags += len(bench.flags)
        flags_before = len(bench.flags)
        bench.offset = share
        bench.pinned_phase = phase
        begin = bench.cycle
        if expect_flag:
            await bench.until(lambda: len(bench.flags) > flags_before, 2 * FLAG_LIMIT)
            taken = bench.flags[flags_before] - begin if len(bench.flags) > flags_before else None
            in_time = taken is not None and taken <= FLAG_LIMIT
            record.missed += not in_time
            record.notes["flag_us"] = None if taken is None else round(taken * REF_PERIOD * 1e6, 3)
            record.check("flagged within 5 us", in_time, taken)
            await bench.step(2)
            record.check("lock dropped", bench.lost and not bench.locked, bench.lost)
            record.check("monitor_flag set", bench.status & MONITOR_FLAG, f"status {bench.status:#06x}")
        else:
            await bench.until(lambda: not bench.locked, 20 * WINDOW)
            taken = bench.cycle - begin
            record.notes["lock_lost_us"] = round(taken * REF_PERIOD * 1e6, 3)
            record.check("locked falls", not bench.locked, taken)
            await bench.step(2)
            record.check("lock_lost set", bench.status & LOCK_LOST, f"status {bench.status:#06x}")
    body.__name__ = label if label.startswith("slip") else f"offset_{label}"
    return case(body)


offset_plus_0p5 = pinned_offset(0.005, "plus_0p5", WINDOW // 3)
offset_minus_0p5 = pinned_offset(-0.005, "minus_0p5", 7 * WINDOW // 8)
offset_plus_1 = pinned_offset(0.01, "plus_1", WINDOW - 4)
offset_minus_1 = pinned_offset(-0.01, "minus_1", WINDOW // 2)
offset_plus_5 = pinned_offset(0.05, "plus_5", WINDOW // 8)
offset_minus_5 = pinned_offset(-0.05, "minus_5", 2 * WINDOW // 3)
slip_0p15 = pinned_offset(0.0015, "slip_0p15", WINDOW // 3, expect_flag=False)
# The monitor's slowest detection starts 112 to 128 cycles into a window, with the first slipped edge as
# late as it can be: a phase just past an edge for a fast clock, just before one for a slow clock.
offset_plus_0p5_n20 = pinned_offset(0.005, "plus_0p5_n20", 112, n=20, phase=1e-3)
offset_minus_0p5_n20 = pinned_offset(-0.005, "minus_0p5_n20", 128, n=20, phase=1 - 1e-3)
offset_plus_0p5_n30 = pinned_offset(0.005, "plus_0p5_n30", 128, n=30, phase=1e-3)
offset_minus_0p5_n30 = pinned_offset(-0.005, "minus_0p5_n30", 112, n=30, phase=1 - 1e-3)


@case
async def div_stops(dut, record):
    """The divided clock stops in lock: the monitor flags it, the loop parks with lock_failed, and the
    watchdog, which has no divided edge to count, stays quiet."""
    bench = await locked_start(dut, record, 24)
    if not bench.locked:
        record.missed += 1
        return
    flags_before = len(bench.flags)
    bench.div_stopped = True
    begin = bench.cycle
    await bench.until(lambda: len(bench.flags) > flags_before, 2 * FLAG_LIMIT)
    taken = bench.flags[flags_before] - begin if len(bench.flags) > flags_before else None
    in_time = taken is not None and taken <= FLAG_LIMIT
    record.missed += not in_time
    record.check("flagged within 5 us", in_time, taken)
    await bench.until(lambda: bench.status & LOCK_FAILED, 12 * WINDOW)
    await bench.step(2)
    record.check("lock_failed set and locked low", bench.status & LOCK_FAILED and not bench.locked,
                 f"status {bench.status:#06x}")
    record.check("loop parked", bench.controls["cp_en"] == 0 and bench.controls["hold"] == "mid", bench.controls)
    record.check("ref_lost clear", not bench.status & REF_LOST, f"status {bench.status:#06x}")


def trim_clipped(target, label):
    """A trim_target far outside what 1 to 15 times the count difference can meet."""
    async def body(dut, record):
        await reset(dut)
        bench = Bench(dut, make_plant())
        await bench.write(TRIM_TARGET, target)
        await start(bench, 24)
        taken = await bench.until(lambda: bench.status & (TRIM_FAILED | SEARCH_FAILED) or bench.locked, 8000)
        record.check("trim_failed set", taken is not None and bench.status & TRIM_FAILED,
                     f"status {bench.status:#06x}")
        record.check("never locks", not bench.lock_changes, bench.lock_changes)
        await bench.step(4)
        record.check("loop parked", bench.controls["cp_en"] == 0 and bench.controls["hold"] == "mid",
                     bench.controls)
        record.check("alarm set", (bench.observed >> 21) & 1)
        pump = await bench.read(PUMP)
        record.check("pump register kept", pump == 8, pump)

        # sticky bits clear by writing ones to them, and only those
        await bench.write(STATUS, LOCK_LOST)
        record.check("other sticky bits kept", bench.status & TRIM_FAILED, f"status {bench.status:#06x}")
        await bench.write(STATUS, TRIM_FAILED | SEARCH_FAILED)
        await bench.step(2)
        record.check("cleared by a write of ones", bench.status & STICKY == 0, f"status {bench.status:#06x}")
        record.check("alarm falls", not (bench.observed >> 21) & 1)
    body.__name__ = f"trim_clipped_{label}"
    return case(body)


trim_clipped_low = trim_clipped(40, "low")
trim_clipped_high = trim_clipped(5000, "high")


@case
async def temperature_ramp(dut, record):
    """1 ms from 0 to 105 C and 1 ms back, in lock, with recalibration on drift enabled. The comparator
    offset is applied against the side of the window that Vctrl comes nearest to in the ramp."""
    bench = await locked_start(dut, record, 24, temp_c=0.0, recalibrate=True)
    if not bench.locked:
        return
    plant, band = bench.plant, bench.controls["band"]
    frequency = 24 / plant.ref_period
    ends = []
    for temp_c in (0.0, 105.0):
        plant.temp_c = temp_c
        ends.append(plant.lock_voltage(band, frequency))
    plant.temp_c = 0.0
    high_side = VH - max(ends) < min(ends) - VL
    plant.comparator_offset = SETUP["comparator_offset"] if high_side else -SETUP["comparator_offset"]
    record.notes |= {"lock_volts": [round(v, 4) for v in ends], "comparator_offset": plant.comparator_offset}

    flags_before = len(bench.flags)
    cycles = int(round(SETUP["ramp_seconds"] / REF_PERIOD))
    busy_seen = 0
    for first, last in ((0.0, 105.0), (105.0, 0.0)):
        for k in range(cycles):
            plant.temp_c = first + (last - first) * k / cycles
            await bench.step()
            busy_seen |= bench.status & BUSY
    false_flags = len(bench.flags) - flags_before
    record.false_flags += false_flags
    record.notes["drift_warning"] = bool(bench.status & DRIFT)
    record.check("no monitor flag through the ramp", false_flags == 0, bench.flags[flags_before:][:4])
    record.check("lock held through the ramp", bench.locked and not bench.lost, bench.lost[:4])
    record.check("no recalibration during the ramp", not busy_seen, f"status {bench.status:#06x}")


def drift(recalibrate, rising=True):
    """Lock at N = 24, then the reference slowly rises (or falls) until Vctrl leaves the window. The
    comparator offset delays the trip, so Vctrl must pass VH (or VL) by the offset."""
    async def body(dut, record):
        offset = -SETUP["comparator_offset"] if rising else SETUP["comparator_offset"]
        bench = await locked_start(dut, record, 24, comparator_offset=offset, recalibrate=recalibrate)
        if not bench.locked:
            return
        band = bench.controls["band"]
        flags_before = len(bench.flags)
        base_period = bench.plant.ref_period
        step_share = 4e-6 if rising else -4e-6
        rises = 0
        while not bench.status & DRIFT and rises < 75000:
            rises += 1
            bench.plant.ref_period = base_period / (1 + step_share * rises)
            await bench.step()
        record.notes |= {"reference_rise_pct": round(100 * step_share * rises, 3),
                         "vctrl_at_warning": round(bench.plant.vctrl, 4)}
        record.check("drift_warning set", bench.status & DRIFT, f"status {bench.status:#06x}")
        if recalibrate:
            await bench.step(2)
            record.check("calibration starts again", bench.status & BUSY, f"status {bench.status:#06x}")
            taken = await bench.until(lambda: bench.locked, 12000)
            record.check("locks again", taken is not None, f"status {bench.status:#06x}")
            record.notes["bands"] = [band, bench.controls["band"]]
            if rising:
                record.check("a faster band", bench.controls["band"] < band, record.notes["bands"])
            else:
                record.check("a slower band", bench.controls["band"] > band, record.notes["bands"])
            pump_lead_checks(bench, record)
        else:
            record.check("stays locked with no recalibration", bench.locked and not bench.status & BUSY,
                         f"status {bench.status:#06x}")
        await bench.step(2 * WINDOW)
        false_flags = len(bench.flags) - flags_before
        record.false_flags += false_flags
        record.check("no monitor flag", false_flags == 0, bench.flags[flags_before:][:4])
        record.check("locked at the end", bench.locked, f"status {bench.status:#06x}")
        if not recalibrate:
            record.check("band kept", bench.controls["band"] == band, bench.controls["band"])
    body.__name__ = ("drift_recalibrate" if recalibrate else "drift_warn_only") + ("" if rising else "_down")
    return case(body)


drift_warn_only = drift(False)
drift_recalibrate = drift(True)
drift_warn_only_down = drift(False, rising=False)
drift_recalibrate_down = drift(True, rising=False)


@case
async def reset_in_calibration(dut, record):
    await reset(dut)
    bench = Bench(dut, make_plant())
    await bench.write(TRIM_TARGET, 1000)
    await start(bench, 24)
    await bench.until(lambda: bench.controls["hold"] == "low", 4000)
    record.check("reached the trim", bench.controls["hold"] == "low", bench.controls)
    dut.rst_n.value = 0
    await bench.step(3)
    outputs = (bench.controls["bias_en"], bench.controls["cp_en"], bench.controls["hold"], bench.locked,
               (bench.observed >> 21) & 1)
    record.check("reset parks the core at once", outputs == (0, 0, None, False, 0), outputs)
    dut.rst_n.value = 1
    await bench.step(4)
    target = await bench.read(TRIM_TARGET)
    record.check("registers back to reset values", target == SETUP["trim_target"], target)
    bench.plant = make_plant()
    bench.plant_time = 0.0
    await start(bench, 24)
    taken = await bench.until(lambda: bench.locked, 12000)
    record.check("locks after the reset", taken is not None, f"status {bench.status:#06x}")
    record.check("no sticky status bit", bench.status & STICKY == 0, f"status {bench.status:#06x}")


@case
async def manual_recalibrate(dut, record):
    """Manual band 3 at N = 24 with recalibrate_on_drift set: the lock point lies outside the window, and a
    drift warning must only flag, never reopen the loop."""
    await reset(dut)
    bench = Bench(dut, make_plant())
    await bench.write(BAND, 3)
    await bench.write(PUMP, 8)
    await start(bench, 24, manual=True, recalibrate=True)
    await bench.until(lambda: bench.controls and bench.controls["cp_en"], 2000)
    closed = bench.cycle
    reopened = busy_seen = 0
    for _ in range(30000):
        await bench.step()
        reopened += not bench.controls["cp_en"]
        busy_seen |= bench.status & BUSY and bench.cycle > closed + 8 * WINDOW
    record.notes |= {"vctrl": round(bench.plant.vctrl, 4), "locked": bench.locked}
    record.check("drift_warning set", bench.status & DRIFT, f"status {bench.status:#06x}")
    record.check("loop never reopened", reopened == 0, f"{reopened} cycles with cp_en low")
    record.check("no calibration runs", not any(c["hold"] in ("low", "high") for _, c in bench.control_log),
                 "a trim hold reached the core")
    record.check("band 3 kept", bench.controls["band"] == 3, bench.controls["band"])


async def poke(dut, address, value):
    """A register write straight on the port, for the cases that run without the plant."""
    await RisingEdge(dut.ref_clk)
    dut.reg_addr.value, dut.reg_wdata.value, dut.reg_write.value = address, value, 1
    await RisingEdge(dut.ref_clk)
    dut.reg_write.value = 0
    dut.reg_addr.value = STATUS


async def peek(dut, address):
    await RisingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await RisingEdge(dut.ref_clk)
    await Timer(1, "ns")
    value = int(dut.reg_rdata.value)
    dut.reg_addr.value = STATUS
    return value


async def free_running_lock(dut, record, phase_ns):
    """Manual start on a divided clock that runs at the reference period, phase_ns after the rising
    reference edge, as a loop in lock would. Returns whether locked rose."""
    await reset(dut)
    await RisingEdge(dut.ref_clk)
    dut.div_phase_ns.value = phase_ns
    dut.div_free.value = 1
    await poke(dut, DIVIDE, 12)
    await poke(dut, CONTROL, ENABLE | MANUAL)
    for _ in range(4000):
        await RisingEdge(dut.ref_clk)
        if int(dut.locked.value):
            return True
    record.check("locks on the free-running divided clock", False, f"status {await peek(dut, STATUS):#06x}")
    return False


def watchdog_quiet(label, phase_ns):
    """1 ms in lock with the divided edge at an offset from the reference: ref_lost stays clear."""
    async def body(dut, record):
        if not await free_running_lock(dut, record, phase_ns):
            return
        lost_before = int(dut.dut.watchdog.ref_lost.value)
        await Timer(1, "ms")
        status = await peek(dut, STATUS)
        record.notes["status"] = status
        record.check("ref_lost clear", not status & REF_LOST and not lost_before and
                     not int(dut.dut.watchdog.ref_lost.value), f"status {status:#06x}")
        record.check("locked all along", int(dut.locked.value) and not status & LOCK_LOST, f"status {status:#06x}")
    body.__name__ = f"watchdog_in_lock_{label}"
    return case(body)


watchdog_in_lock_0 = watchdog_quiet("0", 0.0)
watchdog_in_lock_plus_5ps = watchdog_quiet("plus_5ps", 0.005)
watchdog_in_lock_minus_5ps = watchdog_quiet("minus_5ps", 3.995)
# +2 ns and -2 ns are the same phase of a 4 ns reference, on the falling edge; 5 ps to either side as well
watchdog_in_lock_2ns = watchdog_quiet("2ns", 2.0)
watchdog_in_lock_2ns_early = watchdog_quiet("2ns_early", 1.995)
watchdog_in_lock_2ns_late = watchdog_quiet("2ns_late", 2.005)

REF_LOST_EDGES = 66


async def edges_to_ref_lost(dut):
    """Divided edges from now until ref_lost rises, or None within 200."""
    for count in range(1, 200):
        await RisingEdge(dut.div)
        await Timer(10, "ps")
        if int(dut.dut.watchdog.ref_lost.value):
            return count
    return None


def reference_stops(level):
    """In lock the reference stops high (or low). ref_lost must rise within 66 divided edges, and cp_en and
    locked fall with it, without the reference. When the reference is back the loop is parked with ref_lost
    in the status until a start, which clears it and locks again."""
    async def body(dut, record):
        if not await free_running_lock(dut, record, 0.0):
            return
        await Timer(10, "us")
        await (RisingEdge(dut.ref_clk) if level else FallingEdge(dut.ref_clk))
        dut.ref_run.value = 0
        edges = await edges_to_ref_lost(dut)
        record.notes["edges_to_ref_lost"] = edges
        record.check("ref_lost within 66 divided edges", edges is not None and edges <= REF_LOST_EDGES, edges)
        record.check("cp_en and locked fall without the reference",
                     int(dut.cp_en.value) == 0 and int(dut.locked.value) == 0 and int(dut.ref_clk.value) == level,
                     (int(dut.cp_en.value), int(dut.locked.value)))
        await Timer(1, "us")
        dut.ref_run.value = 1
        for _ in range(8):
            await RisingEdge(dut.ref_clk)
        status = await peek(dut, STATUS)
        record.check("ref_lost in the status and the alarm", status & REF_LOST and int(dut.alarm.value),
                     f"status {status:#06x}")
        record.check("loop parked", int(dut.cp_en.value) == 0 and int(dut.hold_mid.value) == 1 and
                     not int(dut.locked.value))
        await poke(dut, CONTROL, ENABLE | MANUAL | START)
        for _ in range(8):
            await RisingEdge(dut.ref_clk)
        record.check("a start clears ref_lost", not int(dut.dut.watchdog.ref_lost.value))
        await poke(dut, STATUS, STICKY)
        for _ in range(4000):
            await RisingEdge(dut.ref_clk)
            if int(dut.locked.value):
                break
        status = await peek(dut, STATUS)
        record.check("locks again", int(dut.locked.value) and not status & REF_LOST, f"status {status:#06x}")
    body.__name__ = f"reference_stops_{'high' if level else 'low'}"
    return case(body)


reference_stops_high = reference_stops(1)
reference_stops_low = reference_stops(0)


@case
async def duty_and_spare_registers(dut, record):
    """Duty register writes, a duty code above 127 refused, and the addresses with no register."""
    await reset(dut)
    bench = Bench(dut, make_plant())
    duty = await bench.read(DUTY)
    record.check("duty reset: enable, no track, code 64", duty == (64 << 8) | DUTY_ENABLE, f"{duty:#06x}")
    # in manual mode the written code is in use at once
    await bench.write(CONTROL, MANUAL)
    for code in (127, 0, 17):
        await bench.write(DUTY, (code << 8) | DUTY_ENABLE)
        got = await bench.read(DUTY)
        record.check(f"duty code {code} taken and in use", got == (code << 8) | DUTY_ENABLE and bench.dcc == code,
                     f"{got:#06x}, dcc {bench.dcc}")
    for value in ((128 << 8) | DUTY_TRACK, (255 << 8), (0xC0 << 8) | 3, 0xFFFF):
        await bench.write(DUTY, value)
        got = await bench.read(DUTY)
        record.check(f"duty write {value:#06x} refused", got == (17 << 8) | DUTY_ENABLE, f"{got:#06x}")
    await bench.write(DUTY, (40 << 8) | DUTY_TRACK)
    got = await bench.read(DUTY)
    record.check("duty disabled reads code 64", got == (64 << 8) | DUTY_TRACK and bench.dcc == 64, f"{got:#06x}")
    before = {address: await bench.read(address) for address in range(10)}
    for address in range(10, 16):
        await bench.write(address, 0xFFFF)
        got = await bench.read(address)
        record.check(f"address {address} reads 0", got == 0, f"{got:#06x}")
    after = {address: await bench.read(address) for address in range(10)}
    record.check("writes to spare addresses change nothing", before == after, f"{before} -> {after}")


@case
async def in_use_readback(dut, record):
    """in_use shows M, band and pump code as they drive the core, not what was written since."""
    await reset(dut)
    bench = Bench(dut, make_plant())
    in_use = await bench.read(IN_USE)
    record.check("in_use at reset: M 12, band 4, pump 8", in_use == (8 << 8) | (4 << 4) | 12, f"{in_use:#06x}")
    await bench.write(DIVIDE, 15)
    in_use = await bench.read(IN_USE)
    record.check("a written M is not in use before a start", in_use & 15 == 12 and bench.controls["m"] == 12,
                 f"{in_use:#06x}")
    await bench.write(DIVIDE, 12)
    await bench.write(CONTROL, ENABLE)
    taken = await bench.until(lambda: bench.locked, 12000)
    record.check("locks", taken is not None, f"status {bench.status:#06x}")
    await bench.write(DIVIDE, 15)
    await bench.write(BAND, 8)
    await bench.write(PUMP, 1)
    in_use = await bench.read(IN_USE)
    controls = bench.controls
    record.notes["in_use"] = in_use
    record.check("in_use matches the core", (in_use & 15, (in_use >> 4) & 15, (in_use >> 8) & 15) ==
                 (controls["m"], controls["band"], controls["code"]), f"{in_use:#06x} against {controls}")
    record.check("registers read what was written", (await bench.read(DIVIDE), await bench.read(BAND),
                                                      await bench.read(PUMP)) == (15, 8, 1))


def duty_loop(input_duty, offset_sign, label):
    """The duty search around the linear duty model, from a 40 or 60 % input, with the comparator's offset
    of either sign."""
    async def body(dut, record):
        await reset(dut)
        bench = Bench(dut, make_plant())
        bench.input_duty = input_duty
        bench.duty_offset = offset_sign * DUTY_OFFSET_PCT
        await start(bench, 24)
        taken = await bench.until(lambda: bench.locked, 14000)
        record.check("locks", taken is not None, f"status {bench.status:#06x}")
        if taken is None:
            return
        duty_checks(bench, record)
        record.notes["chopped_codes"] = [int(dut.dut.duty_code_low.value), int(dut.dut.duty_code_high.value)]
        await bench.step(WINDOW)
        record.check("no sticky status bit", bench.status & STICKY == 0, f"status {bench.status:#06x}")
    body.__name__ = f"duty_{label}"
    return case(body)


duty_input_40_plus = duty_loop(40.0, 1, "input_40_plus")
duty_input_40_minus = duty_loop(40.0, -1, "input_40_minus")
duty_input_60_plus = duty_loop(60.0, 1, "input_60_plus")
duty_input_60_minus = duty_loop(60.0, -1, "input_60_minus")


# duty loop in lock and its failures

async def until_frequency_lock(bench, record, limit=12000):
    taken = await bench.until(lambda: bench.frequency_locks, limit)
    record.check("frequency lock", taken is not None, f"status {bench.status:#06x}")
    return taken is not None


def parked(bench):
    return bench.controls["cp_en"] == 0 and bench.controls["hold"] == "mid" and not bench.locked


@case
async def duty_enabled_in_lock(dut, record):
    """The duty loop is off through the start and enabled once locked. No search may run until the next
    start, so no trial code reaches fclk while locked is high, and the start then searches with locked low."""
    await reset(dut)
    bench = Bench(dut, make_plant())
    bench.input_duty = 45.0
    await bench.write(DUTY, 0)
    await start(bench, 24)
    taken = await bench.until(lambda: bench.locked, 14000)
    record.check("locks with the duty loop off", taken is not None, f"status {bench.status:#06x}")
    if taken is None:
        return
    record.check("code 64 with the duty loop off", bench.dcc == DUTY_CENTRE, bench.dcc)

    await bench.write(DUTY, DUTY_ENABLE)
    entries = len(bench.duty_log)
    await bench.step(2 * dutysearch.SEARCH_CYCLES)
    record.check("no search in lock after the enable", len(bench.duty_log) == entries and bench.locked,
                 bench.duty_log[entries:][:4])
    record.check("no trial code under locked", not bench.changes_under_lock, bench.changes_under_lock[:4])

    await bench.write(CONTROL, ENABLE | START)
    await bench.until(lambda: not bench.locked, 8)
    taken = await bench.until(lambda: bench.locked, 14000)
    record.check("locks again after the start", taken is not None, f"status {bench.status:#06x}")
    if taken is not None:
        duty_checks(bench, record)
        record.check("the start ran the search", bench.dcc != DUTY_CENTRE, bench.dcc)


@case
async def reference_stops_in_duty_search(dut, record):
    """The reference stops low during the chop-high search. cp_en, locked and the duty loop stop without the
    reference, and when it is back the loop stays parked with the code it had, for two whole searches'
    time. A start then locks and searches again."""
    await reset(dut)
    bench = Bench(dut, make_plant())
    bench.input_duty = 45.0
    await start(bench, 24)
    if not await until_frequency_lock(bench, record):
        return
    await bench.step(10 * dutysearch.WAIT_CYCLES + 40)
    record.check("in the chop-high search", (bench.observed >> 48) & 1 and not bench.locked)
    held = bench.dcc
    record.notes["held_code"] = held

    dut.edges.value = (NO_EDGE << 48) | (NO_EDGE << 32) | (NO_EDGE << 16) | NO_EDGE
    await FallingEdge(dut.ref_clk)
    dut.ref_run.value = 0
    await Timer(1, "ns")
    dut.div_free.value = 1
    edges = await edges_to_ref_lost(dut)
    record.check("ref_lost within 66 divided edges", edges is not None and edges <= REF_LOST_EDGES, edges)
    stopped = (int(dut.cp_en.value), int(dut.locked.value), int(dut.dut.duty_run.value))
    record.check("cp_en, locked and the duty loop stop without the reference", stopped == (0, 0, 0), stopped)
    await Timer(1, "us")
    dut.div_free.value = 0
    dut.ref_run.value = 1

    seen = set()
    for _ in range(2 * dutysearch.SEARCH_CYCLES):
        await RisingEdge(dut.ref_clk)
        seen.add(int(dut.dcc.value))
    record.check("no code change while parked", seen == {held}, sorted(seen)[:8])
    status = await peek(dut, STATUS)
    record.check("ref_lost set and the loop parked", status & REF_LOST and not status & LOCKED and
                 int(dut.cp_en.value) == 0 and int(dut.hold_mid.value) == 1, f"status {status:#06x}")

    bench.plant = make_plant()
    bench.plant_time = 0.0
    await bench.write(CONTROL, ENABLE | START)
    await bench.write(STATUS, STICKY)
    taken = await bench.until(lambda: bench.locked, 14000)
    record.check("locks again after a start", taken is not None, f"status {bench.status:#06x}")
    if taken is not None:
        duty_checks(bench, record)


@case
async def lock_lost_in_duty_search(dut, record):
    """The divided clock runs 5 % fast during the chop-low search. Lock is lost, the search stops on its
    code and never steps through the acquisition that follows, and the loop parks with lock_failed."""
    await reset(dut)
    bench = Bench(dut, make_plant())
    bench.input_duty = 45.0
    await start(bench, 24)
    if not await until_frequency_lock(bench, record):
        return
    await bench.step(3 * dutysearch.WAIT_CYCLES + 20)
    bench.offset = 0.05
    bench.pinned_phase = 1 - 1e-3
    await bench.until(lambda: bench.lost, 2 * WINDOW + 8)
    record.check("lock lost", bench.lost, f"status {bench.status:#06x}")
    if not bench.lost:
        return
    lost_at = bench.lost[0]
    held = [dcc for cycle, dcc, _ in bench.duty_log if cycle <= lost_at][-1]
    await bench.until(lambda: bench.status & LOCK_FAILED, 10 * WINDOW)
    await bench.step(4)
    later = [(cycle, dcc) for cycle, dcc, _ in bench.duty_log if cycle > lost_at and dcc != held]
    record.notes["held_code"] = held
    record.check("no code change after lock was lost", not later, later[:4])
    record.check("lock_failed and parked", bench.status & LOCK_FAILED and parked(bench), f"status {bench.status:#06x}")
    record.check("locked never rose", not any(locked for _, locked in bench.lock_changes), bench.lock_changes)


def expected_trials(kind):
    """(code, chop) on dcc through both searches of a detector stuck high or low, or following chop, and the
    centre applied at the end."""
    answers = {"high": (True, True), "low": (False, False), "chop": (False, True)}[kind]
    sequence = []
    for chop, answer in enumerate(answers):
        dutysearch.search(lambda code: sequence.append((code, chop)) or answer)
    return sequence + [(DUTY_CENTRE, 0)]


def merged(sequence):
    return [entry for k, entry in enumerate(sequence) if k == 0 or entry != sequence[k - 1]]


def detector_fault(kind, label, track=False):
    """A detector stuck high or low, or one whose decision follows chop. The searches end on the end codes,
    the centre code is applied with duty_failed and alarm, and locked still rises. With track set the codes
    must then stay at the centre."""
    async def body(dut, record):
        await reset(dut)
        bench = Bench(dut, make_plant())
        bench.detector = kind
        if track:
            await bench.write(DUTY, DUTY_ENABLE | DUTY_TRACK)
        await start(bench, 24)
        taken = await bench.until(lambda: bench.locked, 14000)
        record.check("locked still rises", taken is not None, f"status {bench.status:#06x}")
        if taken is None:
            return
        begin, locked_at = bench.frequency_locks[-1], bench.lock_changes[-1][0]
        seen = [(dcc, chop) for cycle, dcc, chop in bench.duty_log if cycle < begin][-1:]
        seen += [(dcc, chop) for cycle, dcc, chop in bench.duty_log if begin <= cycle <= locked_at]
        record.check("trial codes reach the end codes", merged(seen) == merged(expected_trials(kind)), seen)
        settle = bench.duty_settle()
        if settle is not None:
            record.notes["dcc_settle_us"] = round(settle[0] * REF_PERIOD * 1e6, 3)
        record.check("search ended within 8 us of frequency lock", settle is not None and
                     settle[0] * REF_PERIOD <= 8e-6, settle)
        chopped = (int(dut.dut.duty_code_low.value), int(dut.dut.duty_code_high.value))
        record.check("code 64 applied and both chopped codes 64", bench.dcc == DUTY_CENTRE and
                     chopped == (DUTY_CENTRE, DUTY_CENTRE), (bench.dcc, chopped))
        await bench.step(2)
        record.check("duty_failed and alarm set", bench.status & DUTY_FAILED and (bench.observed >> 21) & 1,
                     f"status {bench.status:#06x}")
        record.check("no other sticky bit", bench.status & STICKY & ~DUTY_FAILED == 0, f"status {bench.status:#06x}")
        if track:
            entries = len(bench.duty_log)
            await bench.step(3 * dutysearch.TRACK_CYCLES)
            chopped = (int(dut.dut.duty_code_low.value), int(dut.dut.duty_code_high.value))
            record.check("tracking held while duty_failed stands", len(bench.duty_log) == entries and
                         chopped == (DUTY_CENTRE, DUTY_CENTRE) and bench.status & DUTY_FAILED,
                         (bench.duty_log[entries:][:4], chopped))
            record.check("stays locked", bench.locked and not bench.lost, bench.lost[:4])
    body.__name__ = f"duty_detector_{label}"
    return case(body)


duty_detector_stuck_high = detector_fault("high", "stuck_high")
duty_detector_stuck_low = detector_fault("low", "stuck_low")
duty_detector_follows_chop = detector_fault("chop", "follows_chop")
duty_detector_stuck_with_track = detector_fault("high", "stuck_with_track", track=True)


@case
async def pump_code_before_cp_en(dut, record):
    """The pump code reaches the core at least 16 cycles before cp_en rises on each way the loop closes: a
    manual start on code 15, an automatic start from there (the trim's code), and a manual start on code 3
    from lock."""
    await reset(dut)
    bench = Bench(dut, make_plant())
    await bench.write(PUMP, 15)
    await start(bench, 24, manual=True)
    await bench.until(lambda: bench.controls and bench.controls["cp_en"], 2000)
    record.check("manual start closes on code 15", bench.controls["cp_en"] and bench.controls["code"] == 15,
                 bench.controls)

    await bench.write(CONTROL, ENABLE | START)
    await bench.until(lambda: not bench.controls["cp_en"], 8)
    taken = await bench.until(lambda: bench.locked, 14000)
    record.check("automatic start locks", taken is not None, f"status {bench.status:#06x}")
    trimmed = bench.controls["code"]
    record.notes["trimmed_code"] = trimmed
    record.check("the trim changed the code", trimmed != 15, trimmed)

    band = bench.controls["band"]
    await bench.write(BAND, band)
    await bench.write(PUMP, 3)
    await bench.write(CONTROL, ENABLE | MANUAL | START)
    await bench.until(lambda: bench.controls["cp_en"] == 0, 8)
    await bench.until(lambda: bench.controls["cp_en"], 2000)
    record.check("manual start closes on code 3", bench.controls["cp_en"] and bench.controls["code"] == 3,
                 bench.controls)
    record.check("three closes", len(bench.pump_leads) == 3, bench.pump_leads)
    pump_lead_checks(bench, record)
