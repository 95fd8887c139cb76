import json

import pytest

import mode_noise_plot

FREQ = [1e4, 1e5, 1e6, 2.5e7]


def record(corner, vmode_scale=10.0):
    spectra = {name: [1e-10, 1e-11, 1e-12, 1e-14] for name in mode_noise_plot.LABELS}
    vmode = {name: [vmode_scale * value for value in values] for name, values in spectra.items()}
    return {"corner": corner, "run": f"compare bench at {corner}", "f_low": 1e4, "f_high": 2.5e7, "freq": FREQ,
            "modes": {"current": {"spectra": spectra, "figures": {"rj_ps": 4.4}},
                      "vmode": {"spectra": vmode, "figures": {"rj_ps": 9.1}}}}


def run_folder(tmp_path, records):
    for corner, content in records.items():
        folder = tmp_path / "spec" / "compare" / corner
        folder.mkdir(parents=True)
        (folder / "comparison.json").write_text(json.dumps(content))
    return tmp_path


def arguments(folder, image, corners):
    return [str(folder), str(image), "--corners", *corners, "--target", "make compare", "--commit", "abc1234"]


def test_main_draws_both_modes_at_both_corners(tmp_path):
    folder = run_folder(tmp_path, {"tt": record("tt"), "ss": record("ss")})
    image = tmp_path / "img" / "mode_phase_noise.png"
    mode_noise_plot.main(arguments(folder, image, ["tt", "ss"]))
    assert 1000 < image.stat().st_size < 150_000


def test_totals_follow_each_mode():
    found = record("tt")
    current = mode_noise_plot.total(found, "current")
    vmode = mode_noise_plot.total(found, "vmode")
    assert current[0] == pytest.approx(6e-10)
    assert vmode[0] == pytest.approx(8e-9)


def test_main_fails_on_a_mislabelled_missing_or_garbled_record(tmp_path):
    garbled = record("ss")
    garbled["modes"]["vmode"]["spectra"]["regulator"] = [1e-10, float("nan"), 1e-12, 1e-14]
    lacking = record("ff")
    del lacking["modes"]["vmode"]["spectra"]["ladder"]
    folder = run_folder(tmp_path, {"tt": record("ss"), "ss": garbled, "ff": lacking})
    with pytest.raises(SystemExit, match="not tt"):
        mode_noise_plot.main(arguments(folder, tmp_path / "a.png", ["tt"]))
    with pytest.raises(SystemExit, match="garbled"):
        mode_noise_plot.main(arguments(folder, tmp_path / "b.png", ["ss"]))
    with pytest.raises(SystemExit, match="ladder"):
        mode_noise_plot.main(arguments(folder, tmp_path / "c.png", ["ff"]))
    with pytest.raises(SystemExit, match="cannot read"):
        mode_noise_plot.main(arguments(folder, tmp_path / "d.png", ["sf"]))
    assert not list(tmp_path.glob("*.png"))
