import sys
from pathlib import Path

import klayout.db as db
import numpy as np
from matplotlib import image

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import plot_layout  # noqa: E402


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    layer = layout.layer(8, 0)
    for x1, y1, x2, y2 in boxes:
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def inked_runs(png):
    pixels = image.imread(str(png))[:, :, :3]
    inked = (pixels < 0.9).any(axis=2).any(axis=0)
    edges = np.flatnonzero(np.diff(np.concatenate(([0], inked.astype(int), [0]))))
    return inked.size, edges[1::2] - edges[0::2]


def test_wide_box_left_narrow_box_right(tmp_path):
    gds, png = tmp_path / "two.gds", tmp_path / "two.png"
    write_gds(gds, [(0, 0, 20, 10), (30, 0, 35, 10)])
    assert plot_layout.main([str(gds), str(png)]) == 0
    width, runs = inked_runs(png)
    assert width == 900
    assert len(runs) == 2
    assert 3.5 < runs[0] / runs[1] < 4.5


def test_missing_layout_fails(tmp_path):
    png = tmp_path / "none.png"
    assert plot_layout.main([str(tmp_path / "none.gds"), str(png)]) == 1
    assert not png.exists()


def test_garbled_layout_fails(tmp_path):
    gds, png = tmp_path / "junk.gds", tmp_path / "junk.png"
    gds.write_bytes(b"not a stream file at all")
    assert plot_layout.main([str(gds), str(png)]) == 1
    assert not png.exists()
