import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import edges  # noqa: E402

TIMING = """* test timing
.param ctrl_start = 0
.param ctrl_frame = 500
.param ctrl_period = 100
.param ctrl_strobe_end = 1
.param ctrl_reset = 1
.param ctrl_reset_end = 2
.param ctrl_mpy_p = 2
.param ctrl_mpy_p_end = 50
.param ctrl_mpy_n = 52
.param ctrl_mpy_n_end = 100
"""
ORIGIN = 100e-6
FRAMES = 3
SUPPLY = 1.8


def pulses(signal, shift=None, drop=None, extra=None):
    """(rise, fall) pairs in seconds for a clean run, with one pulse moved, left out or added."""
    timing = edges.read_timing_text(TIMING)
    pairs = []
    for frame in range(FRAMES + 1):
        for rise, fall in edges.places(timing, signal):
            start = ORIGIN + frame * 500e-6
            pairs.append([start + rise * 1e-6, start + fall * 1e-6])
    if shift is not None:
        pairs[shift[0]][0] += shift[1]
    if drop is not None:
        del pairs[drop]
    if extra is not None:
        pairs.append(list(extra))
    return sorted(pairs)


def waveform(times, pairs, inverted=False):
    values = []
    for time in times:
        high = any(rise + 2e-9 <= time <= fall for rise, fall in pairs)
        values.append(SUPPLY * (high != inverted))
    return values


def write_run(folder, changes=None, inverted=None, columns=8):
    changes = changes or {}
    times = sorted({round(k * 0.25e-6, 12) for k in range(int(1.9e-3 / 0.25e-6))})
    waves = {signal: waveform(times, pulses(signal, **changes.get(signal, {})), signal == inverted)
             for signal in edges.SIGNALS}
    lines = []
    for k, time in enumerate(times):
        fields = []
        for signal in edges.SIGNALS:
            fields += [f"{time:.10e}", f"{waves[signal][k]:.4e}"]
        lines.append(" ".join(fields[:columns]))
    (folder / "edges.txt").write_text("\n".join(lines) + "\n")
    (folder / "edges_origin.txt").write_text(f"{ORIGIN} {FRAMES} {SUPPLY}\n")
    (folder / "timing.inc").write_text(TIMING)


class Edges(unittest.TestCase):

    def run_count(self, **options):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, **options)
            return edges.count(folder, folder / "timing.inc")

    def test_clean_run(self):
        self.assertEqual(self.run_count(), 0)

    def test_lost_strobe(self):
        self.assertEqual(self.run_count(changes={"ck": {"drop": 1}}), 2)

    def test_lost_reset(self):
        self.assertEqual(self.run_count(changes={"rs": {"drop": 2}}), 2)

    def test_late_steering_edge(self):
        self.assertEqual(self.run_count(changes={"mn": {"shift": (5, 1e-6)}}), 2)

    def test_extra_pulse(self):
        self.assertEqual(self.run_count(changes={"mp": {"extra": (160e-6, 161e-6)}}), 2)

    def test_inverted_phase(self):
        self.assertGreater(self.run_count(inverted="mp"), 20)

    def test_garbled_waveforms_fail(self):
        with self.assertRaises(ValueError):
            self.run_count(columns=7)

    def test_missing_origin_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder)
            (folder / "edges_origin.txt").unlink()
            with self.assertRaises(OSError):
                edges.count(folder, folder / "timing.inc")

    def test_incomplete_timing_fails(self):
        with self.assertRaises(ValueError):
            edges.read_timing_text(TIMING.replace(".param ctrl_reset = 1\n", ""))


if __name__ == "__main__":
    unittest.main()
