import numpy as np
import pytest

from model.fit import load
from model.plant import Plant, PlantError

FIT = load("tests/cases/fit_tt_first_cut.json")
PERIOD = 1 / FIT.reference_hz


def run(plant, ratio, cycles, release=None):
    """Harness with a constant ratio: each divided period lasts ratio oscillator cycles."""
    edges, carried, history = [], 0.0, []
    for k in range(cycles):
        if k == release:
            plant.set_controls(park=0)
        levels = plant.reference_cycle(k * PERIOD, edges)
        history.append((plant.vctrl_v, plant.frequency_hz, levels))
        frequency, now, stop, edges = plant.frequency_hz, (k + 0.5) * PERIOD, (k + 1.5) * PERIOD, []
        while frequency > 0:
            edge = now + (ratio - carried) / frequency
            if edge > stop:
                carried += (stop - now) * frequency
                break
            edges.append(edge)
            carried, now = 0.0, edge
    return history


def test_locks_to_the_ratio_from_the_middle_park_voltage():
    plant = Plant(FIT)
    plant.set_controls(band=2, trim=17, park=1, park_sel=1, en_bias=1, en_vco=1)
    history = run(plant, 24, 300, release=20)
    assert history[10][0] == pytest.approx(0.85)
    assert history[-1][1] == pytest.approx(24 * FIT.reference_hz, rel=1e-5)
    assert history[-1][0] == pytest.approx(FIT.band(2).vctrl_for(1.2e9), abs=2e-3)
    assert history[-1][2] == (0, 0)


@pytest.mark.parametrize("park_sel, asserted, idle, direction", [(0, (1, 0), 1, 1), (2, (0, 1), 0, -1)])
def test_a_frequency_error_asserts_the_right_output_and_moves_vctrl(park_sel, asserted, idle, direction):
    plant = Plant(FIT)
    plant.set_controls(band=2, park=1, park_sel=park_sel, en_bias=1, en_vco=1)
    history = run(plant, 24, 14, release=10)
    levels = [item[2] for item in history[1:]]
    assert asserted in levels and not any(level[idle] for level in levels)
    assert direction * (history[13][0] - history[9][0]) > 0.01


def test_park_holds_vctrl_and_the_ring_stops_when_disabled():
    plant = Plant(FIT)
    plant.set_controls(band=5, park=1, park_sel=2, en_bias=1, en_vco=1)
    history = run(plant, 12, 20)
    assert all(vctrl == pytest.approx(1.25) for vctrl, _, _ in history)
    assert history[-1][1] == pytest.approx(FIT.band(5).frequency(1.25))
    plant.set_controls(en_vco=0)
    plant.reference_cycle(20 * PERIOD, [])
    assert plant.frequency_hz == 0.0


def test_bad_edges_and_controls_fail():
    plant = Plant(FIT)
    with pytest.raises(PlantError):
        plant.set_controls(band=99)
    with pytest.raises(PlantError):
        plant.set_controls(trim=32)
    with pytest.raises(PlantError):
        plant.set_controls(colour=1)
    with pytest.raises(PlantError):
        plant.reference_cycle(0.0, [3e-9, 1e-9])
    with pytest.raises(PlantError):
        plant.reference_cycle(0.0, [np.nan])
    plant.reference_cycle(PERIOD, [])
    with pytest.raises(PlantError):
        plant.reference_cycle(2 * PERIOD, [0.5 * PERIOD])
