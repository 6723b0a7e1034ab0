"""Band search, gain trim and range check, by the rules of the control logic, on the fitted ring."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

from model.errors import ModelError

# the divided count is the benches' rule, so it is taken from their tuning code
BENCHES = str(Path(__file__).resolve().parent.parent / "benches")
if BENCHES not in sys.path:
    sys.path.append(BENCHES)
from tuning import divided_count  # noqa: E402

REF_PERIOD = 4e-9
START_BAND = 4
LAST_BAND = 8
SEARCH_CYCLES = 256
TRIM_CYCLES = 512
SEARCH_LIMIT = 31
TAPS = {"low": 0.3, "mid": 0.5, "high": 0.7}
# the target count of 512 must lie RANGE_SHARE of the count difference inside both tap counts
RANGE_SHARE = 0.21


@dataclass
class Result:
    band: int = None
    code: int = None
    counts: dict = field(default_factory=dict)
    low_count: int = None
    high_count: int = None
    search_failed: bool = False
    trim_failed: bool = False

    @property
    def failed(self):
        return self.search_failed or self.trim_failed

    @property
    def delta_count(self):
        return self.high_count - self.low_count


def search(count_of, search_limit=SEARCH_LIMIT):
    """Walk from band 4 towards a count of 256 until the count passes it, and keep the nearer of the last
    two bands (the earlier on a tie). A slow band (count below 256) walks to a lower code.
    Returns (band, {band: count}, failed), failed when the kept count is more than search_limit off."""
    target = SEARCH_CYCLES
    counts = {}
    band, previous = START_BAND, None
    while True:
        counts[band] = count_of(band)
        error = counts[band] - target
        if error == 0:
            best = band
            break
        if previous is not None and (error < 0) != (counts[previous] - target < 0):
            best = previous if abs(counts[previous] - target) <= abs(error) else band
            break
        if (error > 0 and band == LAST_BAND) or (error < 0 and band == 0):
            best = band
            break
        previous, band = band, band - 1 if error < 0 else band + 1
    return best, counts, abs(counts[best] - target) > search_limit


def trim_code(delta_count, trim_target):
    """The code 1..15 nearest trim_target / delta_count, the lower on a tie, and whether it was clipped:
    no code lies within half a step of the ratio, or the count difference is not positive."""
    if delta_count <= 0:
        return None, True
    nearest = sum(1 for code in range(1, 17) if (2 * code - 1) * delta_count < 2 * trim_target)
    return min(max(nearest, 1), 15), nearest in (0, 16)


def in_range(low_count, high_count):
    """512 lies at least 0.21 of the count difference inside both counts, in the logic's integers:
    100 (512 - low) >= 21 delta and 100 (high - 512) >= 21 delta"""
    delta = high_count - low_count
    share = round(RANGE_SHARE * 100)
    return (100 * (TRIM_CYCLES - low_count) >= share * delta
            and 100 * (high_count - TRIM_CYCLES) >= share * delta)


def calibrate(ring, n, temp_c, vdd, trim_target, search_limit=SEARCH_LIMIT, ref_period=REF_PERIOD):
    """Search at mid-window, trim at the low and high taps, and the range check, on the ring model at
    temp_c. A failed search stops there, as the logic parks."""
    if n % 2 or not 20 <= n <= 30:
        raise ModelError(f"N = {n} is not an even number from 20 to 30")

    def count(band, tap, cycles):
        return divided_count(ring.frequency(band, TAPS[tap] * vdd, temp_c), n, cycles, ref_period)

    result = Result()
    result.band, result.counts, result.search_failed = search(lambda band: count(band, "mid", SEARCH_CYCLES),
                                                              search_limit)
    if result.search_failed:
        return result
    result.low_count = count(result.band, "low", TRIM_CYCLES)
    result.high_count = count(result.band, "high", TRIM_CYCLES)
    result.code, result.trim_failed = trim_code(result.delta_count, trim_target)
    result.search_failed = not in_range(result.low_count, result.high_count)
    return result
