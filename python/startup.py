import argparse
import sys

import numpy as np

import waveform

SIGNALS = [  # (column in the transient, column in the operating point, figure name)
    ("i(vdd)", "op_idd", "idd"),
    ("v(xdut.xopen.xcore.vbp)", "op_vbp", "vbp"),
    ("v(xdut.xopen.sump)", "op_sump", "sump"),
    ("v(xdut.xopen.sumn)", "op_sumn", "sumn"),
    ("v(out)", "op_out", "out"),
]


def period_average(time, value, period):
    # The clock's edges put spikes on the supply current, so it is judged over whole clock periods.
    starts = np.arange(time[0], time[-1] - period, period)
    means = np.array([waveform.average(time, value, start, start + period) for start in starts])
    return starts + period, means


def last_outside(time, value, reference, band):
    outside = np.abs(value - reference) > band * abs(reference)
    if outside[-1]:
        raise waveform.DataError(f"still {value[-1]:.6g} at the end of the run, against {reference:.6g}")
    if not outside.any():
        return time[0]
    return float(time[np.flatnonzero(outside)[-1] + 1])


def settle_times(table, reference, period, band, start):
    times = {}
    for column, op_column, name in SIGNALS:
        time, value = table.scale, table.column(column)
        if name == "idd":
            time, value = period_average(time, -value, period)
        target = reference.column(op_column)[0]
        if target == 0:
            raise waveform.DataError(f"operating point of {name} is zero, so no band can be drawn around it")
        try:
            times[name] = last_outside(time, value, target, band) - start
        except waveform.DataError as error:
            raise waveform.DataError(f"{table.path}: {name} {error}") from None
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time until supply current, bias and summing nodes reach the operating point")
    parser.add_argument("ramp", help="wrdata file of the supply-ramp run")
    parser.add_argument("enable", help="wrdata file of the EN run")
    parser.add_argument("op", help="wrdata file of the operating-point values")
    parser.add_argument("--period", type=waveform.positive, default=1e-6, help="clock period for the current average (s)")
    parser.add_argument("--band", type=waveform.positive, default=0.05, help="allowed relative error")
    parser.add_argument("--enable-at", type=waveform.positive, required=True, help="time of the EN rise in the second run (s)")
    args = parser.parse_args(argv)

    try:
        reference = waveform.read(args.op, min_rows=1)
        ramp = settle_times(waveform.read(args.ramp), reference, args.period, args.band, 0.0)
        enable = settle_times(waveform.read(args.enable), reference, args.period, args.band, args.enable_at)
    except waveform.DataError as error:
        sys.exit(f"startup: {error}")

    for name, value in ramp.items():
        print(f"settle_{name}_us = {value * 1e6:.4g}")
    print(f"settle_us = {max(ramp.values()) * 1e6:.4g}")
    print(f"en_settle_us = {max(enable.values()) * 1e6:.4g}")


if __name__ == "__main__":
    main()
