import argparse
import sys

import numpy as np

import waveform

SIGNALS = [  # (column in the transient, column in the operating point, figure name)
    ("i(vdd)", "op_idd", "idd"),
    ("v(xdut.xopen.vbp)", "op_vbp", "vbp"),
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
    """Time of the last sample outside the band, or None when the run ends outside it."""
    outside = np.abs(value - reference) > band * abs(reference)
    if outside[-1]:
        return None
    if not outside.any():
        return time[0]
    return float(time[np.flatnonzero(outside)[-1] + 1])


def clock_current(table, period, end, count=10):
    """What the control logic's clock edges draw from the supply, averaged over a period.

    ngspice's operating point has CLK stopped, so its current leaves this out. It is taken over
    count whole periods before end, where the logic only sees its clock: over whole periods the
    supply current is the static current plus the edges' charge, and the median, which the short
    edge spikes don't move, is the static current.
    """
    start = end - count * period
    if start < table.scale[0]:
        raise waveform.DataError(f"{table.path}: fewer than {count} clock periods before {end:.6g} s")
    idd = -table.column("i(vdd)")
    mean = waveform.average(table.scale, idd, start, end)
    grid = np.linspace(start, end, 100 * count, endpoint=False)
    static = float(np.median(np.interp(grid, table.scale, idd)))
    return mean - static


def settle_times(table, reference, period, band, start, clock=0.0):
    """Settle time of each signal from start.

    A signal that is still outside its band when the run ends gets the run's length, which is
    only a lower bound, and a note is printed. A reference that never starts then reads as a
    missed row instead of as a failed run.
    """
    times = {}
    for column, op_column, name in SIGNALS:
        time, value = table.scale, table.column(column)
        target = reference.column(op_column)[0]
        if name == "idd":
            time, value = period_average(time, -value, period)
            target += clock
        if target == 0:
            raise waveform.DataError(f"operating point of {name} is zero, so no band can be drawn around it")
        settled = last_outside(time, value, target, band)
        if settled is None:
            print(f"note: {table.path}: {name} is still {value[-1]:.6g} at the end of the run, against {target:.6g}, "
                  f"so its settle time is given as the run's length")
            settled = float(table.scale[-1])
        times[name] = settled - start
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time until supply current, bias and summing nodes reach the operating point, "
                                     "the current with the clock's share added, after the supply ramp or after EN rises")
    parser.add_argument("run", help="wrdata file of the transient")
    parser.add_argument("op", help="wrdata file of the operating-point values, with op_ramp = 1 for the supply-ramp run "
                        "and 0 for the EN run")
    parser.add_argument("--period", type=waveform.positive, default=1e-6, help="clock period for the current average (s)")
    parser.add_argument("--band", type=waveform.positive, default=0.05, help="allowed relative error")
    parser.add_argument("--enable-at", type=waveform.positive, help="time of the EN rise in the EN run (s)")
    parser.add_argument("--tail-periods", type=waveform.count, default=5,
                        help="clock periods at the end of the supply-ramp run that give the clock's share (default 5)")
    args = parser.parse_args(argv)

    try:
        reference = waveform.read(args.op, min_rows=1)
        table = waveform.read(args.run)
        case = reference.column("op_ramp")[0]
        if case not in (0.0, 1.0):
            raise waveform.DataError(f"{args.op}: op_ramp is {case:.6g}, not 1 (supply ramp) or 0 (EN)")
        if case == 1.0:
            # The ramp run has no stretch with only the clock running before its sequence, so the
            # clock's share is taken from its last periods, after the sequence.
            clock = clock_current(table, args.period, float(table.scale[-1]), args.tail_periods)
            times = settle_times(table, reference, args.period, args.band, 0.0, clock)
        else:
            if args.enable_at is None:
                raise waveform.DataError("the EN run needs --enable-at")
            clock = clock_current(table, args.period, args.enable_at)
            times = settle_times(table, reference, args.period, args.band, args.enable_at, clock)
    except waveform.DataError as error:
        sys.exit(f"startup: {error}")

    print(f"clock_idd_ua = {clock * 1e6:.4g}")
    prefix = "settle" if case == 1.0 else "en_settle"
    for name, value in times.items():
        print(f"{prefix}_{name}_us = {value * 1e6:.4g}")
    print(f"{prefix}_us = {max(times.values()) * 1e6:.4g}")


if __name__ == "__main__":
    main()
