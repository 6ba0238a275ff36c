#!/usr/bin/env python3
# ============================================================================
# plots.py  Lock transient, tuning-curve and phase-noise figures
# ============================================================================

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def lock_transient(time, wave, ref, fb, vdd, path, title="transistor loop, tt, 960 MHz"):
    pairs = measure.phase_errors(ref, fb)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    top.plot(pairs[:, 0] * 1e6, pairs[:, 1] * 1e12, ".", markersize=2)
    top.set_ylabel("fb - ref (ps)")
    top.grid(alpha=0.3)
    top.set_title(title, fontsize=10)
    bottom.plot(time * 1e6, wave["vctrl"], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def tuning_curves(table, path, title):
    """table: rows of band, vctrl (V), frequency (MHz)."""
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({row[0] for row in table}):
        points = sorted((row[1], row[2]) for row in table if row[0] == band)
        axis.plot(*zip(*points), marker="o", markersize=3, label=f"band {band}")
    for ratio in (4, 5, 6):
        axis.axhline(ratio * 160, color="gray", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


PHASE_NOISE_ORDER = ("ring", "regulator", "reference", "pump", "divider", "crystal")


def phase_noise(curves, path):
    """L(f) of each source and the total at the output, from the model bench's phase_noise.json."""
    freq = np.asarray(curves["freq_hz"], float)
    names = [name for name in PHASE_NOISE_ORDER if name in curves["dbc"]]
    if len(names) != len(PHASE_NOISE_ORDER) or "total" not in curves["dbc"]:
        raise ValueError("phase_noise.json lacks a source or the total")
    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=100)
    for name in names:
        axis.semilogx(freq, curves["dbc"][name], linewidth=1,
                      label=f"{name}, {curves['jitter_ps'][name]:.2f} ps")
    axis.semilogx(freq, curves["dbc"]["total"], color="black", linewidth=2,
                  label=f"total, {curves['total_ps']:.2f} ps rms")
    low = max(min(min(values) for values in curves["dbc"].values()), -190)
    axis.set_ylim(10 * math.floor(low / 10), 10 * math.ceil(max(curves["dbc"]["total"]) / 10) + 10)
    axis.set_xlim(freq[0], freq[-1])
    axis.set_xlabel("offset from 960 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Estimated phase noise at 960 MHz, {curves['corner']}, "
                   f"{curves['amplitude_v']:g} V pk-pk crystal\n"
                   "estimate from .noise and the ring's ISF, not a periodic noise analysis", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    run = Path(curves["run"])
    if run.is_absolute() and run.is_relative_to(ROOT):
        run = run.relative_to(ROOT)
    figure.text(0.99, 0.005, f"run: {run}", fontsize=6, ha="right", va="bottom", color="gray")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


LOOP_COLUMNS = ["ref", "fb", "vctrl", "plate", "supply", "ck", "strobe", "win"]


def main():
    parser = argparse.ArgumentParser(description="datasheet figures")
    figures = parser.add_subparsers(dest="figure", required=True)
    tuning = figures.add_parser("tuning", help="tuning curves from a ring sweep table")
    tuning.add_argument("table", help="CSV of band, vctrl_v, freq_mhz")
    tuning.add_argument("png")
    tuning.add_argument("--title", default="ring tuning curves")
    lock = figures.add_parser("lock", help="lock transient from a loop bench run's loop.txt")
    lock.add_argument("waves", help="loop.txt of a loop bench run folder")
    lock.add_argument("png")
    lock.add_argument("--vdd", type=float, required=True)
    lock.add_argument("--title", default="whole IP on transistors, tt, 960 MHz")
    noise = figures.add_parser("phase-noise", help="phase noise from a model bench run's phase_noise.json")
    noise.add_argument("curves", help="phase_noise.json of a model bench run folder")
    noise.add_argument("png")
    args = parser.parse_args()

    if args.figure == "phase-noise":
        phase_noise(json.loads(Path(args.curves).read_text()), args.png)
        return
    if args.figure == "tuning":
        with open(args.table) as stream:
            rows = [(int(row["band"]), float(row["vctrl_v"]), float(row["freq_mhz"])) for row in csv.DictReader(stream)]
        tuning_curves(rows, args.png, args.title)
        return

    time, wave = measure.read_columns(args.waves, LOOP_COLUMNS)
    ref = measure.crossings(time, wave["ref"], args.vdd / 2)
    fb = measure.crossings(time, wave["fb"], args.vdd / 2)
    lock_transient(time, wave, ref, fb, args.vdd, args.png, args.title)


if __name__ == "__main__":
    main()
