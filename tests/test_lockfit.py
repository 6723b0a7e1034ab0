import numpy as np
import pytest

import lockfit
import loopsetup
import spicelib
from measure import MeasureError

CENTRE = 0.35


def quadratic(volts):
    return 6.0e9 + 8.0e9 * (volts - CENTRE) + 1.0e9 * (volts - CENTRE) ** 2


def test_fit_gives_back_a_known_curve():
    volts = CENTRE + np.array([-0.04, -0.02, 0.0, 0.02, 0.04])
    coefficients = lockfit.fit_curve(volts, quadratic(volts), CENTRE)
    assert coefficients == pytest.approx([6.0e9, 8.0e9, 1.0e9], rel=1e-6)
    assert lockfit.gain(coefficients, CENTRE, CENTRE + 0.01) == pytest.approx(8.02e9, rel=1e-6)
    # the points may come in any order
    shuffled = volts[[3, 0, 4, 1, 2]]
    assert lockfit.fit_curve(shuffled, quadratic(shuffled), CENTRE) == pytest.approx(coefficients, rel=1e-6)


def test_fit_refuses_bad_points():
    volts = CENTRE + np.array([-0.04, -0.02, 0.0, 0.02, 0.04])
    with pytest.raises(MeasureError):
        lockfit.fit_curve(volts[:3], quadratic(volts[:3]), CENTRE)
    with pytest.raises(MeasureError):
        lockfit.fit_curve(volts, quadratic(volts)[::-1], CENTRE)
    with pytest.raises(MeasureError):
        lockfit.fit_curve(volts, np.append(quadratic(volts)[:-1], np.nan), CENTRE)
    with pytest.raises(MeasureError):
        lockfit.fit_curve(volts, quadratic(volts)[:-1], CENTRE)


def test_lock_voltage_of_a_known_curve():
    coefficients = [6.0e9, 8.0e9, 1.0e9]
    # 6.08 GHz lies 9.9877 mV above the centre
    vlock = lockfit.lock_voltage(coefficients, CENTRE, 6.08e9, 0.04)
    assert vlock - CENTRE == pytest.approx(9.98752e-3, rel=1e-5)
    assert lockfit.lock_voltage(coefficients, CENTRE, 5.92e9, 0.04) < CENTRE
    with pytest.raises(MeasureError):
        lockfit.lock_voltage(coefficients, CENTRE, 6.5e9, 0.04)


def test_chain_delay_of_known_edges():
    ring = 10e-12 + np.arange(60) * 166.7e-12
    divided = ring[[5, 29, 53]] + 83.5e-12
    assert lockfit.chain_delay(ring, divided, 166.7e-12) == pytest.approx(83.5e-12)
    # a trigger edge missing before an output edge makes the pairing too long, which is refused
    with pytest.raises(MeasureError):
        lockfit.chain_delay(np.delete(ring, [5, 29, 53]), divided, 166.7e-12)


def test_chain_delay_refuses_garbled_edges():
    ring = np.arange(10) * 100e-12
    with pytest.raises(MeasureError):
        lockfit.chain_delay(ring, np.array([]), 100e-12)
    with pytest.raises(MeasureError):
        lockfit.chain_delay(ring, np.array([-50e-12]), 100e-12)
    with pytest.raises(MeasureError):
        lockfit.chain_delay(ring, np.array([350e-12, np.nan]), 100e-12)
    with pytest.raises(MeasureError):
        lockfit.chain_delay(ring[::-1], np.array([350e-12]), 100e-12)


def test_initial_phase_puts_the_divided_edge_on_the_step():
    delay, n, first = 83.5e-12, 24, 1e-9
    for error in (400e-12, -400e-12, 0.0):
        phase = lockfit.phase_for_error(error, first, delay, n)
        assert abs(phase) <= n / 2
        # the divided clock rises where its phase is a whole number
        divided = (first + error - delay) / loopsetup.REF_PERIOD + phase / n
        assert divided == pytest.approx(round(divided), abs=1e-9)


CORE = """* core
.subckt pll_core ref div vctrl vdd vss
xpfd ref div up upb dn dnb vdd vss pfd
xbias vctrl bias_en vbp vbn vdd vss vco_bias
xring n1 n2 n3 vbp vbn b0 b1 b2 b3 b4 b5 b6 b7 vdd vss ring
xdiv2 n1 half halfb vdd vss div2
xdummy n3 dummy dummyb vdd vss div2
xdcc n2 adjusted c0 c1 c2 c3 c4 c5 c6 vdd vss dcc_adjust
xbuffer adjusted fclk vdd vss clock_buffer
xduty ref chop en fclk vmid duty_high vdd vss duty_detector
xcount half m0 m1 m2 m3 div vdd vss div_counter
.ends pll_core
"""


def test_core_keeps_the_detector_and_takes_out_the_oscillator():
    text = lockfit.core_subcircuit(CORE, ["bphase 0 phase i=0"])
    names = [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert names == [".subckt", "xpfd", "bphase", ".ends"]
    assert ".subckt pll_core_fit ref div vctrl vdd vss" in text


def test_core_that_has_changed_is_refused():
    with pytest.raises(spicelib.SimulationError):
        lockfit.core_subcircuit(CORE.replace("xcount", "xcounter"), [])
    with pytest.raises(spicelib.SimulationError):
        lockfit.core_subcircuit(CORE.replace("pll_core", "other_core"), [])


def source_value(lines, name, time, phase):
    """Value of a B-source of oscillator_lines at time with the phase node at phase."""
    line = next(line for line in lines if line.startswith(name + " "))
    expression = line.split("=", 1)[1].replace("v(phase)", repr(phase))
    return eval(expression, {"time": time, "tanh": np.tanh, "sin": np.sin})


def test_divided_clock_rises_on_the_step():
    delay, n, first, step = 83.5e-12, 24, 1e-9, 400e-12
    lines = lockfit.oscillator_lines([6.0e9, 8.0e9, 1.0e9], CENTRE, n, delay, 1e-12, 0.7)
    phase = lockfit.phase_for_error(step, first, delay, n)
    times = first + np.linspace(-1e-9, 1e-9, 200001)
    level = source_value(lines, "bdiv", times, phase)
    rising = times[1:][(level[:-1] < 0.35) & (level[1:] >= 0.35)]
    assert rising == pytest.approx([first + step], abs=0.05e-12)
    # the reference's slope at mid-level, so 22 ps from 10 to 90 %
    edge = times[(level > 0.07) & (level < 0.63) & (np.abs(times - first - step) < 100e-12)]
    assert edge[-1] - edge[0] == pytest.approx(22e-12, abs=0.5e-12)


def test_pacer_thresholds_span_the_divided_edge():
    delay, n = 83.5e-12, 24
    for pacer_step, count in ((1e-12, 11), (0.5e-12, 21)):
        lines = lockfit.oscillator_lines([6.0e9, 8.0e9, 1.0e9], CENTRE, n, delay, pacer_step, 0.7)
        models = [line for line in lines if line.startswith(".model pacer")]
        assert len(models) == count
        # the switches turn on where the control reaches vt + vh; the divided edge is at time delay, phase 0
        levels = []
        for line in models:
            values = dict(item.split("=") for item in line[line.index("(") + 1:-1].split())
            levels.append(float(values["vt"]) + float(values["vh"]))
        slope = lockfit.PACER_FLOOR / pacer_step
        offsets = np.array(levels) / slope
        assert offsets[0] == pytest.approx(-25e-12) and offsets[-1] == pytest.approx(15e-12)
        for edge in (delay, delay + loopsetup.REF_PERIOD / 2):
            control = source_value(lines, "bpace", edge + offsets, 0.0)
            assert control == pytest.approx(levels, rel=3e-3)


def test_lock_fit_prints_the_agreement_and_returns_the_gain_ratio(monkeypatch, tmp_path, capsys):
    import lock_fit
    from model.loop import Filter, Loop
    from model.timedomain import step_response

    # a flat pump of 17.6 uA, and a run made by the model at 0.8 of its gain
    volts = np.linspace(0.15, 0.55, 21)
    pump = {8: {direction: (volts, np.full(volts.size, 17.6e-6)) for direction in ("up", "down")}}
    monkeypatch.setattr(lock_fit.spicelib, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(lock_fit.spicelib, "read_raw", lambda path: {})
    monkeypatch.setattr(lock_fit.blocks, "pump_currents", lambda data, codes: pump)
    errors = np.asarray(step_response(Loop(0.8 * 17.6e-6, 6e9, 24, Filter.at()), 400e-12, 0.0, 0.5e-12, 100))
    cal = loopsetup.Calibration(loopsetup.Setting(n=24, code=8), lock_volts=0.35)
    with open(tmp_path / "log.txt", "w") as log:
        ratio = lock_fit.compare(tmp_path, spicelib.Corner("tt", "tt", 0.7, 25, {"rscale": 1, "cscale": 1,
                                                                                  "cwire": 0.15e-15}),
                                 cal, 0.35, 6e9, errors, 0.5e-12, log)
    assert ratio == pytest.approx(0.8, rel=1e-3)
    printed = capsys.readouterr().out
    assert "model_pump_ua = 17.6" in printed and "agreement_pct = " in printed
