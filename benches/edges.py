"""Count the strobe, reset and steering edges of a channel run that are missing, doubled or out of place.

The channel bench writes the waveforms at the switch drivers (ck, rs, mp, mn) to edges.txt and the
frame origin to edges_origin.txt in its run folder. Every edge that the controller's timing
(build/ctrl_timing.inc) expects must come exactly once within half a cycle of its place, and no
other edge may come. Prints edges_missed, the number of expected edges that did not come exactly
once plus the edges that came where none was expected.
"""

import os
import re
import sys
from pathlib import Path

SIGNALS = ("ck", "rs", "mp", "mn")
CYCLE = 1e-6


def read_timing(path):
    return read_timing_text(Path(path).read_text(), path)


def read_timing_text(text, path="timing"):
    timing = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(-?\d+)\s*", line)
        if match:
            timing[match[1]] = int(match[2])
        elif line.strip() and not line.startswith("*"):
            raise ValueError(f"{path}: unread line {line!r}")
    needed = ("ctrl_frame", "ctrl_period", "ctrl_strobe_end", "ctrl_reset", "ctrl_reset_end",
              "ctrl_mpy_p", "ctrl_mpy_p_end", "ctrl_mpy_n", "ctrl_mpy_n_end")
    if absent := [name for name in needed if name not in timing]:
        raise ValueError(f"{path} lacks {', '.join(absent)}")
    return timing


def places(timing, signal):
    """Rising and falling edges of one frame, in cycles from its strobe, in pairs."""
    if signal == "ck":
        return [(0, timing["ctrl_strobe_end"])]
    if signal == "rs":
        return [(timing["ctrl_reset"], timing["ctrl_reset_end"])]
    first, last = {"mp": ("ctrl_mpy_p", "ctrl_mpy_p_end"), "mn": ("ctrl_mpy_n", "ctrl_mpy_n_end")}[signal]
    periods = timing["ctrl_frame"] // timing["ctrl_period"]
    return [(p * timing["ctrl_period"] + timing[first], p * timing["ctrl_period"] + timing[last]) for p in range(periods)]


def crossings(times, values, level):
    """Times and directions (+1 rising, -1 falling) where a waveform crosses level."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] > level, values[k] > level
        if before != after:
            found.append((times[k], 1 if after else -1))
    return found


def missed(found, timing, signal, origin, frames):
    """Expected edges that did not come exactly once, plus edges that came where none was expected."""
    end = origin + (frames * timing["ctrl_frame"] - 0.5) * CYCLE
    used, count = set(), 0
    for frame in range(frames):
        start = origin + frame * timing["ctrl_frame"] * CYCLE
        for rise, fall in places(timing, signal):
            for place, direction in ((rise, 1), (fall, -1)):
                centre = start + place * CYCLE
                if centre >= end:
                    continue
                near = [k for k, (time, sense) in enumerate(found)
                        if sense == direction and abs(time - centre) < 0.5 * CYCLE]
                used.update(near)
                count += len(near) != 1
    stray = [k for k, (time, _) in enumerate(found) if origin - 0.5 * CYCLE < time < end and k not in used]
    return count + len(stray)


def read_waveforms(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 * len(SIGNALS):
            raise ValueError(f"{path}:{number}: expected {2 * len(SIGNALS)} columns, found {len(fields)}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    times = [row[0] for row in rows]
    return times, {signal: [row[2 * k + 1] for row in rows] for k, signal in enumerate(SIGNALS)}


def read_origin(path):
    fields = Path(path).read_text().split()
    if len(fields) != 3:
        raise ValueError(f"{path}: expected the frame origin, the frame count and the supply")
    return float(fields[0]), int(round(float(fields[1]))), float(fields[2])


def count(folder, timing_path):
    timing = read_timing(timing_path)
    origin, frames, supply = read_origin(Path(folder) / "edges_origin.txt")
    times, waveforms = read_waveforms(Path(folder) / "edges.txt")
    return sum(missed(crossings(times, waveforms[signal], supply / 2), timing, signal, origin, frames)
               for signal in SIGNALS)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"edges_missed = {count(folder, 'build/ctrl_timing.inc')}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"edges: {error}")
