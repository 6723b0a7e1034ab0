"""Plots and the results table from a bench's run folder: plots.py lock RUN PNG, plots.py tuning RUN PNG [CORNER],
plots.py phase_noise RUN PNG, plots.py layout RUN PNG, plots.py duty SWEEP PNG, plots.py table LOG MD."""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

import flow

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def lock(run, png):
    errors = np.loadtxt(run / "errors.csv", delimiter=",", skiprows=1)
    vctrl = np.loadtxt(run / "vctrl.csv", delimiter=",", skiprows=1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("detector error (ps)")
    top.set_title("Whole transistor loop, tt, 5.0 GHz, 400 ps step (schematic)")
    bottom.plot(vctrl[:, 0] * 1e9, vctrl[:, 1] * 1e3, linewidth=0.8)
    bottom.set_ylabel("Vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def tuning(run, png, corner="tt"):
    table = np.loadtxt(run / "tuning.csv", delimiter=",", skiprows=1)
    figure, axis = plt.subplots(figsize=(7, 5))
    for temperature, style in ((0, "-"), (105, "--")):
        for code in range(9):
            rows = table[(table[:, 0] == temperature) & (table[:, 1] == code)]
            axis.plot(rows[:, 2] * 1e3, rows[:, 3] / 1e9, style, color=plt.cm.viridis(code / 8),
                      label=f"code {code}" if temperature == 0 else None)
    axis.axhspan(5.0, 7.5, color="grey", alpha=0.1)
    axis.set_xlabel("Vctrl (mV)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Ring tuning curves, {corner}, 0 C (solid) and 105 C (dashed), schematic")
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def phase_noise(run, png):
    path = run / "phase_noise.csv"
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# estimate"):
        raise SystemExit(f"{path} is not a phase-noise table of the jitter bench")
    names = lines[1].split(",")
    table = np.loadtxt(path, delimiter=",", skiprows=2)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise SystemExit(f"{path}: {table.shape} values under {len(names)} names")
    import noise

    offsets = table[:, 0]
    figure, axis = plt.subplots(figsize=(7, 4.5))
    styles = {"total": dict(color="black", linewidth=2), "ring free": dict(color="grey", linestyle=":")}
    for index, name in enumerate(names[1:], 1):
        source = name.removesuffix("_dbc").replace("_", " ")
        if source == "ring free":
            label = "ring, free-running"
        else:
            # the table runs over the integration band, 10 kHz to 125 MHz at 6.0 GHz
            rms = noise.rms_jitter(offsets, 10 ** (table[:, index] / 10), 6e9, offsets[0], offsets[-1])
            label = f"{source}, {rms * 1e12:.2f} ps"
        axis.semilogx(offsets, table[:, index], label=label, **styles.get(source, {}))
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    run_name = lines[0].removeprefix("# estimate, ").split(", reference")[0]
    axis.set_title(f"Phase noise at 6.0 GHz by source, an estimate (no reference noise)\n{run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def layout(run, png):
    """The routed logic as the stock flow's own picture of its final routing shows it, made smaller."""
    picture = flow.flow_folders(run)["reports"] / "final_routing.webp.png"
    image = plt.imread(picture)
    figure, axis = plt.subplots(figsize=(5.5, 5.8))
    axis.imshow(image, interpolation="antialiased")
    axis.set_axis_off()
    axis.set_title("Control logic routed by the stock flow, ASAP7 (layout)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    # a picture of wires needs few colours: kept small in the repository
    Image.open(png).convert("RGB").quantize(colors=48).save(png, optimize=True)


def duty_curves(sweep):
    """{(frequency in GHz, seed or 'nominal'): duty in percent at codes 0 to 127} from a recorded dcc sweep."""
    curves, inside = {}, False
    for line in sweep.read_text().splitlines():
        if line.startswith("# duty_pct at codes"):
            inside = True
            continue
        if not inside or not line.strip():
            continue
        frequency, seed, *duties = line.split()
        if len(duties) != 128:
            raise ValueError(f"{sweep}: {len(duties)} duties for {frequency} GHz, {seed}, not 128")
        curves[(float(frequency), seed)] = np.array(duties, dtype=float)
    if not curves:
        raise ValueError(f"{sweep}: no duty curves")
    return curves


def duty(sweep, png):
    curves = duty_curves(sweep)
    corner = re.search(r"dcc_sweep_(\w+)\.txt$", sweep.name)
    figure, axis = plt.subplots(figsize=(7, 5))
    codes = np.arange(128)
    for (frequency, seed), duties in curves.items():
        color = "tab:blue" if frequency < 6 else "tab:orange"
        if seed == "nominal":
            axis.plot(codes, duties, color=color, linewidth=1.6, label=f"{frequency:.1f} GHz, nominal")
        else:
            axis.plot(codes, duties, color=color, linewidth=0.4, alpha=0.4)
    axis.axhline(50, color="grey", linewidth=0.5)
    axis.axvline(64, color="grey", linewidth=0.5)
    axis.set_xlabel("duty code")
    axis.set_ylabel("duty at fclk (%)")
    axis.set_title(f"Duty against code from a 50 % input, {corner.group(1) if corner else ''}, nominal and 30 seeds "
                   "(schematic)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def table(log, markdown):
    rows = re.findall(r"(?m)^(\w+) = (\S+)$", Path(log).read_text())
    if not rows:
        raise SystemExit(f"{log} holds no figures")
    lines = ["| figure | value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in rows]
    Path(markdown).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    kind, source, target = sys.argv[1:4]
    {"lock": lock, "tuning": tuning, "phase_noise": phase_noise, "layout": layout, "duty": duty,
     "table": table}[kind](Path(source), Path(target), *sys.argv[4:])
