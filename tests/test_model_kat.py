import math

import pytest

import model_kat


def test_known_answer_bench_prints_the_peak(capsys):
    model_kat.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["peak_phase_margin_deg"]) == pytest.approx(65.38, abs=0.01)
    assert float(printed["crossover_over_zero"]) == pytest.approx(math.sqrt(21), rel=1e-3)
    assert "cpu_minutes" in printed
