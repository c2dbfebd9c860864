import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["vdd", "vss", "en", "vbp", "vbn", "band3", "band2", "band1", "band0", "ck"]
PROBED = ["r1", "r2", "r3", "vddr", "vssr", "tap"]


def run(script, *args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / script), *map(str, args)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "sapsyn_vco.gds"
    result = run("sapsyn_vco.py", gds)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return gds, layout


def top_labels(layout):
    top = layout.top_cell()
    names = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.add(shape.text_string)
    return top.name, names


def test_every_port_and_probed_net_is_labelled_in_the_top_cell(drawn):
    name, labels = top_labels(drawn[1])
    assert name == "sapsyn_vco"
    assert set(PORTS + PROBED) <= labels


def test_no_output_path_is_an_error():
    result = run("sapsyn_vco.py")
    assert result.returncode != 0
    assert "usage" in (result.stdout + result.stderr)


def test_picture_of_the_layout(drawn, tmp_path):
    png = tmp_path / "layout.png"
    result = run("plot.py", drawn[0], png)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("content", [None, b"not a stream file\n"])
def test_picture_refuses_a_missing_or_garbled_layout(tmp_path, content):
    gds = tmp_path / "broken.gds"
    if content is not None:
        gds.write_bytes(content)
    result = run("plot.py", gds, tmp_path / "out.png")
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()
