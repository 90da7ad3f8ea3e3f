import math

import numpy as np
import pytest

import ota_fit
from waveform import DataError

VREF = 0.8


def known_fit(**changes):
    values = dict(vref=VREF, vos=70e-6, a0=11000.0, gain_tilt=-0.16, gain_bow=0.3, knee_low=0.13, knee_width_low=0.05,
                  knee_high=1.55, knee_width_high=0.065, residual=0.0, span=(0.0, 1.8))
    values.update(changes)
    return ota_fit.DcFit(**values)


def sweep(fit, low=0.02, high=1.78, points=177):
    level = np.linspace(low, high, points)
    return level, ota_fit.dc_error(fit, level)


# DC TRANSFER

def test_dc_fit_recovers_parameters():
    truth = known_fit()
    result = ota_fit.fit_dc(*sweep(truth), VREF)
    assert result.a0 == pytest.approx(truth.a0, rel=0.01)
    assert result.vos == pytest.approx(truth.vos, abs=0.05e-6)
    assert result.gain_tilt == pytest.approx(truth.gain_tilt, abs=0.01)
    assert result.gain_bow == pytest.approx(truth.gain_bow, abs=0.03)
    middle = np.linspace(0.4, 1.2, 81)
    error = ota_fit.dc_error(result, middle) - ota_fit.dc_error(truth, middle)
    assert np.abs(error).max() < 0.01e-6


def test_dc_fit_sees_the_sign_of_the_tilt():
    for tilt in (-0.16, 0.16):
        result = ota_fit.fit_dc(*sweep(known_fit(gain_tilt=tilt)), VREF)
        assert result.gain_tilt == pytest.approx(tilt, abs=0.01)


def test_dc_fit_span_stops_where_the_gain_drops():
    result = ota_fit.fit_dc(*sweep(known_fit()), VREF, slope_limit=3)
    assert 0.1 < result.span[0] < 0.25
    assert 1.4 < result.span[1] < 1.7


def test_dc_fit_without_tails_places_knees_out_of_reach():
    truth = known_fit(knee_low=VREF - 10, knee_high=VREF + 10)
    result = ota_fit.fit_dc(*sweep(truth, 0.3, 1.3, 101), VREF)
    assert result.a0 == pytest.approx(truth.a0, rel=0.01)
    assert result.knee_high > 2.5 and result.knee_low < -0.9


def test_dc_fit_refuses_a_sweep_beside_vref():
    level, error = sweep(known_fit(), 0.9, 1.7, 81)
    with pytest.raises(DataError, match="does not hold vref"):
        ota_fit.fit_dc(level, error, VREF)


def test_dc_fit_refuses_an_inverted_stage():
    level, error = sweep(known_fit())
    with pytest.raises(DataError, match="gain is not positive"):
        ota_fit.fit_dc(level, -error, VREF)


def test_dc_fit_refuses_a_narrow_swing():
    level, error = sweep(known_fit(knee_high=0.95, knee_low=0.65, knee_width_high=0.02, knee_width_low=0.02))
    with pytest.raises(DataError, match="gain holds only"):
        ota_fit.fit_dc(level, error, VREF)


def test_dc_fit_refuses_garbled_records():
    level, error = sweep(known_fit())
    error[40] = float("nan")
    with pytest.raises(DataError):
        ota_fit.fit_dc(level, error, VREF)
    with pytest.raises(DataError):
        ota_fit.fit_dc(level[::-1], error, VREF)


# GAIN-BANDWIDTH PRODUCT

def one_pole(frequency, a0, gbw):
    return a0 / (1 + 1j * frequency * a0 / gbw)


def test_gbw_of_one_pole():
    frequency = np.logspace(0, 8, 321)
    assert ota_fit.fit_gbw(frequency, one_pole(frequency, 1e4, 2.5e6), 1e4) == pytest.approx(2.5e6, rel=1e-3)


def test_gbw_is_not_the_gain_at_one_frequency():
    # with the pole at 1 kHz, |A| times f at 1 kHz is off by a factor of 1.4
    frequency = np.logspace(2, 5, 121)
    gain = one_pole(frequency, 2500, 2.5e6)
    assert ota_fit.fit_gbw(frequency, gain, 2500) == pytest.approx(2.5e6, rel=1e-3)


def test_gbw_refuses_a_second_pole_in_the_band():
    frequency = np.logspace(0, 8, 321)
    gain = one_pole(frequency, 1e4, 2.5e6) / (1 + 1j * frequency / 5e3)
    with pytest.raises(DataError, match="one pole does not describe"):
        ota_fit.fit_gbw(frequency, gain, 1e4)


def test_gbw_refuses_a_band_outside_the_sweep():
    frequency = np.logspace(4.5, 8, 100)
    with pytest.raises(DataError, match="fewer than 3 points"):
        ota_fit.fit_gbw(frequency, one_pole(frequency, 1e4, 2.5e6), 1e4)


def test_gbw_refuses_a_gain_above_a0():
    frequency = np.logspace(0, 8, 321)
    with pytest.raises(DataError, match="not below a0"):
        ota_fit.fit_gbw(frequency, one_pole(frequency, 1e4, 2.5e6), 100)


# SLEW RATE

def edges(rise, fall, low=0.0, high=1.8, start=0.8, rise_at=20e-6, fall_at=80e-6, stop=140e-6):
    time = np.linspace(0, stop, 14001)
    value = np.full_like(time, start)
    rising = time > rise_at
    value[rising] = np.minimum(start + rise * (time[rising] - rise_at), high)
    falling = time > fall_at
    value[falling] = np.maximum(high - fall * (time[falling] - fall_at), low)
    return time, value


@pytest.mark.parametrize("rise, fall", [(0.1e6, 2e6), (2e6, 0.1e6)])
def test_slew_of_each_edge(rise, fall):
    result = ota_fit.fit_slew(*edges(rise, fall), 20e-6, 80e-6)
    assert result.rise == pytest.approx(rise, rel=0.01)
    assert result.fall == pytest.approx(fall, rel=0.01)
    assert result.high == pytest.approx(1.8)
    assert result.low == pytest.approx(0.0, abs=1e-9)


def test_slew_ignores_the_kick_before_an_edge():
    time, value = edges(0.1e6, 2e6)
    kick = (time > 20e-6) & (time < 21e-6)
    value[kick] -= 0.09
    result = ota_fit.fit_slew(time, value, 20e-6, 80e-6)
    assert result.rise == pytest.approx(0.1e6, rel=0.01)


def test_slew_refuses_an_edge_that_does_not_finish():
    with pytest.raises(DataError, match="still moving"):
        ota_fit.fit_slew(*edges(0.01e6, 2e6), 20e-6, 80e-6)


def test_slew_refuses_a_dead_output():
    time, value = edges(0.1e6, 2e6)
    with pytest.raises(DataError, match="does not rise"):
        ota_fit.fit_slew(time, np.full_like(value, 0.8), 20e-6, 80e-6)


def test_slew_refuses_steps_outside_the_record():
    with pytest.raises(DataError, match="not inside the record"):
        ota_fit.fit_slew(*edges(0.1e6, 2e6), 20e-6, 200e-6)


# COMMON MODE

def test_common_mode_slope_and_curvature():
    offset = np.linspace(-0.02, 0.02, 5)
    error = 70e-6 - 2.5e-3 * offset + 0.022 * offset ** 2 / 2
    gain, curvature = ota_fit.fit_common_mode(offset, error)
    assert gain == pytest.approx(-2.5e-3, rel=1e-6)
    assert curvature == pytest.approx(0.022, rel=1e-6)


def test_common_mode_refuses_two_points():
    with pytest.raises(DataError, match="at least 3 points"):
        ota_fit.fit_common_mode(np.array([-0.02, 0.02]), np.array([1e-6, 2e-6]))


# INPUT CAPACITANCE

def test_input_capacitance_beyond_the_array():
    frequency = np.logspace(2, 5, 31)
    voltage = np.full(frequency.shape, 0.9 + 0.1j)
    core = 2j * math.pi * frequency * 24.2e-12 * voltage
    reference = 2j * math.pi * frequency * 23e-12 * voltage
    assert ota_fit.input_capacitance(frequency, core, voltage, reference) == pytest.approx(1.2e-12, rel=1e-9)


def test_input_capacitance_refuses_less_than_the_array():
    frequency = np.logspace(2, 5, 31)
    voltage = np.ones(frequency.shape, dtype=complex)
    core = 2j * math.pi * frequency * 22e-12
    reference = 2j * math.pi * frequency * 23e-12
    with pytest.raises(DataError, match="less than the schematic array"):
        ota_fit.input_capacitance(frequency, core, voltage, reference)


def test_capacitance_refuses_a_dead_drive():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(DataError, match="drive is zero"):
        ota_fit.capacitance(frequency, np.ones(31, dtype=complex), np.zeros(31, dtype=complex))


# SECOND STAGE CURRENT

def loop_record(load_error, f0=2e3, slew_rise=0.1e6, amplitude=0.4, periods=6, points=6000):
    truth = known_fit()
    time = np.linspace(0, periods / f0, points + 1)
    angle = 2 * math.pi * f0 * time
    out = VREF + amplitude * np.sin(angle)
    share = amplitude * 2 * math.pi * f0 * np.cos(angle) / slew_rise
    # the loop's linear error, a tenth of a millivolt in quadrature, is no distortion
    error = ota_fit.dc_error(truth, out) + 1e-4 * np.cos(angle) + load_error * share ** 2
    return time, out, error, truth


@pytest.mark.parametrize("load_error", [250e-6, -120e-6])
def test_load_error_of_a_known_loop(load_error):
    time, out, error, truth = loop_record(load_error)
    result = ota_fit.fit_load_error(time, out, error, truth, 0.1e6, 2e3)
    assert result == pytest.approx(load_error, rel=0.01)


def test_load_error_scales_with_the_slew_rate():
    time, out, error, truth = loop_record(250e-6)
    result = ota_fit.fit_load_error(time, out, error, truth, 0.2e6, 2e3)
    assert result == pytest.approx(4 * 250e-6, rel=0.01)


def test_load_error_refuses_a_short_record():
    time, out, error, truth = loop_record(250e-6, periods=3)
    with pytest.raises(DataError, match="under 4 periods"):
        ota_fit.fit_load_error(time, out, error, truth, 0.1e6, 2e3)


def test_load_error_refuses_a_still_output():
    time, out, error, truth = loop_record(250e-6)
    with pytest.raises(DataError, match="hardly moves"):
        ota_fit.fit_load_error(time, np.full_like(out, VREF), error, truth, 0.1e6, 2e3)
