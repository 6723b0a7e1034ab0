import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "tests" / "cocotb"
DUTY = ROOT / "rtl" / "nbc_duty.sv"
# eleven searches, tracking, manual and disable, run low, and two cases of held tracking
CASES = 16


def tool(name):
    if shutil.which(name) is None:
        raise RuntimeError(f"{name} is not on the path")
    return name


def test_rtl_matches_replay_in_icarus(tmp_path):
    tool("iverilog")
    tool("vvp")
    from cocotb_tools.runner import get_results, get_runner

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "nbc_sync.sv", DUTY, BENCH_DIR / "duty_tb.sv"], hdl_toplevel="duty_tb",
                 build_dir=tmp_path / "sim_build", build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=tmp_path / "build.log")
    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    for folder in (str(ROOT / "benches"), str(BENCH_DIR)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    results = tmp_path / "results.xml"
    try:
        runner.test(test_module="duty_cases", hdl_toplevel="duty_tb", build_dir=tmp_path / "sim_build",
                    test_dir=tmp_path, results_xml=results, log_file=tmp_path / "cases.log")
    except SystemExit as error:
        pytest.fail(f"cocotb's run ended with {error.code}")
    assert get_results(results) == (CASES, 0), (tmp_path / "cases.log").read_text()[-4000:]


def test_verilator_lint_is_clean():
    done = subprocess.run([tool("verilator"), "--lint-only", "-Wall", str(DUTY)], capture_output=True, text=True)
    assert done.returncode == 0 and "%Warning" not in done.stderr, done.stderr


def test_yosys_synthesises():
    script = f"read_slang {DUTY} --top nbc_duty; synth -top nbc_duty; check -assert; stat"
    done = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "$_DFF" in done.stdout and "$_DLATCH" not in done.stdout
