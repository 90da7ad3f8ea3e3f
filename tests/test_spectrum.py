import math

import numpy as np
import pytest

import spectrum
from conftest import BROKEN
from waveform import DataError

F0 = 1e3


def uneven_time(periods, points_per_period=400, seed=1):
    # simulator-like grid with steps varying by a factor of three
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, periods * points_per_period)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * periods / F0 / time[-1]


def tone(time, amplitude=0.4, hd2=0.0, hd3=0.0, offset=0.8):
    angle = 2 * np.pi * F0 * time
    return offset + amplitude * (np.sin(angle + 0.3) + hd2 * np.cos(2 * angle + 1.1) + hd3 * np.sin(3 * angle - 0.7))


def test_third_harmonic_one_percent():
    time = uneven_time(6)
    result = spectrum.thd(time, tone(time, hd3=0.01), F0, 4)
    assert result.thd_db == pytest.approx(-40.0, abs=0.1)
    assert result.hd3_db == pytest.approx(-40.0, abs=0.1)
    assert result.hd2_db < -80
    assert result.amplitude == pytest.approx(0.4, rel=1e-3)


def test_second_and_third_add_in_power():
    time = uneven_time(5)
    result = spectrum.thd(time, tone(time, hd2=0.003, hd3=0.004), F0, 4)
    assert result.hd2_db == pytest.approx(20 * math.log10(0.003), abs=0.1)
    assert result.hd3_db == pytest.approx(20 * math.log10(0.004), abs=0.1)
    assert result.thd_db == pytest.approx(20 * math.log10(0.005), abs=0.1)


def test_differential_pair_cancels_common_mode():
    time = uneven_time(4)
    common = 0.05 * np.sin(2 * np.pi * 2 * F0 * time)
    plus = tone(time, amplitude=0.2, hd3=0.02) + common
    minus = tone(time, amplitude=-0.2, hd3=0.02) + common
    result = spectrum.thd_differential(time, plus, minus, F0, 4)
    assert result.amplitude == pytest.approx(0.4, rel=1e-3)
    assert result.hd3_db == pytest.approx(20 * math.log10(0.02), abs=0.1)
    assert result.hd2_db < -80


def test_uses_last_cycles_only():
    time = uneven_time(8)
    value = tone(time, hd3=0.01)
    value[time < 3.9 / F0] += 0.2 * np.sin(2 * np.pi * 2 * F0 * time[time < 3.9 / F0])
    assert spectrum.thd(time, value, F0, 4).thd_db == pytest.approx(-40.0, abs=0.1)


def test_refuses_short_record():
    time = uneven_time(3)
    with pytest.raises(DataError, match="periods"):
        spectrum.thd(time, tone(time), F0, 4)


def test_refuses_no_tone():
    time = uneven_time(4)
    with pytest.raises(DataError, match="no tone"):
        spectrum.thd(time, np.full_like(time, 0.8), F0, 4)


def test_ngspice_case(cli, cases):
    outcome = cli("spectrum", cases / "sine.txt", "--column", "v(out)", "--f0", 1000, "--cycles", 2)
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["thd_db"] == pytest.approx(-40.0, abs=0.1)
    assert outcome.figures["hd3_db"] == pytest.approx(-40.0, abs=0.1)
    assert outcome.figures["vout_pp_fit"] == pytest.approx(0.8, rel=1e-3)
    assert set(outcome.figures) == {"thd_db", "hd2_db", "hd3_db", "vout_pp_fit"}


def test_prefix_and_minus(cli, write_table):
    time = uneven_time(4)
    path = write_table("pair.txt", ["time", "v(outp)", "v(outn)"],
                       [time, tone(time, amplitude=0.2, hd3=0.01), tone(time, amplitude=-0.2, hd3=0.01)])
    outcome = cli("spectrum", path, "--column", "v(outp)", "--minus", "v(outn)", "--f0", 1000, "--prefix", "floor")
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["floor_vout_pp_fit"] == pytest.approx(0.8, rel=1e-3)
    assert outcome.figures["floor_thd_db"] == pytest.approx(-40.0, abs=0.1)


def test_too_few_cycles_fails(cli, cases):
    outcome = cli("spectrum", cases / "sine.txt", "--column", "v(out)", "--f0", 1000, "--cycles", 3)
    assert outcome.returncode != 0
    assert outcome.stdout == ""


@pytest.mark.parametrize("kind", ["healthy"] + BROKEN)
def test_broken_input_fails(cli, broken_table, kind):
    path = broken_table(kind, ["time", "v(out)"], scale_stop=4e-3, rows=400)
    outcome = cli("spectrum", path, "--column", "v(out)", "--f0", 1000, "--cycles", 2)
    if kind == "healthy":
        assert outcome.returncode == 0, outcome.stderr
        assert outcome.figures["vout_pp_fit"] == pytest.approx(2e-3, rel=1e-3)
    else:
        assert outcome.returncode != 0
        assert outcome.stdout == ""


def test_shell_exit_status(shell, cases):
    good = shell("spectrum", cases / "sine.txt", "--column", "v(out)", "--f0", 1000, "--cycles", 2)
    assert good.returncode == 0 and good.figures["thd_db"] < -39
    bad = shell("spectrum", cases / "sine.txt", "--column", "v(nowhere)", "--f0", 1000)
    assert bad.returncode != 0
    assert "v(nowhere)" in bad.stderr
