import functools
import math

import numpy as np
import pytest

import settling
import conftest
from conftest import BROKEN
from waveform import DataError

LN1000 = math.log(1000)


def steps(time, edges, low=0.8):
    # first-order response to a sequence of (time, level, tau)
    value = np.full_like(time, low)
    for start, target, tau in edges:
        after = time >= start
        begin = np.interp(start, time, value)
        value[after] = target + (begin - target) * np.exp(-(time[after] - start) / tau)
    return value


uneven_time = functools.partial(conftest.uneven_time, seed=3, spread=0.7)


def test_first_order_step():
    time = uneven_time(200e-6, 4000)
    value = steps(time, [(20e-6, 0.9, 8e-6)])
    result = settling.settle_time(time, value, 20e-6, 0.001, 20e-6)
    assert result.time == pytest.approx(8e-6 * LN1000, rel=0.01)
    assert result.step == pytest.approx(0.1, rel=1e-4)


def test_falling_step_and_looser_band():
    time = uneven_time(200e-6, 4000)
    value = steps(time, [(20e-6, 0.7, 5e-6)])
    result = settling.settle_time(time, value, 20e-6, 0.01, 20e-6)
    assert result.time == pytest.approx(5e-6 * math.log(100), rel=0.01)
    assert result.step == pytest.approx(-0.1, rel=1e-4)


def test_refuses_step_in_noise():
    generator = np.random.default_rng(4)
    time = uneven_time(200e-6, 4000)
    value = steps(time, [(20e-6, 0.8001, 5e-6)]) + generator.normal(0, 1e-4, len(time))
    with pytest.raises(DataError, match="noise"):
        settling.settle_time(time, value, 20e-6, 0.001, 20e-6)


def test_refuses_unsettled_edge():
    time = uneven_time(100e-6, 2000)
    value = steps(time, [(20e-6, 0.9, 30e-6)])
    with pytest.raises(DataError, match="(never settles|final window)"):
        settling.settle_time(time, value, 20e-6, 0.001, 10e-6)


def test_refuses_ringing_in_final_window():
    time = uneven_time(200e-6, 4000)
    value = steps(time, [(20e-6, 0.9, 5e-6)]) + 1e-3 * np.sin(2 * np.pi * 1e5 * time) * (time > 20e-6)
    with pytest.raises(DataError):
        settling.settle_time(time, value, 20e-6, 0.001, 20e-6)


def test_refuses_step_time_after_the_step():
    time = uneven_time(200e-6, 4000)
    value = steps(time, [(20e-6, 0.9, 2e-6)])
    with pytest.raises(DataError, match="noise"):
        settling.settle_time(time, value, 120e-6, 0.001, 20e-6)
    with pytest.raises(DataError):
        settling.settle_time(time, value, 40e-6, 0.001, 20e-6, before_window=30e-6)


def test_ideal_jump_settles_at_once():
    # as read from a table where the breakpoint at 20 us was written twice
    time = np.arange(101) * 1e-6
    value = np.where(np.arange(101) < 20, 0.8, 0.9)
    result = settling.settle_time(time, value, time[20], 0.001, 20e-6)
    assert result.time == 0.0
    assert result.step == pytest.approx(0.1, abs=0.003)


def two_edges(write_table, rise_tau, fall_tau):
    time = uneven_time(400e-6, 8000)
    value = steps(time, [(50e-6, 0.9, rise_tau), (250e-6, 0.8, fall_tau)])
    return write_table("edges.txt", ["time", "v(out)"], [time, value])


@pytest.mark.parametrize("rise_tau, fall_tau", [(4e-6, 9e-6), (9e-6, 4e-6)])
@pytest.mark.parametrize("order", ["rise_first", "fall_first"])
def test_worst_of_two_edges(cli, write_table, rise_tau, fall_tau, order):
    path = two_edges(write_table, rise_tau, fall_tau)
    edges = ["--edge", "rise=50e-6:250e-6", "--edge", "fall=250e-6:400e-6"]
    if order == "fall_first":
        edges = edges[2:] + edges[:2]
    outcome = cli("settling", path, "--column", "v(out)", *edges, "--tolerance", 0.001)
    assert outcome.returncode == 0, outcome.stderr
    figures = outcome.figures
    assert figures["settle_rise_us"] == pytest.approx(1e6 * rise_tau * LN1000, rel=0.01)
    assert figures["settle_fall_us"] == pytest.approx(1e6 * fall_tau * LN1000, rel=0.01)
    assert figures["step_rise_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["step_fall_mv"] == pytest.approx(-100, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(1e6 * max(rise_tau, fall_tau) * LN1000, rel=0.01)


def test_ngspice_case(cli, cases):
    outcome = cli("settling", cases / "step.txt", "--column", "v(out)",
                  "--edge", "rise=100e-6:300e-6", "--edge", "fall=300e-6:500e-6")
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["settle_rise_us"] == pytest.approx(5 * LN1000, rel=0.01)
    assert outcome.figures["settle_fall_us"] == pytest.approx(10 * LN1000, rel=0.01)
    assert outcome.figures["settle_us"] == pytest.approx(10 * LN1000, rel=0.01)


def test_edge_beyond_record_fails(cli, cases):
    outcome = cli("settling", cases / "step.txt", "--column", "v(out)", "--edge", "fall=300e-6:600e-6")
    assert outcome.returncode != 0
    assert "edge fall" in outcome.stderr


def test_bad_edge_argument_fails(cli, cases):
    outcome = cli("settling", cases / "step.txt", "--column", "v(out)", "--edge", "rise=300e-6:100e-6")
    assert outcome.returncode != 0
    assert outcome.stdout == ""


@pytest.mark.parametrize("kind", ["healthy"] + BROKEN)
def test_broken_input_fails(cli, broken_table, kind):
    path = broken_table(kind, ["time", "v(out)"], scale_stop=100e-6, rows=400,
                        signal=lambda time, index: steps(time, [(20e-6, 0.9, 3e-6)]))
    outcome = cli("settling", path, "--column", "v(out)", "--edge", "rise=20e-6:100e-6")
    if kind == "healthy":
        assert outcome.returncode == 0, outcome.stderr
        assert outcome.figures["settle_us"] == pytest.approx(3 * LN1000, rel=0.02)
    else:
        assert outcome.returncode != 0
        assert outcome.stdout == ""


def test_shell_exit_status(shell, cases):
    good = shell("settling", cases / "step.txt", "--column", "v(out)", "--edge", "rise=100e-6:300e-6")
    assert good.returncode == 0 and good.figures["settle_us"] > 30
    bad = shell("settling", cases / "step.txt", "--column", "v(out)", "--edge", "rise=10e-6:90e-6")
    assert bad.returncode != 0
    assert "noise" in bad.stderr
