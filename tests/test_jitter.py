from types import SimpleNamespace

import numpy as np
import pytest

import jitter
import loopsetup
import measure
import spicelib

RING = """* ring
.subckt ring n1 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd vss
.ends ring
"""


def test_ring_nets_come_from_the_deck_and_the_subcircuit():
    deck = loopsetup.oscillator_deck(4, source="0.35")
    nodes, bias = jitter.ring_nets(deck, RING)
    assert nodes == ["n1", "n2", "n3"]
    assert bias == ["vbp", "vbn"]


def test_renamed_or_longer_ring_is_read_as_it_stands():
    deck = ["xbias vctrl bias_en pb nb cas vdd 0 vco_bias",
            "xring a b c d e pb nb cas b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 ring"]
    text = ".subckt ring x1 x2 x3 x4 x5 vbp vbn vcas b0 b1 b2 b3 b4 b5 b6 b7 vdd vss\n.ends ring\n"
    nodes, bias = jitter.ring_nets(deck, text)
    assert nodes == ["a", "b", "c", "d", "e"]
    assert bias == ["pb", "nb", "cas"]


def test_missing_or_mismatched_ring_fails():
    deck = loopsetup.oscillator_deck(4, source="0.35")
    with pytest.raises(spicelib.SimulationError):
        jitter.ring_nets([line for line in deck if not line.startswith("xring")], RING)
    with pytest.raises(spicelib.SimulationError):
        jitter.ring_nets(deck, RING.replace(" vdd vss", " extra vdd vss"))
    with pytest.raises(spicelib.SimulationError):
        jitter.ring_nets(deck, "* no ring here\n")


def test_kicks_cover_every_node_and_the_cycle():
    period = 1 / 6e9
    kicks = jitter.Kicks(["n1", "n2", "n3"], period)
    assert kicks.count == 3 * jitter.KICK_PHASES
    for node in ("n1", "n2", "n3"):
        times = kicks.times[[target == node for target in kicks.nodes]]
        phases = np.sort(times / period % 1)
        assert phases == pytest.approx((np.arange(jitter.KICK_PHASES) + 0.5) / jitter.KICK_PHASES, abs=1e-9)
    assert np.diff(kicks.times).min() > (jitter.KICK_SPACING - 1) * period
    assert kicks.stop > kicks.times[-1] + 2 * period


def test_detector_errors_serve_the_gain_ratio():
    from model.detector import DetectorModel

    offsets = jitter.DETECTOR_OFFSETS
    model = DetectorModel.fit(offsets, 1e-6 * offsets)
    assert model.gain_near_zero() == pytest.approx(1e-6)
    # a fifth more gain within 5 ps of zero reads as 1.2
    charges = 1e-6 * (offsets + 0.2 * np.clip(offsets, -5e-12, 5e-12))
    far = (20 + 1) / 20
    assert jitter.blocks.detector_gain_ratio(offsets, charges) == pytest.approx(1.2 / far, rel=1e-9)


def test_kick_sources_carry_the_charge_and_a_clean_run_keeps_the_corners():
    kicks = jitter.Kicks(["n1", "n2", "n3"], 1 / 6e9)
    charge = 80e-18
    lines = kicks.sources(charge)
    assert len(lines) == 3 and lines[0].startswith("ikick_n1 0 n1 pwl(")
    values = np.array(lines[0].split("pwl(")[1].rstrip(")").replace("\n+", " ").split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(charge * jitter.KICK_PHASES, rel=1e-6)
    clean = kicks.sources(0.0)
    corners = np.array(clean[0].split("pwl(")[1].rstrip(")").replace("\n+", " ").split(), dtype=float).reshape(-1, 2)
    assert corners[:, 0] == pytest.approx(values[:, 0])
    assert not corners[:, 1].any()


def noise_raw(path, names, columns):
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(columns[0])}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + np.column_stack(columns).astype("<f8").tobytes())
    return path


def test_spectrum_squares_the_density(tmp_path):
    freqs = np.array([1e3, 1e6, 1e9])
    path = noise_raw(tmp_path / "ok.raw", ["frequency", "onoise_spectrum"], [freqs, [2e-12, 1e-12, 1e-12]])
    got_freqs, density = jitter.spectrum(path)
    assert got_freqs == pytest.approx(freqs)
    assert density == pytest.approx([4e-24, 1e-24, 1e-24])


def test_missing_or_wrong_spectrum_fails(tmp_path):
    with pytest.raises(spicelib.SimulationError):
        jitter.spectrum(tmp_path / "absent.raw")
    # the integrated-noise plot has no frequency vector
    path = noise_raw(tmp_path / "integrated.raw", ["onoise_total", "inoise_total"], [[1e-6], [1e-6]])
    with pytest.raises(spicelib.SimulationError):
        jitter.spectrum(path)


def test_noise_sweep_must_cover_the_offsets():
    freqs = np.array([1e3, 1e8])
    with pytest.raises(spicelib.SimulationError):
        jitter.log_interp(freqs, [1.0, 1e-5], jitter.OFFSETS)
    wide = np.array([1e3, 1e9])
    assert jitter.log_interp(wide, [1.0, 1e-6], [1e6])[0] == pytest.approx(1e-3)


def test_noise_decks_keep_the_sources_and_the_named_blocks_only():
    deck = loopsetup.oscillator_deck(4, source="0.35")
    lines = jitter.bare(deck, ["xring"])
    assert any(line.startswith("xring") for line in lines)
    assert not any(line.split()[0] in ("xbias", "xdiv2", "xdummy", "xbuffer", "cload", "xladder") for line in lines)
    assert "vsupply vdd 0 {vdd}" in lines and any(line.startswith("rb0 ") for line in lines)


def test_loop_shaping_of_each_source():
    from model.loop import Filter, Loop

    loop = Loop(icp=17.5e-6, kvco=8e9, n=24, filter=Filter.at(1.0, 1.0))
    flat = np.full_like(jitter.OFFSETS, 1e-10)
    parts = jitter.output_noise(loop, flat, 2 * flat, 1e-24, 1.6e-16, 1e-14)
    low, high = 0, -1
    # deep inside the loop the pump's current is read as phase error: 2 pi N i / Icp at the output
    assert parts["pump"][low] == pytest.approx((2 * np.pi * 24 / 17.5e-6) ** 2 * 1e-24 / 2, rel=0.02)
    # and the divided path is multiplied by N
    assert parts["divider"][low] == pytest.approx(24 ** 2 * 1e-14 / 2, rel=0.02)
    # the ring is suppressed inside the loop and passes far outside it
    assert parts["ring"][low] < 1e-4 * 1e-10
    assert parts["ring"][high] == pytest.approx(1e-10, rel=0.1)
    assert parts["bias"] == pytest.approx(2 * parts["ring"])
    # the resistor's noise is high-passed by the loop and low-passed by the VCO's integration
    assert parts["resistor"][low] < 1e-3 * parts["resistor"].max()
    assert parts["resistor"][high] < 1e-2 * parts["resistor"].max()


CALIBRATION = SimpleNamespace(setting=SimpleNamespace(band=4))
NODES, BIAS = ["n1", "n2", "n3"], ["vbp", "vbn"]


def test_held_ring_keeps_the_ring_and_the_adjuster_without_their_drive():
    lines = jitter.held_ring(CALIBRATION)
    assert any(line.startswith("xring") for line in lines) and any(line.startswith("xdcc") for line in lines)
    assert not any(line.split()[0] in ("vvctrl", "xbias", "xdiv2", "xbuffer") for line in lines)


def test_driven_holds_repeat_the_cycle_in_series_with_a_zero_volt_hold():
    period = 1 / 6e9
    waves = {net: np.linspace(0.1 * k, 0.1 * k + 0.5, 8, endpoint=False) for k, net in enumerate(NODES + BIAS)}
    lines = jitter.driven_holds(NODES + BIAS, waves, period)
    assert "vhold_vbn vbn wave_vbn dc 0" in lines
    table = next(line for line in lines if line.startswith("bwave_n2 wave_n2 0 v=pwl(time, "))
    pairs = np.array(table.split("pwl(time,")[1].rstrip(")").replace("\n+", " ").split(","), dtype=float).reshape(-1, 2)
    assert pairs[:, 0] == pytest.approx(np.arange(8 * jitter.DRIVE_CYCLES + 1) * period / 8, rel=1e-6)
    assert pairs[:, 1] == pytest.approx(np.append(np.tile(waves["n2"], jitter.DRIVE_CYCLES), waves["n2"][0]), abs=1e-6)


def drive_raw(path, period, currents, stop=None):
    """A driven run as ring_drive writes it, with hold currents that follow currents(phase in cycles)."""
    time = np.linspace(0, jitter.DRIVE_CYCLES * period if stop is None else stop, 400)
    names = ["time"] + [f"i(vhold_{node})" for node in currents]
    return noise_raw(path, names, [time] + [shape(time / period) for shape in currents.values()])


def test_drive_currents_are_read_at_the_points_of_the_last_cycle(tmp_path):
    period = 1 / 6e9
    shapes = {"n1": lambda x: 1e-4 * np.cos(2 * np.pi * x), "n2": lambda x: 2e-5 * x, "n3": lambda x: 0 * x}
    got = jitter.drive_currents(drive_raw(tmp_path / "run.raw", period, shapes), NODES, period, period)
    phases = np.arange(jitter.NOISE_POINTS) / jitter.NOISE_POINTS
    assert got["n1"] == pytest.approx(1e-4 * np.cos(2 * np.pi * phases), abs=1e-7)
    # the last cycle, not the first
    assert got["n2"] == pytest.approx(2e-5 * (1 + phases), rel=1e-9)


def test_short_or_incomplete_drive_run_fails(tmp_path):
    period = 1 / 6e9
    shapes = {node: (lambda x: 0 * x) for node in NODES}
    short = drive_raw(tmp_path / "short.raw", period, shapes, stop=1.5 * period)
    with pytest.raises(spicelib.SimulationError):
        jitter.drive_currents(short, NODES, period, period)
    partial = drive_raw(tmp_path / "partial.raw", period, {"n1": shapes["n1"], "n2": shapes["n2"]})
    with pytest.raises(spicelib.SimulationError):
        jitter.drive_currents(partial, NODES, period, period)
    with pytest.raises(spicelib.SimulationError):
        jitter.drive_currents(tmp_path / "absent.raw", NODES, period, period)


def test_gain_ratio_needs_a_finite_reference():
    assert jitter.ratio(-7.2e9, -7.5e9, "gain") == pytest.approx(0.96)
    for args in ((1e9, 0.0), (np.nan, 1e9), (1e9, np.inf)):
        with pytest.raises(measure.MeasureError):
            jitter.ratio(*args, "gain")
