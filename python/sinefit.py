import argparse
import math
from dataclasses import dataclass

import numpy as np

import waveform
from waveform import DataError

POINTS_PER_PERIOD = 256


@dataclass
class SineFit:
    amplitude: float
    phase: float  # radians, in offset + amplitude*cos(2*pi*f0*t + phase)
    offset: float
    residual: float  # rms of the fit error, volts
    start: float
    stop: float
    halves: int  # half periods of f0 in the window

    @property
    def cycles(self):
        # whole periods in the window
        return self.halves // 2

    @property
    def residual_fraction(self):
        # residual against the rms of the fitted sine
        return self.residual / (self.amplitude / math.sqrt(2))


def whole_halves(time, f0, start, halves=None):
    # Half periods of f0 from start that the record holds: all whole periods by default. With the
    # frequency known, the fit has three unknowns, and half a period determines them.
    if start < time[0] - 1e-9 * (time[-1] - time[0]):
        raise DataError(f"start {start:.6g} s is before the record ({time[0]:.6g} s)")
    available = int(math.floor((time[-1] - start) * 2 * f0 * (1 + 1e-9)))
    if halves is None:
        halves = available - available % 2
        if halves < 2:
            raise DataError(f"record from {start:.6g} s holds {available // 2} whole periods of f0, "
                            f"at least 1 needed")
    if halves < 1 or halves > available:
        raise DataError(f"record from {start:.6g} s holds {available} whole half periods of f0, "
                        f"at least {max(halves, 1)} needed")
    return halves


def fit(time, value, f0, start=None, cycles=None, halves=None):
    time, value = waveform.check_record(time, value)
    if f0 <= 0:
        raise DataError("f0 must be positive")
    if cycles is not None and halves is not None:
        raise DataError("give cycles or halves, not both")
    start = time[0] if start is None else max(float(start), time[0])
    halves = whole_halves(time, f0, start, 2 * cycles if cycles is not None else halves)
    stop = min(start + halves / (2 * f0), time[-1])

    inside = np.count_nonzero((time >= start) & (time <= stop))
    points = max(POINTS_PER_PERIOD * halves // 2, inside)
    grid, samples = waveform.uniform(time, value, start, stop, points)

    # three-parameter fit at a known frequency
    angle = 2 * math.pi * f0 * grid
    design = np.column_stack((np.ones_like(grid), np.cos(angle), np.sin(angle)))
    (offset, a, b), *_ = np.linalg.lstsq(design, samples, rcond=None)
    residual = samples - design @ np.array([offset, a, b])

    return SineFit(
        amplitude=float(math.hypot(a, b)),
        phase=float(math.atan2(-b, a)),
        offset=float(offset),
        residual=float(np.sqrt(np.mean(residual ** 2))),
        start=float(start),
        stop=float(stop),
        halves=halves,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain, output offset and supply current from a sine fit at f0.")
    parser.add_argument("file", help="wrdata table with time as the scale")
    parser.add_argument("--f0", type=waveform.positive, required=True, help="stimulus frequency in Hz")
    parser.add_argument("--start", type=float, default=None, help="start of the fit window in s (default: record start)")
    parser.add_argument("--cycles", type=waveform.count, help="whole periods fitted (default: all that fit)")
    parser.add_argument("--half-periods", type=waveform.count,
                        help="half periods fitted, in place of --cycles (default: all whole periods that fit)")
    parser.add_argument("--input", required=True, help="input column, e.g. v(inp)")
    parser.add_argument("--minus", help="column subtracted from --input")
    parser.add_argument("--output", required=True, help="output column, e.g. v(out)")
    parser.add_argument("--output-minus", help="column subtracted from --output")
    parser.add_argument("--reference", type=float, default=0.8,
                        help="level the output offset is measured from, in V (default 0.8, use 0 for a differential output)")
    parser.add_argument("--current", help="supply current column, e.g. i(vdd)")
    parser.add_argument("--period", type=waveform.positive,
                        help="clock period in s, the current is averaged over its whole periods (default: the fit window)")
    args = parser.parse_args(argv)
    if args.period is not None and args.current is None:
        parser.error("--period needs --current")
    if args.cycles is not None and args.half_periods is not None:
        parser.error("give --cycles or --half-periods, not both")

    table = waveform.read(args.file)
    time = table.scale
    stimulus = table.difference(args.input, args.minus)
    response = table.difference(args.output, args.output_minus)
    supply = table.column(args.current) if args.current else None

    source = fit(time, stimulus, args.f0, args.start, args.cycles, args.half_periods)
    if source.amplitude == 0 or source.residual_fraction > 0.1:
        raise DataError(f"input is not a sine at {args.f0:.6g} Hz "
                        f"(amplitude {source.amplitude:.3g} V, residual {source.residual:.3g} V rms)")
    result = fit(time, response, args.f0, source.start, halves=source.halves)
    if result.amplitude == 0:
        raise DataError("output has no component at f0")

    figures = [
        ("gain_db", 20 * math.log10(result.amplitude / source.amplitude)),
        ("out_offset_mv", 1e3 * (result.offset - args.reference)),
        ("residual_pct", 100 * result.residual_fraction),
    ]

    if supply is not None:
        period = args.period if args.period else result.stop - result.start
        clocks = int(math.floor((result.stop - result.start) / period * (1 + 1e-9)))
        if clocks < 1:
            raise DataError(f"fit window of {result.stop - result.start:.6g} s is shorter than the period {period:.6g} s")
        # ngspice gives a supplying source a negative current
        mean = waveform.average(time, supply, result.start, result.start + clocks * period)
        figures.append(("idd_ua", 1e6 * abs(mean)))

    waveform.emit(figures)


if __name__ == "__main__":
    waveform.run(main)
