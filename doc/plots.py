# ============================================================================
# plots.py   datasheet figures from a sign-off run's records
# ============================================================================
"""Draws the datasheet's figures from the run folder of `signoff run
signoff/adc.toml` (build/signoff/adc): the DC code error at tt, the model's
spectrum at slow_cold, and the comparator's delay and noise over the
corners. Every figure is drawn from the records alone."""

import argparse
import csv
import glob
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import sndr  # noqa: E402

CORNERS = ["slow_cold", "tt", "fast_hot"]
CONVERSION = re.compile(r"conversion (\d+): input ([-+0-9.]+) V, code (\d+), ideal (\d+)")


class RecordMissing(Exception):
    """A record that a figure needs is not in the run folder."""


def figure(width=4.2, height=2.8):
    plt.rcParams.update({"font.size": 8})
    return plt.subplots(figsize=(width, height), dpi=120)


# ----------------------------------------------------------------------------
# DC code error
# ----------------------------------------------------------------------------

def dc_errors(run, speed):
    path = os.path.join(run, "spec", "adc_dc", f"tt_speed_{speed}", "command.log")
    if not os.path.isfile(path):
        raise RecordMissing(path)
    with open(path) as handle:
        found = [CONVERSION.search(line) for line in handle]
    points = [(float(match[2]), int(match[3]) - int(match[4])) for match in found if match]
    if len(points) != 8:
        raise RecordMissing(f"{path}: {len(points)} conversions, expected 8")
    return points


def plot_dc(run, output):
    fig, axes = figure()
    for speed, marker, label in [(1, "o", "fast mode"), (0, "s", "slow mode")]:
        points = dc_errors(run, speed)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker,
                  fillstyle="none", label=label)
    for limit in (-2, 2):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Code error (LSB)")
    axes.set_ylim(-3, 3)
    axes.set_title("adc_dc, tt, drawn blocks extracted")
    axes.legend(loc="lower right")
    fig.tight_layout()
    fig.savefig(output)


# ----------------------------------------------------------------------------
# Model spectrum
# ----------------------------------------------------------------------------

def plot_spectrum(run, output, cycles, rate):
    folder = os.path.join(run, "spec", "model_sndr", "slow_cold_speed_1")
    records = sorted(glob.glob(os.path.join(folder, "*codes*.txt")))
    if len(records) != 1:
        raise RecordMissing(f"{folder}: {len(records)} code records, expected 1")
    codes = sndr.read_codes(records[0], 1024)
    power = sndr.power_spectrum(codes)
    # a full-scale tone of 512 codes in amplitude is 0 dBFS
    full_scale = (1 << (sndr.BITS - 1)) ** 2 * len(codes) ** 2 / 2
    frequency = [index * rate / len(codes) / 1e6 for index in range(len(power))]
    level = [10 * math.log10(max(value, 1e-12) / full_scale) for value in power]
    ratio = sndr.sndr_db(codes, cycles)

    fig, axes = figure()
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model, slow_cold, fast mode, SNDR {ratio:.1f} dB")
    fig.tight_layout()
    fig.savefig(output)


# ----------------------------------------------------------------------------
# Comparator over the corners
# ----------------------------------------------------------------------------

def corner_values(run, row):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise RecordMissing(path)
    values = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] != row:
                continue
            corner, _, speed = entry["where"].partition(" speed=")
            values[(corner, int(speed))] = float(entry["value"])
    return values


def plot_comparator(run, output):
    delay = corner_values(run, "comparator_delay")
    noise = corner_values(run, "comparator_noise")
    wanted = [(corner, 1) for corner in CORNERS]
    if any(key not in delay for key in wanted):
        raise RecordMissing(f"comparator_delay: corners found {sorted(delay)}")
    if any((corner, speed) not in noise for corner in CORNERS for speed in (0, 1)):
        raise RecordMissing(f"comparator_noise: corners found {sorted(noise)}")

    fig, (left, right) = plt.subplots(1, 2, figsize=(5.6, 2.6), dpi=120)
    positions = range(len(CORNERS))
    left.bar(positions, [delay[(corner, 1)] for corner in CORNERS], width=0.5)
    left.axhline(3.0, color="grey", linestyle="--", linewidth=0.8)
    left.set_xticks(list(positions), CORNERS)
    left.set_ylabel("Delay at 1 mV (ns)")
    left.set_title("Delay, fast mode")
    for offset, speed, label in [(-0.15, 1, "fast mode"), (0.15, 0, "slow mode")]:
        right.bar([p + offset for p in positions],
                  [noise[(corner, speed)] for corner in CORNERS], width=0.3, label=label)
    right.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
    right.set_xticks(list(positions), CORNERS)
    right.set_ylabel("Noise estimate (mV rms)")
    right.set_title("Noise, from .noise")
    right.set_ylim(0, 0.6)
    right.legend(loc="upper left", ncol=2, fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(output)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff/adc.toml, e.g. build/signoff/adc")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--cycles", type=int, default=509)
    parser.add_argument("--rate", type=float, default=2e6, help="sample rate of the sine run")
    options = parser.parse_args(arguments)

    try:
        plot_dc(options.run, os.path.join(options.out, "dc_code_error.png"))
        plot_comparator(options.run, os.path.join(options.out, "comparator_corners.png"))
        plot_spectrum(options.run, os.path.join(options.out, "model_spectrum.png"),
                      options.cycles, options.rate)
    except (RecordMissing, sndr.RecordError) as problem:
        print(f"plots: record missing or unreadable: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
