"""Synthesised netlist of the logic and the check that named outputs come straight from flip-flops."""

import json
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "ninebandclock_logic"
# every line to the analog core, and locked
REGISTERED_OUTPUTS = ["band", "dac", "m", "cp_en", "bias_en", "hold_low", "hold_mid", "hold_high", "dcc", "chop",
                      "comparator_en", "locked"]
TIMEOUT = 600


class NetlistError(RuntimeError):
    pass


def synthesise(sources, top, json_path):
    """Yosys with its built-in slang front end, flattened generic cells, written as JSON."""
    if shutil.which("yosys") is None:
        raise NetlistError("yosys is not on the path")
    sources = [Path(source) for source in sources]
    missing = [str(source) for source in sources if not source.exists()]
    if missing:
        raise NetlistError(f"no such source: {', '.join(missing)}")
    json_path = Path(json_path)
    json_path.unlink(missing_ok=True)
    script = (f"read_slang {' '.join(str(source) for source in sources)} --top {top}; "
              f"synth -flatten -top {top}; write_json {json_path}")
    try:
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"yosys took more than {TIMEOUT} s") from None
    if done.returncode != 0 or not json_path.exists():
        raise NetlistError(f"yosys exited with {done.returncode}: {(done.stdout + done.stderr)[-1500:]}")
    return json_path


def is_flop(cell_type):
    """Edge-triggered storage among Yosys's generic cells; latches are not flops."""
    return cell_type.startswith(("$_DFF", "$_SDFF", "$_DFFE", "$_SDFFE", "$_SDFFCE", "$_DFFSR", "$_ALDFF"))


def unregistered_bits(netlist_path, top, ports):
    """Bits of the named output ports that are not driven directly by a flop's Q, as 'port[bit]: reason'.
    A port that is missing or not an output, and a netlist that can't be read, raise."""
    try:
        netlist = json.loads(Path(netlist_path).read_text())
        module = netlist["modules"][top]
        port_table, cells = module["ports"], module["cells"]
    except FileNotFoundError:
        raise NetlistError(f"{netlist_path}: no netlist") from None
    except (ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{netlist_path}: not a Yosys netlist of {top} ({error})") from None
    if not ports:
        raise NetlistError("no port to check")

    drivers = {}
    for name, cell in cells.items():
        try:
            directions, connections = cell["port_directions"], cell["connections"]
        except KeyError:
            raise NetlistError(f"{netlist_path}: cell {name} lacks its connections") from None
        for pin, bits in connections.items():
            if directions.get(pin) == "output":
                for bit in bits:
                    drivers[bit] = (name, cell["type"], pin)

    problems = []
    for port in ports:
        entry = port_table.get(port)
        if entry is None:
            raise NetlistError(f"{top} has no port {port}")
        if entry.get("direction") != "output":
            raise NetlistError(f"{top}.{port} is not an output")
        for index, bit in enumerate(entry["bits"]):
            label = f"{port}[{index}]" if len(entry["bits"]) > 1 else port
            if isinstance(bit, str):
                problems.append(f"{label}: tied to {bit}")
                continue
            driver = drivers.get(bit)
            if driver is None:
                problems.append(f"{label}: no cell drives it")
            elif not is_flop(driver[1]) or driver[2] != "Q":
                problems.append(f"{label}: driven by {driver[1]} {driver[0]}")
    return problems


def check(sources, top, ports, folder):
    """Synthesises the sources and returns the bits of the named outputs that do not come from a flop."""
    path = synthesise(sources, top, Path(folder) / f"{top}.json")
    return unregistered_bits(path, top, ports)


def rtl_sources():
    import logic
    return [ROOT / "rtl" / name for name in logic.RTL]
