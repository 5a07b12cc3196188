import os
import struct
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "render.py")


def render(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=120)


class Render(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_small_picture_of_a_drawn_cell(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("cell")
        for (number, datatype), box in (((31, 0), (-1, -1, 11, 5)), ((1, 0), (0, 0, 10, 4)),
                                        ((14, 0), (-0.2, -0.2, 10.2, 4.2)), ((5, 0), (2, -0.5, 3, 4.5)),
                                        ((8, 0), (0, 0, 0.5, 20))):
            top.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
        gds = os.path.join(self.folder.name, "cell.gds")
        layout.write(gds)

        result = render(gds, "--out", self.folder.name)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        png = os.path.join(self.folder.name, "cell.png")
        with open(png, "rb") as handle:
            header = handle.read(24)
        self.assertEqual(header[:8], b"\x89PNG\r\n\x1a\n")
        width, height = struct.unpack(">II", header[16:24])
        self.assertEqual(width, 800)
        self.assertGreater(height, width)
        self.assertLess(os.path.getsize(png), 200_000)

    def test_missing_file_fails(self):
        result = render(os.path.join(self.folder.name, "absent.gds"), "--out", self.folder.name)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such file", result.stdout)
        self.assertFalse(os.path.exists(os.path.join(self.folder.name, "absent.png")))


if __name__ == "__main__":
    unittest.main()
