import math

import numpy as np
import pytest

import plots
from waveform import DataError


def two_pole_loop(a0=1e4, p1=10.0, p2=2e5, per_decade=50):
    frequency = 100 * 10 ** (np.arange(6 * per_decade + 1) / per_decade)
    loop = a0 / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def two_pole_crossover(a0=1e4, p1=10.0, p2=2e5):
    # |T| = 1 is a quadratic in f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def test_crossover_and_margin_of_two_pole_loop():
    fc, margin = two_pole_crossover()
    measured_fc, phase = plots.crossover(*two_pole_loop())
    assert measured_fc == pytest.approx(fc, rel=1e-3)
    assert 180 + phase == pytest.approx(margin, abs=0.1)


def test_crossover_moves_with_second_pole():
    low, low_phase = plots.crossover(*two_pole_loop(p2=5e4))
    high, high_phase = plots.crossover(*two_pole_loop(p2=5e5))
    assert low < high
    assert 180 + low_phase < 180 + high_phase


def test_loop_that_never_crosses_fails():
    frequency, gain_db, phase_deg = two_pole_loop()
    with pytest.raises(DataError, match="does not cross"):
        plots.crossover(frequency, gain_db + 200, phase_deg)


def test_crossover_refuses_ragged_columns():
    frequency, gain_db, phase_deg = two_pole_loop()
    with pytest.raises(DataError):
        plots.crossover(frequency, gain_db[:-1], phase_deg)


def test_density_of_flicker_noise_between_points():
    frequency = 0.5 * 10 ** (np.arange(0, 5, 0.05))
    density = 1e-6 / np.sqrt(frequency)
    assert plots.density_at(frequency, density, 10) == pytest.approx(1e-6 / math.sqrt(10), rel=1e-9)
    assert plots.density_at(frequency, density, 1000) == pytest.approx(1e-6 / math.sqrt(1000), rel=1e-9)


def test_density_outside_data_fails():
    frequency = np.array([1.0, 10.0, 100.0])
    with pytest.raises(DataError, match="not covered"):
        plots.density_at(frequency, np.full(3, 1e-8), 1000)


def test_step_edges_come_from_the_bench():
    edges, tolerance = plots.step_edges()
    assert edges == [("rise", 140e-6, 180e-6), ("fall", 180e-6, 220e-6)]
    assert tolerance == 0.001


def test_bench_without_post_fails(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('[[bench]]\nname = "step"\ndeck = "benches/step.sp"\n')
    with pytest.raises(DataError, match="post command"):
        plots.step_edges(config)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        plots.corner_file(tmp_path, "loop", "tt_cload_4p", "loop.txt")
