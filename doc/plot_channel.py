"""Plot the integrators' outputs over one background frame and one -16 dB frame of a channel run."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FRAME = 500e-6


def load(folder):
    runs = sorted(pathlib.Path(folder).rglob("integrators.txt"))
    if not runs:
        raise SystemExit(f"no integrators.txt under {folder}: run the channel bench first")
    data = np.loadtxt(runs[0])
    log = (runs[0].parent / "run.log").read_text()
    start = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("tframe_plot")]
    laser = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("tframe_laser")]
    if len(data.shape) != 2 or data.shape[1] < 4 or not start or not laser:
        raise SystemExit(f"{runs[0]} or its log lacks the waveforms or the frame starts")
    return data[:, 0], data[:, 1], data[:, 3], start[0], laser[0]


def main(folder, output):
    time, out_p, out_n, first, laser = load(folder)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, begin, title in ((axes[0], first, "background"), (axes[1], laser, "-16 dB laser")):
        chosen = (time >= begin) & (time <= begin + FRAME)
        axis.plot((time[chosen] - begin) * 1e6, out_p[chosen], label="out_p (C3)")
        axis.plot((time[chosen] - begin) * 1e6, out_n[chosen], label="out_n (C2)")
        axis.set_title(title)
        axis.set_xlabel("time in frame (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
