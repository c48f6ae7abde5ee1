#!/usr/bin/env python3
"""Columns of the real-number model at typical under the controller: calibration and frames, too long for CI."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ["tb/jestra_column_tb.sv", "rtl/jestra_ctrl.sv", "model/jestra_channel.sv", "model/jestra_column.sv"]
SIZES = [8, 64]
LASER_FRAMES = 6
DEPTH_16DB = 0.16
FIGURES = ["code_error_max", "missed_frames", "laser_frames_read", "false_frames", "dark_frames_read", "cal_fail_count",
           "cal_done_ms", "failures"]


def figures(text):
    """The column bench's closing figures, each of which must be printed exactly once."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (-?[\d.]+)$", text, re.M)
        if len(values) != 1:
            raise ValueError(f"{name} is printed {len(values)} times")
        found[name] = float(values[0])
    return found


def run(size, params, out):
    vvp = os.path.join(out, f"column_{size}.vvp")
    log = os.path.join(out, f"column_{size}.log")
    done = subprocess.run(["iverilog", "-g2012", "-s", "jestra_column_tb", "-P", f"jestra_column_tb.CHANNELS={size}",
                           "-o", vvp] + [os.path.join(ROOT, path) for path in SOURCES], capture_output=True, text=True)
    if done.returncode != 0:
        return size, None, "iverilog failed:\n" + done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", vvp, f"+model_params={params}", f"+laser_frames={LASER_FRAMES}",
                           f"+depth={DEPTH_16DB}"], capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        return size, None, f"the run of {size} channels failed, see {log}"
    try:
        return size, figures(done.stdout), None
    except ValueError as error:
        return size, None, f"the run of {size} channels: {error}, see {log}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=os.path.join(ROOT, "model", "params_tt.txt"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "column_model"))
    parser.add_argument("--sizes", type=int, nargs="+", default=SIZES)
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)

    # one vvp a size, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda size: run(size, options.params, options.out), options.sizes))

    rows = ["channels,code_error_max_steps,missed_frames,laser_frames,false_frames,dark_frames,cal_fail,cal_done_ms,bench_failures"]
    errors = []
    for size, found, error in results:
        if error:
            errors.append(error)
            continue
        rows.append(f"{size},{found['code_error_max']:.0f},{found['missed_frames']:.0f},{found['laser_frames_read']:.0f},"
                    f"{found['false_frames']:.0f},{found['dark_frames_read']:.0f},{found['cal_fail_count']:.0f},"
                    f"{found['cal_done_ms']:.3f},{found['failures']:.0f}")
    with open(os.path.join(options.out, "summary.csv"), "w") as f:
        f.write("\n".join(rows) + "\n")
    print("\n".join(rows))
    if errors:
        sys.exit("\n".join(errors))


if __name__ == "__main__":
    main()
