import argparse
import math
from dataclasses import dataclass

import numpy as np

import waveform
from waveform import DataError

HARMONICS = 9  # fundamental and harmonics 2 to 9
POINTS_PER_PERIOD = 64


@dataclass
class Distortion:
    amplitude: float
    offset: float
    thd_db: float
    hd2_db: float
    hd3_db: float
    harmonics: np.ndarray  # amplitudes of 1*f0 to 9*f0, volts


def decibel(ratio):
    if ratio <= 0:
        raise DataError("harmonic amplitude is exactly zero, no level in dB")
    return 20 * math.log10(ratio)


def thd(time, value, f0, cycles):
    time, value = waveform.check_record(time, value)
    if f0 <= 0:
        raise DataError("f0 must be positive")
    if cycles != int(cycles) or cycles < 1:
        raise DataError("cycles must be a whole number of at least 1")
    cycles = int(cycles)

    # last whole cycles, ending at the last sample
    stop = time[-1]
    start = stop - cycles / f0
    available = (time[-1] - time[0]) * f0
    if start < time[0] - 1e-6 / f0:
        raise DataError(f"record holds {available:.4g} periods of f0, {cycles} requested")
    start = max(start, time[0])

    inside = np.count_nonzero(time >= start)
    points = 1 << math.ceil(math.log2(max(POINTS_PER_PERIOD * cycles, inside)))
    _, samples = waveform.uniform(time, value, start, stop, points)

    # rectangular window is exact on whole cycles
    spectrum = np.fft.rfft(samples) / points
    amplitudes = 2 * np.abs(spectrum[cycles * np.arange(1, HARMONICS + 1)])
    fundamental = amplitudes[0]
    swing = samples.max() - samples.min()
    if swing == 0 or fundamental < 1e-3 * swing:
        raise DataError(f"no tone at f0 = {f0:.6g} Hz in the last {cycles} periods")

    harmonic_power = np.sum(amplitudes[1:] ** 2)
    return Distortion(
        amplitude=float(fundamental),
        offset=float(spectrum[0].real),
        thd_db=decibel(math.sqrt(harmonic_power) / fundamental),
        hd2_db=decibel(amplitudes[1] / fundamental),
        hd3_db=decibel(amplitudes[2] / fundamental),
        harmonics=amplitudes,
    )


def thd_differential(time, plus, minus, f0, cycles):
    return thd(time, np.asarray(plus) - np.asarray(minus), f0, cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD over the last whole cycles of a transient record.")
    parser.add_argument("file", help="wrdata table with time as the scale")
    parser.add_argument("--column", required=True, help="signal column, e.g. v(out)")
    parser.add_argument("--minus", help="column subtracted from --column for a differential signal")
    parser.add_argument("--f0", type=waveform.positive, required=True, help="fundamental in Hz")
    parser.add_argument("--cycles", type=waveform.count, default=4, help="whole periods analysed (default 4)")
    parser.add_argument("--prefix", type=waveform.figure_name, help="prefix of the printed figure names")
    args = parser.parse_args(argv)

    table = waveform.read(args.file)
    value = table.difference(args.column, args.minus)
    result = thd(table.scale, value, args.f0, args.cycles)

    prefix = f"{args.prefix.rstrip('_')}_" if args.prefix else ""
    waveform.emit([
        (f"{prefix}thd_db", result.thd_db),
        (f"{prefix}hd2_db", result.hd2_db),
        (f"{prefix}hd3_db", result.hd3_db),
        (f"{prefix}vout_pp_fit", 2 * result.amplitude),
    ])


if __name__ == "__main__":
    waveform.run(main)
