"""Datasheet plots from a signoff run of signoff/thermo.toml.

usage: python3 plot/datasheet.py SPEC_FOLDER OUTPUT_FOLDER
SPEC_FOLDER is build/signoff/thermo/spec (or a signoff sim --out folder's spec).
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def figures(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise SystemExit(f"plots: no figures in {path}")
    return values


def finish(fig, axis, labels, title, path, legend_size=None):
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    axis.set_title(title)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=legend_size)
    fig.tight_layout()
    fig.savefig(path)


def core_plot(spec, output):
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        path = spec / "core" / corner / "core.txt"
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        mean = {}
        for temperature, _, rotation, current in ((float(r[0]), r[1], float(r[2]), float(r[3])) for r in rows):
            mean.setdefault(temperature, []).append(current)
        temperatures = sorted(mean)
        currents = [1e9 * sum(mean[t]) / len(mean[t]) for t in temperatures]
        axis.plot(temperatures, currents, marker=".", color=COLOURS[corner], label=corner)
    finish(fig, axis, ("Temperature (°C)", "I_OUT (nA), code 76"), "Core output current, extracted core",
           output / "iout_temperature.png")


def error_plot(spec, output):
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    runs = sorted((spec / "model").glob("*_sample_*"))
    if not runs:
        raise SystemExit("plots: no model runs with mismatch samples")
    labelled = set()
    for run in runs:
        corner = run.name.split("_sample_")[0]
        values = figures(run / "command.log")
        points = []
        for name, value in values.items():
            match = re.match(r"^error_at_(m?)(\d+)_c$", name)
            if match:
                temperature = -float(match.group(2)) if match.group(1) else float(match.group(2))
                points.append((temperature, value))
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], color=COLOURS[corner], alpha=0.6,
                  linewidth=1, label=None if corner in labelled else f"{corner}, 8 samples")
        labelled.add(corner)
    axis.axhline(1.5, color="black", linewidth=0.8, linestyle="--")
    axis.axhline(-1.5, color="black", linewidth=0.8, linestyle="--")
    finish(fig, axis, ("Temperature (°C)", "DOUT/4 − T (°C)"), "Error after trim at 0 and 85 °C, model",
           output / "error_after_trim.png")


def supply_plot(spec, output):
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        values = figures(spec / "supply" / corner / "post.log")
        low, high = values["freq_low_hz"], values["freq_high_hz"]
        axis.plot([1.62, 1.98], [0.0, 100.0 * (high / low - 1.0)], marker="o", color=COLOURS[corner],
                  label=f"{corner}, {low / 1e3:.2f} kHz at 1.62 V")
    finish(fig, axis, ("Supply (V)", "Pulse frequency change (%)"), "Pulse frequency against supply, whole circuit",
           output / "frequency_supply.png", legend_size=8)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 plot/datasheet.py SPEC_FOLDER OUTPUT_FOLDER")
    spec = pathlib.Path(sys.argv[1])
    output = pathlib.Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    core_plot(spec, output)
    error_plot(spec, output)
    supply_plot(spec, output)


if __name__ == "__main__":
    main()
