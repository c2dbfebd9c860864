import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise  # noqa: E402
from loop_deck import SimulationError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.0


def sinusoid_table(dc=0.1, amplitude=0.5, count=30, seed=3):
    rng = np.random.default_rng(seed)
    phases = np.mod((np.arange(count) + rng.uniform(-0.3, 0.3, count)) / count, 1.0)
    return phases, dc + amplitude * np.sin(2 * np.pi * phases)


# impulse sensitivity

def test_sinusoidal_isf_gives_rms_and_dc():
    phases, gamma = sinusoid_table()
    charge, qmax = 2e-15, 80e-15
    rms, dc = noise.isf_figures(phases, noise.isf(phases, gamma * charge / qmax, charge, qmax))
    assert rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.5 ** 2 / 2), rel=0.01)
    assert dc == pytest.approx(0.1, rel=0.02)


def test_negative_dc_keeps_its_sign():
    phases, gamma = sinusoid_table(dc=-0.1)
    _, dc = noise.isf_figures(phases, gamma)
    assert dc == pytest.approx(-0.1, rel=0.02)


def test_isf_scales_shift_by_qmax_over_charge():
    gamma = noise.isf([0.1, 0.5], [0.02, -0.01], charge=2e-15, qmax=100e-15)
    assert gamma == pytest.approx([1.0, -0.5])
    with pytest.raises(MeasureError):
        noise.isf([0.1], [0.02], charge=0.0, qmax=100e-15)


def test_isf_interpolates_across_the_wrap():
    phases = np.arange(20) / 20 + 0.02
    gamma = np.where(np.arange(20) == 19, 1.0, 0.0)
    gamma[0] = 3.0
    value = noise.isf_at(phases, gamma, np.array([0.0, 0.02, 0.97]))
    assert value == pytest.approx([2.2, 3.0, 1.0])


@pytest.mark.parametrize("change", ["short", "long", "nan", "outside", "duplicate", "gap"])
def test_garbled_or_short_table_fails(change):
    phases, gamma = sinusoid_table()
    if change == "short":
        phases, gamma = phases[:19], gamma[:19]
    elif change == "long":
        phases, gamma = np.linspace(0, 1, 51, endpoint=False), np.zeros(51)
    elif change == "nan":
        gamma[4] = np.nan
    elif change == "outside":
        phases[2] = 1.0
    elif change == "duplicate":
        phases[3] = phases[4]
    else:
        phases = np.linspace(0, 0.8, 30)
    with pytest.raises(MeasureError):
        noise.isf_figures(phases, gamma)


def test_delay_steps_recover_each_kick_under_drift():
    period = 1e-9
    reference = np.arange(400) * period / 2
    kicks = period * (10 + 6 * np.arange(25) + 0.3)
    steps = 1e-12 * np.sin(np.arange(25))
    drifts = 0.02e-12 * np.cos(np.arange(25))
    delay = np.zeros_like(reference)
    for kick, step, drift in zip(kicks, steps, drifts):
        later = reference > kick + period
        delay[later] += step + drift * (reference[later] - kick) / period
    before, measured = noise.delay_steps(reference, reference + delay, kicks, period, 3)
    assert measured == pytest.approx(steps, abs=1e-18)
    assert before[0] == pytest.approx(0.0, abs=1e-18)
    expected = sum(step + drift * (kicks[5] - kick) / period for kick, step, drift in zip(kicks[:5], steps, drifts))
    assert before[5] == pytest.approx(expected, abs=1e-18)


def test_delay_steps_reject_unpaired_edges():
    period = 1e-9
    reference = np.arange(100) * period / 2
    with pytest.raises(MeasureError):
        noise.delay_steps(reference, reference[:-1], [10e-9], period)
    with pytest.raises(MeasureError):
        noise.delay_steps(reference, reference + period / 2, [10e-9], period)


def test_later_edge_is_a_phase_lag():
    assert noise.phase_shifts([1e-12, -2e-12], 1e-9) == pytest.approx([-2e-3 * np.pi, 4e-3 * np.pi])


def test_kick_phase_follows_the_kicked_copy():
    rises = np.arange(50) * 1e-9
    phases = noise.kick_phases([10.25e-9, 20.5e-9], rises, 1e-9, [0.0, 0.1e-9])
    assert phases == pytest.approx([0.25, 0.4])


def test_kick_source_carries_the_charge():
    line = noise.kick_source([1e-9, 2e-9], charge=3e-15)
    values = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(6e-15, rel=1e-6)


# phase noise

def test_hajimiri_matches_leeson_for_an_lc_tank():
    resistance, capacitance, amplitude, centre, offset = 1e3, 1e-12, 1.0, 1e9, 1e6
    kt = BOLTZMANN * KELVIN
    power = amplitude ** 2 / (2 * resistance)
    quality = 2 * np.pi * centre * resistance * capacitance
    leeson = 10 * math.log10(2 * kt / power * (centre / (2 * quality * offset)) ** 2)
    hajimiri = noise.hajimiri_dbc(1 / math.sqrt(2), capacitance * amplitude, 4 * kt / resistance, offset)
    assert hajimiri == pytest.approx(leeson, abs=0.1)


def test_hajimiri_scales_with_noise_and_sources():
    base = noise.hajimiri_dbc(0.5, 1e-13, 1e-23, 1e6)
    assert noise.hajimiri_dbc(0.5, 1e-13, 2e-23, 1e6) - base == pytest.approx(3.0103, abs=1e-3)
    assert noise.hajimiri_dbc(0.5, 1e-13, 1e-23, 1e6, sources=3) - base == pytest.approx(4.7712, abs=1e-3)
    assert noise.hajimiri_dbc(0.5, 1e-13, 1e-23, 2e6) - base == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        noise.hajimiri_dbc(0.5, 1e-13, -1e-23, 1e6)


def test_stationary_source_reduces_to_hajimiri():
    points = np.arange(400) / 400
    qmax, white, device_corner = 1e-13, 1e-23, 1e8
    gamma = 0.05 + 0.6 * np.sin(2 * np.pi * points)
    rms = math.sqrt(0.05 ** 2 + 0.6 ** 2 / 2)
    white_sum, flicker_sum = noise.cyclostationary(gamma / qmax, {"m1": np.full(400, white)},
                                                   {"m1": np.full(400, white * device_corner / noise.OFFSET)})
    total, corner = noise.ring_phase_noise(white_sum, flicker_sum, stages=1)
    assert corner == pytest.approx(device_corner * (0.05 / rms) ** 2, rel=1e-3)
    expected = noise.hajimiri_dbc(rms, qmax, white, noise.OFFSET) + 10 * math.log10(1 + corner / noise.OFFSET)
    assert total == pytest.approx(expected, abs=0.01)


def test_flicker_of_devices_on_opposite_halves_does_not_cancel():
    points = np.arange(1000) / 1000
    gamma = np.sin(2 * np.pi * points)
    first = np.where(points < 0.5, 1.0, 0.0)
    white = {"n": first, "p": 1 - first}
    _, flicker_sum = noise.cyclostationary(gamma, white, {"n": first, "p": 1 - first})
    assert flicker_sum == pytest.approx(2 / np.pi ** 2, rel=1e-3)
    _, lumped = noise.cyclostationary(gamma, {"np": np.ones(1000)}, {"np": np.ones(1000)})
    assert lumped < 1e-6


def test_cyclostationary_rejects_mismatched_devices():
    with pytest.raises(MeasureError):
        noise.cyclostationary(np.ones(4), {"a": np.ones(4)}, {"b": np.ones(4)})
    with pytest.raises(MeasureError):
        noise.cyclostationary(np.ones(4), {"a": np.ones(3)}, {"a": np.ones(3)})


def test_pump_noise_scales_with_on_fraction():
    in2, corner = noise.pump_in_lock(1e-22, 1e-22 * 1e5, 0.2e-9, 20e-9)
    assert in2 == pytest.approx(1e-24)
    assert corner == pytest.approx(1e3)
    with pytest.raises(MeasureError):
        noise.pump_in_lock(1e-22, 1e-17, 30e-9, 20e-9)


# flicker slope and the ring's slopes

@pytest.mark.parametrize("exponent", [1.0, 0.89, 0.75])
def test_flicker_exponent_from_two_offsets(exponent):
    low, high = (1e-20 / offset ** exponent for offset in noise.FLICKER_OFFSETS)
    assert noise.flicker_exponent(low, high) == pytest.approx(exponent, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.flicker_exponent(0.0, high)


def test_edges_give_each_window_its_frequency():
    periods = [1.0e-9, 0.96e-9, 1.05e-9]
    rises, start = [], 0.0
    for period in periods:
        rises += list(start + period * np.arange(12))
        start += 12 * period
    windows = [(0.0, 12e-9), (12e-9 + 1e-12, 23.5e-9), (23.6e-9, start)]
    frequencies = noise.segment_frequencies(rises, windows)
    assert frequencies == pytest.approx([1 / period for period in periods], rel=1e-9)
    with pytest.raises(MeasureError):
        noise.segment_frequencies(rises, [(0.0, 2.5e-9)])


def test_gate_slopes_keep_their_signs_and_steps():
    kn, kp, centre = 2.25e9, -1.20e9, 1.2e9
    vbn = np.array([0.70, 0.66, 0.68, 0.68])
    vbp = np.array([0.90, 0.90, 0.92, 0.88])
    frequencies = centre + kn * (vbn - 0.68) + kp * (vbp - 0.90)
    assert noise.gate_slopes(frequencies, vbn, vbp) == pytest.approx((kn, kp), rel=1e-9)
    # a step of twice the size that was asked for still gives the slope, since the levels are read back
    wide = 0.68 + 2 * (vbn - 0.68)
    assert noise.gate_slopes(centre + kn * (wide - 0.68) + kp * (vbp - 0.90), wide, vbp)[0] == pytest.approx(kn)
    with pytest.raises(MeasureError):
        noise.gate_slopes(centre - kn * (vbn - 0.68) + kp * (vbp - 0.90), vbn, vbp)
    with pytest.raises(MeasureError):
        noise.gate_slopes(frequencies, vbn[::-1], vbp)


@pytest.mark.parametrize("device, line", [
    ("xvbnd", "bias_diodes"), ("xvbnm", "bias_diodes"), ("xvbpd", "bias_diodes"), ("xvin", "tuning_core"),
    ("xvinr", "tuning_core"), ("xpin1", "tuning_core"), ("xpr2", "tuning_core"), ("xpoutm", "tuning_core"),
    ("xsumd", "tuning_core"), ("xfixed", "fixed_share"), ("xtcf", "fixed_share"), ("xidiode", "fixed_share"),
    ("xbetan1", "fixed_share"), ("xptail", "fixed_share"), ("xpass", "fixed_share")])
def test_devices_of_the_bias_fall_in_their_budget_lines(device, line):
    assert noise.budget_line(device) == line


def test_bias_devices_are_read_from_their_vector_names():
    assert noise.bias_device("onoise.m.xbias.xvbnd.msky130_fd_pr__nfet_01v8") == "xvbnd"
    assert noise.bias_device("onoise_r.xbias.xrset1.x0.rbody") == "xrset1"
    assert noise.bias_device("onoise.m.xvco.x3.msky130_fd_pr__pfet_01v8") is None
    assert noise.bias_device("onoise.m.xbhigh.x0.msky130_fd_pr__nfet_01v8") is None


# known answers through ngspice: a resistor of known flicker slope, and two sources with known transfers

KNOWN_DECK = """* two known sources on vbn and vbp
.model flick r (kf=1e-12 af=2 ef={exponent})
.subckt resistor a b value=1k
r0 a b {{value}}
.ends
.subckt flicker a b
r0 a b 10k flick
.ends
.subckt sapsyn_bias vctrl vbn vbp
* vctrl drives 10 uA/V into vbn, without noise
gin 0 vbn vctrl 0 1e-5
* the vbn diode: 10 k on vbn with a pole at 100 kHz
xvbnd vbn 0 resistor value=10k
cfilter vbn 0 159.155p
* its copy puts half of vbn, inverted, on vbp, without noise of its own
ecopy vbp fixed vbn 0 -0.5
* a fixed share of 40 k on vbp alone
xfixed fixed 0 resistor value=40k
* a tuning-core device of known flicker slope on a node of its own
xsumd quiet 0 flicker
iquiet 0 quiet dc 10u
.ends
vctrl vctrl 0 dc 0 ac 1
xbias vctrl vbn vbp sapsyn_bias
{source}
.control
set wr_singlescale
set wr_vecnames
noise {analysis}
setplot noise1
wrdata vtoi.txt all
destroy all
noise v(xbias.quiet) vctrl lin 2 {low} {high} 1
setplot noise1
wrdata flicker.txt all
.endc
.end
"""


def run_known_deck(folder, slopes, exponent=0.89):
    deck = folder / "known.sp"
    deck.write_text(KNOWN_DECK.format(exponent=exponent, source=noise.frequency_source(slopes),
                                      analysis=noise.vtoi_analysis("vctrl"), low=noise.FLICKER_OFFSETS[0],
                                      high=noise.FLICKER_OFFSETS[1]))
    noise.write_spiceinit(folder)
    noise.run_ngspice(deck)
    return noise.read_table(folder / "vtoi.txt"), noise.read_table(folder / "flicker.txt")


def test_two_paths_add_with_the_ring_slopes_and_their_signs(tmp_path):
    kn, kp = 2.25e9, -1.20e9
    table, _ = run_known_deck(tmp_path, (kn, kp))
    offsets, total, lines, gain = noise.vtoi_lines([table])
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    pole = 1 / (1 + (offsets / 1e5) ** 2)
    # the diode reaches vbn directly and vbp through its inverting copy, so its paths add
    assert lines["bias_diodes"] == pytest.approx((kn - 0.5 * kp) ** 2 * four_kt * 10e3 * pole, rel=2e-3)
    assert lines["fixed_share"] == pytest.approx(kp ** 2 * four_kt * 40e3 * np.ones_like(offsets), rel=2e-3)
    assert total == pytest.approx(sum(lines.values()), rel=2e-3)
    assert np.all(lines["tuning_core"] == 0)
    # pooled by their squares, or with the vbp slope's sign lost, the diode's line would read otherwise
    assert lines["bias_diodes"][0] / (four_kt * 10e3) > 1.4 * (kn ** 2 + (0.5 * kp) ** 2)
    swapped, _ = run_known_deck(tmp_path, (kn, -kp))
    assert noise.vtoi_lines([swapped])[2]["bias_diodes"][0] < 0.4 * lines["bias_diodes"][0]
    assert gain == pytest.approx((kn - 0.5 * kp) * 0.1, rel=2e-3)


def test_a_source_of_known_flicker_slope_reads_its_exponent(tmp_path):
    _, flicker = run_known_deck(tmp_path, (2.25e9, -1.20e9), exponent=0.89)
    devices = noise.device_noise(flicker)
    (name,) = [name for name in devices if noise.bias_device(name) == "xsumd"]
    slow = devices[name][1]
    assert noise.flicker_exponent(*slow) == pytest.approx(0.89, rel=1e-6)


def test_a_device_missed_by_the_lines_fails():
    values, mos, resistor = table()
    del values[resistor + "_1overf"]
    with pytest.raises(MeasureError):
        noise.vtoi_lines([values])


# noise tables

def table():
    mos = "onoise.m.xvco.xstage1.xinvn.msky130_fd_pr__nfet_01v8"
    resistor = "onoise_r.xbias.xbetar.x0.rbody"
    entries = {mos: [4e-12, 3e-12], mos + ".1overf": [3e-12, 1e-12], mos + ".id": [2.6e-12, 2.8e-12],
               resistor: [2e-12, 1e-12], resistor + "_1overf": [1e-12, 0.0], resistor + "_thermal": [1.7e-12, 1e-12]}
    entries["onoise_spectrum"] = [math.sqrt(4e-12 ** 2 + 2e-12 ** 2), math.sqrt(3e-12 ** 2 + 1e-12 ** 2)]
    entries["frequency"] = [1e6, 1e9]
    return {name: np.array(values) for name, values in entries.items()}, mos, resistor


def test_device_noise_splits_totals_and_flicker():
    values, mos, resistor = table()
    devices = noise.device_noise(values)
    assert set(devices) == {mos, resistor}
    total, flicker = devices[mos]
    assert total == pytest.approx([16e-24, 9e-24])
    assert flicker == pytest.approx([9e-24, 1e-24])
    assert noise.instance(mos) == "xvco"
    assert noise.instance(resistor) == "xbias"


def test_device_noise_fails_on_a_missed_source():
    values, mos, _ = table()
    del values[mos + ".1overf"]
    with pytest.raises(MeasureError):
        noise.device_noise(values)
    values, _, _ = table()
    del values["onoise_spectrum"]
    with pytest.raises(MeasureError):
        noise.device_noise(values)


def test_read_table(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" frequency onoise_spectrum\n 1e6 2e-12\n 1e9 1e-12\n")
    values = noise.read_table(path)
    assert values["onoise_spectrum"] == pytest.approx([2e-12, 1e-12])
    path.write_text(" frequency onoise_spectrum\n 1e6 2e-12 5\n")
    with pytest.raises(SimulationError):
        noise.read_table(path)
    with pytest.raises(SimulationError):
        noise.read_table(tmp_path / "missing.txt")


@pytest.mark.parametrize("band, trim, vctrl", [(16, 17, 0.9), (-1, 17, 0.9), (2, 32, 0.9), (2, 17, 1.9)])
def test_measure_rejects_controls_out_of_range(tmp_path, band, trim, vctrl):
    with pytest.raises(MeasureError):
        noise.measure(tmp_path, "nokit.spice", "cells.spice", 1.8, band, vctrl, 1.2e9, trim)
    assert not (tmp_path / "noise").exists()


def test_kicked_copies_share_the_kicks_over_the_whole_cycle(monkeypatch, tmp_path):
    period = 1e-9
    seen = []

    def one_run(folder, header, netlist, vdd, band, vctrl, run_period, kick_times, read_cycles, charge):
        seen.append(kick_times)
        phases = np.mod(np.concatenate(kick_times) / run_period, 1.0)
        return dict(period=run_period, phases=phases, shifts=np.sin(2 * np.pi * phases), jumps=np.full(phases.size, 0.01),
                    swing=1.6, cycle=np.arange(4) / 4, waveform=np.zeros((4, 3)))

    monkeypatch.setattr(noise, "isf_part", one_run)
    ring = noise.ring_isf(tmp_path, "header.spice", "cells.spice", 1.8, 2, 0.9, 1 / period, kicks=20, copies=2)
    assert len(seen) == 1 and [times.size for times in seen[0]] == [10, 10]
    assert np.sort(ring["phases"]) == pytest.approx(np.arange(20) / 20)
    assert ring["capacitance"] == pytest.approx(noise.KICK_CHARGE / 0.01)
    assert np.diff(seen[0][1]) == pytest.approx(np.full(9, (noise.KICK_SPACING + 2 / 20) * period))
    assert seen[0][1] - seen[0][0] == pytest.approx(np.full(10, period / 20))


def test_bias_point_deck_holds_only_its_share_of_the_points(tmp_path):
    waveform = np.linspace(0.1, 1.7, 24 * 3).reshape(24, 3)
    path = noise.bias_point_deck(tmp_path, "header.spice", "cells.spice", 1.8, 2, 0.9, 1.2e9, waveform,
                                 (2.6e9, -1.0e9), [12, 13])
    text = path.read_text()
    assert "wrdata point12.txt" in text and "wrdata flicker13.txt" in text and "wrdata vtoi12.txt" in text
    assert "point11.txt" not in text and "point14.txt" not in text and "vtoi0.txt" not in text
    assert f"alter vhold1 dc = {waveform[12][0]:.6f}" in text


def test_isf_deck_gives_every_kicked_copy_its_own_bias_and_kicks(tmp_path):
    kicks = [np.array([1e-9, 5e-9]), np.array([1.5e-9, 5.5e-9])]
    path, names = noise.isf_deck(tmp_path, "header.spice", "cells.spice", 1.8, 2, 0.9, 1e-9, kicks, 8e-9)
    text = path.read_text()
    for suffix in ("r", "k0", "k1"):
        assert f"xbias{suffix} vdda" in text and f"xvco{suffix} vdda" in text
    assert "ikickk0 0 xvcok0.r1" in text and "ikickk1 0 xvcok1.r1" in text and "ikickr" not in text
    assert names == ["ckr", "ckk0", "ckk1", "ref_r1", "ref_r2", "ref_r3", "k0_r1", "k1_r1"]


@pytest.mark.parametrize("on_time", [0.0, 20e-9])
def test_noise_entry_rejects_an_on_time_out_of_range(tmp_path, on_time):
    part = {"folder": tmp_path, "band": 2, "freq_hz": 1.2e9, "l_1mhz_dbc_hz": -95.0, "flicker_corner_hz": 2e6,
            "vn2_v2_hz": 1e-14, "vtoi_corner_hz": 4e6, "pump_white": 3e-23, "pump_flicker_k": 5e-18, "details": {}}
    with pytest.raises(MeasureError):
        noise.noise_entry(part, on_time)
    assert not (tmp_path / "noise.json").exists()


def test_kicks_are_placed_again_from_the_measured_period(monkeypatch, tmp_path):
    true_period = 1e-9 * 1.0042
    periods = []

    def one_run(folder, header, netlist, vdd, band, vctrl, run_period, kick_times, read_cycles, charge):
        periods.append(run_period)
        phases = np.mod(np.concatenate(kick_times) / true_period, 1.0)
        return dict(period=true_period, phases=phases, shifts=np.sin(2 * np.pi * phases),
                    jumps=np.full(phases.size, 0.01), swing=1.6, cycle=np.arange(4) / 4, waveform=np.zeros((4, 3)))

    monkeypatch.setattr(noise, "isf_part", one_run)
    ring = noise.ring_isf(tmp_path, "header.spice", "cells.spice", 1.71, 0, 0.9, 1e9, kicks=20, copies=2)
    assert periods == [pytest.approx(1e-9), pytest.approx(true_period)]
    assert noise.largest_gap(ring["phases"]) == pytest.approx(1 / 20)


def test_largest_gap_of_a_kick_table():
    assert noise.largest_gap([0.0, 0.25, 0.5, 0.75]) == pytest.approx(0.25)
    assert noise.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert noise.largest_gap([0.3, 0.3, 0.6]) == 0.0
