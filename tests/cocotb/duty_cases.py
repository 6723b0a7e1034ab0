"""Cases of nbc_duty in Icarus, each checked against the Python replay of the search."""

import cocotb
from cocotb.triggers import FallingEdge

import dutysearch

LIMIT = 3000


def linear(start, slope):
    return [start + slope * code for code in range(64)]


def bowed(centre, slope, bow):
    return [centre + slope * (code - 32) + bow * (code - 32) ** 2 for code in range(64)]


# curve, threshold with chop low, threshold with chop high (percent)
SEARCHES = {
    "linear_plus": (linear(41.05, 0.3), 50.9, 49.1),
    "linear_minus": (linear(41.05, 0.3), 49.1, 50.9),
    "linear_steep_plus": (linear(33.4, 0.55), 51.5, 48.5),
    "linear_steep_minus": (linear(36.1, 0.55), 48.5, 51.5),
    "bowed_up_plus": (bowed(53.2, 0.42, 0.004), 50.7, 49.3),
    "bowed_up_minus": (bowed(46.9, 0.42, 0.004), 49.3, 50.7),
    "bowed_down_plus": (bowed(52.6, 0.47, -0.003), 51.0, 49.0),
    "bowed_down_minus": (bowed(46.3, 0.47, -0.003), 49.0, 51.0),
    "end_low": (linear(52.0, 0.3), 50.5, 49.5),
    "end_high": (linear(30.0, 0.3), 50.5, 49.5),
}


def decisions(curve, threshold):
    return sum(1 << code for code in range(64) if curve[code] > threshold)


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


async def reset(dut, track=0):
    dut.rst_n.value = 0
    dut.run.value = 0
    dut.enable.value = 1
    dut.track.value = track
    dut.manual.value = 0
    dut.manual_code.value = 0
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)


async def search(dut, curve, threshold_low, threshold_high, pulse=True):
    """Starts a search with run and returns the cycles from the edge that takes run to done, and the
    applied codes seen halfway through every bit."""
    load(dut, curve, threshold_low, threshold_high)
    dut.run.value = 1
    await FallingEdge(dut.clk)
    if pulse:
        dut.run.value = 0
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
    assert codes(dut) == (expected["code_low"], expected["code_high"], expected["code"]), \
        f"RTL {codes(dut)}, replay {expected}"
    assert bool(int(dut.failed.value)) == expected["failed"]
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
    assert start == (32, 26, 29)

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
    assert expected[-1] == (25, 19)


@cocotb.test()
async def manual_disable_and_level_run(dut):
    curve, threshold_low, threshold_high = SEARCHES["bowed_up_plus"]
    expected = dutysearch.replay(curve, threshold_low, threshold_high)
    await reset(dut)

    dut.manual.value = 1
    dut.manual_code.value = 45
    for _ in range(2):
        await FallingEdge(dut.clk)
    assert (int(dut.dcc.value), int(dut.done.value), int(dut.chop.value)) == (45, 1, 0)

    dut.enable.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
    assert (int(dut.dcc.value), int(dut.done.value)) == (32, 1)

    # a run held high searches once, again after enable returns
    dut.manual.value = 0
    dut.enable.value = 1
    cycles, _ = await search(dut, curve, threshold_low, threshold_high, pulse=False)
    assert cycles == dutysearch.SEARCH_CYCLES
    assert codes(dut) == (expected["code_low"], expected["code_high"], expected["code"])
    for _ in range(2000):
        await FallingEdge(dut.clk)
    assert int(dut.done.value) == 1 and codes(dut)[2] == expected["code"]
