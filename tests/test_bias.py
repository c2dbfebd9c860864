from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "spice" / "sapsyn_bias.spice"


def devices():
    found = {}
    for line in SOURCE.read_text().splitlines():
        words = line.split(" $ ")[0].split()
        if words and words[0].startswith("x"):
            found[words[0]] = words
    return found


def sizes(words):
    return {key: value for key, value in (word.split("=") for word in words if "=" in word)}


def model(words):
    return next(word for word in words if word.startswith("sky130_"))


# a diode and its copy must share model and size, so that the copy carries the diode's current
@pytest.mark.parametrize("diode, copy", [("xpoutd", "xpoutm"), ("xpoutrd", "xpoutrm")])
def test_one_to_one_mirrors_match(diode, copy):
    found = devices()
    assert model(found[diode]) == model(found[copy])
    assert sizes(found[diode]) == sizes(found[copy])


def finger(words):
    found = sizes(words)
    return model(words), found["l"], float(found["w"]) / float(found.get("nf", 1))


def fingers(words):
    return int(sizes(words).get("nf", 1))


# the shares into vbn scale with the vbn diode's fingers, so the starver currents stay put
@pytest.mark.parametrize("diode, copy, ratio", [("xsumd", "xsumm", 8), ("xtcmd", "xtcmm", 4 / 3)])
def test_mirrors_into_vbn_copy_in_whole_fingers(diode, copy, ratio):
    found = devices()
    assert finger(found[diode]) == finger(found[copy])
    assert fingers(found[copy]) / fingers(found[diode]) == pytest.approx(ratio)


# 1.75 reference copies a vbn diode finger keep the floor, and with it the gain and trim codes
def test_fixed_share_scales_with_the_vbn_diode():
    found = devices()
    fixed, unit = sizes(found["xfixed"]), sizes(found["xtcsrc"])
    assert fixed["l"] == unit["l"]
    assert float(fixed["w"]) / float(unit["w"]) == pytest.approx(1.75 * fingers(found["xvbnd"]))


def test_bias_diodes_are_starver_fingers():
    ring = (SOURCE.parent / "sapsyn_vco.spice").read_text().splitlines()
    starvers = {line.split()[0]: line.split(" $ ")[0].split() for line in ring if line.startswith("xstarve")}
    found = devices()
    assert finger(found["xvbnd"]) == finger(found["xvbnm"]) == finger(starvers["xstarven"])
    assert finger(found["xvbpd"]) == finger(starvers["xstarvep"])
    assert fingers(found["xvbpd"]) == fingers(found["xvbnm"]) < fingers(found["xvbnd"])


def test_temperature_resistor_pieces_are_identical():
    pieces = [sizes(words) for name, words in devices().items() if name.startswith("xtcr")]
    assert len(pieces) == 6 and all(piece == pieces[0] for piece in pieces)


@pytest.mark.parametrize("resistor, gates", [
    ("xcopyr", ("xcopybn", "xcopybp")), ("xtcfr", ("xtcbn", "xtcbp")), ("xtcmr", ("xtcmbn", "xtcmbp")),
])
def test_every_low_pass_has_its_start_up_bypass(resistor, gates):
    found = devices()
    ends = set(found[resistor][1:3])
    for gate in gates:
        assert {found[gate][1], found[gate][3]} == ends
    assert {found[gate][2] for gate in gates} == {"bypass", "bypassb"}
