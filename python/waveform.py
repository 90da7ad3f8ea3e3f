import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


# TABLE

class Table:
    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = list(names)
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    @property
    def scale_name(self):
        return self.names[0]

    def __len__(self):
        return self.data.shape[0]

    def index(self, name):
        matches = [i for i, column in enumerate(self.names) if column == name]
        if not matches:
            matches = [i for i, column in enumerate(self.names) if column.lower() == name.lower()]
        if not matches:
            raise DataError(f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")
        if len(matches) > 1:
            raise DataError(f"{self.path}: column name '{name}' is not unique")
        return matches[0]

    def column(self, name):
        return self.data[:, self.index(name)]

    def difference(self, plus, minus=None):
        value = self.column(plus)
        if minus is not None:
            value = value - self.column(minus)
        return value


# READER

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read(path, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text table (non-ASCII bytes)") from None

    # Leading '#' lines are skipped so that committed test cases can say how they were made.
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    while lines and lines[0][1][0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise DataError(f"{path}: empty file")

    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise DataError(f"{path}: line {header_line} is not a line of column names (set wr_vecnames before wrdata)")
    if len(names) < 2:
        raise DataError(f"{path}: needs a scale and at least one data column, found {len(names)} column")

    rows = lines[1:]
    for number, fields in rows:
        if len(fields) != len(names):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float).reshape(len(rows), len(names))
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise DataError(f"{path}: line {number}: '{field}' is not a number") from None
        raise

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise DataError(f"{path}: line {rows[row][0]}: column '{names[column]}' is not finite")

    # wrdata of 'all' repeats the scale as a data column
    keep = [0] + [i for i in range(1, len(names))
                  if not (names[i] == names[0] and np.array_equal(data[:, i], data[:, 0]))]
    names = [names[i] for i in keep]
    data = data[:, keep]
    if len(names) < 2:
        raise DataError(f"{path}: no data column besides the scale '{names[0]}'")

    # ngspice can write a time point twice at a breakpoint, so keep the last copy
    if len(data) > 1:
        repeated = np.append(data[1:, 0] == data[:-1, 0], False)
        line_numbers = [number for (number, _), drop in zip(rows, repeated) if not drop]
        data = data[~repeated]
    else:
        line_numbers = [number for number, _ in rows]
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise DataError(f"{path}: line {line_numbers[row]}: scale '{names[0]}' does not increase")
    if len(data) < min_rows:
        raise DataError(f"{path}: {len(data)} data rows, at least {min_rows} needed")

    return Table(path, names, data)


# SIGNAL HELPERS

def check_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise DataError("time and value must be 1-D arrays of the same length")
    if len(time) < 2:
        raise DataError(f"record has {len(time)} samples, at least 2 needed")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise DataError("record contains NaN or infinite values")
    if (np.diff(time) <= 0).any():
        raise DataError("time does not increase")
    return time, value


def check_window(time, start, stop, slack=1e-9):
    span = time[-1] - time[0]
    if stop <= start:
        raise DataError(f"empty window {start:.6g} s to {stop:.6g} s")
    if start < time[0] - slack * span or stop > time[-1] + slack * span:
        raise DataError(f"window {start:.6g} s to {stop:.6g} s is outside the record "
                        f"({time[0]:.6g} s to {time[-1]:.6g} s)")


def uniform(time, value, start, stop, points):
    check_window(time, start, stop)
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def average(time, value, start, stop):
    # exact mean of the piecewise-linear record, so uneven time steps carry their own weight
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))


# COMMAND LINE

NAME_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


def positive(text):
    try:
        number = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' must be a positive number")
    return number


def count(text):
    try:
        number = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if number < 1:
        raise argparse.ArgumentTypeError(f"'{text}' must be at least 1")
    return number


def figure_name(text):
    if not NAME_PATTERN.match(text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a valid figure name (letters, digits, '_')")
    return text


def number_text(value):
    # Plain decimals only, because an exponent reads as a missing unit prefix downstream.
    text = f"{value:.6g}"
    if "e" in text:
        text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def emit(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise DataError(f"{name} is not finite ({value})")
    for name, value in figures:
        print(f"{name} = {number_text(value)}")


def run(main, argv=None):
    program = Path(sys.argv[0]).name
    try:
        main(argv)
    except DataError as error:
        sys.exit(f"{program}: error: {error}")
    except OSError as error:
        sys.exit(f"{program}: error: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check an ngspice wrdata table.")
    parser.add_argument("file")
    args = parser.parse_args(argv)
    table = read(args.file)
    emit([("rows", len(table)), ("columns", len(table.names))])


if __name__ == "__main__":
    run(main)
