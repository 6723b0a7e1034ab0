"""flow bench: the control logic through the stock OpenROAD flow on ASAP7, and its routed timing, area and power."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import reset
import spicelib

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "ninebandclock_logic"
CORNERS = ("slow", "fast")
PER_CORNER = ("setup_slack_s", "hold_slack_s", "power_w")
WHOLE = ("cell_count", "cell_area_um2", "die_area_um2")
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(spicelib.SimulationError):
    pass


# reports

def read_figures(text):
    """{(name, corner): value} from flow/sta.tcl's 'name corner value' lines. Every figure of both corners and
    of the whole layout must be there exactly once, as a finite number."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FlowError(f"figures line {number} can't be read: {line!r}")
        name, corner, value = parts
        known = (name in PER_CORNER and corner in CORNERS) or (name in WHOLE and corner == "all")
        if not known:
            raise FlowError(f"figures line {number} names an unknown figure: {line!r}")
        try:
            value = float(value)
        except ValueError:
            raise FlowError(f"figures line {number} has no number: {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"figures line {number} is not finite: {line!r}")
        if (name, corner) in found:
            raise FlowError(f"{name} at {corner} is given twice")
        found[(name, corner)] = value
    expected = [(name, corner) for name in PER_CORNER for corner in CORNERS] + [(name, "all") for name in WHOLE]
    missing = [f"{name} at {corner}" for name, corner in expected if (name, corner) not in found]
    if missing:
        raise FlowError(f"the figures lack {', '.join(missing)}")
    return found


def worst_ns(figures, name):
    """(slack in ns, corner) of the smallest slack of that name, given in s, over the corners."""
    corner = min(CORNERS, key=lambda c: figures[(name, c)])
    return figures[(name, corner)] * 1e9, corner


def route_violations(report_text, metrics_text):
    """Violations after detailed routing: the entries of the router's DRC report, which must agree with the
    count that the router wrote to its metrics."""
    listed = len(re.findall(r"(?m)^\s*violation type:", report_text))
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics can't be read: {error}") from None
    counted = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(counted, int) or isinstance(counted, bool):
        raise FlowError("the routing metrics lack detailedroute__route__drc_errors")
    if counted != listed:
        raise FlowError(f"the router counts {counted} violations but its report lists {listed}")
    return listed


# the flow

def flow_folders(work):
    tail = Path("asap7") / DESIGN / "base"
    return {kind: work / kind / tail for kind in ("results", "reports", "logs")}


def run_flow(work):
    """flow/run_flow.sh: the stock flow to the final layout, then flow/sta.tcl's figures in WORK/figures.txt."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
    env = dict(os.environ, VERILOG_FILES=" ".join(str(ROOT / "rtl" / name) for name in reset.RTL))
    # the flow's make steps are incremental: a run starts from nothing
    for kind in ("results", "reports", "logs", "objects"):
        shutil.rmtree(work / kind, ignore_errors=True)
    (work / "figures.txt").unlink(missing_ok=True)
    with open(work / "flow.log", "w") as log:
        done = subprocess.run([str(FLOW / "run_flow.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode} (flow.log)")


def read_reports(work):
    """(figures, violations) from the finished flow's reports."""
    folders = flow_folders(work)
    needed = {"drc": folders["reports"] / "5_route_drc.rpt", "metrics": folders["logs"] / "5_2_route.json",
              "layout": folders["results"] / "6_final.odb", "spef": folders["results"] / "6_final.spef",
              "figures": work / "figures.txt"}
    missing = [str(path.relative_to(work)) for path in needed.values() if not path.exists()]
    if missing:
        raise FlowError(f"the flow left no {', '.join(missing)}")
    figures = read_figures(needed["figures"].read_text())
    violations = route_violations(needed["drc"].read_text(), needed["metrics"].read_text())
    return figures, violations


def main():
    work = spicelib.work_folder("flow").resolve()
    run_flow(work)
    figures, violations = read_reports(work)
    for name in ("setup_slack_s", "hold_slack_s"):
        for corner in CORNERS:
            print(f"{name[:-2]} at {corner}: {figures[(name, corner)] * 1e12:.1f} ps")
    setup, setup_corner = worst_ns(figures, "setup_slack_s")
    hold, hold_corner = worst_ns(figures, "hold_slack_s")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    spicelib.figure("setup_slack_ns", setup)
    spicelib.figure("hold_slack_ns", hold)
    spicelib.figure("route_violations", violations)
    spicelib.figure("cell_count", figures[("cell_count", "all")])
    spicelib.figure("cell_area_um2", figures[("cell_area_um2", "all")])
    spicelib.figure("die_area_um2", figures[("die_area_um2", "all")])
    for corner in CORNERS:
        spicelib.figure(f"power_{corner}_mw", figures[("power_w", corner)] * 1e3)
    spicelib.cpu_figure()


if __name__ == "__main__":
    spicelib.main_guard(main)
