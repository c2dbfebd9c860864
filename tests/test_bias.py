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
@pytest.mark.parametrize("diode, copy", [
    ("xtcmd", "xtcmm"), ("xpoutd", "xpoutm"), ("xpoutrd", "xpoutrm"),
])
def test_one_to_one_mirrors_match(diode, copy):
    found = devices()
    assert model(found[diode]) == model(found[copy])
    assert sizes(found[diode]) == sizes(found[copy])


def test_sum_mirror_copies_six_times_at_one_length():
    found = devices()
    diode, copy = sizes(found["xsumd"]), sizes(found["xsumm"])
    assert diode["l"] == copy["l"]
    assert float(copy["w"]) / float(copy["nf"]) == float(diode["w"]) / float(diode["nf"])
    assert float(copy["w"]) == pytest.approx(6 * float(diode["w"]))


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
