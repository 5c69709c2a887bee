"""Layout plot tests."""

import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_layout.py"


def run_plot(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_missing_gds_fails(tmp_path):
    result = run_plot(tmp_path / "absent.gds", tmp_path / "out.png")
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    result = run_plot(garbled, tmp_path / "out.png")
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


def test_small_cell_renders(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("square")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2000, 1000))
    gds = tmp_path / "square.gds"
    layout.write(str(gds))
    png = tmp_path / "square.png"
    result = run_plot(gds, png, "--width", "320", "--height", "120")
    assert result.returncode == 0
    assert png_size(png) == (320, 120)
    assert png.stat().st_size < 200_000
