import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["vdd", "vss", "en", "vbp", "vbn", "band3", "band2", "band1", "band0", "ck"]
PROBED = ["r1", "r2", "r3", "vddr", "vssr", "tap"]
SCHEMATIC = ROOT / "spice" / "sapsyn_vco.spice"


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


def schematic_gate_area(text, low_threshold=False):
    """sum of w * l * m over the transistors of sapsyn_vco, its three stages and its three banks"""
    area, subckt = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            subckt = words[1]
            area[subckt] = 0.0
        elif words[0].startswith("x") and any("fet" in word for word in words):
            if low_threshold and not any(word.endswith("_lvt") for word in words):
                continue
            values = dict(word.split("=") for word in words if "=" in word)
            area[subckt] += float(values["w"]) * float(values["l"]) * float(values.get("m", 1))
    return area["sapsyn_vco"] + 3 * area["sapsyn_vco_stage"] + 3 * area["sapsyn_vco_bank"]


def drawn_gate_area(layout, low_threshold=False):
    top = layout.top_cell()
    gates = db.Region(top.begin_shapes_rec(layout.layer(66, 20))) & db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    if low_threshold:
        gates &= db.Region(top.begin_shapes_rec(layout.layer(125, 44)))
    return gates.area() * layout.dbu ** 2


@pytest.mark.parametrize("low_threshold", [False, True])
def test_gate_area_follows_the_schematic(drawn, low_threshold):
    expected = schematic_gate_area(SCHEMATIC.read_text(), low_threshold)
    assert expected > 0
    assert drawn_gate_area(drawn[1], low_threshold) == pytest.approx(expected, rel=1e-3)


def test_drawing_follows_longer_starvers(tmp_path):
    text = SCHEMATIC.read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith(("xstarvep", "xstarven")):
            words = [("l=1" if word.startswith("l=") else word) for word in line.split(" ")]
            line = " ".join(words)
        lines.append(line)
    schematic = tmp_path / "longer.spice"
    schematic.write_text("\n".join(lines) + "\n")
    gds = tmp_path / "longer.gds"
    result = run("sapsyn_vco.py", gds, schematic)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    expected = schematic_gate_area(schematic.read_text())
    assert expected != pytest.approx(schematic_gate_area(text), rel=1e-3)
    assert drawn_gate_area(layout) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("change", [("xtie2 ", "xwrong2 "), ("w=0.42 l=", "w=wide l="),
                                    ("sn vssr sky130_fd_pr__nfet_01v8 ", "sn vssr sky130_fd_pr__nfet_01v8_lvt ")])
def test_a_schematic_without_a_drawn_size_is_an_error(tmp_path, change):
    schematic = tmp_path / "broken.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(*change))
    gds = tmp_path / "broken.gds"
    result = run("sapsyn_vco.py", gds, schematic)
    assert result.returncode != 0
    assert "sapsyn_vco.py:" in result.stderr
    assert not gds.exists()


def test_a_missing_schematic_is_an_error(tmp_path):
    result = run("sapsyn_vco.py", tmp_path / "out.gds", tmp_path / "none.spice")
    assert result.returncode != 0
    assert "cannot read the schematic" in result.stderr
