import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import outbuf  # noqa: E402
from outbuf import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 1e-9
STEP = 1e-12
STEADY = 24
TOGGLES = 24
DELAY = 0.3e-9
HOLD = 2e-9


def wave(time, edges, start_high, rise=60e-12, fall=60e-12):
    """A rail-to-rail signal whose edges are linear ramps centred on the given times, alternating from start_high."""
    points = [(time[0], VDD if start_high else 0.0)]
    level = start_high
    for at in edges:
        ramp = fall if level else rise
        points += [(at - ramp / 2, VDD if level else 0.0), (at + ramp / 2, 0.0 if level else VDD)]
        level = not level
    points.append((time[-1], VDD if level else 0.0))
    x, y = zip(*points)
    return np.interp(time, x, y)


def enable_edges():
    """en falls after the steady run, then toggles every four periods at a phase that walks by 1/24 of a period;
    the first fall lands exactly on a rising input edge."""
    return [(STEADY + 4 * index) * PERIOD + (index // 2) * PERIOD / TOGGLES for index in range(2 * TOGGLES)]


def enabled(edges, at):
    return sum(1 for edge in edges if edge <= at) % 2 == 0


def trace(gate="flop", high=0.5, rise=60e-12, fall=60e-12):
    """A buffer whose enable is taken on the falling input edge, a plain and gate, or no gate at all."""
    cycles = STEADY + 8 * TOGGLES + 4
    time = np.arange(0.0, cycles * PERIOD, STEP)
    clock_rises = [k * PERIOD for k in range(1, cycles)]
    clock = wave(time, [t for rise_at in clock_rises for t in (rise_at, rise_at + PERIOD / 2)], False)
    en = enable_edges()
    enable = wave(time, en, True)
    if gate == "and":
        output = np.roll(VDD * ((clock > VDD / 2) & (enable > VDD / 2)), int(round(DELAY / STEP)))
    else:
        running = [rise_at for rise_at in clock_rises if gate == "none" or enabled(en, rise_at - PERIOD / 2)]
        output = wave(time, [t + DELAY for rise_at in running for t in (rise_at, rise_at + high * PERIOD)], False,
                      rise, fall)
    live = wave(time, [t + (HOLD if index % 2 == 0 else 0.0) for index, t in enumerate(en)], True)
    return {"time": time, "v(ck)": clock, "v(en)": enable, "v(clk_out)": output,
            "i(vbuffer)": np.full(time.size, -1e-3), "v(xdut.live)": live}


@pytest.fixture(scope="module")
def flop_trace():
    return trace()


# figures of a clean gated clock

def test_gated_clock_known(flop_trace):
    figures = outbuf.analyse(flop_trace, VDD)
    assert figures["pulse_min_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["gating_misses"] == 0
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["edge_pct"] == pytest.approx(0.8 * 6.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["delay_ps"] == pytest.approx(300.0, abs=1.0)
    assert figures["hold_ns"] == pytest.approx(HOLD * 1e9, abs=0.01)
    assert figures["en_edges"] == 2 * TOGGLES
    assert figures["en_edge_offset_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["input_ghz"] == pytest.approx(1.0)


@pytest.mark.parametrize("high", [0.4, 0.6])
def test_duty_known(high):
    figures = outbuf.analyse(trace(high=high), VDD)
    assert figures["duty_pct"] == pytest.approx(100 * high, abs=0.1)
    assert figures["pulse_min_pct"] == pytest.approx(100 * min(high, 1 - high), abs=0.1)


@pytest.mark.parametrize("rise, fall", [(60e-12, 90e-12), (90e-12, 60e-12)])
def test_slower_edge_in_either_direction(rise, fall):
    figures = outbuf.analyse(trace(rise=rise, fall=fall), VDD)
    assert figures["edge_pct"] == pytest.approx(0.8 * 9.0, abs=0.1)


# runts and a clock that never stops

def test_plain_gate_gives_runts():
    figures = outbuf.analyse(trace(gate="and"), VDD)
    assert figures["pulse_min_pct"] < 10
    assert figures["gating_misses"] == 0


def test_clock_that_never_stops_misses():
    figures = outbuf.analyse(trace(gate="none"), VDD)
    assert figures["gating_misses"] == TOGGLES


def test_late_start_misses():
    rises = np.arange(40) * PERIOD
    en_rises = np.array([10.2 * PERIOD])
    en_falls = np.array([5.2 * PERIOD, 30.2 * PERIOD])
    running = rises[(rises < 5 * PERIOD) | ((rises > 13.5 * PERIOD) & (rises < 31 * PERIOD))]
    assert outbuf.gating_misses(en_rises, en_falls, running, PERIOD, 0.0, 40 * PERIOD) == 1
    running = rises[(rises < 5 * PERIOD) | ((rises > 11.5 * PERIOD) & (rises < 31 * PERIOD))]
    assert outbuf.gating_misses(en_rises, en_falls, running, PERIOD, 0.0, 40 * PERIOD) == 0


def test_short_en_window_is_left_to_the_pulse_figure():
    rises = np.arange(40) * PERIOD
    en_rises = np.array([10.2 * PERIOD, 20.2 * PERIOD])
    en_falls = np.array([5.2 * PERIOD, 12.0 * PERIOD, 30.2 * PERIOD])
    running = rises[(rises < 5 * PERIOD) | ((rises > 21.5 * PERIOD) & (rises < 31 * PERIOD))]
    assert outbuf.gating_misses(en_rises, en_falls, running, PERIOD, 0.0, 40 * PERIOD) == 0


def test_live_that_never_falls_fails(flop_trace):
    columns = dict(flop_trace)
    columns["v(xdut.live)"] = np.full(columns["time"].size, VDD)
    with pytest.raises(MeasureError, match="live never fell"):
        outbuf.analyse(columns, VDD)


def test_two_rising_edges_in_a_row_fail():
    with pytest.raises(MeasureError, match="same direction"):
        outbuf.pulses(np.array([1.0, 2.0]), np.array([2.5]))


# bad input

def test_too_few_en_edges_fail(flop_trace):
    columns = dict(flop_trace)
    columns["v(en)"] = np.full(columns["time"].size, VDD)
    with pytest.raises(MeasureError, match="en changed 0 times"):
        outbuf.analyse(columns, VDD)


def write_trace(path, columns):
    names = ["time"] + outbuf.COLUMNS
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data[::4], fmt="%.9e")


def test_main_prints_figures(tmp_path, monkeypatch, capsys, flop_trace):
    write_trace(tmp_path / outbuf.TRACE, flop_trace)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert outbuf.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["gating_misses"] == "0"
    assert float(printed["pulse_min_pct"]) == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("text", [None, "time v(ck) v(en) v(clk_out) i(vbuffer) v(xdut.live)\n1 2 three 4 5 6\n"
                                        "6 7 8 9 10 11\n",
                                  "time v(ck)\n0 0\n1 1\n"])
def test_main_fails_on_a_missing_or_garbled_trace(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / outbuf.TRACE).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert outbuf.main() == 1


def test_main_needs_the_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert outbuf.main() == 2
