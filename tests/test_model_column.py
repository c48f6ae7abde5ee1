import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model" / "bench"))
import model_column  # noqa: E402

CLOSING = """channel 0: 1e-09 A, laser, own offset -0.0734 span, c* 142, from the model 142
calibration 0: worst code error 1 steps, 2 missed frames, 0 false frames, cal_fail 0 of 8, cal_done at 6.421 ms
code_error_max = 1
missed_frames = 2
laser_frames_read = 25
false_frames = 0
dark_frames_read = 15
cal_fail_count = 0
cal_done_ms = 6.421
failures = 2
"""


class Figures(unittest.TestCase):
    def test_read(self):
        found = model_column.figures(CLOSING)
        self.assertEqual(found["code_error_max"], 1)
        self.assertEqual(found["missed_frames"], 2)
        self.assertAlmostEqual(found["cal_done_ms"], 6.421)
        self.assertEqual(set(found), set(model_column.FIGURES))

    def test_missing_or_twice(self):
        for text in (CLOSING.replace("false_frames = 0\n", ""), CLOSING + "failures = 0\n",
                     CLOSING.replace("cal_done_ms = 6.421", "cal_done_ms = nan")):
            with self.assertRaises(ValueError):
                model_column.figures(text)


if __name__ == "__main__":
    unittest.main()
