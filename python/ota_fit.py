import math
from dataclasses import dataclass

import numpy as np

import waveform
from waveform import DataError

KNEE_WIDTHS = np.geomspace(0.01, 1.0, 50)  # volts
ABSENT_KNEE = 10.0  # volts beyond vref, where a tail no longer reaches the swing
GBW_BAND = (1e3, 2e4)  # hertz, the THD case's fundamental to its harmonics
CAPACITANCE_BAND = (1e3, 1e4)  # hertz


@dataclass
class DcFit:
    vref: float
    vos: float
    a0: float
    gain_tilt: float
    gain_bow: float
    knee_low: float
    knee_width_low: float
    knee_high: float
    knee_width_high: float
    residual: float  # rms of the error fit inside the span, volts
    span: tuple  # output levels fitted, volts


@dataclass
class Slew:
    rise: float  # V/s
    fall: float
    high: float  # output level that each step settles to, volts
    low: float


# DC TRANSFER

def _tail_columns(u, width_high, width_low, high, low):
    columns = []
    if high:
        columns.append(width_high * np.expm1(u / width_high))
    if low:
        columns.append(-width_low * np.expm1(-u / width_low))
    return columns


def fit_dc(level, error, vref, slope_limit=3.0, min_span=0.3):
    """Fits the input-referred error against the output level where the gain is within slope_limit of its value at vref."""
    level, error = waveform.check_record(level, error)
    if not level[0] < vref < level[-1]:
        raise DataError(f"the sweep from {level[0]:.4g} V to {level[-1]:.4g} V does not hold vref = {vref:.4g} V")
    slope = np.gradient(error, level)
    centre = float(np.interp(vref, level, slope))
    if centre <= 0:
        raise DataError(f"the error falls with the output level at vref ({centre:.3g} V/V), so the gain is not positive")

    # the connected span around vref where the gain has not dropped below a0/slope_limit
    inside = (slope > 0) & (slope < slope_limit * centre)
    middle = int(np.searchsorted(level, vref))
    low = middle
    while low > 0 and inside[low - 1]:
        low -= 1
    high = middle
    while high < len(level) - 1 and inside[high + 1]:
        high += 1
    span = (float(level[low]), float(level[high]))
    if vref - span[0] < min_span or span[1] - vref < min_span:
        raise DataError(f"the gain holds only from {span[0]:.3f} V to {span[1]:.3f} V, under {min_span} V on a side of vref")
    u = level[low:high + 1] - vref
    target = error[low:high + 1]
    # Weighting by the slope fits the output level that each error gives, so the tails do not
    # outweigh the middle of the swing.
    weight = 1 / slope[low:high + 1]

    best = None
    for width_high in KNEE_WIDTHS:
        for width_low in KNEE_WIDTHS:
            for tails in ((True, True), (True, False), (False, True), (False, False)):
                if not any(tails) and (width_high, width_low) != (KNEE_WIDTHS[0], KNEE_WIDTHS[0]):
                    continue
                design = np.column_stack([np.ones_like(u), u, u * u, u ** 3,
                                          *_tail_columns(u, width_high, width_low, *tails)])
                coefficients, *_ = np.linalg.lstsq(design * weight[:, None], target * weight, rcond=None)
                amplitudes = coefficients[4:]
                if (amplitudes <= 0).any():
                    continue
                misfit = float(np.sqrt(np.mean(((design @ coefficients - target) * weight) ** 2)))
                if best is None or misfit < best[0]:
                    best = (misfit, width_high, width_low, tails, coefficients, design)
    _, width_high, width_low, tails, coefficients, design = best
    vos, inverse_gain, square, cube = coefficients[:4]
    if inverse_gain <= 0:
        raise DataError("the fitted gain at vref is not positive")
    a0 = 1 / inverse_gain
    amplitudes = list(coefficients[4:])

    # amplitude*exp(u/width) = exp((level - knee)/width)/a0, with the knee where it doubles 1/a0
    knee_high, knee_low = vref + ABSENT_KNEE, vref - ABSENT_KNEE
    if tails[0]:
        knee_high = vref - width_high * math.log(amplitudes.pop(0) * a0)
    if tails[1]:
        knee_low = vref + width_low * math.log(amplitudes.pop(0) * a0)
    residual = float(np.sqrt(np.mean((design @ coefficients - target) ** 2)))
    return DcFit(vref=float(vref), vos=float(vos), a0=float(a0), gain_tilt=float(2 * square * a0), gain_bow=float(3 * cube * a0),
                 knee_low=float(knee_low), knee_width_low=float(width_low), knee_high=float(knee_high),
                 knee_width_high=float(width_high), residual=residual, span=span)


def dc_error(fit, level):
    """The model's input-referred error at output levels inside the swing."""
    u = np.asarray(level, dtype=float) - fit.vref
    tails = (fit.knee_width_high * (np.exp((u + fit.vref - fit.knee_high) / fit.knee_width_high)
                                    - np.exp((fit.vref - fit.knee_high) / fit.knee_width_high))
             - fit.knee_width_low * (np.exp((fit.knee_low - fit.vref - u) / fit.knee_width_low)
                                     - np.exp((fit.knee_low - fit.vref) / fit.knee_width_low)))
    return fit.vos + (u + fit.gain_tilt * u * u / 2 + fit.gain_bow * u ** 3 / 3 + tails) / fit.a0


# GAIN-BANDWIDTH PRODUCT

def fit_gbw(frequency, gain, a0, band=GBW_BAND, spread=0.1):
    """Unity-gain frequency of a one-pole amplifier with DC gain a0 that matches |gain| in the band."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.shape != magnitude.shape or frequency.ndim != 1:
        raise DataError("frequency and gain must be 1-D arrays of the same length")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise DataError(f"fewer than 3 points between {band[0]:.4g} Hz and {band[1]:.4g} Hz")
    ratio = magnitude[inside] / a0
    if (ratio >= 1).any():
        raise DataError("the gain in the band is not below a0, so it has no pole under the band")
    estimates = frequency[inside] * magnitude[inside] / np.sqrt(1 - ratio ** 2)
    gbw = float(np.median(estimates))
    if estimates.max() > (1 + spread) * gbw or estimates.min() < (1 - spread) * gbw:
        raise DataError(f"one pole does not describe the gain in the band: {estimates.min():.4g} to "
                        f"{estimates.max():.4g} Hz, more than {spread:.0%} apart")
    return gbw


# COMMON MODE

def fit_common_mode(offset, error):
    """Slope and curvature of the input-referred error against the inputs' common mode, taken from vcm."""
    offset, error = waveform.check_record(offset, error)
    if len(offset) < 3:
        raise DataError(f"the common mode needs at least 3 points, found {len(offset)}")
    curvature, gain, _ = np.polyfit(offset, error, 2)
    return float(gain), float(2 * curvature)


# INPUT CAPACITANCE

def capacitance(frequency, current, voltage, band=CAPACITANCE_BAND):
    """Capacitance that draws the complex current at the complex voltage, as the median over the band."""
    frequency = np.asarray(frequency, dtype=float)
    current, voltage = np.asarray(current), np.asarray(voltage)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise DataError(f"fewer than 3 points between {band[0]:.4g} Hz and {band[1]:.4g} Hz")
    if (np.abs(voltage[inside]) == 0).any():
        raise DataError("the drive is zero at some frequency of the band")
    admittance = current[inside] / voltage[inside]
    return float(np.median(admittance.imag / (2 * math.pi * frequency[inside])))


def input_capacitance(frequency, core_current, voltage, reference_current, band=CAPACITANCE_BAND):
    """What a summing node of the core draws beyond the schematic array alone at the same voltage."""
    extra = capacitance(frequency, core_current, voltage, band) - capacitance(frequency, reference_current, voltage, band)
    if extra < 0:
        raise DataError(f"the core's summing node carries {-extra * 1e12:.3g} pF less than the schematic array")
    return extra


# SECOND STAGE CURRENT

def fit_load_error(time, out, error, dc_fit, slew_rise, f0, cycles=4):
    """Coefficient of the square of the output's slope, as a share of slew_rise, in the error that the DC fit leaves
    in a loop driven at f0."""
    time, out = waveform.check_record(time, out)
    _, error = waveform.check_record(time, error)
    stop = time[-1]
    start = stop - cycles / f0
    if start < time[0]:
        raise DataError(f"the loop record holds under {cycles} periods of {f0:.4g} Hz")
    points = 256 * cycles
    grid, level = waveform.uniform(time, out, start, stop, points)
    _, measured = waveform.uniform(time, error, start, stop, points)
    share = np.gradient(level, grid) / slew_rise
    if np.ptp(share) < 1e-3:
        raise DataError("the output hardly moves in the loop record")
    angle = 2 * math.pi * f0 * grid
    # the fundamental's share of the error is the loop's linear gain, not a distortion
    design = np.column_stack([np.ones(points), np.sin(angle), np.cos(angle), share * share])
    coefficients, *_ = np.linalg.lstsq(design, measured - dc_error(dc_fit, level), rcond=None)
    return float(coefficients[3])


# SLEW RATE

def _crossing(time, value, level, start, rising):
    after = time > start
    side = value > level if rising else value < level
    candidates = np.flatnonzero(after & side)
    if len(candidates) == 0:
        raise DataError(f"the output never {'rises above' if rising else 'falls below'} {level:.4g} V after {start:.4g} s")
    index = int(candidates[0])
    if index == 0 or not after[index - 1]:
        return float(time[index])
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def _edge(time, value, start, stop, rising):
    before = float(np.interp(start, time, value))
    settled = float(np.interp(stop, time, value))
    swing = settled - before
    if (swing <= 0) if rising else (swing >= 0):
        raise DataError(f"the output does not {'rise' if rising else 'fall'} after the step at {start:.4g} s")
    late = float(np.interp(stop - 0.1 * (stop - start), time, value))
    if abs(settled - late) > 0.02 * abs(swing):
        raise DataError(f"the edge after {start:.4g} s is still moving at {stop:.4g} s, so it does not reach its level")
    first = _crossing(time, value, before + 0.2 * swing, start, rising)
    second = _crossing(time, value, before + 0.8 * swing, first, rising)
    if second >= stop:
        raise DataError(f"the edge after {start:.4g} s does not reach 80% before {stop:.4g} s")
    return abs(0.6 * swing) / (second - first), settled


def fit_slew(time, value, rise_at, fall_at, stop=None):
    """Slope from 20% to 80% of the edge after each input step, and the level that each edge settles to."""
    time, value = waveform.check_record(time, value)
    stop = time[-1] if stop is None else stop
    if not time[0] < rise_at < fall_at < stop <= time[-1]:
        raise DataError(f"steps at {rise_at:.4g} s and {fall_at:.4g} s are not inside the record "
                        f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    rise, high = _edge(time, value, rise_at, fall_at, rising=True)
    fall, low = _edge(time, value, fall_at, stop, rising=False)
    return Slew(rise=rise, fall=fall, high=high, low=low)
