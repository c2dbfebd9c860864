import pytest

from model import plots


@pytest.mark.parametrize("plot", ["phase-noise", "spectra"])
def test_plot_is_written_from_a_fit(tmp_path, monkeypatch, plot):
    monkeypatch.setattr(plots, "SPECTRUM_CARRIERS_HZ", (0.604e9,))
    monkeypatch.setattr(plots.figures, "SPREAD_PERIODS", 2)
    monkeypatch.setattr(plots.figures, "SPREAD_SETTLE", 200)
    target = tmp_path / "plot.png"
    assert plots.main([plot, "tests/cases/fit_tt_first_cut.json", str(target)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_fails_on_a_garbled_fit(tmp_path):
    garbled = tmp_path / "fit.json"
    garbled.write_text("{ not json")
    assert plots.main(["phase-noise", str(garbled), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_phase_noise_by_budget_line_from_a_fit_with_lines(tmp_path):
    target = tmp_path / "phase_noise.png"
    assert plots.main(["phase-noise", "tests/cases/datasheet/runs/fit_tt.json", str(target)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
