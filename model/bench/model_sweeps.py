#!/usr/bin/env python3
"""Records of the real-number model at typical, too long for CI."""

import argparse
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BACKGROUNDS = [(1e-9, "1n"), (10e-9, "10n"), (100e-9, "100n")]
FIRST_LASER = 13          # laser_sync starts with frame 13, after cal_done
LASER_FRAMES = 5
DEPTH_16DB = 0.16
FREQUENCIES = [1e3, 2e3, 3e3, 5e3, 7e3, 10e3, 12e3, 15e3, 20e3, 25e3, 30e3, 40e3, 50e3]


def compile_model(work):
    vvp = os.path.join(work, "model_channel.vvp")
    sources = [os.path.join(ROOT, p) for p in ("rtl/jestra_ctrl.sv", "model/jestra_channel.sv", "model/bench/model_channel.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_channel", "-o", vvp] + sources, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit("iverilog failed:\n" + done.stdout + done.stderr)
    return vvp


def run(vvp, params, background, depth, frames, laser_hz=0.0):
    command = ["vvp", "-n", vvp, f"+model_params={params}", f"+background={background:.6e}", f"+depth={depth:.6e}",
               f"+frames={frames}", f"+laser_hz={laser_hz}"]
    done = subprocess.run(command, capture_output=True, text=True)
    strobes = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "strobe":
            strobes[int(fields[1])] = {"difference": float(fields[2]), "trim": int(fields[3]), "hit": int(fields[4]),
                                       "detect": int(fields[5]), "cal_done": int(fields[6]), "cal_fail": int(fields[7])}
    if done.returncode != 0 or len(strobes) < frames or "FATAL" in done.stdout + done.stderr:
        sys.exit(f"model run failed at {background:g} A, depth {depth:g}:\n{done.stdout}{done.stderr}")
    if strobes[FIRST_LASER - 1]["cal_fail"] or not strobes[FIRST_LASER - 1]["cal_done"]:
        sys.exit(f"calibration did not end cleanly at {background:g} A")
    return strobes


def sbr(vvp, params, out, summary):
    """Frame-end signal and decisions from -10 dB down to where detection stops, 1 dB a step."""
    rows = ["background,sbr_db,signal_mv,detected_frames"]
    for background, label in BACKGROUNDS:
        level, misses, lowest = -10, 0, None
        while misses < 3 and level >= -40:
            depth = 10 ** (level / 20)
            strobes = run(vvp, params, background, depth, FIRST_LASER + LASER_FRAMES)
            reference = strobes[FIRST_LASER - 1]["difference"]
            laser = [strobes[k] for k in range(FIRST_LASER, FIRST_LASER + LASER_FRAMES)]
            signal = min(s["difference"] for s in laser) - reference
            detected = sum(s["hit"] for s in laser)
            rows.append(f"{label},{level},{signal * 1e3:.3f},{detected}")
            if detected == LASER_FRAMES:
                lowest = level
                misses = 0
            else:
                misses += 1
            level -= 1
        summary.append(f"sbr {label}: every frame detected down to {lowest} dB" if lowest is not None
                       else f"sbr {label}: no level detected in every frame")
    with open(os.path.join(out, "sbr.csv"), "w") as f:
        f.write("\n".join(rows) + "\n")


def frequency(vvp, params, out, summary):
    """Largest frame-end signal over eight frames of a free-running -16 dB laser, against its rate."""
    rows = ["background,frequency_hz,signal_mv,relative"]
    for background, label in BACKGROUNDS:
        values = {}
        for rate in FREQUENCIES:
            strobes = run(vvp, params, background, DEPTH_16DB, FIRST_LASER + 8, rate)
            reference = strobes[FIRST_LASER - 1]["difference"]
            values[rate] = max(abs(strobes[k]["difference"] - reference) for k in range(FIRST_LASER, FIRST_LASER + 8))
        for rate in FREQUENCIES:
            rows.append(f"{label},{rate:.0f},{values[rate] * 1e3:.3f},{values[rate] / values[10e3]:.5f}")
        summary.append(f"frequency {label}: 20 kHz gives {values[20e3] / values[10e3]:.4f} and 5 kHz "
                       f"{values[5e3] / values[10e3]:.4f} of the 10 kHz signal")
    with open(os.path.join(out, "frequency.csv"), "w") as f:
        f.write("\n".join(rows) + "\n")


def calibration(vvp, params, out, summary):
    """Trim code, latch decision and integrators' difference at every strobe, 10 nA, -16 dB."""
    strobes = run(vvp, params, 10e-9, DEPTH_16DB, FIRST_LASER + LASER_FRAMES)
    with open(os.path.join(out, "calibration.csv"), "w") as f:
        f.write("frame,difference_mv,trim,hit,detect,cal_done\n")
        for k in sorted(strobes):
            s = strobes[k]
            f.write(f"{k},{s['difference'] * 1e3:.4f},{s['trim']},{s['hit']},{s['detect']},{s['cal_done']}\n")
    summary.append(f"calibration 10n: operating code {strobes[FIRST_LASER - 1]['trim']}")


def trim_steps(params, out, summary):
    """Steps of the trim DAC over the codes, referred to out_p - out_n, from the chain's balances
    in the parameter file (segments and binary bits, as the model adds them)."""
    values = {}
    for line in open(params):
        fields = line.split()
        if len(fields) == 2 and fields[0].startswith("balance_"):
            values[int(fields[0][8:])] = float(fields[1])
    segments = [values[32 * k] for k in range(8)]
    bits = [values[1 << b] - values[0] for b in range(5)]

    def balance(code):
        return segments[code >> 5] + sum(bits[b] for b in range(5) if code >> b & 1)

    steps = [(balance(code) - balance(code + 1)) * 1e3 for code in range(255)]
    with open(os.path.join(out, "trim_steps.csv"), "w") as f:
        f.write("code,step_mv\n")
        for code, step in enumerate(steps):
            f.write(f"{code},{step:.5f}\n")
    summary.append(f"trim steps: {min(steps):.4f} mV to {max(steps):.4f} mV over the 255 carries")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", choices=["sbr", "frequency", "calibration", "trim"])
    parser.add_argument("--params", default=os.path.join(ROOT, "model", "params_tt.txt"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model_sweeps"))
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)
    vvp = compile_model(options.out)
    summary = []
    for record in options.records:
        if record == "sbr":
            sbr(vvp, options.params, options.out, summary)
        elif record == "frequency":
            frequency(vvp, options.params, options.out, summary)
        elif record == "calibration":
            calibration(vvp, options.params, options.out, summary)
        else:
            trim_steps(options.params, options.out, summary)
    with open(os.path.join(options.out, "summary.txt"), "a") as f:
        f.write("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
