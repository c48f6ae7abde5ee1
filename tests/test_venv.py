"""The plots' Python, build/venv from make venv: NumPy and Matplotlib at the versions pinned in
doc/requirements.txt, and a figure drawn with Agg. A missing venv or another version fails."""

import json
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV = ROOT / "build" / "venv"
PYTHON = VENV / "bin" / "python"
REQUIREMENTS = ROOT / "doc" / "requirements.txt"

DRAW = """
import json, sys
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
figure, axis = plt.subplots(figsize=(2, 1.5))
axis.plot(np.linspace(0, 1, 11), np.linspace(0, 1, 11) ** 2)
figure.savefig(sys.argv[1], dpi=50)
print(json.dumps({"numpy": np.__version__, "matplotlib": matplotlib.__version__,
                  "backend": matplotlib.get_backend(), "prefix": sys.prefix}))
"""


def pinned():
    """The name == version lines of the requirements file, by lower-case name."""
    pins = {}
    for line in REQUIREMENTS.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, _, version = line.partition("==")
            pins[name.strip().lower()] = version.strip()
    return pins


class PlotPython(unittest.TestCase):

    def test_pins_numpy_and_matplotlib(self):
        pins = pinned()
        for name in ("numpy", "matplotlib"):
            self.assertRegex(pins.get(name, ""), r"^\d+(\.\d+)+$", f"{name} is not pinned in {REQUIREMENTS}")

    def test_draws_a_png_with_the_pinned_versions(self):
        self.assertTrue(PYTHON.exists(), f"{PYTHON} is missing: make venv makes it")
        with tempfile.TemporaryDirectory() as folder:
            picture = Path(folder) / "tiny.png"
            done = subprocess.run([str(PYTHON), "-c", DRAW, str(picture)], capture_output=True, text=True,
                                  cwd=folder, timeout=120)
            self.assertEqual(done.returncode, 0, done.stderr)
            found = json.loads(done.stdout.strip().splitlines()[-1])
            pins = pinned()
            self.assertEqual(found["numpy"], pins["numpy"])
            self.assertEqual(found["matplotlib"], pins["matplotlib"])
            self.assertEqual(found["backend"].lower(), "agg")
            self.assertEqual(Path(found["prefix"]).resolve(), VENV.resolve())
            self.assertTrue(picture.exists())
            self.assertEqual(picture.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")
            self.assertGreater(picture.stat().st_size, 100)


if __name__ == "__main__":
    unittest.main()
