import argparse
import re
from dataclasses import dataclass, field

import numpy as np

import waveform
from waveform import DataError

OUTPUT = "onoise_spectrum"
INPUT = "inoise_spectrum"
PART = re.compile(r"[._]([A-Za-z0-9]+)$")  # ngspice source suffix, e.g. _thermal or .1overf
SUM_TOLERANCE = 0.02


@dataclass
class NoiseResult:
    input_power: float  # V^2, input-referred
    output_power: float  # V^2, at the output
    contributors: dict = field(default_factory=dict)  # column -> input-referred V^2

    @property
    def input_rms(self):
        return float(np.sqrt(self.input_power))


# INTEGRATION

def _segments(frequency, power):
    # exact integral of a power law between neighbouring points, trapezoid where a point is zero
    low, high = frequency[:-1], frequency[1:]
    p_low, p_high = power[:-1], power[1:]
    area = 0.5 * (p_low + p_high) * (high - low)
    positive = (p_low > 0) & (p_high > 0)
    if positive.any():
        ratio = high[positive] / low[positive]
        slope = np.log(p_high[positive] / p_low[positive]) / np.log(ratio)
        exponent = slope + 1
        near = np.abs(exponent) < 1e-9
        safe = np.where(near, 1.0, exponent)
        law = np.where(near,
                       p_low[positive] * low[positive] * np.log(ratio),
                       p_low[positive] * low[positive] * (ratio ** safe - 1) / safe)
        area[positive] = law
    return area


def _value_at(frequency, power, f):
    index = int(np.clip(np.searchsorted(frequency, f) - 1, 0, len(frequency) - 2))
    f_low, f_high = frequency[index], frequency[index + 1]
    p_low, p_high = power[index], power[index + 1]
    if p_low > 0 and p_high > 0:
        slope = np.log(p_high / p_low) / np.log(f_high / f_low)
        return float(p_low * (f / f_low) ** slope)
    return float(p_low + (p_high - p_low) * (f - f_low) / (f_high - f_low))


def check_band(frequency, f1, f2):
    if not 0 < f1 < f2:
        raise DataError(f"band {f1:.6g} Hz to {f2:.6g} Hz is not a valid range")
    if frequency[0] <= 0:
        raise DataError("frequency scale must be positive")
    if f1 < frequency[0] * (1 - 1e-6) or f2 > frequency[-1] * (1 + 1e-6):
        raise DataError(f"band {f1:.6g} Hz to {f2:.6g} Hz is not covered by the data "
                        f"({frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz)")


def band_power(frequency, density, f1, f2):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or frequency.shape != density.shape:
        raise DataError("need at least 2 frequency points with one density each")
    if (np.diff(frequency) <= 0).any():
        raise DataError("frequency does not increase")
    if (density < 0).any() or not np.isfinite(density).all():
        raise DataError("density must be finite and not negative")
    check_band(frequency, f1, f2)
    f1 = max(f1, frequency[0])
    f2 = min(f2, frequency[-1])

    power = density ** 2
    inside = (frequency > f1) & (frequency < f2)
    points = np.concatenate(([f1], frequency[inside], [f2]))
    values = np.concatenate(([_value_at(frequency, power, f1)], power[inside],
                             [_value_at(frequency, power, f2)]))
    return float(np.sum(_segments(points, values)))


# CONTRIBUTORS

def contributor_columns(table):
    names = [name for name in table.names[1:] if name not in (OUTPUT, INPUT)]
    parts = {}
    for name in names:
        match = PART.search(name)
        if match and name[:match.start()] in names:
            parts.setdefault(name[:match.start()], []).append(name)

    # a device total holds its own noise sources, so only the sources are summed
    for device in list(parts):
        parts[device] = [name for name in parts[device] if name not in parts]
        if not parts[device]:
            del parts[device]
    for device, sources in parts.items():
        total = table.column(device) ** 2
        summed = sum(table.column(name) ** 2 for name in sources)
        if np.max(np.abs(total - summed)) > 1e-3 * np.max(total) + 1e-40:
            raise DataError(f"column {device} is not the sum of {', '.join(sources)}, "
                            "so device totals cannot be told from their sources")
    return [name for name in names if name not in parts]


def integrate(table, f1, f2):
    frequency = table.scale
    output = table.column(OUTPUT)
    referred = table.column(INPUT)
    result = NoiseResult(band_power(frequency, referred, f1, f2), band_power(frequency, output, f1, f2))

    columns = contributor_columns(table)
    if columns:
        # refer each output contributor to the input through the gain onoise/inoise
        contributions = np.column_stack([table.column(name) for name in columns])
        unreferred = (output == 0) & (contributions > 0).any(axis=1)
        if unreferred.any():
            where = frequency[np.argmax(unreferred)]
            raise DataError(f"{OUTPUT} is zero at {where:.6g} Hz where a contributor is not")
        scale = np.divide(referred, output, out=np.zeros_like(output), where=output > 0)
        for index, name in enumerate(columns):
            result.contributors[name] = band_power(frequency, contributions[:, index] * scale, f1, f2)
    return result


def group_powers(result, groups):
    if not result.contributors:
        raise DataError("groups were requested but the file has no contributor columns")
    powers = {name: 0.0 for name, _ in groups}
    matched = {name: 0 for name, _ in groups}
    other = 0.0
    for column, power in result.contributors.items():
        for name, pattern in groups:
            if pattern.search(column):
                powers[name] += power
                matched[name] += 1
                break
        else:
            other += power
    empty = [name for name, count in matched.items() if count == 0]
    if empty:
        raise DataError(f"group {', '.join(empty)} matches no contributor column")

    summed = sum(result.contributors.values())
    if abs(summed / result.input_power - 1) > SUM_TOLERANCE:
        raise DataError(f"contributors sum to {100 * summed / result.input_power:.1f}% of the "
                        "input-referred power, so shares would be wrong (write every contributor, in V/sqrt(Hz))")
    return powers, other


# COMMAND LINE

def group_argument(text):
    name, separator, pattern = text.partition("=")
    if not separator or not pattern:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=REGEX")
    waveform.figure_name(name)
    if name == "other":
        raise argparse.ArgumentTypeError("group name 'other' is reserved")
    try:
        return name, re.compile(pattern)
    except re.error as error:
        raise argparse.ArgumentTypeError(f"bad pattern '{pattern}': {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred noise of a .noise run over a band.")
    parser.add_argument("file", help="wrdata table with frequency as the scale, densities in V/sqrt(Hz)")
    parser.add_argument("--f1", type=waveform.positive, required=True, help="lower band edge in Hz")
    parser.add_argument("--f2", type=waveform.positive, required=True, help="upper band edge in Hz")
    parser.add_argument("--group", type=group_argument, action="append", default=[],
                        help="NAME=REGEX, contributor columns matching REGEX summed as one group; "
                             "a column goes to the first group that matches")
    args = parser.parse_args(argv)
    names = [name for name, _ in args.group]
    if len(set(names)) != len(names):
        parser.error("group names must be unique")

    table = waveform.read(args.file)
    if not table.scale_name.lower().startswith("frequency"):
        raise DataError(f"{args.file}: scale is '{table.scale_name}', not frequency")
    result = integrate(table, args.f1, args.f2)
    if result.input_power <= 0:
        raise DataError(f"{INPUT} is zero over the band")

    figures = [("vn_uvrms", 1e6 * result.input_rms)]
    if args.group:
        powers, other = group_powers(result, args.group)
        for name, _ in args.group:
            figures.append((f"share_{name}_pct", 100 * powers[name] / result.input_power))
            figures.append((f"vn_{name}_uvrms", 1e6 * np.sqrt(powers[name])))
        figures.append(("share_other_pct", 100 * other / result.input_power))
    waveform.emit(figures)


if __name__ == "__main__":
    waveform.run(main)
