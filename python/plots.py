import argparse
import math
import shlex
import tomllib
from pathlib import Path

import numpy as np

import noise
import settling
import waveform
from waveform import DataError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rudbioamp.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LOADS = (("4p", "-"), ("1p", "--"))
NOISE_POINTS_HZ = (10.0, 1000.0)
LOOP_VIEW_STOP_HZ = 10e6  # the sweep's notch near 80 MHz, 100 dB down, wraps the phase
DPI = 100


# BENCH OPTIONS

def post_options(bench, config=CONFIG):
    # the plots take their band and edges from the bench's own post command, so they cannot drift
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    matches = [entry for entry in benches if entry.get("name") == bench]
    if len(matches) != 1 or "post" not in matches[0]:
        raise DataError(f"{config}: no single bench '{bench}' with a post command")
    options = {}
    words = shlex.split(matches[0]["post"])
    for index, word in enumerate(words[:-1]):
        if word.startswith("--"):
            options.setdefault(word, []).append(words[index + 1])
    return options


def step_edges(config=CONFIG):
    options = post_options("step", config)
    if "--edge" not in options:
        raise DataError(f"{config}: the step bench's post command gives no --edge")
    tolerance = float(options.get("--tolerance", ["0.001"])[0])
    return [settling.edge_argument(text) for text in options["--edge"]], tolerance


def noise_band(config=CONFIG):
    options = post_options("noise", config)
    try:
        return float(options["--f1"][0]), float(options["--f2"][0])
    except KeyError:
        raise DataError(f"{config}: the noise bench's post command gives no --f1 and --f2") from None


# MEASUREMENTS

def density_at(frequency, density, f):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    noise.check_band(frequency, f * (1 - 1e-9), f * (1 + 1e-9))
    if (density <= 0).any():
        raise DataError("density must be positive for a log-log reading")
    return float(np.exp(np.interp(math.log(f), np.log(frequency), np.log(density))))


def crossover(frequency, gain_db, phase_deg):
    # first crossing of 0 dB and the phase there, both interpolated in frequency as ngspice's meas does
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if len(frequency) < 2 or not (frequency.shape == gain_db.shape == phase_deg.shape):
        raise DataError("need at least 2 frequency points with one gain and one phase each")
    sign = np.sign(gain_db)
    changes = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    if len(changes) == 0:
        raise DataError(f"loop gain does not cross 0 dB between {frequency[0]:.6g} Hz and {frequency[-1]:.6g} Hz")
    index = changes[0]
    if gain_db[index] == gain_db[index + 1]:
        fc = frequency[index]
    else:
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        fc = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    phase = float(np.interp(fc, frequency[index:index + 2], phase_deg[index:index + 2]))
    return float(fc), phase


# FILES

def corner_file(run, bench, folder, name):
    path = Path(run) / "spec" / bench / folder / name
    if not path.is_file():
        raise DataError(f"{path}: no such file (did the {bench} bench print its figures in {folder}?)")
    return waveform.read(path)


def frequency_text(f):
    return f"{f / 1000:g} kHz" if f >= 1000 else f"{f:g} Hz"


def _pyplot():
    # matplotlib is imported here and not above, because CI runs this module's tests without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def _save(pyplot, figure, png):
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    pyplot.close(figure)


# NOISE DENSITY

def plot_noise(run, png, corners):
    f1, f2 = noise_band()
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), layout="constrained")
    figures = []
    for corner in corners:
        table = corner_file(run, "noise", corner, "noise.txt")
        frequency = table.scale
        density = table.column(noise.INPUT)
        noise.check_band(frequency, f1, f2)
        points = [density_at(frequency, density, f) for f in NOISE_POINTS_HZ]
        label = f"{corner}: " + ", ".join(f"{1e9 * value:.0f} nV/√Hz at {frequency_text(f)}"
                                          for f, value in zip(NOISE_POINTS_HZ, points))
        axes.loglog(frequency, 1e9 * density, color=COLOURS.get(corner), label=label)
        axes.plot(NOISE_POINTS_HZ, 1e9 * np.array(points), "o", color=COLOURS.get(corner), markersize=4)
        for f, value in zip(NOISE_POINTS_HZ, points):
            figures.append((f"{corner}_density_{f:g}hz_nv", 1e9 * value))

    axes.axvspan(f1, f2, color="tab:green", alpha=0.06, label=f"band {frequency_text(f1)} to {frequency_text(f2)}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.set_title("Input-referred noise density, extracted core")
    axes.legend(loc="upper right")
    _save(pyplot, figure, png)
    return figures


# LOOP GAIN

def plot_loop(run, png, corners):
    pyplot = _pyplot()
    figure, (gain_axes, phase_axes) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.6),
                                                      layout="constrained")
    figures = []
    for corner in corners:
        for load, style in LOADS:
            table = corner_file(run, "loop", f"{corner}_cload_{load}", "loop.txt")
            frequency = table.scale
            gain_db = table.column("loop_db")
            phase_deg = table.column("loop_deg")
            fc, phase = crossover(frequency, gain_db, phase_deg)
            margin = 180 + phase
            colour = COLOURS.get(corner)
            label = f"{corner}, {load[:-1]} pF: {fc / 1000:.1f} kHz, PM {margin:.1f}°"
            shown = frequency <= LOOP_VIEW_STOP_HZ
            gain_axes.semilogx(frequency[shown], gain_db[shown], style, color=colour, label=label)
            phase_axes.semilogx(frequency[shown], phase_deg[shown], style, color=colour)
            gain_axes.plot(fc, 0, "o", color=colour, markersize=4)
            phase_axes.plot(fc, phase, "o", color=colour, markersize=4)
            phase_axes.vlines(fc, -180, phase, color=colour, linestyle=style, linewidth=0.8)
            figures.append((f"{corner}_{load}_fc_khz", fc / 1000))
            figures.append((f"{corner}_{load}_pm_deg", margin))

    gain_axes.axhline(0, color="gray", linewidth=0.8)
    phase_axes.axhline(-180, color="gray", linewidth=0.8)
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Loop phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title("Loop gain at the output, closed loop, extracted core")
    gain_axes.legend(loc="lower left", fontsize=8)
    _save(pyplot, figure, png)
    return figures


# TEST STEP

def plot_step(run, png, corners):
    edges, tolerance = step_edges()
    pyplot = _pyplot()
    figure = pyplot.figure(figsize=(6.4, 6.0), layout="constrained")
    grid = figure.add_gridspec(2, len(edges))
    whole = figure.add_subplot(grid[0, :])
    zooms = [figure.add_subplot(grid[1, index]) for index in range(len(edges))]
    figures = []
    band_mv = None
    for corner in corners:
        table = corner_file(run, "step", corner, "step.txt")
        time = table.scale
        out = table.column("v(out)")
        colour = COLOURS.get(corner)
        whole.plot(1e6 * time, out, color=colour, linewidth=0.8, label=corner)
        for axes, (name, start, stop) in zip(zooms, edges):
            final_window = settling.FINAL_FRACTION * (stop - start)
            result = settling.settle_time(time, out, start, tolerance, final_window, t_end=stop)
            band_mv = 1000 * tolerance * abs(result.step)
            inside = (time >= start) & (time <= stop)
            axes.plot(1e6 * (time[inside] - start), 1000 * (out[inside] - result.final), color=colour,
                      linewidth=0.8, label=f"{corner}: {1e6 * result.time:.2f} us")
            axes.axvline(1e6 * result.time, color=colour, linestyle=":", linewidth=1)
            figures.append((f"{corner}_settle_{name}_us", 1e6 * result.time))
            figures.append((f"{corner}_step_{name}_mv", 1000 * result.step))

    for name, start, stop in edges:
        whole.axvspan(1e6 * start, 1e6 * stop, color="tab:green", alpha=0.06)
    whole.set_xlabel("Time (us)")
    whole.set_ylabel("OUT (V)")
    whole.set_title("Test-mode step at OUT, extracted core")
    whole.legend(loc="lower left")
    for axes, (name, start, stop) in zip(zooms, edges):
        axes.axhspan(-band_mv, band_mv, color="tab:green", alpha=0.15)
        axes.set_xlim(0, 1e6 * (stop - start) / 2)
        axes.set_ylim(-4 * band_mv, 4 * band_mv)
        axes.set_title(f"TSTEP {name} at {1e6 * start:g} us")
        axes.set_xlabel("Time after the edge (us)")
        axes.legend(loc="upper right", fontsize=8, title=f"{100 * tolerance:g}% band", title_fontsize=8)
    zooms[0].set_ylabel("OUT minus final level (mV)")
    _save(pyplot, figure, png)
    return figures


# COMMAND LINE

PLOTS = {"noise": plot_noise, "loop": plot_loop, "step": plot_step}


def corner_list(text):
    corners = [corner for corner in text.split(",") if corner]
    if not corners:
        raise argparse.ArgumentTypeError("no corner given")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff sim run of the noise, loop and step benches.")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("run", help="the folder given to signoff sim --out")
    parser.add_argument("png")
    parser.add_argument("--corner", type=corner_list, default=list(CORNERS))
    args = parser.parse_args(argv)
    waveform.emit(PLOTS[args.plot](args.run, args.png, args.corner))


if __name__ == "__main__":
    waveform.run(main)
