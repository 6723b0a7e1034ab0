"""Block benches at the crossings of the supply, temperature and passive ranges: crossings.py CROSSING [BENCH ...]
runs them, crossings.py --table writes doc/crossings.rst from build/crossings."""

import os
import re
import resource
import shutil
import subprocess
import sys
import textwrap
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.rst"

# name: process, vdd, temperature in C, rscale and cscale
CROSSINGS = {
    "ss_cold": ("ss", 0.665, 0, 1.2),
    "ff_hot_low": ("ff", 0.665, 105, 0.8),
    "ff_passives_high": ("ff", 0.735, 0, 1.2),
    "ss_passives_low": ("ss", 0.665, 105, 0.8),
}
CWIRE = 0.15e-15

BENCHES = ("vco", "model", "buffer")
# where a bench's deck differs from pll_core, said below its table
DECK_NOTES = {
    "vco": "The vco bench's ring deck loads ring node n2 with the clock buffer's first stage, where pll_core puts "
           "the duty adjuster at code 64, so its ring runs about 0.6 % slower than the core's. Its "
           "search_margin_mv is measured without the adjuster. With the adjuster, as in the core, the margin is "
           "lower. No crossing was run with the adjuster, which took the margin at the ff corner from 76.5 to "
           "61.4 mV (vco bench by hand, vco_deck_adjuster in signoff/pending).",
}
TAIL_LINES = 20
WIDTH = 112

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
HEADER_KEYS = ("crossing", "bench", "process", "vdd", "temp", "rscale", "cscale", "cwire", "commit", "exit",
               "wall_minutes", "cpu_minutes", "deck_header")


class ResultError(RuntimeError):
    pass


def bench_script(bench):
    return ROOT / "benches" / f"{bench}.py"


def chosen_benches(names):
    names = list(names) or list(BENCHES)
    for bench in names:
        if bench not in BENCHES:
            raise SystemExit(f"no bench {bench!r} at the crossings (known: {', '.join(BENCHES)})")
        if not bench_script(bench).exists():
            raise SystemExit(f"benches/{bench}.py is not there yet")
    return names


def commit():
    """Short hash of HEAD, marked when spice/, benches/ or model/ differ from it."""
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise SystemExit(f"git rev-parse failed: {found.stderr.strip()}")
    clean = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "spice", "benches", "model"], cwd=ROOT)
    return found.stdout.strip() + ("" if clean.returncode == 0 else " with local changes")


def corner_environment(crossing, folder):
    process, vdd, temp, scale = CROSSINGS[crossing]
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and key not in ("NBC_CORNER", "NBC_CWIRE")}
    env.update(SIGNOFF_CORNER=crossing, SIGNOFF_PROCESS=process, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}",
               SIGNOFF_RSCALE=f"{scale:g}", SIGNOFF_CSCALE=f"{scale:g}", SIGNOFF_CWIRE=f"{CWIRE:g}",
               SIGNOFF_DIR=str(folder))
    return env


def expected_header(crossing):
    process, vdd, temp, scale = CROSSINGS[crossing]
    return [f"7nm_{process.upper()}.pm", f".temp {temp:g}", f".param vdd={vdd:g}", f".param rscale={scale:g}",
            f".param cscale={scale:g}", f".param cwire={CWIRE:g}"]


def check_decks(crossing, folder):
    """Checks every deck the bench wrote for the crossing's header lines, ahead of the first subcircuit."""
    decks = sorted(folder.rglob("*.sp"))
    if not decks:
        return "no deck written"
    for deck in decks:
        head = deck.read_text(errors="replace").split(".subckt", 1)[0].splitlines()
        missing = [line for line in expected_header(crossing) if not any(text.strip().endswith(line) for text in head)]
        if missing:
            return f"{deck.relative_to(folder)} lacks {', '.join(missing)}"
    return f"matches ({len(decks)} decks)"


def run_bench(crossing, bench, revision):
    folder = RUNS / crossing / bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    tag = f"[{crossing} {bench}]"
    print(f"{tag} started", file=sys.stderr, flush=True)

    # progress lines go to the terminal and to stderr.log as they come
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(folder / "stdout.txt", "w") as stdout, open(folder / "stderr.log", "w") as stderr:
        process = subprocess.Popen([sys.executable, str(bench_script(bench))], cwd=ROOT, stdin=subprocess.DEVNULL,
                                   stdout=stdout, stderr=subprocess.PIPE, text=True, errors="replace",
                                   env=corner_environment(crossing, folder))

        def copy():
            for line in process.stderr:
                stderr.write(line)
                stderr.flush()
                print(f"{tag} {line}", end="", file=sys.stderr, flush=True)

        reader = threading.Thread(target=copy)
        reader.start()
        code = process.wait()
        reader.join()
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    process_name, vdd, temp, scale = CROSSINGS[crossing]
    header = check_decks(crossing, folder)
    # a deck with another corner's header voids the run, whatever the bench says
    if code == 0 and not header.startswith("matches"):
        code = 2
    output = (folder / "stdout.txt").read_text(errors="replace")
    lines = [f"crossing: {crossing}", f"bench: {bench}", f"process: {process_name}", f"vdd: {vdd:g}",
             f"temp: {temp:g}", f"rscale: {scale:g}", f"cscale: {scale:g}", f"cwire: {CWIRE:g}",
             f"commit: {revision}", f"exit: {code}", f"wall_minutes: {wall / 60:.2f}", f"cpu_minutes: {cpu / 60:.2f}",
             f"deck_header: {header}", "--- stdout", *output.splitlines()]
    if code != 0:
        tail = (folder / "stderr.log").read_text(errors="replace").splitlines()[-TAIL_LINES:]
        if not header.startswith("matches"):
            tail.append(f"deck header check: {header}")
        lines += ["--- stderr tail", *tail]
    (folder / "result.txt").write_text("\n".join(lines) + "\n")

    state = "done" if code == 0 else f"FAILED with exit {code}"
    print(f"{crossing} {bench}: {state}, {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU-min, deck header {header}")
    print(output.rstrip() if output.strip() else "(no output)")
    if code != 0:
        print("\n".join(lines[lines.index("--- stderr tail"):]))
    sys.stdout.flush()
    return code


def run(crossing, names):
    if crossing not in CROSSINGS:
        raise SystemExit(f"no crossing {crossing!r} (known: {', '.join(CROSSINGS)})")
    benches = chosen_benches(names)
    revision = commit()
    failed = [bench for bench in benches if run_bench(crossing, bench, revision) != 0]
    if failed:
        print(f"{crossing}: {', '.join(failed)} failed, recorded in build/crossings/{crossing}")
    return 1 if failed else 0


# ---------------------------------------------------------------- table

def read_result(path):
    """{header key: text, 'figures': {name: float}, 'failure': [lines]} of one result.txt."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: no result file")
    text = path.read_text(errors="replace").splitlines()
    if "--- stdout" not in text:
        raise ResultError(f"{path}: no stdout section")
    split = text.index("--- stdout")
    result = {}
    for line in text[:split]:
        key, colon, value = line.partition(": ")
        if not colon or key not in HEADER_KEYS or key in result:
            raise ResultError(f"{path}: unreadable line {line!r}")
        result[key] = value.strip()
    absent = [key for key in HEADER_KEYS if key not in result]
    if absent:
        raise ResultError(f"{path}: no {', '.join(absent)}")
    try:
        result["exit"] = int(result["exit"])
        for key in ("wall_minutes", "cpu_minutes"):
            result[key] = float(result[key])
    except ValueError:
        raise ResultError(f"{path}: exit {result['exit']!r} or a time is not a number") from None
    if result["crossing"] not in CROSSINGS:
        raise ResultError(f"{path}: unknown crossing {result['crossing']!r}")

    body = text[split + 1:]
    tail = body.index("--- stderr tail") if "--- stderr tail" in body else len(body)
    figures, failure = {}, []
    for line in body[:tail]:
        found = FIGURE.match(line.strip())
        if found:
            figures[found[1]] = float(found[2])
        elif line.startswith("bench failed: ") and result["exit"] != 0:
            failure.append(line)
        elif line.strip():
            raise ResultError(f"{path}: unreadable output line {line!r}")
    if result["exit"] == 0 and not figures:
        raise ResultError(f"{path}: exit 0 with no figures")
    result["figures"], result["failure"] = figures, failure + body[tail + 1:]
    return result


def read_runs(runs=RUNS):
    """{bench: {crossing: result}} of every run folder. A folder without a readable result fails."""
    results = {}
    for crossing_folder in sorted(Path(runs).iterdir()) if Path(runs).is_dir() else []:
        if crossing_folder.name not in CROSSINGS:
            raise ResultError(f"{crossing_folder}: not a crossing")
        for folder in sorted(crossing_folder.iterdir()):
            result = read_result(folder / "result.txt")
            if (result["crossing"], result["bench"]) != (crossing_folder.name, folder.name):
                raise ResultError(f"{folder}: holds the result of {result['bench']} at {result['crossing']}")
            results.setdefault(result["bench"], {})[result["crossing"]] = result
    if not results:
        raise ResultError(f"{runs}: no runs")
    return results


def number(value):
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.4e}"


def grid(rows):
    """A simple reStructuredText table, first row as its header."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def paragraph(text):
    # keep an inline literal on one line
    literals = re.sub(r"``[^`]+``", lambda found: found[0].replace(" ", "\u00a0"), text)
    return [line.replace("\u00a0", " ") for line in textwrap.wrap(literals, WIDTH)] + [""]


def table_text(results):
    commits = sorted({result["commit"] for runs in results.values() for result in runs.values()})
    lines = ["Crossings", "=========", ""]
    lines += paragraph(f"This file is generated by benches/crossings.py from the runs in build/crossings at commit "
                       f"{' and '.join(commits)}. Every figure is from the schematic with one 0.15 fF wire load on "
                       "every net.")
    lines += paragraph("The locked corners pair slow transistors with a low supply, 105 C and passives 20 % up, and "
                       "fast ones with the opposite. Each block's shortest bench is also run once, outside CI, "
                       "where the ranges cross the other way:")
    lines += grid([["Crossing", "Process", "vdd (V)", "Temperature (C)", "rscale = cscale"]] +
                  [[name, process, f"{vdd:g}", f"{temp:g}", f"{scale:g}"]
                   for name, (process, vdd, temp, scale) in CROSSINGS.items()]) + [""]
    lines += paragraph("The figures are recorded as the benches print them and are not judged here. Their limits "
                       "are the rows of signoff/ninebandclock.limits.toml. The vco bench sweeps 0 and 105 C "
                       "at every crossing. The crossing's own temperature sets the pump and detector runs of the "
                       "model bench, whose ring sweep also covers 0 and 105 C. A failed run keeps the figures it printed before it stopped. The header of every deck a "
                       "bench writes is checked against the crossing (models, temperature, vdd, passives and wire "
                       "load), and a run with a deck that does not match is recorded as failed. The run of bench B at "
                       "crossing C is kept in build/crossings/C/B, and ``make crossings`` runs them all again and "
                       "rewrites this file.")
    unrun = [bench for bench in BENCHES if bench not in results]
    if unrun:
        lines += paragraph(f"No run of {' or '.join(unrun)} is recorded.")

    for bench in sorted(results):
        runs = results[bench]
        crossings = [name for name in CROSSINGS if name in runs]
        names = []
        for name in crossings:
            names += [figure for figure in runs[name]["figures"] if figure not in names and figure != "cpu_minutes"]
        rows = [["Figure", *crossings]]
        rows.append(["exit status", *[f"{runs[name]['exit']}" + (", failed" if runs[name]["exit"] else "")
                                      for name in crossings]])
        for figure in names:
            rows.append([figure, *[number(runs[name]["figures"][figure]) if figure in runs[name]["figures"] else "-"
                                   for name in crossings]])
        rows.append(["wall minutes", *[f"{runs[name]['wall_minutes']:.1f}" for name in crossings]])
        rows.append(["CPU minutes", *[f"{runs[name]['cpu_minutes']:.1f}" for name in crossings]])
        lines += [bench, "-" * len(bench), ""] + grid(rows) + [""]
        if bench in DECK_NOTES:
            lines += paragraph(DECK_NOTES[bench])
        absent = [name for name in CROSSINGS if name not in runs]
        if absent:
            lines += paragraph(f"Not run at {', '.join(absent)}.")
        for name in crossings:
            if runs[name]["exit"] != 0:
                lines += paragraph(f"The run at {name} failed with exit status {runs[name]['exit']}. The last lines "
                                   "of its output are:")
                lines += ["::", ""] + ["   " + line for line in runs[name]["failure"][-8:]] + [""]
    return "\n".join(lines)


def write_table(runs=RUNS, path=TABLE):
    """Writes the table and returns the (bench, crossing) pairs whose run failed."""
    results = read_runs(runs)
    Path(path).write_text(table_text(results))
    return [(bench, crossing) for bench, runs in results.items() for crossing, result in runs.items()
            if result["exit"] != 0]


def main(arguments):
    if arguments == ["--table"]:
        try:
            failed = write_table()
        except ResultError as error:
            raise SystemExit(f"no table: {error}")
        print(f"wrote {TABLE.relative_to(ROOT)}")
        for bench, crossing in failed:
            print(f"{bench} failed at {crossing}")
        return 1 if failed else 0
    if not arguments or arguments[0].startswith("-"):
        raise SystemExit(__doc__)
    return run(arguments[0], arguments[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
