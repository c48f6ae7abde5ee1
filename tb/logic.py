#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

PARAMS = "model/params_tt.txt"

SOURCES = {
    "jestra_tb": ["tb/jestra_tb.sv", "rtl/jestra_ctrl.sv", "model/jestra_channel.sv"],
    "jestra_column_tb": ["tb/jestra_column_tb.sv", "rtl/jestra_ctrl.sv", "model/jestra_channel.sv", "model/jestra_column.sv"],
    "jestra_reset_tb": ["tb/jestra_reset_tb.sv", "rtl/jestra_ctrl.sv"],
}

# an offset of one dac span puts the model's offset past the end of the range
CASES = [
    ("10n", ["+ibg=10e-9", "+depth=0.16", "+laser_frames=5", "+reset_frame=7", "+depth_after=0"]),
    ("1n", ["+ibg=1e-9", "+depth=0.16", "+laser_frames=3"]),
    ("100n", ["+ibg=100e-9", "+depth=0.16", "+laser_frames=3"]),
    ("offset_positive", ["+ibg=10e-9", "+depth=0", "+offset=1", "+calibration=below", "+laser_frames=0"]),
    ("offset_negative", ["+ibg=10e-9", "+depth=0", "+offset=-1", "+calibration=above", "+laser_frames=0"]),
]

# a column of eight: channel k at 1, 10 or 100 nA (k % 3), with the laser when k // 3 is even; a
# reset in the search of the first calibration, and channels 6 and 7 balanced past either end of
# the dac
COLUMN_CHANNELS = 8
COLUMN_CASES = [
    ("column", ["+laser_frames=3", "+reset_frame=6", "+bottom=6", "+top=7"]),
]

RESET_STARTS = ["unknown", "high"]
RESET_CHANNELS = [1, COLUMN_CHANNELS]


def run(command, log):
    with open(log, "w") as out:
        return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    return int(values[0]) if len(values) == 1 else None


# sources are read relative to the folder the run starts in, so that a patched copy is what runs
def build(folder, top, channels=None):
    missing = [path for path in SOURCES[top] if not Path(path).is_file()]
    if missing:
        print(f"{top}: missing {', '.join(missing)}")
        return None
    name = top if channels is None else f"{top}_c{channels}"
    log = folder / f"{name}.build.log"
    parameters = [] if channels is None else ["-P", f"{top}.CHANNELS={channels}"]
    if run(["iverilog", "-g2012", "-s", top] + parameters + ["-o", str(folder / f"{name}.vvp")] + SOURCES[top], log) != 0:
        print(f"{name}: compile failed")
        print(log.read_text(), end="")
        return None
    return folder / f"{name}.vvp"


def channel_cases(folder):
    program = build(folder, "jestra_tb")
    if program is None:
        return None
    return model_cases(folder, program, CASES)


def column_cases(folder):
    program = build(folder, "jestra_column_tb", COLUMN_CHANNELS)
    if program is None:
        return None
    return model_cases(folder, program, COLUMN_CASES, per_channel=True)


def model_cases(folder, program, cases, per_channel=False):
    if not Path(PARAMS).is_file():
        print(f"{program.stem}: missing {PARAMS}")
        return None
    failures = 0
    for name, plusargs in cases:
        log = folder / f"{name}.log"
        status = run(["vvp", "-n", str(program), f"+model_params={PARAMS}"] + plusargs, log)
        text = log.read_text()
        count = figure(text, "failures")
        if status != 0 or count is None:
            print(f"case {name}: run failed (exit {status}), see {log.name}")
            print("\n".join(text.splitlines()[-10:]))
            return None
        failures += count
        if per_channel:
            print(f"case {name}: {count} failures")
            for line in text.splitlines():
                if line.startswith("channel ") or line.startswith("calibration"):
                    print(f"  {line}")
        else:
            summary = [line for line in text.splitlines() if line.startswith("calibration")]
            print(f"case {name}: {count} failures; " + "; ".join(summary))
        for line in text.splitlines():
            if line.startswith("FAIL") or line.startswith("further"):
                print(f"  {name}: {line}")
    return failures


def reset_test(folder):
    unknown = 0
    for channels in RESET_CHANNELS:
        program = build(folder, "jestra_reset_tb", channels)
        if program is None:
            return None
        for start in RESET_STARTS:
            log = folder / f"reset_c{channels}_{start}.log"
            status = run(["vvp", "-n", str(program), f"+start={start}"], log)
            text = log.read_text()
            count = figure(text, "unknown_after_reset")
            if status != 0 or count is None:
                print(f"reset test of {channels} channels from {start}: run failed (exit {status}), see {log.name}")
                return None
            unknown += count
            print(f"reset test of {channels} channels from {start}: {count} unknown outputs")
            for line in text.splitlines():
                if line.startswith("unknown:"):
                    print(f"  {line}")
    return unknown


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    failures = channel_cases(folder)
    column_failures = column_cases(folder)
    if failures is not None and column_failures is not None:
        failures += column_failures
    else:
        failures = None
    unknown = reset_test(folder)

    # a figure is printed only when every run behind it finished
    if failures is not None:
        print(f"failures = {failures}")
    if unknown is not None:
        print(f"unknown_after_reset = {unknown}")
    if failures is None:
        sys.exit("the channel or column bench did not finish, so failures is not given")
    if unknown is None:
        sys.exit("the reset test did not finish, so unknown_after_reset is not given")


if __name__ == "__main__":
    main()
