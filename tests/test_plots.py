import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import plots  # noqa: E402

TIME = np.linspace(0.0, 10e-9, 1001)

# a pulse from 0 to 1 V, rising over 2 to 3 ns and falling over 6 to 8 ns
PULSE = np.interp(TIME, [0, 2e-9, 3e-9, 6e-9, 8e-9, 10e-9], [0, 0, 1, 1, 0, 0])


def test_rising_and_falling_crossings():
    assert plots.crossing(TIME, PULSE, 0.5, True) == pytest.approx(2.5e-9, abs=1e-13)
    assert plots.crossing(TIME, PULSE, 0.25, False) == pytest.approx(7.5e-9, abs=1e-13)
    assert plots.crossing(TIME, PULSE, 0.75, False) == pytest.approx(6.5e-9, abs=1e-13)


def test_crossing_after_a_given_time():
    double = np.maximum(PULSE, np.interp(TIME, [0, 8.5e-9, 9e-9, 10e-9], [0, 0, 1, 1]))
    assert plots.crossing(TIME, double, 0.5, True) == pytest.approx(2.5e-9, abs=1e-13)
    assert plots.crossing(TIME, double, 0.5, True, 5e-9) == pytest.approx(8.75e-9, abs=1e-13)


def test_missing_crossing_fails():
    with pytest.raises(plots.RunError):
        plots.crossing(TIME, PULSE, 1.5, True)
    with pytest.raises(plots.RunError):
        plots.crossing(TIME, PULSE, 0.5, False, 9e-9)


def write_wave(folder, text):
    (folder / "wave").mkdir(parents=True)
    (folder / "wave" / "wave.txt").write_text(text)


def test_wave_columns_by_name(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    write_wave(tmp_path, " time w_clk w_sae\n 0 0 1.08\n 1e-9 1.08 0\n")
    wave = plots.read_wave()
    assert list(wave) == ["time", "clk", "sae"]
    assert wave["sae"] == pytest.approx([1.08, 0.0])


@pytest.mark.parametrize("text", ["", " time w_clk w_sae\n 0 0\n", " time w_clk\n 0 nan\n", " time w_clk\n 0 1.x\n"])
def test_garbled_wave_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    write_wave(tmp_path, text)
    with pytest.raises((plots.RunError, ValueError)):
        plots.read_wave()


def test_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    with pytest.raises(plots.RunError):
        plots.read_wave()
