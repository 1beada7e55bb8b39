# Datasheet plots from a recorded sign-off run and the model runs of datasheet/model_runs.tcl
import csv
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SAMPLE_RATE = 5.12e6
BAND_LOW = 20.0
BAND_HIGH = 20e3
TONE_HALF_WIDTH = 4
REFERENCE_V = 0.9
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SAMPLES = 40
OFFSET_AFTER_LIMIT_MV = 1.5


def fail(message):
    sys.stderr.write(f"datasheet: {message}\n")
    sys.exit(1)


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (.+)$", line.strip())
            if not match:
                fail(f"garbled line in {path}: '{line.strip()}'")
            figures[match.group(1)] = match.group(2)
    return figures


def save(figure, path):
    figure.savefig(path, dpi=90, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = os.path.getsize(path)
    print(f"datasheet: wrote {path} ({size // 1024} kB)")


# Same window, mean removal and tone lobe as tcl/spectrum.tcl, so that the plotted
# spectrum gives the figure that the Tcl measurement gave
def spectrum(bits):
    count = len(bits)
    n = np.arange(count)
    phase = 2.0 * np.pi * n / count
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    mean = np.sum(bits * window) / np.sum(window)
    transform = np.fft.rfft((bits - mean) * window)
    power = np.abs(transform) ** 2
    resolution = SAMPLE_RATE / count
    first = max(1, int(np.ceil(BAND_LOW / resolution)))
    last = int(np.floor(BAND_HIGH / resolution))
    peak = first + int(np.argmax(power[first:last + 1]))
    band = np.arange(first, last + 1)
    tone = np.abs(band - peak) <= TONE_HALF_WIDTH
    sndr = 10.0 * np.log10(power[band][tone].sum() / power[band][~tone].sum())
    # a full-scale sine on the +/-1 stream reads 0 dBFS in its peak bin
    dbfs = 20.0 * np.log10(np.maximum(2.0 * np.abs(transform) / np.sum(window), 1e-12))
    return np.arange(len(power)) * resolution, dbfs, sndr


def plot_spectrum(model, label):
    path = os.path.join(model, "spectrum.txt")
    bits = np.loadtxt(path)
    if bits.size != 65536 or not np.all(np.abs(bits) == 1):
        fail(f"{path} is not a record of 65536 samples of +1 and -1")
    frequency, dbfs, sndr = spectrum(bits)
    expected = float(read_figures(os.path.join(model, "figures.txt"))["sndr_db"])
    if abs(sndr - expected) > 0.05:
        fail(f"the plotted spectrum gives {sndr:.2f} dB against {expected:.2f} dB from tcl/spectrum.tcl")

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(frequency[1:], dbfs[1:], linewidth=0.5, color="#1f4e9a")
    axes.axvline(BAND_HIGH, color="#999999", linewidth=0.8, linestyle="--")
    axes.text(BAND_HIGH * 1.1, -20, "20 kHz", fontsize=8, color="#666666")
    axes.set_xlim(frequency[1], SAMPLE_RATE / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Output spectrum, -6 dBFS at 4.14 kHz, model at tt: SNDR {sndr:.1f} dB\n{label}", fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    save(figure, "doc/spectrum.png")


def plot_levels(model, label):
    path = os.path.join(model, "sndr_levels.csv")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 5:
        fail(f"{path} holds {len(rows)} levels")
    try:
        level = np.array([float(row["level_dbfs"]) for row in rows])
        sndr = np.array([float(row["sndr_db"]) for row in rows])
    except (KeyError, ValueError) as error:
        fail(f"garbled {path}: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(level, sndr, marker="o", markersize=3, linewidth=1, color="#1f4e9a")
    axes.plot([-6], [78], marker="x", markersize=7, color="#c03030", linestyle="none",
              label="limit, at least 78 dB at -6 dBFS")
    axes.legend(fontsize=7, loc="upper left")
    axes.set_xlabel("Input level (dBFS, 0 dBFS = 0.9 V differential amplitude)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_title(f"SNDR against input level, model at tt\n{label}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, "doc/sndr_level.png")


def plot_ramp(model, label):
    path = os.path.join(model, "ramp.txt")
    record = np.loadtxt(path)
    if record.ndim != 2 or record.shape[1] != 2 or record.shape[0] < 1000:
        fail(f"{path} is not a ramp record of input and x2")
    figures = read_figures(os.path.join(model, "figures.txt"))
    msa = float(figures["msa"])
    threshold = float(figures["msa_threshold_v"])

    # greatest |x2| over blocks of 200 cycles keeps the envelope and a small file
    block = 200
    count = record.shape[0] // block * block
    inputs = record[:count, 0].reshape(-1, block).mean(axis=1) / REFERENCE_V
    envelope = np.abs(record[:count, 1]).reshape(-1, block).max(axis=1)

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogy(inputs, envelope, linewidth=0.8, color="#1f4e9a", label="greatest |x2| a 200 cycles")
    axes.axhline(threshold, color="#999999", linewidth=0.8, linestyle="--", label="20 times the rms of x2 over the first tenth")
    axes.axvline(0.7, color="#c03030", linewidth=0.8, linestyle="--", label="0.7 of the reference (limit)")
    axes.axvline(msa, color="#1f9a4e", linewidth=0.8, label=f"stable amplitude {msa:.3f}")
    axes.set_xlim(0, 1)
    axes.set_xlabel("DC input (fraction of the 0.9 V reference)")
    axes.set_ylabel("|x2| (V differential)")
    axes.set_title(f"Slow ramp, 100,000 cycles, model at tt without clipping\n{label}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    save(figure, "doc/ramp.png")


def read_samples(run, row_name):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        fail(f"no {path}")
    values = {corner: {} for corner in CORNERS}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != row_name:
                continue
            match = re.match(r"^(\w+) sample (\d+)$", row["where"])
            if not match or match.group(1) not in values:
                fail(f"{row_name} at '{row['where']}' is not a corner and sample")
            values[match.group(1)][int(match.group(2))] = float(row["value"])
    for corner in CORNERS:
        if sorted(values[corner]) != list(range(1, SAMPLES + 1)):
            fail(f"{path} holds {len(values[corner])} {row_name} samples at {corner}, not {SAMPLES}")
    return {corner: np.array([values[corner][sample] for sample in range(1, SAMPLES + 1)]) for corner in CORNERS}


def plot_samples(samples, ylabel, title, limit, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for position, corner in enumerate(CORNERS):
        values = samples[corner]
        spread = (np.arange(SAMPLES) / (SAMPLES - 1) - 0.5) * 0.5
        axes.plot(position + spread, values, "o", markersize=3, color="#1f4e9a")
        axes.plot([position - 0.3, position + 0.3], [values.mean()] * 2, color="#c03030", linewidth=1)
        axes.text(position + 0.32, values.mean(), f"{values.mean():.2f}\n({values.std(ddof=1):.2f})", fontsize=7, va="center")
    if limit is not None:
        axes.axhline(limit, color="#808080", linewidth=0.8, linestyle="--")
        axes.text(len(CORNERS) - 0.25, limit, "limit", fontsize=7, va="bottom", ha="right", color="#606060")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.2)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    save(figure, path)


def plot_offsets(run, label):
    plot_samples(read_samples(run, "offset_before_trim"), "Offset at code 16 (mV)",
                 f"Offset before trim, {SAMPLES} mismatch samples a corner, mean (sigma) in red\n{label}",
                 None, "doc/offset_before_trim.png")
    plot_samples(read_samples(run, "offset_after_trim"), "Offset magnitude at the chosen code (mV)",
                 f"Offset after trim, {SAMPLES} mismatch samples a corner, mean (sigma) in red\n{label}",
                 OFFSET_AFTER_LIMIT_MV, "doc/offset_after_trim.png")


def main():
    if len(sys.argv) != 4:
        fail("usage: plots.py RUN_FOLDER MODEL_FOLDER LABEL")
    run, model, label = sys.argv[1:]
    for path in [os.path.join(model, name) for name in ("figures.txt", "spectrum.txt", "sndr_levels.csv", "ramp.txt")]:
        if not os.path.exists(path):
            fail(f"no {path}")
    plot_spectrum(model, label)
    plot_levels(model, label)
    plot_ramp(model, label)
    plot_offsets(run, label)


main()
