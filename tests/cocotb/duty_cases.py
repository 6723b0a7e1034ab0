"""Cases of nbc_duty in Icarus, each checked against the Python replay of the search."""

import cocotb
from cocotb.triggers import FallingEdge

import dutysearch

LIMIT = 3000


CODES = dutysearch.TOP + 1


def linear(start, slope):
    return [start + slope * code for code in range(CODES)]


def bowed(centre, slope, bow):
    return [centre + slope * (code - 64) + bow * (code - 64) ** 2 for code in range(CODES)]


# curve, threshold with chop low, threshold with chop high (percent)
SEARCHES = {
    "linear_plus": (linear(41.05, 0.15), 50.9, 49.1),
    "linear_minus": (linear(41.05, 0.15), 49.1, 50.9),
    "linear_steep_plus": (linear(33.4, 0.28), 51.5, 48.5),
    "linear_steep_minus": (linear(36.1, 0.28), 48.5, 51.5),
    "bowed_up_plus": (bowed(53.2, 0.21, 0.001), 50.7, 49.3),
    "bowed_up_minus": (bowed(46.9, 0.21, 0.001), 49.3, 50.7),
    "bowed_down_plus": (bowed(52.6, 0.235, -0.00075), 51.0, 49.0),
    "bowed_down_minus": (bowed(46.3, 0.235, -0.00075), 49.0, 51.0),
    "end_low": (linear(52.0, 0.15), 50.5, 49.5),
    "end_high": (linear(30.0, 0.15), 50.5, 49.5),
    # a detector whose decision follows chop: low under chop low, high under chop high
    "chop_correlated": (linear(41.05, 0.15), 100.0, 0.0),
}


def decisions(curve, threshold):
    return sum(1 << code for code in range(CODES) if curve[code] > threshold)


def load(dut, curve, threshold_low, threshold_high):
    dut.high_at_chop_low.value = decisions(curve, threshold_low)
    dut.high_at_chop_high.value = decisions(curve, threshold_high)


def trials(curve, threshold_low, threshold_high):
    """Codes the replay tries, in order, over both searches."""
    tried = []
    for threshold in (threshold_low, threshold_high):
        decide = dutysearch.decider(curve, threshold)
        dutysearch.search(lambda code: tried.append(code) or decide(code))
    return tried


async def wait(dut, cycles):
    for _ in range(cycles):
        await FallingEdge(dut.clk)


def codes(dut):
    return int(dut.code_low.value), int(dut.code_high.value), int(dut.dcc.value)


def expected_codes(result):
    """(code_low, code_high, dcc) of the RTL after both searches. A failed search leaves the centre in all three."""
    if result["failed"]:
        return dutysearch.CENTRE, dutysearch.CENTRE, dutysearch.CENTRE
    return result["code_low"], result["code_high"], result["code"]


async def reset(dut, track=0):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.run.value = 0
    dut.enable.value = 1
    dut.track.value = track
    dut.track_hold.value = 0
    dut.manual.value = 0
    dut.manual_code.value = 0
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)


async def search(dut, curve, threshold_low, threshold_high):
    """Starts a search with a start pulse and run held high, and returns the cycles from the edge that takes
    the start to done, and the applied codes seen halfway through every bit."""
    load(dut, curve, threshold_low, threshold_high)
    dut.run.value = 1
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    seen = []
    for cycles in range(LIMIT):
        if int(dut.done.value):
            return cycles, seen
        if cycles % dutysearch.WAIT_CYCLES == dutysearch.WAIT_CYCLES // 2:
            seen.append(int(dut.dcc.value))
        await FallingEdge(dut.clk)
    raise AssertionError(f"done did not rise within {LIMIT} cycles")


@cocotb.test()
@cocotb.parametrize(name=list(SEARCHES))
async def search_matches_replay(dut, name):
    curve, threshold_low, threshold_high = SEARCHES[name]
    expected = dutysearch.replay(curve, threshold_low, threshold_high)
    await reset(dut)
    cycles, seen = await search(dut, curve, threshold_low, threshold_high)

    assert cycles == dutysearch.SEARCH_CYCLES, f"{cycles} cycles to done"
    assert seen == trials(curve, threshold_low, threshold_high), f"trial codes {seen}"
    assert codes(dut) == expected_codes(expected), f"RTL {codes(dut)}, replay {expected}"
    assert bool(int(dut.failed.value)) == expected["failed"]
    assert expected["failed"] == name.startswith(("end_", "chop_"))
    assert int(dut.chop.value) == 0

    # no new search while nothing changes
    for _ in range(300):
        await FallingEdge(dut.clk)
    assert int(dut.done.value) == 1 and codes(dut)[2] == expected["code"]


@cocotb.test()
async def tracking_matches_replay(dut):
    curve, threshold_low, threshold_high = SEARCHES["linear_plus"]
    await reset(dut, track=1)
    await search(dut, curve, threshold_low, threshold_high)
    start = codes(dut)
    assert start == (65, 53, 59)

    # 3 % drift once the search has ended
    drifted = [duty + 3.0 for duty in curve]
    load(dut, drifted, threshold_low, threshold_high)
    periods = 8
    expected = dutysearch.track(drifted, threshold_low, threshold_high, start[0], start[1], periods)
    half = dutysearch.TRACK_CYCLES // 2
    previous = start
    for low, high in expected:
        # chop changes and the codes step on exact period edges
        await wait(dut, half - 1)
        assert int(dut.chop.value) == 0
        await wait(dut, 1)
        assert int(dut.chop.value) == 1
        await wait(dut, half - 1)
        assert int(dut.chop.value) == 1 and codes(dut) == previous
        await wait(dut, 1)
        previous = (low, high, dutysearch.mean_code(low, high))
        assert int(dut.chop.value) == 0
        assert codes(dut) == previous, f"RTL {codes(dut)}, replay {previous}"
    assert expected[-1] == (57, 45)


@cocotb.test()
async def manual_disable_and_enable_without_start(dut):
    curve, threshold_low, threshold_high = SEARCHES["bowed_up_plus"]
    expected = dutysearch.replay(curve, threshold_low, threshold_high)
    await reset(dut)
    dut.run.value = 1

    dut.manual.value = 1
    dut.manual_code.value = 45
    await wait(dut, 2)
    assert (int(dut.dcc.value), int(dut.done.value), int(dut.chop.value)) == (45, 1, 0)

    dut.enable.value = 0
    await wait(dut, 2)
    assert (int(dut.dcc.value), int(dut.done.value)) == (64, 1)

    # enabled again with run high and no start: no search until the next start
    load(dut, curve, threshold_low, threshold_high)
    dut.manual.value = 0
    dut.enable.value = 1
    for _ in range(2 * dutysearch.SEARCH_CYCLES):
        await FallingEdge(dut.clk)
        assert codes(dut) == (64, 64, 64) and int(dut.chop.value) == 0
    cycles, _ = await search(dut, curve, threshold_low, threshold_high)
    assert cycles == dutysearch.SEARCH_CYCLES
    assert codes(dut) == expected_codes(expected)
    await wait(dut, 2000)
    assert int(dut.done.value) == 1 and codes(dut)[2] == expected["code"]


@cocotb.test()
async def run_low_stops_the_search(dut):
    """run falls in the middle of the chop-high search: the code on dcc stays, nothing steps, and done stays
    low until a new start, which searches from the centre again."""
    curve, threshold_low, threshold_high = SEARCHES["linear_plus"]
    expected = dutysearch.replay(curve, threshold_low, threshold_high)
    await reset(dut, track=1)
    load(dut, curve, threshold_low, threshold_high)
    dut.run.value = 1
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    await wait(dut, 9 * dutysearch.WAIT_CYCLES + 40)
    assert int(dut.chop.value) == 1
    dut.run.value = 0
    await wait(dut, 1)
    held = int(dut.dcc.value)
    for _ in range(3 * dutysearch.TRACK_CYCLES):
        await FallingEdge(dut.clk)
        assert int(dut.dcc.value) == held and int(dut.done.value) == 0 and int(dut.chop.value) == 0

    # run back without a start changes nothing either
    dut.run.value = 1
    await wait(dut, 3 * dutysearch.WAIT_CYCLES)
    assert int(dut.dcc.value) == held and int(dut.done.value) == 0
    cycles, seen = await search(dut, curve, threshold_low, threshold_high)
    assert cycles == dutysearch.SEARCH_CYCLES and seen == trials(curve, threshold_low, threshold_high)
    assert codes(dut) == expected_codes(expected)


@cocotb.test()
async def failed_search_holds_tracking(dut):
    """With track set, a search that ends on an end code applies the centre to both codes and tracking does
    not move them, although every decision asks for a lower code."""
    curve, threshold_low, threshold_high = SEARCHES["end_low"]
    await reset(dut, track=1)
    cycles, _ = await search(dut, curve, threshold_low, threshold_high)
    assert cycles == dutysearch.SEARCH_CYCLES
    assert int(dut.failed.value) == 1 and codes(dut) == (64, 64, 64)
    for _ in range(3 * dutysearch.TRACK_CYCLES):
        await FallingEdge(dut.clk)
        assert codes(dut) == (64, 64, 64)


@cocotb.test()
async def track_hold_stops_tracking(dut):
    """track_hold (the status bit duty_failed) stops tracking after a good search, and tracking goes on when
    it falls."""
    curve, threshold_low, threshold_high = SEARCHES["linear_plus"]
    await reset(dut, track=1)
    await search(dut, curve, threshold_low, threshold_high)
    assert codes(dut) == (65, 53, 59)
    drifted = [duty + 3.0 for duty in curve]
    load(dut, drifted, threshold_low, threshold_high)
    dut.track_hold.value = 1
    for _ in range(3 * dutysearch.TRACK_CYCLES):
        await FallingEdge(dut.clk)
        assert codes(dut) == (65, 53, 59)
    dut.track_hold.value = 0
    await wait(dut, 2 * dutysearch.TRACK_CYCLES + 100)
    assert codes(dut) == (63, 51, 57)
