"""Datasheet curves from the model records of model/bench/model_sweeps.py: frame signal against SBR,
response against modulation frequency, the calibration sequence and the trim DAC's steps."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LABELS = (("1n", "1 nA"), ("10n", "10 nA"), ("100n", "100 nA"))


def rows(folder, name):
    path = pathlib.Path(folder) / name
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make sweeps first")
    with open(path) as f:
        return list(csv.DictReader(f))


def finish(figure, axis, xlabel, ylabel, title, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def sbr(folder, output):
    data = rows(folder, "sbr.csv")
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for label, text in LABELS:
        chosen = [r for r in data if r["background"] == label]
        levels = [float(r["sbr_db"]) for r in chosen]
        signals = [float(r["signal_mv"]) for r in chosen]
        line, = axis.semilogy(levels, signals, marker="o", markersize=3, label=text)
        missed = [(l, s) for l, s, r in zip(levels, signals, chosen) if int(r["detected_frames"]) < 5]
        if missed:
            axis.semilogy(*zip(*missed), "x", color=line.get_color())
    axis.axvline(-16, color="grey", linestyle=":")
    finish(figure, axis, "SBR (dB)", "frame-end signal (mV)", "smallest signal of five frames, x: a frame missed",
           pathlib.Path(output) / "sbr.png")


def frequency(folder, output):
    data = rows(folder, "frequency.csv")
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for label, text in LABELS:
        chosen = [r for r in data if r["background"] == label]
        axis.loglog([float(r["frequency_hz"]) / 1e3 for r in chosen], [float(r["relative"]) for r in chosen],
                    marker="o", markersize=3, label=text)
    finish(figure, axis, "modulation frequency (kHz)", "signal / signal at 10 kHz",
           "largest frame signal of eight frames, -16 dB", pathlib.Path(output) / "frequency.png")


def calibration(folder, output):
    data = rows(folder, "calibration.csv")
    frames = [int(r["frame"]) for r in data]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.0), sharex=True)
    upper.step(frames, [int(r["trim"]) for r in data], where="post")
    hits = [f for f, r in zip(frames, data) if r["hit"] == "1"]
    upper.plot(hits, [int(r["trim"]) for r in data if r["hit"] == "1"], "o", markersize=4, label="hit")
    upper.set_ylabel("trim code")
    upper.legend(loc="upper right")
    upper.grid(True, alpha=0.3)
    lower.plot(frames, [float(r["difference_mv"]) for r in data], marker="o", markersize=3)
    lower.set_ylabel("out_p - out_n (mV)")
    lower.set_xlabel("frame (strobe at its end)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(pathlib.Path(output) / "calibration.png", dpi=90)


def trim_steps(folder, output):
    data = rows(folder, "trim_steps.csv")
    figure, axis = plt.subplots(figsize=(5.5, 3.0))
    axis.plot([int(r["code"]) for r in data], [float(r["step_mv"]) for r in data], linewidth=0.8)
    axis.set_xlabel("code c (step from c to c + 1)")
    axis.set_ylabel("step at out_p - out_n (mV)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(pathlib.Path(output) / "trim_steps.png", dpi=90)


def main(folder, output):
    for plot in (sbr, frequency, calibration, trim_steps):
        plot(folder, output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
