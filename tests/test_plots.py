from pathlib import Path

import pytest

import plots

SWEEP = Path(__file__).resolve().parent.parent / "benches" / "recorded" / "dcc_sweep_tt.txt"


def test_duty_curves_read_the_recorded_sweep():
    curves = plots.duty_curves(SWEEP)
    assert len(curves) == 62
    nominal = curves[(5.0, "nominal")]
    assert nominal[0] == pytest.approx(35.846)
    assert nominal[127] > nominal[64] > nominal[0]


def test_duty_curves_refuse_a_short_curve(tmp_path):
    sweep = tmp_path / "dcc_sweep_tt.txt"
    sweep.write_text("# duty_pct at codes 0 to 127: frequency_ghz seed duties\n5.0 nominal 35.0 36.0\n")
    with pytest.raises(ValueError, match="2 duties"):
        plots.duty_curves(sweep)


def test_duty_curves_refuse_a_file_without_curves(tmp_path):
    sweep = tmp_path / "dcc_sweep_tt.txt"
    sweep.write_text("frequency_ghz seed range_down_ps\n5.0 nominal 30.64\n")
    with pytest.raises(ValueError, match="no duty curves"):
        plots.duty_curves(sweep)
