import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
from PIL import Image, ImageDraw, ImageFont

WIDTH, HEIGHT, CAPTION = 1000, 640, 32
HIDDEN = {(81, 53), (235, 4)}   # substrate cut and boundary would hide the devices


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("plot.py: PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        sys.exit("plot.py: no layer properties at %s" % path)
    return path


def render(gds, png):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        sys.exit("plot.py: cannot read %s: %s" % (gds, error))
    if len(layout.top_cells()) != 1:
        sys.exit("plot.py: %s holds no single top cell" % gds)

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_file())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype == 5:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    return layout.top_cell().name, layout.top_cell().dbbox()


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit("plot.py: %s not found" % gds)
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "view.png")
        name, box = render(gds, raw)
        picture = Image.open(raw).convert("RGB")

    caption = "%s, %.0f x %.0f um, drawn by layout/sapsyn_vco.py (picture by layout/plot.py)" % (
        name, box.width(), box.height())
    framed = Image.new("RGB", (WIDTH, HEIGHT + CAPTION), "white")
    framed.paste(picture, (0, 0))
    draw = ImageDraw.Draw(framed)
    font = ImageFont.load_default(size=16)
    text_width = draw.textlength(caption, font=font)
    draw.text(((WIDTH - text_width) / 2, HEIGHT + 8), caption, fill="black", font=font)

    # a small palette keeps the dithered layers well under 200 kB
    framed.quantize(colors=32).save(png, optimize=True)
    size = os.path.getsize(png)
    if size > 200_000:
        sys.exit("plot.py: %s is %d bytes, over 200 kB" % (png, size))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
