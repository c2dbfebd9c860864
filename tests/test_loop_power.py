import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import loop_deck as deck  # noqa: E402
from loop_analysis import MeasureError  # noqa: E402

TOP = """* test top
.subckt sapsyn_pll vdd vss a
xpfd vdd vss a sapsyn_pfd
xcp vdd vss a sapsyn_cp
xlf a b vss sapsyn_lf
xbias vdd vss a sapsyn_bias
xvco vdd vss a sapsyn_vco
xmmd vdd vss a sapsyn_mmd
xretime vdd vss a sapsyn_retime
xoutbuf vdd vss a sapsyn_outbuf
.ends sapsyn_pll
"""


def write_whole_deck(folder, **options):
    logic = Path(folder) / "stand_in.vvp"
    logic.write_text("")
    netlist = Path(folder) / "cells.spice"
    netlist.write_text("X9 r1 xbank1_bottom0 sky130_fd_pr__cap_mim_m3_1 l=2.6 w=2.6\n")
    setup = deck.LoopSetup(band=2, trim=15, vctrl=0.94, vdd=1.8, stop=100e-9, **options)
    path, names = deck.loop_deck(folder, "header.spice", netlist, setup, logic)
    return path.read_text(), names


# metered top

def test_every_block_of_the_top_gets_its_own_meter(tmp_path):
    text = deck.metered_top(deck.PLL, tmp_path / "metered.spice").read_text()
    lines = text.splitlines()
    for instance, block in deck.METERED.items():
        line = next(line for line in lines if line.split()[:1] == [instance])
        assert line.split()[1] == f"vdd_{block}"
        assert f"rmeter_{block} vdd vdd_{block} {deck.SENSE_OHM}" in lines
    body = [line.split() for line in lines if line.startswith(("x", "c", "r", "m")) and "rmeter" not in line]
    assert not any("vdd" in words for words in body)
    assert lines[1] == deck.PLL.read_text().splitlines()[1]


@pytest.mark.parametrize("change, message", [
    (("xcp vdd vss a", "xcp vss vdd a"), "first pin"),
    (("xlf a b vss", "xlf a vdd vss"), "without a meter"),
    (("xretime vdd vss a sapsyn_retime\n", ""), "no instance"),
])
def test_a_top_that_cannot_be_metered_fails(tmp_path, change, message):
    source = tmp_path / "top.spice"
    source.write_text(TOP.replace(*change))
    with pytest.raises(ValueError, match=message):
        deck.metered_top(source, tmp_path / "metered.spice")


def test_the_v_to_i_branches_are_pfets_from_vdd_in_the_bias():
    lines = (ROOT / "spice" / "sapsyn_bias.spice").read_text().splitlines()
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    for name in deck.VTOI_DEVICES:
        words = devices[name]
        assert words[3] == "vdd" and words[4] == "vdd" and words[5] == deck.VTOI_MODEL


# deck

def test_whole_run_from_a_state_writes_every_meter_and_starts_it_at_vdd(tmp_path):
    text, names = write_whole_deck(tmp_path, start_state={"xpll.xbias.vbn": "0.7"})
    assert f".include {tmp_path / 'sapsyn_pll_metered.spice'}" in text
    for block in deck.METERED.values():
        assert f"v(xpll.vdd_{block})=1.8000" in text
        assert f"v(xpll.vdd_{block})" in text.split("wrdata")[1]
        assert f"rail_{block}" in names
    for device in deck.VTOI_DEVICES:
        assert f"@m.xpll.xbias.{device}.m{deck.VTOI_MODEL}[id]" in text.split("wrdata")[1]
    assert len(names) == len(text.split("wrdata")[1].splitlines()[0].split()) - 1


def test_mixed_runs_have_no_meters(tmp_path):
    text, names = write_whole_deck(tmp_path, transistor=("pfd", "cp", "lf", "bias"))
    assert "rmeter" not in text and not any(name.startswith(("rail_", "vtoi_")) for name in names)


# block powers

def columns_with(currents, vtoi=(1e-4, 5e-5, 0, 0, 0, 0, 0, 0)):
    time = np.linspace(0, 1e-6, 101)
    columns = {"time": time, "vdda": np.full(time.size, 1.8)}
    for block in deck.METERED.values():
        columns[f"rail_{block}"] = 1.8 - np.full(time.size, currents[block]) * deck.SENSE_OHM
    for device, current in zip(deck.VTOI_DEVICES, vtoi):
        columns[f"vtoi_{device}"] = np.full(time.size, current)
    return columns


CURRENTS = {"oscillator": 1.5e-3, "divider": 0.5e-3, "retime": 0.1e-3, "output": 0.4e-3, "pump": 0.2e-3,
            "bias": 0.3e-3, "detector": 0.05e-3}


def power_of(columns):
    return lambda current: loop.average_power(columns["time"], current, 1.8, 0, 1e-6) * 1e3


def test_block_powers_split_the_v_to_i_from_the_bias():
    columns = columns_with(CURRENTS)
    total = 1.8 * sum(CURRENTS.values()) * 1e3
    powers = loop.block_powers(columns, power_of(columns), total)
    assert powers["oscillator"] == pytest.approx(2.7)
    assert powers["vtoi"] == pytest.approx(0.27)
    assert powers["bias"] == pytest.approx(1.8 * 0.15)
    assert powers["divider"] == pytest.approx(0.9) and powers["output"] == pytest.approx(0.72)
    assert sum(powers.values()) == pytest.approx(total)


@pytest.mark.parametrize("total", [2 * 1.8 * sum(CURRENTS.values()) * 1e3, float("nan")])
def test_block_powers_that_miss_the_supply_fail(total):
    columns = columns_with(CURRENTS)
    with pytest.raises(MeasureError, match="against the supply"):
        loop.block_powers(columns, power_of(columns), total)


def test_a_block_that_returns_current_fails():
    currents = dict(CURRENTS, retime=-0.1e-3)
    columns = columns_with(currents)
    with pytest.raises(MeasureError, match="no power"):
        loop.block_powers(columns, power_of(columns), 1.8 * sum(currents.values()) * 1e3)


def test_powers_are_reported_in_budget_order():
    printed = []
    loop.report_powers({block: float(index) for index, block in enumerate(loop.POWER_ORDER)},
                       lambda name, value: printed.append((name, value)))
    assert printed[0] == ("power_oscillator_mw", 0.0) and printed[1] == ("power_vtoi_mw", 1.0)
    assert [name for name, _ in printed] == [f"power_{block}_mw" for block in loop.POWER_ORDER]
