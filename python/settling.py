import argparse
import math
import re
from dataclasses import dataclass

import numpy as np

import waveform
from waveform import DataError

FINAL_FRACTION = 0.1  # default final window, fraction of the edge
STEP_OVER_NOISE = 10
PRINT_RESOLUTION = 1e-8  # relative resolution of wrdata's 9 digits


@dataclass
class Settling:
    time: float  # from the step to the last exit from the band, s
    step: float  # final minus initial level, V
    initial: float
    final: float


def _spread(time, value, start, stop):
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        return 0.0
    return float(np.std(value[inside]))


def settle_time(time, value, t_step, tolerance, final_window, t_end=None, before_window=None):
    time, value = waveform.check_record(time, value)
    t_end = time[-1] if t_end is None else float(t_end)
    before_window = final_window if before_window is None else before_window
    if not 0 < tolerance < 1:
        raise DataError("tolerance must be between 0 and 1")
    if final_window <= 0 or before_window <= 0:
        raise DataError("windows must be positive")
    if not time[0] < t_step < t_end:
        raise DataError(f"step at {t_step:.6g} s is not inside the record before {t_end:.6g} s")
    if t_end > time[-1] + 1e-9 * (time[-1] - time[0]):
        raise DataError(f"edge end {t_end:.6g} s is after the record ({time[-1]:.6g} s)")
    t_end = min(t_end, time[-1])
    if final_window >= t_end - t_step:
        raise DataError("final window is longer than the edge")

    # levels
    before_start = max(time[0], t_step - before_window)
    final_start = t_end - final_window
    initial = waveform.average(time, value, before_start, t_step)
    final = waveform.average(time, value, final_start, t_end)
    step = final - initial
    noise = max(_spread(time, value, before_start, t_step), _spread(time, value, final_start, t_end),
                PRINT_RESOLUTION * max(abs(initial), abs(final)))
    if step == 0 or abs(step) < STEP_OVER_NOISE * noise:
        raise DataError(f"step of {step:.3g} V at {t_step:.6g} s is lost in the noise ({noise:.3g} V rms)")

    # last exit from the band
    band = tolerance * abs(step)
    # The sample just before t_step is kept so that an ideal jump at t_step still shows.
    first = max(int(np.searchsorted(time, t_step, side="left")) - 1, 0)
    edge = (np.arange(len(time)) >= first) & (time <= t_end)
    edge_time = time[edge]
    error = value[edge] - final
    outside = np.flatnonzero(np.abs(error) > band)
    if len(outside) == 0:
        raise DataError(f"already inside the band before {t_step:.6g} s, no step seen at that time")
    last = outside[-1]
    if last == len(edge_time) - 1:
        raise DataError(f"edge at {t_step:.6g} s never settles inside the band before {t_end:.6g} s")

    side = math.copysign(band, error[last])
    fraction = (error[last] - side) / (error[last] - error[last + 1])
    crossing = edge_time[last] + fraction * (edge_time[last + 1] - edge_time[last])
    if crossing > final_start:
        raise DataError(f"edge at {t_step:.6g} s is still outside the band in its final window")
    return Settling(time=max(float(crossing - t_step), 0.0), step=float(step), initial=initial, final=final)


# COMMAND LINE

EDGE = re.compile(r"([A-Za-z][A-Za-z0-9_]*)=([^:]+):(.+)$")


def edge_argument(text):
    match = EDGE.match(text)
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=T_STEP:T_END")
    name, start, stop = match.groups()
    try:
        start, stop = float(start), float(stop)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' has a time that is not a number") from None
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise argparse.ArgumentTypeError(f"'{text}' must end after its step")
    return name, start, stop


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time of one or more step edges.")
    parser.add_argument("file", help="wrdata table with time as the scale")
    parser.add_argument("--column", required=True, help="signal column, e.g. v(out)")
    parser.add_argument("--minus", help="column subtracted from --column")
    parser.add_argument("--edge", type=edge_argument, action="append", required=True,
                        help="NAME=T_STEP:T_END in s, repeat for each edge")
    parser.add_argument("--tolerance", type=waveform.positive, default=0.001,
                        help="band as a fraction of the step (default 0.001)")
    parser.add_argument("--final-window", type=waveform.positive,
                        help="window before T_END that sets the final level, in s "
                             f"(default {FINAL_FRACTION:g} of the edge)")
    parser.add_argument("--before-window", type=waveform.positive,
                        help="window before T_STEP that sets the initial level, in s "
                             "(default the final window)")
    args = parser.parse_args(argv)
    names = [name for name, _, _ in args.edge]
    if len(set(names)) != len(names):
        parser.error("edge names must be unique")

    table = waveform.read(args.file)
    value = table.difference(args.column, args.minus)
    figures = []
    worst = 0.0
    for name, start, stop in args.edge:
        final_window = args.final_window or FINAL_FRACTION * (stop - start)
        try:
            result = settle_time(table.scale, value, start, args.tolerance, final_window,
                                 t_end=stop, before_window=args.before_window)
        except DataError as error:
            raise DataError(f"edge {name}: {error}") from None
        figures.append((f"settle_{name}_us", 1e6 * result.time))
        figures.append((f"step_{name}_mv", 1e3 * result.step))
        worst = max(worst, result.time)
    figures.append(("settle_us", 1e6 * worst))
    waveform.emit(figures)


if __name__ == "__main__":
    waveform.run(main)
