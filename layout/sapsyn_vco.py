import sys
from pathlib import Path

import klayout.db as db

SCHEMATIC = Path(__file__).resolve().parents[1] / "spice" / "sapsyn_vco.spice"


def device_sizes(path):
    """w, l, nf and m of every device line, keyed by subcircuit and instance"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        sys.exit("sapsyn_vco.py: cannot read the schematic %s: %s" % (path, error))
    sizes, subckt = {}, None
    for number, line in enumerate(lines, 1):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
        elif words[0].lower() == ".ends":
            subckt = None
        elif words[0].lower().startswith("x") and subckt:
            values = {"nf": 1.0, "m": 1.0}
            for word in words[1:]:
                if word.startswith("sky130_fd_pr__"):
                    values["model"] = word
                elif "=" in word:
                    key, _, value = word.partition("=")
                    try:
                        values[key.lower()] = float(value)
                    except ValueError:
                        sys.exit("sapsyn_vco.py: %s line %d: %s is not a number" % (path, number, word))
            sizes[subckt, words[0].lower()] = values
    return sizes


def size(sizes, subckt, device, *keys):
    try:
        values = sizes[subckt, device]
        return tuple(int(values[key]) if key in ("nf", "m") else values[key] for key in keys)
    except KeyError:
        sys.exit("sapsyn_vco.py: the schematic gives no %s for %s in %s" % ("/".join(keys), device, subckt))


# device sizes from the schematic (um)
SIZES = device_sizes(sys.argv[2] if len(sys.argv) == 3 else SCHEMATIC)
STARVE_P_W, STARVE_P_L, STARVE_P_NF, STARVE_P_MODEL = size(SIZES, "sapsyn_vco_stage", "xstarvep", "w", "l", "nf", "model")
INV_P_W, INV_P_L, INV_P_NF = size(SIZES, "sapsyn_vco_stage", "xinvp", "w", "l", "nf")
INV_N_W, INV_N_L, INV_N_NF = size(SIZES, "sapsyn_vco_stage", "xinvn", "w", "l", "nf")
STARVE_N_W, STARVE_N_L, STARVE_N_NF, STARVE_N_MODEL = size(SIZES, "sapsyn_vco_stage", "xstarven", "w", "l", "nf", "model")
UNIT_CAP, = size(SIZES, "sapsyn_vco_bank", "xcap0", "w")
SWITCH_W, SWITCH_L = size(SIZES, "sapsyn_vco_bank", "xswitch0", "w", "l")
TIES = [size(SIZES, "sapsyn_vco_bank", "xtie%d" % bit, "w", "l") for bit in range(4)]
TAP_W, TAP_L = size(SIZES, "sapsyn_vco", "xtapn1", "w", "l")
OUT_P_W, = size(SIZES, "sapsyn_vco", "xoutp", "w")
OUT_N_W, OUT_L = size(SIZES, "sapsyn_vco", "xoutn", "w", "l")
EN_P_W, = size(SIZES, "sapsyn_vco", "xeninvp", "w")
EN_N_W, EN_L = size(SIZES, "sapsyn_vco", "xeninvn", "w", "l")
HEAD_W, HEAD_L, HEAD_NF = size(SIZES, "sapsyn_vco", "xhead", "w", "l", "nf")
FOOT_W, FOOT_L, FOOT_NF = size(SIZES, "sapsyn_vco", "xfoot", "w", "l", "nf")
DECAP_SIDE, = size(SIZES, "sapsyn_vco", "xdecapp", "w")
FILTER_SIDE, = size(SIZES, "sapsyn_vco", "xfiltp", "w")
for subckt, device in SIZES:
    model = SIZES[subckt, device].get("model", "")
    if model.endswith("_lvt") and device not in ("xstarvep", "xstarven"):
        sys.exit("sapsyn_vco.py: only the starvers are drawn with the lvt implant, and %s is %s" % (device, model))
for bit in range(4):
    if {size(SIZES, "sapsyn_vco_bank", name % bit, "m")[0] for name in ("xcap%d", "xswitch%d")} != {2 ** bit}:
        sys.exit("sapsyn_vco.py: the bank is drawn binary, and bit %d of the schematic is not" % bit)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "subcut": (81, 53),
}
LABEL_PURPOSE = 5

# drawing rules used below
GRID = 0.005
END = 0.29          # end diffusion with one contact column
SD = 0.34           # inner source or drain with one contact column
TAP_MID = 0.7       # tap drain wide enough for its wire between the gate contacts
DIFF_GAP = 0.27
NWELL_GAP = 1.27
IMPLANT = 0.125
WELL = 0.18
PAD = 0.32          # met1 or met2 landing around a via
BAR = 0.4           # poly bar joining gates
PLATE_GAP = 1.2     # between MIM bottom plates
CAPM_GAP = 0.84     # between MIM units on one plate
CAP_KEEP = 1.34     # unrelated met3 to capm

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sapsyn_vco")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def label(layer, x, y, text):
    top.shapes(layout.layer(LAYERS[layer][0], LABEL_PURPOSE)).insert(db.DText(text, snap(x), snap(y)))


def spread(low, high, size, space):
    """centres of as many cuts of one size as fit between low and high"""
    count = int((high - low - size) / (size + space) + 1e-6) + 1
    span = count * size + (count - 1) * space
    first = snap(low + (high - low - span) / 2 + size / 2)
    return [first + index * (size + space) for index in range(count)]


# contacts and vias

def contact_column(x, low, high):
    centres = spread(low + 0.06, high - 0.06, 0.17, 0.17)
    for y in centres:
        square("licon", x, y, 0.085)
    li_low, li_high = centres[0] - 0.175, centres[-1] + 0.175
    rect("li", x - 0.085, li_low, x + 0.085, li_high)
    return li_low, li_high


def metal1_column(x, low, high):
    centres = spread(low, high, 0.17, 0.19)
    for y in centres:
        square("mcon", x, y, 0.085)
    rect("met1", x - 0.115, centres[0] - 0.145, x + 0.115, centres[-1] + 0.145)
    return centres[0] - 0.145, centres[-1] + 0.145


def via1(x, y):
    square("via", x, y, 0.075)
    square("met1", x, y, PAD / 2)
    square("met2", x, y, PAD / 2)


def via2(x, y):
    square("via2", x, y, 0.1)
    square("met2", x, y, 0.185)
    rect("met3", x - 0.2, y - 0.35, x + 0.2, y + 0.35)


def via3(x, y):
    square("via3", x, y, 0.1)
    rect("met3", x - 0.2, y - 0.35, x + 0.2, y + 0.35)
    rect("met4", x - 0.2, y - 0.35, x + 0.2, y + 0.35)


def poly_contact(x, y):
    square("poly", x, y, 0.165)
    square("licon", x, y, 0.085)
    square("npc", x, y, 0.185)
    square("li", x, y, 0.165)
    square("mcon", x, y, 0.085)
    square("met1", x, y, PAD / 2)


def gate_contact(gate, y, side):
    """poly contact beside a gate line, joined to it by a short poly jog"""
    x = (gate[0] - 0.4 + 0.075) if side < 0 else (gate[1] + 0.4 - 0.075)
    rect("poly", min(x - 0.165, gate[0]), y - 0.165, max(x + 0.165, gate[1]), y + 0.165)
    poly_contact(x, y)
    return x


def drain_line(x, width_p, width_n):
    """p and n drains joined by one met1 line across the tracks"""
    low_p, high_p = contact_column(x, P0, P0 + width_p)
    low_n, high_n = contact_column(x, -width_n, 0)
    metal1_column(x, low_p, high_p)
    metal1_column(x, low_n, high_n)
    rect("met1", x - 0.115, low_n, x + 0.115, high_p)


# devices

def strip(x0, y0, width, kind, gates, regions):
    """one diffusion with vertical gates; returns region and gate spans"""
    spans, cursor = [], x0
    gate_spans = []
    for index, region in enumerate(regions):
        spans.append((cursor, cursor + region))
        cursor += region
        if index < len(gates):
            gate_spans.append((cursor, cursor + gates[index]))
            cursor += gates[index]
    rect("diff", x0, y0, cursor, y0 + width)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(implant, x0 - IMPLANT, y0 - IMPLANT, cursor + IMPLANT, y0 + width + IMPLANT)
    for gate in gate_spans:
        rect("poly", gate[0], y0 - 0.13, gate[1], y0 + width + 0.13)
    return spans, gate_spans


def centre(span):
    return snap((span[0] + span[1]) / 2)


def fingers(count, length):
    return [length] * count, [END] + [SD] * (count - 1) + [END]


def tap_row(x1, x2, y, kind):
    """substrate or well tap 0.41 tall from y, contacted on met1"""
    rect("tap", x1, y, x2, y + 0.41)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(implant, x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + 0.41 + IMPLANT)
    centres = spread(x1 + 0.06, x2 - 0.06, 0.17, 0.17)
    for x in centres:
        square("licon", x, y + 0.205, 0.085)
    rect("li", x1, y + 0.035, x2, y + 0.375)
    mcons = spread(x1 + 0.06, x2 - 0.06, 0.17, 0.19)
    for x in mcons:
        square("mcon", x, y + 0.205, 0.085)
    rect("met1", mcons[0] - 0.145, y + 0.06, mcons[-1] + 0.145, y + 0.35)


def mim(x, y, width, length, pitch=0.4):
    """capm with its via3 array and met4 top plate; the met3 plate is drawn by the caller"""
    rect("capm", x, y, x + width, y + length)
    xs = spread(x + 0.14, x + width - 0.14, 0.2, pitch - 0.2)
    ys = spread(y + 0.14, y + length - 0.14, 0.2, pitch - 0.2)
    for cx in xs:
        for cy in ys:
            square("via3", cx, cy, 0.1)
    rect("met4", xs[0] - 0.165, ys[0] - 0.165, xs[-1] + 0.165, ys[-1] + 0.165)


# vertical plan, n diffusions end at y = 0 and p diffusions start at P0
TRACK_PITCH = 1.1  # wide spacing keeps the ring nodes from coupling to each other
TRACK_WIDTH = 0.2
TRACKS = {name: 1.05 + index * TRACK_PITCH for index, name in enumerate(("r3", "r2", "r1"))}
TAP_WIRE = 0.4
P0 = TRACKS["r1"] + 0.7
EN_Y = P0 + TAP_W + 0.4     # en runs on met3 above the tap copies, out of the ring tracks
EN_BUS_Y = TRACKS["r3"]     # en in the right block, where the ring tracks have ended
STARVE_P_F = STARVE_P_W / STARVE_P_NF
STARVE_N_F = STARVE_N_W / STARVE_N_NF
FOLD = 6.0          # a wider starver is drawn in two rows about its bias bar, to keep the slices narrow
BIAS_PAD = 0.47     # bias bar contact left of the starver


def strip_width(count, length):
    gates, regions = fingers(count, length)
    return sum(gates) + sum(regions)


def starver_rows(count, length, finger):
    # the far row must stay within 15 um of the well tap beyond it (latch-up)
    if count < 2 or strip_width(count, length) <= FOLD or 2 * finger + 2 * 0.2 + BAR + 0.3 >= 14.5:
        return [count]
    return [(count + 1) // 2, count // 2]


def starver_reach(finger, count, length):
    """height of a starver from the bus side, with its second row if folded"""
    rows = starver_rows(count, length, finger)
    return finger if len(rows) == 1 else 2 * finger + 2 * 0.2 + BAR


def stage_x_inv():
    rows_p = starver_rows(STARVE_P_NF, STARVE_P_L, STARVE_P_F)
    rows_n = starver_rows(STARVE_N_NF, STARVE_N_L, STARVE_N_F)
    return WELL + BIAS_PAD + max(strip_width(rows_p[0], STARVE_P_L), strip_width(rows_n[0], STARVE_N_L)) + DIFF_GAP


P_TOP = P0 + max(starver_reach(STARVE_P_F, STARVE_P_NF, STARVE_P_L), INV_P_W / INV_P_NF)
N_BOTTOM = -max(starver_reach(STARVE_N_F, STARVE_N_NF, STARVE_N_L), INV_N_W / INV_N_NF)
VBP_Y = P0 + STARVE_P_F + 0.2 + BAR / 2
VBN_Y = -STARVE_N_F - 0.2 - BAR / 2
NTAP_Y = max(P_TOP, VBP_Y + BAR / 2) + 0.3
PTAP_Y = min(N_BOTTOM, VBN_Y - BAR / 2) - 0.3 - 0.41
VDDR_Y = NTAP_Y + 0.41 + 0.18 + 0.45
VDD_Y = VDDR_Y + 0.9
VSSR_Y = PTAP_Y - 0.18 - 0.45
VSS_Y = VSSR_Y - 0.9

RAIL = 0.5

assert abs(VBP_Y - EN_Y) >= 1.0, "en and vbp lines too close; widen the starver fingers or move EN_Y"

node_vias = []   # a p and an n drain in one column share their via to the track


def half_stage(kind, x_inv, node):
    """starver and inverter of one polarity, drains on the node track; returns the strips' span"""
    if kind == "p":
        sign, edge, bias_y, tap_y = 1, P0, VBP_Y, NTAP_Y
        starve = (STARVE_P_W / STARVE_P_NF, STARVE_P_L, STARVE_P_NF)
        inverter = (INV_P_W / INV_P_NF, INV_P_L, INV_P_NF)
        low_threshold = STARVE_P_MODEL.endswith("_lvt")
    else:
        sign, edge, bias_y, tap_y = -1, 0.0, VBN_Y, PTAP_Y
        starve = (STARVE_N_W / STARVE_N_NF, STARVE_N_L, STARVE_N_NF)
        inverter = (INV_N_W / INV_N_NF, INV_N_L, INV_N_NF)
        low_threshold = STARVE_N_MODEL.endswith("_lvt")

    def far(width):
        return edge + sign * width

    def column(x, width):
        return contact_column(x, min(edge, far(width)), max(edge, far(width)))

    # starver right-aligned to the inverter, its second row beyond the bias bar
    finger, length, count = starve
    rows = starver_rows(count, length, finger)
    gates, regions = fingers(rows[0], length)
    x_starve = x_inv - DIFF_GAP - sum(gates) - sum(regions)
    spans, gate_spans = strip(x_starve, min(edge, far(finger)), finger, kind, gates, regions)
    outer = []
    if len(rows) > 1:
        outer_edge = bias_y + sign * (BAR / 2 + 0.2)
        outer_low = min(outer_edge, outer_edge + sign * finger)
        outer, outer_gates = strip(x_starve, outer_low, finger, kind, [length] * rows[1], regions[:rows[1] + 1])
        for gate in outer_gates:
            rect("poly", gate[0], bias_y, gate[1], outer_edge)
    reach = starver_reach(finger, count, length)
    if low_threshold:
        rect("lvtn", x_starve - WELL, edge - sign * WELL, spans[-1][1] + WELL, far(reach + WELL))
    rect("poly", x_starve - BIAS_PAD + 0.005, bias_y - BAR / 2, gate_spans[-1][1], bias_y + BAR / 2)
    for gate in gate_spans:
        rect("poly", gate[0], edge, gate[1], bias_y)
    poly_contact(x_starve - 0.3, bias_y)
    via1(x_starve - 0.3, bias_y)

    inv_finger, inv_length, inv_count = inverter
    gates, regions = fingers(inv_count, inv_length)
    inv_spans, inv_gates = strip(x_inv, min(edge, far(inv_finger)), inv_finger, kind, gates, regions)
    right = inv_spans[-1][1]
    implant = "psdm" if kind == "p" else "nsdm"
    common = far(min(reach, inv_finger) + IMPLANT)
    rect(implant, x_starve - IMPLANT, edge - sign * IMPLANT, right + IMPLANT, common)

    # further inverter fingers join the first one on a bar at the bus side
    if inv_count > 1:
        input_y = edge - sign * (0.2 + BAR / 2)
        rect("poly", inv_gates[0][0], input_y - BAR / 2, inv_gates[-1][1], input_y + BAR / 2)
        for gate in inv_gates:
            rect("poly", gate[0], input_y, gate[1], edge)

    # starver: sp or sn on even regions, the switched rail on odd ones, both rows on one met1 column
    strap = edge + sign * min(finger, inv_finger) / 2
    sources = []
    for index, span in enumerate(spans):
        x = centre(span)
        low, high = column(x, finger)
        metal1_column(x, low, high)
        if index < len(outer):
            outer_low_li, outer_high_li = contact_column(x, min(outer_edge, outer_edge + sign * finger),
                                                         max(outer_edge, outer_edge + sign * finger))
            metal1_column(x, outer_low_li, outer_high_li)
            low, high = min(low, outer_low_li), max(high, outer_high_li)
            rect("met1", x - 0.115, low, x + 0.115, high)
        if index % 2:
            rect("met1", x - 0.115, min(low, tap_y + 0.2), x + 0.115, max(high, tap_y + 0.2))
        else:
            sources.append(x)

    # inverter: sources to the strap, drains to the node track
    for index, span in enumerate(inv_spans):
        x = centre(span)
        low, high = column(x, inv_finger)
        metal1_column(x, low, high)
        if index % 2:
            rect("met1", x - 0.115, min(low, TRACKS[node]), x + 0.115, max(high, TRACKS[node]))
            if not any(abs(x - other) < PAD for other in node_vias):
                via1(x, TRACKS[node])
                node_vias.append(x)
        else:
            sources.append(x)
    for x in sources:
        via1(x, strap)
    rect("met2", sources[0] - PAD / 2, strap - PAD / 2, sources[-1] + PAD / 2, strap + PAD / 2)
    return x_starve, right


def stage(x0, node, previous):
    """starved inverter driving node from previous; returns its right edge and input contact"""
    x_inv = x0 + stage_x_inv()
    p_left, p_right = half_stage("p", x_inv, node)
    n_left, n_right = half_stage("n", x_inv, node)

    # input: the first gates of both inverters share one poly line across the bus
    first = (x_inv + END, x_inv + END + min(INV_P_L, INV_N_L))
    rect("poly", first[0], 0, first[1], P0)
    x_input = gate_contact(first, TRACKS[previous], -1)
    via1(x_input, TRACKS[previous])

    # wells and taps
    rect("nwell", p_left - WELL, P0 - WELL, p_right + WELL, NTAP_Y + 0.41 + WELL)
    tap_row(p_left, p_right, NTAP_Y, "n")
    rect("met1", p_left + 0.2, NTAP_Y, p_left + 0.43, VDDR_Y)
    via1(p_left + 0.315, VDDR_Y)
    tap_row(n_left, n_right, PTAP_Y, "p")
    rect("met1", n_left + 0.2, VSSR_Y, n_left + 0.43, PTAP_Y + 0.41)
    via1(n_left + 0.315, VSSR_Y)
    rect("subcut", n_left - 0.3, PTAP_Y - 0.3, n_right + 0.3, 0.3)
    return max(p_right, n_right) + WELL, x_input


def tap_copy(x0, node, output, slice_right):
    """nand of the ring node and en, drawn alike on every node"""
    left = x0 + WELL
    gates = [TAP_L, TAP_L]
    tap_p, gate_spans = strip(left, P0, TAP_W, "p", gates, [END, TAP_MID, END])
    tap_n, _ = strip(left, -TAP_W, TAP_W, "n", gates, [END, TAP_MID, END])
    for gate in gate_spans:
        rect("poly", gate[0], -TAP_W - 0.13, gate[1], P0 + TAP_W + 0.13)
    right = tap_p[-1][1]

    ntap = EN_Y + 0.5
    ptap = -TAP_W - 0.3 - 0.41
    for index in (0, 2):
        x = centre(tap_p[index])
        low, high = contact_column(x, P0, P0 + TAP_W)
        metal1_column(x, low, high)
        rect("met1", x - 0.115, low, x + 0.115, ntap + 0.2)
    x_vss = centre(tap_n[2])
    low, high = contact_column(x_vss, -TAP_W, 0)
    metal1_column(x_vss, low, high)
    rect("met1", x_vss - 0.115, ptap + 0.2, x_vss + 0.115, high)

    # output: p drain in the middle, n drain on the left
    x_mid = centre(tap_p[1])
    low_p, high_p = contact_column(x_mid, P0, P0 + TAP_W)
    metal1_column(x_mid, low_p, high_p)
    x_left = centre(tap_n[0])
    low_n, high_n = contact_column(x_left, -TAP_W, 0)
    metal1_column(x_left, low_n, high_n)
    rect("met1", x_mid - 0.115, TAP_WIRE - 0.115, x_mid + 0.115, high_p)
    rect("met1", x_left - 0.115, low_n, x_left + 0.115, TAP_WIRE + 0.115)
    rect("met1", x_left - 0.115, TAP_WIRE - 0.115, slice_right, TAP_WIRE + 0.115)
    label("met1", x_mid, TAP_WIRE, output)

    x_node = gate_contact(gate_spans[0], TRACKS[node], -1)
    via1(x_node, TRACKS[node])

    # en contacted above the p diffusion, over the tap drain
    gate = gate_spans[1]
    x_en = gate[0] - 0.3
    rect("poly", gate[0], P0 + TAP_W, gate[1], EN_Y + 0.165)
    rect("poly", x_en - 0.165, EN_Y - 0.165, gate[1], EN_Y + 0.165)
    poly_contact(x_en, EN_Y)
    via1(x_en, EN_Y)
    via2(x_en, EN_Y)

    # wells and taps: vdd well above, vss taps below
    rect("nwell", left - WELL, P0 - WELL, right + WELL, ntap + 0.41 + WELL)
    tap_row(left, right, ntap, "n")
    tap_row(left, right, ptap, "p")
    x_rail = left + 0.315
    rect("met1", x_rail - 0.115, ntap, x_rail + 0.115, VDD_Y)
    via1(x_rail, VDD_Y)
    rect("met1", x_rail - 0.115, VSS_Y, x_rail + 0.115, ptap + 0.41)
    via1(x_rail, VSS_Y)
    return left - WELL, x_node, x_en


# bank geometry: bit3 in columns A and B, bit2 in C, bit1 and bit0 below them
UNIT_PITCH = UNIT_CAP + CAPM_GAP


def switch_group(x0, y0, count, bit_y, tap_y):
    """switches of one bit: gates on a bar below, sources up to the tap row, drains on met2"""
    gates, regions = fingers(count, SWITCH_L)
    spans, gate_spans = strip(x0, y0, SWITCH_W, "n", gates, regions)
    bar_y = y0 - 0.2 - BAR / 2
    rect("poly", gate_spans[0][0], bar_y - BAR / 2, gate_spans[-1][1], bar_y + BAR / 2)
    for gate_span in gate_spans:
        rect("poly", gate_span[0], bar_y, gate_span[1], y0)
    x_pc = centre(gate_spans[0])
    rect("poly", x_pc - 0.165, bar_y - 0.165, x_pc + 0.165, bar_y + 0.165)
    square("licon", x_pc, bar_y, 0.085)
    square("npc", x_pc, bar_y, 0.185)
    rect("li", x_pc - 0.085, bit_y - 0.165, x_pc + 0.085, bar_y + 0.165)
    square("mcon", x_pc, bit_y, 0.085)
    drains = []
    for index, span in enumerate(spans):
        x = centre(span)
        low, high = contact_column(x, y0, y0 + SWITCH_W)
        m_low, _ = metal1_column(x, low, high)
        if index % 2:
            via1(x, y0 + SWITCH_W / 2)
            drains.append(x)
        else:
            rect("met1", x - 0.115, m_low, x + 0.115, tap_y + 0.2)
    return spans[-1][1], drains


def tie(x, top, width, length, bit_y, drain_y, tap_y):
    """pfet from vdd to a bottom plate, channel downward from top; drain at x under the switch drain"""
    half = width / 2
    bottom = top - 2 * END - length
    rect("diff", x - half, bottom, x + half, top)
    rect("psdm", x - half - IMPLANT, bottom - IMPLANT, x + half + IMPLANT, top + IMPLANT)
    rect("poly", x - half - 0.13, bottom + END, x + half + 0.13, top - END)

    # gate contact beside the diffusion, li up to the band line
    x_pc = x + half + 0.35
    y_pc = snap(top - END - length / 2)
    rect("poly", x, y_pc - 0.165, x_pc + 0.165, y_pc + 0.165)
    square("licon", x_pc, y_pc, 0.085)
    square("npc", x_pc, y_pc, 0.185)
    rect("li", x_pc - 0.085, y_pc - 0.165, x_pc + 0.085, bit_y + 0.165)
    square("mcon", x_pc, bit_y, 0.085)

    y_drain = top - END / 2
    low, high = contact_column(x, top - END, top)
    metal1_column(x, low, high)
    via1(x, y_drain)
    rect("met2", x - 0.16, y_drain, x + 0.16, drain_y)
    low, high = contact_column(x, bottom, bottom + END)
    metal1_column(x, low, high)
    rect("met1", x - 0.115, tap_y + 0.2, x + 0.115, high)


def bank(x0, y_top, band_lines, y_levels, y_sw, tap_y, x_drop, tie_top, tie_tap):
    """four-bit binary MIM bank with its switches; returns the met4 landing"""
    capm_top = y_top - 0.14
    col = [x0, x0 + UNIT_PITCH, x0 + UNIT_PITCH + UNIT_CAP + PLATE_GAP + 0.28]
    rows = [capm_top - UNIT_CAP - index * UNIT_PITCH for index in range(4)]
    row4 = rows[3] - PLATE_GAP - 0.28 - UNIT_CAP

    # one via3 a unit: met4 over capm is counted again by the extraction
    for y in rows + [row4]:
        for x in col:
            mim(x, y, UNIT_CAP, UNIT_CAP, pitch=2 * UNIT_CAP)

    # bottom plates
    rect("met3", col[0] - 0.14, rows[3] - 0.14, col[1] + UNIT_CAP + 0.14, y_top)
    rect("met3", col[2] - 0.14, rows[3] - 0.14, col[2] + UNIT_CAP + 0.14, y_top)
    rect("met3", col[0] - 0.14, row4 - 0.14, col[1] + UNIT_CAP + 0.14, row4 + UNIT_CAP + 0.14)
    tab = row4 - 0.5
    rect("met3", col[2] - 0.14, tab, col[2] + UNIT_CAP + 0.14, row4 + UNIT_CAP + 0.14)

    # top plates joined by narrow links, since met4 over a bottom plate adds to the ring node
    link = 0.4
    y_link = rows[0] + UNIT_CAP / 2
    for x in col:
        rect("met4", x + UNIT_CAP / 2 - link / 2, row4 + UNIT_CAP / 2, x + UNIT_CAP / 2 + link / 2, y_link)
    rect("met4", min(col[0] + UNIT_CAP / 2, x_drop - 0.2), y_link - link / 2, max(col[2] + UNIT_CAP / 2, x_drop + 0.2), y_link + link / 2)

    # landing points of each bit on its plate
    gap_y = rows[3] + UNIT_CAP + CAPM_GAP / 2
    landing = {
        3: (col[0] + 0.3, gap_y),
        2: (col[2] + 0.3, gap_y),
        1: (col[0] + UNIT_CAP + CAPM_GAP / 2, row4 + UNIT_CAP / 2),
        0: (col[2] + UNIT_CAP - 0.3, tab + 0.165),
    }
    for x, y in landing.values():
        via2(x, y)

    # switches in one row under the bank, groups in the order 3 1 2 0
    x = x0 - 0.14
    ends = {}
    for bit in (3, 1, 2, 0):
        right, drains = switch_group(x, y_sw, 2 ** bit, band_lines[bit], tap_y)
        ends[bit] = drains
        x = right + DIFF_GAP
    rect("nsdm", x0 - 0.14 - IMPLANT, y_sw - IMPLANT, x - DIFF_GAP + IMPLANT, y_sw + SWITCH_W + IMPLANT)
    tap_row(x0 - 0.14, x - DIFF_GAP, tap_y, "p")

    # tie-high pfets below the band lines, each under its group's first drain
    for bit, drains in ends.items():
        tie(drains[0], tie_top, *TIES[bit], band_lines[bit], y_sw + SWITCH_W / 2, tie_tap)

    # drains joined on met2 and lifted to their plates
    strap, level1, level2, level0 = y_levels
    for bit, drains in ends.items():
        for d in drains:
            rect("met2", d - 0.16, y_sw + SWITCH_W / 2, d + 0.16, strap + 0.16)
        rect("met2", drains[0] - 0.16, strap - 0.16, drains[-1] + 0.16, strap + 0.16)
    lx, ly = landing[3]
    rect("met2", lx - 0.16, strap - 0.16, ends[3][0] + 0.16, strap + 0.16)
    rect("met2", lx - 0.16, strap - 0.16, lx + 0.16, ly + 0.16)
    route = {1: level1, 2: level2, 0: level0}
    for bit, level in route.items():
        lx, ly = landing[bit]
        start = ends[bit][0]
        rect("met2", start - 0.16, strap - 0.16, start + 0.16, level + 0.16)
        rect("met2", min(lx, start) - 0.16, level - 0.16, max(lx, start) + 0.16, level + 0.16)
        rect("met2", lx - 0.16, level - 0.16, lx + 0.16, ly + 0.16)
    return y_link


def main(path):
    nodes = ["r1", "r2", "r3"]
    taps = {"r1": "dum1", "r2": "dum2", "r3": "tap"}

    # slice pitch from the widest of its parts
    stage_width = stage_x_inv() + WELL + max(strip_width(INV_P_NF, INV_P_L), strip_width(INV_N_NF, INV_N_L))
    tap_width = 2 * WELL + 2 * END + TAP_MID + 2 * TAP_L
    switch_width = sum(strip_width(2 ** bit, SWITCH_L) for bit in range(4)) + 3 * DIFF_GAP
    bank_width = 2 * UNIT_PITCH + UNIT_CAP + 0.28 + 0.28 + PLATE_GAP
    pitch = snap(max(stage_width + tap_width + 2 * NWELL_GAP, switch_width + 0.65, bank_width + 0.3) + 0.05)

    bank_top = VSS_Y - RAIL / 2 - 0.8
    rows_height = 4 * UNIT_CAP + 3 * CAPM_GAP + 0.28 + PLATE_GAP + UNIT_CAP + 0.14 + 0.5
    tab_bottom = bank_top - rows_height
    level0 = tab_bottom - 0.5
    level2 = level0 - 0.6
    level1 = level2 - 0.6
    strap = level1 - 0.6
    switch_tap = strap - 0.3 - 0.41
    y_sw = switch_tap - 0.3 - SWITCH_W
    band_lines = {bit: y_sw - 0.2 - BAR - 0.35 - index * 0.5 for index, bit in enumerate((3, 2, 1, 0))}
    tie_top = band_lines[0] - 0.6 + END / 2
    tie_tap = tie_top - 2 * END - max(length for _, length in TIES) - 0.3 - 0.41

    inputs, node_pads, en_pads = [], [], []
    for index, node in enumerate(nodes):
        x0 = index * pitch
        previous = nodes[index - 1]
        stage_right, x_input = stage(x0, node, previous)
        tap_left, x_node, x_en = tap_copy(stage_right + NWELL_GAP, node, taps[node], x0 + pitch - 0.3)
        inputs.append(x_input)
        node_pads.append(x_node)
        en_pads.append(x_en)
        x_drop = snap((stage_right + tap_left) / 2)
        y_link = bank(x0 + 0.3, bank_top, band_lines, (strap, level1, level2, level0), y_sw, switch_tap, x_drop,
                      tie_top, tie_tap)
        via2(x_drop, TRACKS[node])
        via3(x_drop, TRACKS[node])
        rect("met4", x_drop - 0.2, y_link, x_drop + 0.2, TRACKS[node])

    # every ring track spans the same length, set by the longest, r3 from the last tap back to the first input
    core_right = 3 * pitch
    for node in nodes:
        y = TRACKS[node]
        rect("met2", inputs[0] - PAD / 2, y - TRACK_WIDTH / 2, node_pads[-1] + PAD / 2, y + TRACK_WIDTH / 2)
        label("met2", inputs[0], y, node)

    # rails and lines across the core
    for y in (VDD_Y, VDDR_Y, VSSR_Y, VSS_Y):
        rect("met2", 0.2, y - RAIL / 2, core_right, y + RAIL / 2)
    for y in (VBP_Y, VBN_Y):
        rect("met2", 0.2, y - 0.16, core_right - 0.2, y + 0.16)
    for bit, y in band_lines.items():
        rect("met1", 0.0, y - 0.15, core_right, y + 0.15)
    rect("met1", 0.0, switch_tap + 0.06, core_right, switch_tap + 0.35)

    # vdd taps under the tie-high pfets, fed from the vdd rail along the left edge
    tap_row(0.0, core_right, tie_tap, "n")
    rect("nwell", -WELL, tie_tap - WELL, core_right + WELL, tie_top + WELL)
    x_feed = -0.45
    rect("met1", x_feed - PAD / 2, tie_tap + 0.06, 0.3, tie_tap + 0.35)
    via1(x_feed, tie_tap + 0.205)
    rect("met2", x_feed - 0.16, tie_tap + 0.205, x_feed + 0.16, VDD_Y)
    rect("met2", x_feed - 0.16, VDD_Y - RAIL / 2, 0.2, VDD_Y + RAIL / 2)

    right = right_block(core_right, en_pads[0], band_lines, switch_tap)
    capacitors(right, core_right)
    for name, y in (("vdd", VDD_Y), ("vddr", VDDR_Y), ("vssr", VSSR_Y), ("vss", VSS_Y), ("vbp", VBP_Y), ("vbn", VBN_Y)):
        label("met2", 0.5, y, name)
    layout.write(path)


def right_block(core_right, en_start, band_lines, switch_tap):
    """output inverter, enable inverter and the head over the foot"""
    block_left = core_right + NWELL_GAP
    ntap = P0 + max(OUT_P_W, EN_P_W, HEAD_W / HEAD_NF) + 0.3
    ptap = -max(OUT_N_W, EN_N_W, FOOT_W / FOOT_NF) - 0.3 - 0.41

    def inverter(left, width_p, width_n, length):
        p, gate = strip(left, P0, width_p, "p", [length], [END, END])
        n, _ = strip(left, -width_n, width_n, "n", [length], [END, END])
        gate = gate[0]
        rect("poly", gate[0], -width_n - 0.13, gate[1], P0 + width_p + 0.13)
        for span, low_y, high_y, rail in ((p[0], P0, P0 + width_p, ntap + 0.2), (n[0], -width_n, 0, ptap + 0.2)):
            x = centre(span)
            low, high = contact_column(x, low_y, high_y)
            metal1_column(x, low, high)
            rect("met1", x - 0.115, min(low, rail), x + 0.115, max(high, rail))
        x_out = centre(p[1])
        drain_line(x_out, width_p, width_n)
        return gate, x_out, p[1][1]

    # output inverter on tap
    gate, x_ck, right = inverter(block_left + WELL, OUT_P_W, OUT_N_W, OUT_L)
    x_pc = gate_contact(gate, TAP_WIRE, -1)
    rect("met1", core_right - 0.4, TAP_WIRE - 0.115, x_pc, TAP_WIRE + 0.115)
    label("met1", x_ck, TRACKS["r2"], "ck")

    # enable inverter on en
    gate, x_enb, right = inverter(right + 0.8, EN_P_W, EN_N_W, EN_L)
    x_en = gate_contact(gate, EN_BUS_Y, -1)
    via1(x_en, EN_BUS_Y)
    via2(x_en, EN_Y)
    rect("met3", en_start, EN_Y - 0.2, x_en, EN_Y + 0.2)
    rect("met2", x_en - 0.16, EN_BUS_Y, x_en + 0.16, EN_Y)
    label("met3", en_start, EN_Y, "en")

    # head and foot
    left = right + 0.8
    gates, regions = fingers(HEAD_NF, HEAD_L)
    head_w = HEAD_W / HEAD_NF
    head, head_gates = strip(left, P0, head_w, "p", gates, regions)
    bar = P0 - 0.2 - BAR / 2
    rect("poly", head_gates[0][0], bar - BAR / 2, head_gates[-1][1], bar + BAR / 2)
    for gate_span in head_gates:
        rect("poly", gate_span[0], bar, gate_span[1], P0)
    x_pc = centre(head_gates[0])
    poly_contact(x_pc, bar)
    rect("met1", x_enb - 0.115, bar - 0.115, x_pc, bar + 0.115)
    for index, span in enumerate(head):
        x = centre(span)
        low, high = contact_column(x, P0, P0 + head_w)
        metal1_column(x, low, high)
        if index % 2:
            via1(x, P0 + head_w / 2)
            rect("met2", x - 0.16, P0 + head_w / 2, x + 0.16, VDDR_Y)
        else:
            rect("met1", x - 0.115, low, x + 0.115, ntap + 0.2)

    gates, regions = fingers(FOOT_NF, FOOT_L)
    foot_w = FOOT_W / FOOT_NF
    foot, foot_gates = strip(left, -foot_w, foot_w, "n", gates, regions)
    bar = 0.2 + BAR / 2
    rect("poly", foot_gates[0][0], bar - BAR / 2, foot_gates[-1][1], bar + BAR / 2)
    for gate_span in foot_gates:
        rect("poly", gate_span[0], 0, gate_span[1], bar)
    x_pc = centre(foot_gates[0])
    poly_contact(x_pc, bar)
    rect("met1", x_pc - 0.115, bar, x_pc + 0.115, EN_BUS_Y)
    via1(x_pc, EN_BUS_Y)
    for index, span in enumerate(foot):
        x = centre(span)
        low, high = contact_column(x, -foot_w, 0)
        metal1_column(x, low, high)
        if index % 2:
            via1(x, -foot_w / 2)
            rect("met2", x - 0.16, VSSR_Y, x + 0.16, -foot_w / 2)
        else:
            rect("met1", x - 0.115, ptap + 0.2, x + 0.115, high)
    right = max(head[-1][1], foot[-1][1])
    rect("met2", x_en, EN_BUS_Y - TRACK_WIDTH / 2, x_pc, EN_BUS_Y + TRACK_WIDTH / 2)

    # well, taps and their rails
    rect("nwell", block_left, P0 - WELL, right + WELL, ntap + 0.41 + WELL)
    tap_row(block_left + WELL, right, ntap, "n")
    tap_row(block_left + WELL, right, ptap, "p")
    x_rail = block_left + WELL + 0.315
    rect("met1", x_rail - 0.115, ntap, x_rail + 0.115, VDD_Y)
    via1(x_rail, VDD_Y)
    rect("met1", x_rail - 0.115, VSS_Y, x_rail + 0.115, ptap + 0.41)
    via1(x_rail, VSS_Y)

    # switch taps and band lines end here
    via1(x_rail, switch_tap + 0.205)
    rect("met1", core_right, switch_tap + 0.06, x_rail + 0.16, switch_tap + 0.35)
    rect("met2", x_rail - 0.16, switch_tap + 0.205, x_rail + 0.16, VSS_Y)
    for bit, y in band_lines.items():
        rect("met1", core_right, y - 0.15, right + WELL, y + 0.15)
        label("met1", right, y, "band%d" % bit)
    return right + WELL


def capacitors(block_right, core_right):
    """bias filters beside the core, rail decaps beyond them"""
    # the upper pair spans vbp to vdd and the lower pair vss to vbn, each with 0.5 um to spare
    side = min(FILTER_SIDE, DECAP_SIDE)
    low = max(VDD_Y - side - 0.25, VBN_Y + 1.25)
    high = min(VBP_Y - 1.25, VSS_Y + side + 0.25)
    assert low <= high, "capacitors too small to reach every rail they serve"
    y_mid = snap((low + high) / 2)
    filter_left = block_right + 3.0
    x_gap = filter_left + FILTER_SIDE + CAP_KEEP + 0.26
    decap_left = x_gap + CAP_KEEP + 0.26
    filt_p = (filter_left, y_mid + 0.75)
    filt_n = (filter_left, y_mid - 0.75 - FILTER_SIDE)
    decap_p = (decap_left, y_mid + 0.75)
    decap_n = (decap_left, y_mid - 0.75 - DECAP_SIDE)
    for x, y in (filt_p, filt_n):
        mim(x, y, FILTER_SIDE, FILTER_SIDE, 1.0)
        rect("met3", x - 0.64, y - 0.14, x + FILTER_SIDE + 0.14, y + FILTER_SIDE + 0.14)
    for x, y in (decap_p, decap_n):
        mim(x, y, DECAP_SIDE, DECAP_SIDE, 1.0)
    rect("met3", decap_left - 0.14, decap_n[1] - 0.14, decap_left + DECAP_SIDE + 0.64, decap_p[1] + DECAP_SIDE + 0.14)

    # bottom plates: vdd under vbp, vss under the rest
    for x, y in ((filter_left - 0.35, VDD_Y), (filter_left - 0.35, VSS_Y), (decap_left + DECAP_SIDE + 0.35, VSS_Y)):
        via2(x, y)
    rect("met2", 0.2, VDD_Y - RAIL / 2, filter_left - 0.35, VDD_Y + RAIL / 2)
    rect("met2", 0.2, VSS_Y - RAIL / 2, decap_left + DECAP_SIDE + 0.35, VSS_Y + RAIL / 2)

    # top plates
    for y in (VBP_Y, VBN_Y):
        x_via = filter_left - CAP_KEEP - 0.26
        via2(core_right - 0.5, y)
        rect("met3", core_right - 0.7, y - 0.2, x_via, y + 0.2)
        via3(x_via, y)
        rect("met4", x_via, y - 0.35, filter_left + 1.0, y + 0.35)
    for y in (VDDR_Y, VSSR_Y):
        rect("met2", 0.2, y - RAIL / 2, x_gap, y + RAIL / 2)
        via2(x_gap, y)
        via3(x_gap, y)
        rect("met4", x_gap, y - 0.35, decap_left + 1.0, y + 0.35)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: sapsyn_vco.py OUTPUT.gds [SCHEMATIC]")
    main(sys.argv[1])
