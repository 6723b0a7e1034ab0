import pytest

from model import ModelError
from model.calibration import calibrate, in_range, search, trim_code

VDD = 0.7
STEP = 2 ** (1 / 8)


class Bands:
    """Nine bands a 9 % step apart, f = f_mid (1 + gain (V - VM)) with gain in shares of f a volt."""

    def __init__(self, fastest=8.27e9, gain=1.0):
        self.fastest, self.gain_share = fastest, gain

    def frequency(self, band, vctrl, temp_c):
        if not 0 <= band <= 8:
            raise ModelError(f"band {band}")
        return self.fastest / STEP ** band * (1 + self.gain_share * (vctrl - 0.5 * VDD))


def walk(counts):
    visited = []

    def count_of(band):
        visited.append(band)
        return counts[band]
    return count_of, visited


def test_search_walks_slower_from_a_fast_start():
    count_of, visited = walk({4: 300, 5: 275, 6: 252, 7: 231})
    band, _, failed = search(count_of)
    assert (band, failed, visited) == (6, False, [4, 5, 6])


def test_search_walks_faster_from_a_slow_start():
    count_of, visited = walk({4: 200, 3: 218, 2: 238, 1: 259, 0: 282})
    band, _, failed = search(count_of)
    assert (band, failed, visited) == (1, False, [4, 3, 2, 1])


@pytest.mark.parametrize("counts, kept", [({4: 270, 5: 250}, 5), ({4: 262, 5: 241}, 4), ({4: 260, 5: 252}, 4),
                                          ({4: 240, 3: 262}, 3), ({4: 250, 3: 271}, 4), ({4: 247, 3: 265}, 4)])
def test_search_keeps_the_nearer_of_the_last_two(counts, kept):
    # the last case of each direction is a tie, which goes to the earlier band
    count_of, _ = walk(counts)
    assert search(count_of)[0] == kept


def test_search_fails_past_the_limit_and_at_the_end_bands():
    count_of, visited = walk({4: 200, 3: 210, 2: 215, 1: 220, 0: 224})
    band, _, failed = search(count_of)
    assert (band, failed, visited[-1]) == (0, True, 0)
    count_of, _ = walk({4: 200, 3: 210, 2: 215, 1: 220, 0: 225})
    assert search(count_of) == (0, {4: 200, 3: 210, 2: 215, 1: 220, 0: 225}, False)
    count_of, _ = walk({4: 400, 5: 380, 6: 350, 7: 320, 8: 290})
    assert search(count_of)[2]


def test_trim_code_nearest_lower_on_a_tie_and_clipped():
    assert trim_code(167, 1336) == (8, False)
    assert trim_code(178, 1335) == (7, False)
    assert trim_code(100, 1336) == (13, False)
    assert trim_code(86, 1336) == (15, True)
    assert trim_code(90, 1336) == (15, False)
    assert trim_code(3000, 1336) == (1, True)
    assert trim_code(0, 1336) == (None, True)
    assert trim_code(-5, 1336) == (None, True)


@pytest.mark.parametrize("low, high, ok", [(400, 600, True), (490, 600, False), (400, 540, False),
                                          (470, 554, True), (428, 512, False)])
def test_range_check_both_sides(low, high, ok):
    assert in_range(low, high) is ok


def test_calibrate_passes_at_the_centre():
    result = calibrate(Bands(), 24, 25.0, VDD, 1336)
    assert not result.failed
    assert result.band == 4 and result.counts == {4: 249, 3: 272}
    assert result.delta_count == result.high_count - result.low_count
    assert result.code == trim_code(result.delta_count, 1336)[0]


def test_calibrate_fails_search_beyond_the_fastest_band():
    result = calibrate(Bands(fastest=6.0e9 / 1.2), 30, 25.0, VDD, 1336)
    assert result.search_failed and result.code is None


def test_calibrate_clips_the_trim_on_a_large_target():
    result = calibrate(Bands(), 24, 25.0, VDD, 3000)
    assert not result.search_failed
    assert result.trim_failed and result.code == 15
    assert not calibrate(Bands(), 24, 25.0, VDD, 2000).trim_failed


def test_calibrate_passes_search_and_fails_the_range_check():
    # band 0 runs 10 % slow at mid-window: 26 counts, inside the search limit, but VH holds only 4 % more
    result = calibrate(Bands(fastest=7.5e9 * 0.9), 30, 25.0, VDD, 1336)
    assert result.band == 0
    assert 256 - result.counts[0] <= 31
    assert result.search_failed and not result.trim_failed


def test_calibrate_refuses_odd_n():
    with pytest.raises(ModelError):
        calibrate(Bands(), 25, 25.0, VDD, 1336)
