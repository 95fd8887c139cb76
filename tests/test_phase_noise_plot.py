import json

import pytest

import phase_noise_plot

RECORD = {"corner": "tt", "run": "model bench at tt", "f_low": 1e4, "f_high": 2.5e7, "freq": [1e4, 1e6, 2.5e7],
          "spectra": {name: [1e-10, 1e-11, 1e-13] for name in phase_noise_plot.LABELS},
          "figures": {"rj_ps": 4.89, "rj_divider_ps": 2.0}}


def run_folder(tmp_path, corner, record):
    folder = tmp_path / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "phase_noise.json").write_text(json.dumps(record))
    return tmp_path


def arguments(folder, image, corner):
    return [str(folder), str(image), "--corner", corner, "--target", "make phase-noise", "--commit", "abc1234"]


def test_main_draws_from_the_corner_of_a_run(tmp_path):
    image = tmp_path / "img" / "phase_noise_tt.png"
    phase_noise_plot.main(arguments(run_folder(tmp_path, "tt", RECORD), image, "tt"))
    assert 1000 < image.stat().st_size < 100_000


def test_main_fails_on_a_missing_or_mislabelled_corner(tmp_path):
    folder = run_folder(tmp_path, "ss", RECORD)
    with pytest.raises(SystemExit, match="not ss"):
        phase_noise_plot.main(arguments(folder, tmp_path / "ss.png", "ss"))
    with pytest.raises(SystemExit, match="cannot read"):
        phase_noise_plot.main(arguments(folder, tmp_path / "tt.png", "tt"))
    assert not list(tmp_path.glob("*.png"))
