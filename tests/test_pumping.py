import numpy as np
import pytest

import pumping
from waveform import DataError

STEP = 0.02
REACH = 0.46


def write_sweeps(folder, setting, law, reach=REACH):
    scale = np.arange(0, reach + STEP / 2, STEP)
    for name, sign in (("up", 1), ("down", -1)):
        lines = [" v-sweep         current"]
        lines += [f" {value: .12e} {law(sign * value): .12e}" for value in scale]
        (folder / f"pump_{name}_{setting}.txt").write_text("\n".join(lines) + "\n")


def saturating(asymmetry):
    # a stack that saturates near 2 UT G per element and conducts more on one side
    return lambda v: 200e-15 * np.tanh(v / 0.25) * (1 + asymmetry * v)


def test_symmetric_stack_has_no_shift(tmp_path, cli):
    write_sweeps(tmp_path, 0, saturating(0.0))
    outcome = cli("pumping", tmp_path, "--amplitude", 0.4, "--setting", 0)
    assert outcome.returncode == 0, outcome.stderr
    assert abs(outcome.figures["shift_hpf0_mv"]) < 0.01
    assert outcome.figures["g_hpf0_ps"] == pytest.approx(200e-15 / 0.25 * 1e12, rel=0.02)


def test_shift_matches_a_direct_search(tmp_path, cli):
    law = saturating(0.3)
    write_sweeps(tmp_path, 1, law)
    outcome = cli("pumping", tmp_path, "--amplitude", 0.4, "--setting", 1)
    assert outcome.returncode == 0, outcome.stderr

    phase = np.linspace(0, 2 * np.pi, 4001)[:-1]
    shifts = np.linspace(-0.05, 0.05, 10001)
    means = [law(shift + 0.4 * np.sin(phase)).mean() for shift in shifts]
    expected = shifts[int(np.argmin(np.abs(means)))]
    assert expected < -0.005
    assert outcome.figures["shift_hpf1_mv"] == pytest.approx(1e3 * expected, abs=0.3)
    assert outcome.figures["shift_abs_mv"] == pytest.approx(abs(outcome.figures["shift_hpf1_mv"]))


def test_worst_setting_is_reported(tmp_path, cli):
    write_sweeps(tmp_path, 0, saturating(0.1))
    write_sweeps(tmp_path, 1, saturating(0.3))
    outcome = cli("pumping", tmp_path, "--amplitude", 0.4, "--setting", 0, "--setting", 1)
    assert outcome.returncode == 0, outcome.stderr
    assert abs(outcome.figures["shift_hpf1_mv"]) > abs(outcome.figures["shift_hpf0_mv"])
    assert outcome.figures["shift_abs_mv"] == pytest.approx(abs(outcome.figures["shift_hpf1_mv"]))


def test_missing_sweep_fails(tmp_path, cli):
    write_sweeps(tmp_path, 0, saturating(0.0))
    outcome = cli("pumping", tmp_path, "--amplitude", 0.4, "--setting", 0, "--setting", 1)
    assert outcome.returncode != 0
    assert "pump_up_1.txt" in outcome.stderr


def test_sweep_short_of_the_amplitude_fails(tmp_path):
    write_sweeps(tmp_path, 0, saturating(0.3), reach=0.3)
    voltage, current = pumping.characteristic(tmp_path, 0)
    with pytest.raises(DataError, match="not beyond the amplitude"):
        pumping.shift_for_zero(voltage, current, 0.4)
