# ==============================================================================
# test_layout_png.py  Tests of the layout picture script
# ==============================================================================

import json
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Runs under $PYTHON_EXE, because the pytest interpreter may lack klayout
WRITE_GDS = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("demo")
for layer, datatype, x1, y1, x2, y2 in spec["boxes"]:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(spec["path"])
"""

COUNT_COLOURS = """
import sys
import klayout.lay as lay
image = lay.PixelBuffer.read_png(sys.argv[1])
print(len({image.pixel(x, y) for x in range(0, image.width(), 4) for y in range(0, image.height(), 4)}))
"""

# A 20 um by 10 um cell: two transistors' worth of Activ, poly, contacts and metal
DEMO = [
    (189, 4, 0, 0, 20, 10),
    (31, 0, 1, 5.5, 19, 9.5),
    (1, 0, 2, 1, 18, 4), (1, 0, 2, 6, 18, 9), (14, 0, 1.7, 5.7, 18.3, 9.3),
    (5, 0, 6, 0.5, 7, 9.5), (5, 0, 13, 0.5, 14, 9.5),
    (6, 0, 3, 2.4, 3.16, 2.56), (6, 0, 16, 2.4, 16.16, 2.56),
    (8, 0, 2.5, 1.5, 4, 8.5), (8, 0, 15.5, 1.5, 17, 8.5),
    (10, 0, 1, 4.6, 19, 5.4), (30, 0, 9, 0, 11, 10),
]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def draw(python_exe, gds, png, *args):
    return subprocess.run([python_exe, "-m", "frowake.layout_png", str(gds), str(png), *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", "not a PNG"
    return struct.unpack(">II", header[16:24])


# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------

def test_picture(python_exe, tmp_path):
    gds = tmp_path / "demo.gds"
    spec = {"path": str(gds), "boxes": DEMO}
    subprocess.run([python_exe, "-c", WRITE_GDS], input=json.dumps(spec), text=True, check=True)
    png = tmp_path / "demo.png"

    done = draw(python_exe, gds, png)
    assert done.returncode == 0, done.stderr
    assert png.stat().st_size > 0
    width, height = png_size(png)
    assert width == 800
    assert abs(height - 400) <= 1

    colours = subprocess.run([python_exe, "-c", COUNT_COLOURS, str(png)], capture_output=True, text=True, check=True)
    assert int(colours.stdout) >= 5, "the picture shows too few layer colours"


def test_missing_gds(python_exe, tmp_path):
    png = tmp_path / "absent.png"
    done = draw(python_exe, tmp_path / "absent.gds", png)
    assert done.returncode != 0
    assert not png.exists()


def test_garbage_gds(python_exe, tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes((7 * index + 3) % 256 for index in range(4096)))
    png = tmp_path / "garbage.png"
    done = draw(python_exe, gds, png)
    assert done.returncode != 0
    assert not png.exists()
