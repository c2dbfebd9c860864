from model import plots


def test_plot_is_written_from_a_fit(tmp_path):
    target = tmp_path / "phase_noise.png"
    assert plots.main(["tests/cases/fit_tt_first_cut.json", str(target)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_fails_on_a_garbled_fit(tmp_path):
    garbled = tmp_path / "fit.json"
    garbled.write_text("{ not json")
    assert plots.main([str(garbled), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()
