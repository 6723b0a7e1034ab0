"""ngspice runs for the benches: header, netlist, run folder, log check and raw file reader."""

import os
import re
import resource
import subprocess
import sys
import tomllib
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ninebandclock.limits.toml"
DONE_MARK = "ninebandclock run complete"

# log lines that void a run even when ngspice exits with 0
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"interrupted due to error|no such command|unable to open input file|"
                   r"^undefined parameter|too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|unknown subckt|unknown model")


class SimulationError(RuntimeError):
    pass


class Corner:
    def __init__(self, name, process, vdd, temp, params):
        self.name, self.process, self.vdd, self.temp = name, process, float(vdd), float(temp)
        self.params = {key: float(value) for key, value in params.items()}

    def __getattr__(self, key):
        try:
            return self.__dict__["params"][key]
        except KeyError:
            raise AttributeError(key) from None


def corner_from_limits(name, cwire=None):
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            params = dict(entry.get("params", {}))
            if cwire is not None:
                params["cwire"] = cwire
            return Corner(name, entry["process"], entry["vdd"], entry["temp"], params)
    raise SimulationError(f"no corner {name!r} in the locked limits")


def current_corner():
    """The corner that signoff set, or the one named by NBC_CORNER (default tt) for a run by hand, with its wire
    load replaced by NBC_CWIRE if that is set."""
    if "SIGNOFF_CORNER" in os.environ:
        params = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("rscale", "cscale", "cwire")}
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], os.environ["SIGNOFF_VDD"],
                      os.environ["SIGNOFF_TEMP"], params)
    cwire = float(os.environ["NBC_CWIRE"]) if "NBC_CWIRE" in os.environ else None
    return corner_from_limits(os.environ.get("NBC_CORNER", "tt"), cwire=cwire)


def work_folder(name):
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / name
    else:
        folder = ROOT / "build" / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header_text(corner):
    """Models, temperature and corner parameters. Under signoff its own header file is read instead."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set, so the device models can't be found")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner.process.upper()}.pm",
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.params.items()]
    return "\n".join(lines) + "\n"


LEAF_CELLS = ["ring_stage", "vco_bias", "div2", "div_counter", "pfd", "charge_pump", "loop_filter",
              "ladder", "vctrl_hold", "comparator", "clock_buffer", "dcc_adjust", "duty_detector"]


def netlist_text():
    """The leaf cells: signoff's netlist when it runs the bench, else the project's files."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = []
    for cell in LEAF_CELLS:
        path = ROOT / "spice" / f"{cell}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def levels_above():
    """The hierarchy above the leaves, which signoff does not list as cells."""
    return "\n".join((ROOT / "spice" / name).read_text() for name in ("ring.sp", "pll_core.sp")
                     if (ROOT / "spice" / name).exists())


def spice_environment(folder):
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        pdk = env.get("PDK_ROOT")
        if not pdk:
            raise SimulationError("PDK_ROOT is not set, so bsimcmg.osdi can't be loaded")
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


PROGRESS_SECONDS = 60
# ngspice ends each progress line with a carriage return; the last line may still be half written
REACHED = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)[\r\n]")
TIME_POINTS = re.compile(r"Transient timepoints\s*=\s*(\d+)")
# (name, time points, CPU seconds) of every run of this bench
RUNS = []


def reached_time(tail):
    """The last simulated time that ngspice's progress output names in tail (bytes), or None."""
    found = REACHED.findall(tail)
    return float(found[-1]) if found else None


def time_points(text):
    """Time points that the transient computed, written or not, or None for a log that names none."""
    found = TIME_POINTS.findall(text)
    return int(found[-1]) if found else None


def progress(line):
    print(line, file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def wait_reporting(process, log, name, stop_time):
    """Wait for ngspice, and once a PROGRESS_SECONDS print the time its log says it has reached. Only the
    log's last few hundred bytes are read, so the wait costs no CPU to speak of."""
    while True:
        try:
            return process.wait(timeout=PROGRESS_SECONDS)
        except subprocess.TimeoutExpired:
            with open(log, "rb") as stream:
                stream.seek(max(0, log.stat().st_size - 400))
                reached = reached_time(stream.read())
            if reached is not None:
                share = f" of {stop_time * 1e9:.1f}" if stop_time else ""
                progress(f"ngspice {name}: {reached * 1e9:.1f}{share} ns")


def run(folder, name, body, corner, stop_time=None, title=None):
    """Write the deck NAME.sp in folder and run it. body holds the circuit and a .control block that
    writes NAME.raw; the raw file must reach stop_time. Returns the log text."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    # the count of time points goes into the log ahead of the end mark
    body = body.replace("{raw}", f"{name}.raw").replace(f'echo "{DONE_MARK}"', f'rusage tranpoints\necho "{DONE_MARK}"')
    text = "\n".join([f"* {title or name} at {corner.name}", header_text(corner), netlist_text(), levels_above(),
                      body, ".end", ""])
    deck.write_text(text)
    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    progress(f"ngspice {name}: started")
    before = children_cpu()
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=spice_environment(folder))
        code = wait_reporting(process, log, name, stop_time)
    cpu = children_cpu() - before
    text = log.read_text(errors="replace")
    check_log(text, code, log)
    points = time_points(text)
    RUNS.append((name, points, cpu))
    counted = f", {points} time points" if points else ""
    progress(f"ngspice {name}: done{counted}, {cpu:.1f} s CPU")
    if stop_time is not None:
        data = read_raw(raw)
        reached = data["time"][-1]
        if reached < stop_time * (1 - 1e-6):
            raise SimulationError(f"{log}: the run stopped at {reached:.4g} s of {stop_time:.4g} s")
    return text


def check_log(text, code, where="ngspice"):
    if code != 0:
        raise SimulationError(f"{where}: ngspice exited with {code}")
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise SimulationError(f"{where}: {bad[0][:160]}")
    if DONE_MARK not in text:
        raise SimulationError(f"{where}: the run did not reach its end mark, so it was cut short")


def read_raw(path):
    """{vector name in lower case: numpy array} of an ngspice binary raw file with real data."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    head = blob[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
        flags = re.search(r"Flags:\s*(\w+)", head)[1].lower()
        rows = [line.split() for line in head.split("Variables:", 1)[1].splitlines() if line.strip()]
        names = [row[1] for row in rows if len(row) >= 3 and row[0].isdigit()]
    except (TypeError, IndexError):
        raise SimulationError(f"{path}: the raw header can't be read") from None
    if flags != "real" or len(names) != count:
        raise SimulationError(f"{path}: {flags} data with {len(names)} of {count} names can't be read")
    body = blob[marker + 8:]
    data = np.frombuffer(body[:len(body) - len(body) % 8], dtype="<f8")
    if data.size < count * points or points == 0:
        raise SimulationError(f"{path}: the raw file is cut short ({data.size} of {count * points} values)")
    table = data[:count * points].reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def printed(text, name):
    """The value that ngspice's print gave for name in a log, which must name it exactly once."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if len(found) != 1:
        raise SimulationError(f"the log prints {name} {len(found)} times, not once")
    return float(found[0])


def figure(name, value):
    """A figure for signoff, as a 'name = number' line on stdout."""
    if not np.isfinite(value):
        raise SimulationError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_figure():
    """CPU time of the bench so far, its own and that of every simulator it has waited for."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figure("cpu_minutes", sum(u.ru_utime + u.ru_stime for u in used) / 60)


def last_figures(name, compute, what):
    """Prints the figure that compute() gives, then cpu_minutes. A failure in compute() is raised after them,
    so the figures printed before stand and the bench still fails."""
    failure = None
    try:
        figure(name, compute())
    except Exception as error:
        traceback.print_exc(file=sys.stderr)
        failure = error
    cpu_figure()
    if failure is not None:
        raise SimulationError(f"{what} failed: {failure!r}")


def main_guard(function):
    from measure import MeasureError
    try:
        function()
    except (SimulationError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stdout, flush=True)
        sys.exit(1)
