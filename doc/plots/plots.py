#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py      Tuning, lock and phase noise plots from runs
# ----------------------------------------------------------------------------
# Generates doc/img/tuning.png, lock.png and noise.png from the run folders
# that `signoff run` (or `signoff sim`) leaves under build/signoff, and from
# the table of `pll_model noise`.

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        sys.exit(f"error: {path}: {len(names)} names but {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------
def tuning(run, out):
    points = {}
    for line in (run / "vco.map").read_text().split("\n"):
        fields = line.split()
        if len(fields) == 4 and fields[0] == "map":
            points[int(fields[1])] = (int(fields[2]), float(fields[3]))
    freqs = {}
    for line in (run / "vco.log").read_text().split("\n"):
        match = re.match(r"^f(\d+)\s*=\s*(\S+)", line)
        if match:
            freqs[int(match.group(1))] = float(match.group(2))
    if not points or set(points) != set(freqs):
        sys.exit(f"error: {run}: points and frequencies do not match")

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for code in sorted({code for code, _ in points.values()}):
        pairs = sorted((vd, freqs[index] / 1e9) for index, (c, vd) in points.items() if c == code)
        axis.plot([p[0] for p in pairs], [p[1] for p in pairs], marker="o", label=f"code {code}")
    axis.axhspan(6.24, 6.56, color="0.9", zorder=0)
    axis.set_xlabel("VD = VCP - VCN (V)")
    axis.set_ylabel("oscillator frequency (GHz)")
    axis.set_title(f"Tuning curves, schematic, {run.name}")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


# ----------------------------------------------------------------------------
# Lock transient
# ----------------------------------------------------------------------------
def lock(run, out, meas):
    import subprocess

    # the loop bench runs its settling run in a folder of its own
    settle = run / "settle" / "settle.dat"
    table = read_table(settle)
    events = {}
    for line in (run / "command.log").read_text().split("\n"):
        match = re.match(r"^settle_(close|switch)_ns = (\S+)$", line)
        if match:
            events[match.group(1)] = float(match.group(2)) * 1e-9
    if set(events) != {"close", "switch"}:
        sys.exit(f"error: {run}: no closure or mode change in command.log")
    cycles = int((table["time"][-1] - events["close"]) / 5e-9) - 2
    result = subprocess.run(
        [meas, "lock", str(settle), "--ref", "v(xloop.r1)", "--fb", "v(xloop.d1)",
         "--level", "0.6", "--from", str(events["close"]), "--cycles", str(cycles)],
        capture_output=True, text=True, check=True)
    edges = [line.split() for line in result.stdout.split("\n") if line and "=" not in line]
    times = np.array([float(edge[0]) for edge in edges])
    errors = np.array([float(edge[1]) for edge in edges])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=100)
    top.plot(times * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    for limit in (-250, 250):
        top.axhline(limit, color="0.6", linestyle=":", linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    time = table["time"]
    bottom.plot(time * 1e9, (table["v(vcpo)"] - table["v(vcno)"]) * 1e3, linewidth=0.6)
    bottom.set_ylabel("VD at oscillator (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    for axis in (top, bottom):
        axis.axvline(events["switch"] * 1e9, color="0.5", linestyle="--", linewidth=0.8)
    top.set_title(f"Lock transient, settling run, {run.name}, mode change dashed", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


# ----------------------------------------------------------------------------
# Phase noise by source
# ----------------------------------------------------------------------------
def noise(path, figures, out):
    lines = [line for line in Path(path).read_text().split("\n") if line and not line.startswith("#")]
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "offset_hz" or "total" not in names:
        sys.exit(f"error: {path}: not a noise table")
    jitter = None
    for line in Path(figures).read_text().split("\n"):
        match = re.match(r"^jitter_ps = (\S+)$", line)
        if match:
            jitter = float(match.group(1))
    if jitter is None:
        sys.exit(f"error: {figures}: no jitter_ps")

    # the varactor bias falls steeply above its filter corner, so the axis
    # reaches low enough to show it across the grid
    colours = {"vco": "tab:blue", "pump": "tab:orange", "filter": "tab:green",
               "reference": "tab:purple", "divider": "tab:brown"}
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for index, name in enumerate(names[1:], start=1):
        style = {"color": colours.get(name, "tab:gray"), "linewidth": 0.9}
        if name == "total":
            style = {"color": "black", "linewidth": 1.6}
        elif name == "bias":
            style = {"color": "tab:red", "linewidth": 1.4, "linestyle": "--"}
        axis.semilogx(data[:, 0], data[:, index], label=name, **style)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise at 3.2 GHz (dBc/Hz)")
    axis.set_title(f"Phase noise by source at tt, estimate, {jitter:.2f} ps rms")
    axis.set_ylim(max(-220, 10 * np.floor(data[:, 1:].min() / 10)), -80)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", default="build/signoff/amidrift/spec/vco/tt")
    parser.add_argument("--loop", default="build/signoff/amidrift/spec/loop/tt")
    parser.add_argument("--noise", default="build/plots/noise_tt.txt")
    parser.add_argument("--noise-figures", default="build/plots/noise_tt.out")
    parser.add_argument("--meas", default="build/bin/meas")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--only", action="append", choices=["tuning", "lock", "noise"],
                        help="make only this plot, may be repeated")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    wanted = args.only or ["tuning", "lock", "noise"]
    if "tuning" in wanted:
        tuning(Path(args.vco), out / "tuning.png")
    if "lock" in wanted:
        lock(Path(args.loop), out / "lock.png", args.meas)
    if "noise" in wanted:
        noise(args.noise, args.noise_figures, out / "noise.png")


if __name__ == "__main__":
    main()
