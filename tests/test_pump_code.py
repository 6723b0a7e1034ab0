import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = Path(__file__).parent / "cases" / "pump_code_reference.sv"


def prove(source):
    """Yosys's SAT proof that nbc_pump_code equals the product-per-code reference for every target and delta."""
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys is not on the path")
    script = (f"read_slang {source} {REFERENCE} --top nbc_pump_code --top pump_code_reference; proc; "
              "miter -equiv -flatten -make_assert pump_code_reference nbc_pump_code miter; hierarchy -top miter; "
              "sat -verify -prove-asserts -show-inputs miter")
    return subprocess.run(["yosys", "-p", script], capture_output=True, text=True)


def test_division_equals_the_products():
    done = prove(ROOT / "rtl" / "nbc_pump_code.sv")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "SAT proof finished - no model found: SUCCESS!" in done.stdout


def test_a_rounding_slip_is_found(tmp_path):
    source = (ROOT / "rtl" / "nbc_pump_code.sv").read_text()
    rounding = "code = 5'((6'(quotient) + 6'd1) >> 1);"
    assert source.count(rounding) == 1
    slipped = tmp_path / "nbc_pump_code.sv"
    slipped.write_text(source.replace(rounding, "code = 5'((6'(quotient) + 6'd2) >> 1);"))
    done = prove(slipped)
    assert done.returncode != 0
    assert "SAT proof finished - model found: FAIL!" in done.stdout
