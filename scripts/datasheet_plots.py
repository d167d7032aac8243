import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
LSB = 2.0 / 1024


def fail(message):
    sys.exit(f"datasheet_plots: {message}")


def read_text(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text()


def numbered(text, name):
    values = {}
    for match in re.finditer(rf"^\s*{name}_(\d+)\s*=\s*(\S+)", text, re.M):
        values[int(match.group(1))] = float(match.group(2))
    if not values:
        fail(f"no {name}_NN lines")
    return [values[index] for index in sorted(values)]


def figure_table(run):
    rows = {}
    with open(run / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    return rows


# codes of a model record, one "input_volts code" line a conversion
def record_codes(path):
    codes = []
    for line in read_text(path).splitlines():
        fields = line.split()
        if len(fields) != 2:
            fail(f"unreadable line in {path}: {line}")
        codes.append(int(fields[1]))
    return codes


def model_codes(run, corner):
    return record_codes(run / "spec" / "staircase" / corner / "model" / "staircase.txt")


# staircase transfer and its error after end-point removal
def staircase(run, out):
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        text = read_text(run / "spec" / "staircase" / corner / "run.log")
        codes = np.array(numbered(text, "code"))
        ideals = np.array(numbered(text, "ideal"))
        gain = (codes[-1] - codes[0]) / (ideals[-1] - ideals[0])
        fitted = codes[0] + gain * (ideals - ideals[0])
        volts = (ideals + 0.5 - 512) * LSB
        transfer.plot(volts, codes, "o", markersize=3, label=f"transistors, {corner}")
        error.plot(volts, codes - fitted, "o-", markersize=3, label=f"transistors, {corner}")
        model = np.array(model_codes(run, corner))
        if len(model) != len(codes):
            fail(f"{corner}: {len(model)} model codes against {len(codes)} levels")
        error.plot(volts, model - codes, "x", markersize=5, label=f"model - transistors, {corner}")
    transfer.plot([-1, 1], [0, 1023], "k-", linewidth=0.5, label="ideal")
    transfer.set_ylabel("code")
    transfer.legend(fontsize=7)
    error.axhline(2, color="r", linewidth=0.5)
    error.axhline(-2, color="r", linewidth=0.5)
    error.set_ylim(-2.5, 2.5)
    error.set_xlabel("differential input (V)")
    error.set_ylabel("error (LSB)")
    error.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "staircase.png", dpi=90)


def spectrum_db(codes):
    codes = np.asarray(codes, dtype=float)
    codes = codes - codes.mean()
    power = np.abs(np.fft.rfft(codes)) ** 2
    power = power[1:]
    return 10 * np.log10(power / power.max() + 1e-30)


# spectra of the transistor record and the model record
def spectra(run, out, model_corner):
    text = read_text(run / "spec" / "sine" / "tt" / "run.log")
    codes = numbered(text, "code")
    model = record_codes(run / "spec" / "model" / model_corner / "model" / "sine.txt")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5))
    bins = spectrum_db(codes)
    upper.plot(np.arange(1, len(bins) + 1) / len(codes), bins, "o-", markersize=3)
    upper.set_title(f"transistors, tt, {len(codes)} points", fontsize=9)
    bins = spectrum_db(model)
    lower.plot(np.arange(1, len(bins) + 1) / len(model), bins, linewidth=0.6)
    lower.set_title(f"model, {model_corner}, {len(model)} points, 4 LSB offset", fontsize=9)
    for axes in (upper, lower):
        axes.set_xlim(0, 0.5)
        axes.set_ylim(-130, 5)
        axes.set_ylabel("dB of the carrier")
    lower.set_xlabel("frequency / sample rate")
    figure.tight_layout()
    figure.savefig(out / "spectrum.png", dpi=90)


# differential loop gain of every amplifying network at the corner of least phase margin
def loop_gain(run, out, corner):
    path = run / "spec" / "ota_loop" / corner / "loop_gain.txt"
    lines = read_text(path).splitlines()
    names = lines[0].split()[1::2]
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != 1 + 2 * len(names):
        fail(f"unexpected columns in {path}")
    frequency = data[:, 0]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for index, name in enumerate(names):
        gain = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        label = name.replace("t_dm_", "network ")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    magnitude.axhline(0, color="k", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title(f"differential loop, {corner}", fontsize=9)
    magnitude.legend(fontsize=7)
    phase.axhline(-180, color="k", linewidth=0.5)
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png", dpi=90)


def main():
    if len(sys.argv) != 3:
        fail("usage: datasheet_plots.py SIGNOFF_RUN_FOLDER OUTPUT_FOLDER")
    run = Path(sys.argv[1])
    out = Path(sys.argv[2])
    rows = figure_table(run)
    margins = rows.get("phase_margin", {})
    sndr = rows.get("sndr", {})
    if set(margins) != set(CORNERS) or set(sndr) != set(CORNERS):
        fail("the run lacks phase_margin or sndr at some corner")
    staircase(run, out)
    spectra(run, out, min(sndr, key=sndr.get))
    loop_gain(run, out, min(margins, key=margins.get))


main()
