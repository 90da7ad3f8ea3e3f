import functools
import math

import numpy as np
import pytest

import sinefit
import conftest
from conftest import BROKEN
from waveform import DataError

F0 = 1e3

uneven_time = functools.partial(conftest.uneven_time, seed=2, spread=0.5)


def test_fit_recovers_parameters():
    time = uneven_time(5e-3, 2000)
    value = 0.75 + 0.3 * np.cos(2 * np.pi * F0 * time + 0.4)
    result = sinefit.fit(time, value, F0, start=1e-3)
    assert result.amplitude == pytest.approx(0.3, rel=1e-4)
    assert result.phase == pytest.approx(0.4, abs=1e-3)
    assert result.offset == pytest.approx(0.75, abs=1e-5)
    assert result.residual < 1e-4
    assert result.cycles == 4
    assert result.start == pytest.approx(1e-3)


def test_fit_residual_of_known_harmonic():
    time = uneven_time(3e-3, 3000)
    angle = 2 * np.pi * F0 * time
    value = 0.5 * np.sin(angle) + 0.01 * np.sin(3 * angle)
    result = sinefit.fit(time, value, F0)
    assert result.amplitude == pytest.approx(0.5, rel=1e-4)
    assert result.residual == pytest.approx(0.01 / math.sqrt(2), rel=0.01)
    assert result.residual_fraction == pytest.approx(0.02, rel=0.01)


def test_fit_over_half_a_period():
    # with the frequency known, half a period fixes offset, amplitude and phase
    time = uneven_time(2e-3, 2000)
    value = 0.75 + 0.3 * np.cos(2 * np.pi * F0 * time + 0.4)
    result = sinefit.fit(time, value, F0, start=0.3e-3, halves=1)
    assert result.amplitude == pytest.approx(0.3, rel=1e-4)
    assert result.phase == pytest.approx(0.4, abs=1e-3)
    assert result.offset == pytest.approx(0.75, abs=1e-4)
    assert result.stop == pytest.approx(0.8e-3)
    assert result.halves == 1 and result.cycles == 0


def test_fit_refuses_more_half_periods_than_recorded():
    time = uneven_time(1.5e-3, 500)
    with pytest.raises(DataError, match="whole half periods"):
        sinefit.fit(time, np.sin(2 * np.pi * F0 * time), F0, start=0.6e-3, halves=2)


def test_fit_refuses_short_record():
    time = uneven_time(1.5e-3, 500)
    with pytest.raises(DataError, match="whole periods"):
        sinefit.fit(time, np.sin(2 * np.pi * F0 * time), F0, start=0.6e-3)


def function_table(write_table, time, gain=20.0, offset=0.8, supply=None):
    angle = 2 * np.pi * F0 * time
    inp = 0.9 + 0.005 * np.sin(angle)
    inn = 0.9 - 0.005 * np.sin(angle)
    out = offset - 0.01 * gain * np.sin(angle)  # inverting, so a sign error would show in the phase only
    names = ["time", "v(inp)", "v(inn)", "v(out)"]
    columns = [time, inp, inn, out]
    if supply is not None:
        names.append("i(vdd)")
        columns.append(supply)
    return write_table("function.txt", names, columns)


def test_gain_offset_and_residual(cli, write_table):
    path = function_table(write_table, uneven_time(3e-3, 3000), offset=0.803)
    outcome = cli("sinefit", path, "--f0", 1000, "--start", 1e-3,
                  "--input", "v(inp)", "--minus", "v(inn)", "--output", "v(out)")
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["gain_db"] == pytest.approx(26.02, abs=0.005)
    assert outcome.figures["out_offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert outcome.figures["residual_pct"] < 0.01
    assert set(outcome.figures) == {"gain_db", "out_offset_mv", "residual_pct"}


def test_half_period_window_from_the_command_line(cli, write_table):
    path = function_table(write_table, uneven_time(3e-3, 3000), offset=0.803)
    outcome = cli("sinefit", path, "--f0", 1000, "--start", 1e-3, "--half-periods", 1,
                  "--input", "v(inp)", "--minus", "v(inn)", "--output", "v(out)")
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["gain_db"] == pytest.approx(26.02, abs=0.005)
    assert outcome.figures["out_offset_mv"] == pytest.approx(3.0, abs=0.01)


def test_cycles_and_half_periods_exclude_each_other(cli, write_table):
    path = function_table(write_table, uneven_time(3e-3, 3000))
    outcome = cli("sinefit", path, "--f0", 1000, "--cycles", 1, "--half-periods", 1,
                  "--input", "v(inp)", "--output", "v(out)")
    assert outcome.returncode != 0


def test_single_ended_input_halves_gain(cli, write_table):
    path = function_table(write_table, uneven_time(3e-3, 3000))
    outcome = cli("sinefit", path, "--f0", 1000, "--input", "v(inp)", "--output", "v(out)",
                  "--reference", 0.9)
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["gain_db"] == pytest.approx(26.02 + 20 * math.log10(2), abs=0.005)
    assert outcome.figures["out_offset_mv"] == pytest.approx(-100.0, abs=0.01)


def test_supply_current_over_clock_periods(cli, write_table):
    # 1 MHz clock drawing 20 uA for a quarter of each period on top of 30 uA
    time = np.arange(0, 3e-3 + 1e-9, 25e-9)
    phase = (time / 1e-6) % 1.0
    supply = -30e-6 - 20e-6 * (phase < 0.25)
    path = function_table(write_table, time, supply=supply)
    outcome = cli("sinefit", path, "--f0", 1000, "--start", 1e-3, "--input", "v(inp)", "--minus", "v(inn)",
                  "--output", "v(out)", "--current", "i(vdd)", "--period", 1e-6)
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["idd_ua"] == pytest.approx(35.0, rel=0.01)


def test_ngspice_case(cli, cases):
    outcome = cli("sinefit", cases / "sine.txt", "--f0", 1000, "--start", 0, "--input", "v(in)",
                  "--output", "v(out)", "--current", "i(vdd)", "--period", 100e-6)
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["gain_db"] == pytest.approx(26.02, abs=0.01)
    assert outcome.figures["out_offset_mv"] == pytest.approx(0.0, abs=0.01)
    assert outcome.figures["residual_pct"] == pytest.approx(1.0, rel=0.01)
    assert outcome.figures["idd_ua"] == pytest.approx(34.1, rel=0.001)


def test_wrong_frequency_fails(cli, cases):
    outcome = cli("sinefit", cases / "sine.txt", "--f0", 1300, "--input", "v(in)", "--output", "v(out)")
    assert outcome.returncode != 0
    assert "not a sine" in outcome.stderr


def test_start_too_late_fails(cli, cases):
    outcome = cli("sinefit", cases / "sine.txt", "--f0", 1000, "--start", 1.5e-3,
                  "--input", "v(in)", "--output", "v(out)")
    assert outcome.returncode != 0
    assert outcome.stdout == ""


@pytest.mark.parametrize("kind", ["healthy"] + BROKEN)
def test_broken_input_fails(cli, broken_table, kind):
    path = broken_table(kind, ["time", "v(inp)", "v(out)"], scale_stop=4e-3, rows=400)
    outcome = cli("sinefit", path, "--f0", 1000, "--input", "v(inp)", "--output", "v(out)")
    if kind == "healthy":
        assert outcome.returncode == 0, outcome.stderr
        assert outcome.figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    else:
        assert outcome.returncode != 0
        assert outcome.stdout == ""


def test_shell_exit_status(shell, cases):
    good = shell("sinefit", cases / "sine.txt", "--f0", 1000, "--input", "v(in)", "--output", "v(out)")
    assert good.returncode == 0 and good.figures["gain_db"] > 26
    bad = shell("sinefit", cases / "sine.txt", "--f0", 1000, "--input", "v(in)", "--output", "v(out)",
                "--current", "i(vss)")
    assert bad.returncode != 0
    assert "i(vss)" in bad.stderr
