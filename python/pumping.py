import argparse
from pathlib import Path

import numpy as np

import waveform
from waveform import DataError

PHASES = 720


# I-V OF ONE SETTING

def characteristic(folder, setting):
    up = waveform.read(Path(folder) / f"pump_up_{setting}.txt")
    down = waveform.read(Path(folder) / f"pump_down_{setting}.txt")
    voltage = np.concatenate((-down.scale[::-1], up.scale[1:]))
    current = np.concatenate((down.column("current")[::-1], up.column("current")[1:]))
    if abs(up.scale[0]) > 1e-12 or abs(down.scale[0]) > 1e-12:
        raise DataError(f"setting {setting}: the sweeps do not start at VCM")
    return voltage, current


# MEAN SHIFT
# The stack from sumn to OUT can carry no mean current, so OUT's mean moves until the current
# averaged over a cycle of the sine is zero.

def mean_current(voltage, current, shift, amplitude):
    phase = 2 * np.pi * np.arange(PHASES) / PHASES
    return float(np.interp(shift + amplitude * np.sin(phase), voltage, current).mean())


def shift_for_zero(voltage, current, amplitude):
    reach = min(-voltage[0], voltage[-1]) - amplitude
    if reach <= 0:
        raise DataError(f"the sweeps reach {voltage[0]:.3g} to {voltage[-1]:.3g} V, "
                        f"not beyond the amplitude {amplitude:.3g} V")
    low, high = -reach, reach
    f_low = mean_current(voltage, current, low, amplitude)
    f_high = mean_current(voltage, current, high, amplitude)
    if f_low * f_high > 0:
        raise DataError(f"no shift within +-{1e3 * reach:.1f} mV brings the mean current to zero")
    for _ in range(60):
        middle = 0.5 * (low + high)
        f_middle = mean_current(voltage, current, middle, amplitude)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def main(argv=None):
    parser = argparse.ArgumentParser(description="OUT's mean shift from a feedback stack's I-V under a sine")
    parser.add_argument("folder")
    parser.add_argument("--amplitude", type=waveform.positive, required=True, help="sine amplitude across the stack, V")
    parser.add_argument("--setting", action="append", required=True, help="HPF setting whose sweeps to read")
    args = parser.parse_args(argv)

    figures = []
    worst = 0.0
    for setting in args.setting:
        voltage, current = characteristic(args.folder, setting)
        slope = np.gradient(current, voltage)[int(np.argmin(abs(voltage)))]
        shift = shift_for_zero(voltage, current, args.amplitude)
        figures.append((f"g_hpf{setting}_ps", 1e12 * slope))
        figures.append((f"shift_hpf{setting}_mv", 1e3 * shift))
        worst = max(worst, abs(shift))
    figures.append(("shift_abs_mv", 1e3 * worst))
    waveform.emit(figures)


if __name__ == "__main__":
    waveform.run(main)
