#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py      Tuning curves and lock transient from bench runs
# ----------------------------------------------------------------------------
# Generates doc/img/tuning.png and doc/img/lock.png from the run folders
# that `signoff run` (or `signoff sim`) leaves under build/signoff.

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

    table = read_table(run / "settle.dat")
    result = subprocess.run(
        [meas, "lock", str(run / "settle.dat"), "--ref", "v(xloop.r1)", "--fb", "v(xloop.d1)",
         "--level", "0.6", "--from", "7.5e-9", "--cycles", "41"],
        capture_output=True, text=True, check=True)
    edges = [line.split() for line in result.stdout.split("\n") if line and "=" not in line]
    times = np.array([float(edge[0]) for edge in edges])
    errors = np.array([float(edge[1]) for edge in edges])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=100)
    top.plot(times * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    time = table["time"]
    bottom.plot(time * 1e9, (table["v(vcpo)"] - table["v(vcno)"]) * 1e3, linewidth=0.6)
    bottom.set_ylabel("VD at oscillator (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Lock transient, settling run, {run.name}")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", default="build/signoff/amidrift/spec/vco/tt")
    parser.add_argument("--loop", default="build/signoff/amidrift/spec/loop/tt")
    parser.add_argument("--meas", default="build/bin/meas")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning(Path(args.vco), out / "tuning.png")
    lock(Path(args.loop), out / "lock.png", args.meas)


if __name__ == "__main__":
    main()
