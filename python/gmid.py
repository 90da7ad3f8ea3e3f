#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
DEFAULT_TABLES = REPO / "build" / "gmid"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODEL_LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

# SWEEP SETTINGS
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8, 20]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 20]),
}
CORNERS = {"tt": 27.0, "ss": 0.0, "ff": 70.0}
CORNER_ALIASES = {"ss_cold": "ss", "ff_hot": "ff"}
WIDTH = 10.0          # um, total
FINGER_MAX = 5.0      # um
VDS = 0.6
VGS_START, VGS_STOP, VGS_STEP = 0.1, 1.2, 0.01
NOISE_FREQ = 10.0
DIFF_PITCH = 0.29     # um, source/drain strip length used for junction areas
RUN_TIMEOUT = 150     # s, per ngspice run
IC_FIT_SPREAD = 2.0

COLUMNS = ["L_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "n", "flicker", "ic"]
OP_PARAMS = ["id", "gm", "gds", "gmbs", "cgg"]


def vgs_points():
    count = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    return [round(VGS_START + k * VGS_STEP, 6) for k in range(count)]


def geometry():
    fingers = max(1, math.ceil(WIDTH / FINGER_MAX - 1e-9))
    finger_w = WIDTH / fingers
    # Drain strips are shared between finger pairs, the outer strips are sources.
    drains = fingers // 2 if fingers > 1 else 1
    sources = fingers + 1 - drains if fingers > 1 else 1
    strip_area = DIFF_PITCH * finger_w
    strip_perim = 2 * (finger_w + DIFF_PITCH)
    return {
        "nf": fingers,
        "ad": drains * strip_area, "as": sources * strip_area,
        "pd": drains * strip_perim, "ps": sources * strip_perim,
    }


def instance_name(device, index):
    return f"m.x{index}.msky130_fd_pr__{device}"


# DECK
def build_deck(device, corner, op_file):
    polarity, lengths = DEVICES[device]
    sign = 1.0 if polarity == "n" else -1.0
    geo = geometry()
    lines = [
        f"* gm/ID sweep {device} {corner}",
        f".lib {MODEL_LIB} {corner}",
        f".temp {CORNERS[corner]}",
        ".option gmin=1e-15",
        "vg g 0 0 ac 1",
    ]
    for index, length in enumerate(lengths, start=1):
        lines += [
            f"vd{index} d{index} 0 {sign * VDS}",
            f"x{index} d{index} g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf={geo['nf']}"
            f" ad={geo['ad']:.4f} as={geo['as']:.4f} pd={geo['pd']:.4f} ps={geo['ps']:.4f}",
            f"h{index} o{index} 0 vd{index} 1",  # drain current as the .noise output
        ]

    op_vectors = [f"@{instance_name(device, index)}[{param}]"
                  for index in range(1, len(lengths) + 1) for param in OP_PARAMS]
    lines += [
        ".control",
        "set wr_singlescale",
        "save " + " ".join(op_vectors),
        f"dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}",
        f"wrdata {op_file} " + " ".join(op_vectors),
        "destroy all",
        "save inoise_spectrum",
        "foreach vgate " + " ".join(f"{sign * v:g}" for v in vgs_points()),
        "alter vg dc = $vgate",
    ]
    for index in range(1, len(lengths) + 1):
        lines += [
            f"noise v(o{index}) vg lin 1 {NOISE_FREQ} {NOISE_FREQ}",
            f'echo "NOISE {index} $vgate $&inoise_spectrum"',
            "destroy all",
        ]
    lines += ["end", 'echo "SWEEP_DONE"', ".endc", ".end", ""]
    return "\n".join(lines)


# RUN AND PARSE
def run_corner(device, corner, workdir):
    rundir = Path(workdir) / f"{device}_{corner}"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    op_file = rundir / "op.txt"
    (rundir / "sweep.sp").write_text(build_deck(device, corner, op_file.name))
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=rundir, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise RuntimeError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{device} {corner}: ngspice timed out after {RUN_TIMEOUT} s")
    log = result.stdout + result.stderr
    (rundir / "ngspice.log").write_text(log)
    if result.returncode != 0 or "SWEEP_DONE" not in log:
        raise RuntimeError(f"{device} {corner}: ngspice failed (rc {result.returncode}), see {rundir}/ngspice.log")
    # A failed operating point falls back silently to a transient one, so that note counts as a failure.
    for line in log.splitlines():
        if line.lower().startswith("error") or "Transient op" in line:
            raise RuntimeError(f"{device} {corner}: {line.strip()}")
    return parse_results(device, corner, op_file, log)


def parse_results(device, corner, op_file, log):
    _, lengths = DEVICES[device]
    points = vgs_points()
    if not op_file.exists():
        raise RuntimeError(f"{device} {corner}: no operating-point data written")
    rows = []
    for line in op_file.read_text().splitlines():
        fields = line.split()
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            continue
    data = np.array(rows)
    expected_cols = 1 + len(lengths) * len(OP_PARAMS)
    if data.ndim != 2 or data.shape != (len(points), expected_cols) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{device} {corner}: operating-point data has shape {data.shape}, "
                           f"expected {(len(points), expected_cols)}")

    noise = {}
    for line in log.splitlines():
        if line.startswith("NOISE "):
            _, index, vgate, density = line.split()
            noise[(int(index), round(abs(float(vgate)), 6))] = float(density)
    missing = [(i, v) for i in range(1, len(lengths) + 1) for v in points
               if not math.isfinite(noise.get((i, v), math.nan))]
    if missing:
        raise RuntimeError(f"{device} {corner}: {len(missing)} noise points missing")

    tables = {}
    for index, length in enumerate(lengths, start=1):
        base = 1 + (index - 1) * len(OP_PARAMS)
        block = {param: np.abs(data[:, base + k]) for k, param in enumerate(OP_PARAMS)}
        density = np.array([noise[(index, v)] for v in points])
        tables[length] = derive(block, density, length)
    return tables


def derive(op, density, length):
    drain = op["id"]
    gm = op["gm"]
    gm_id = gm / drain
    return {
        "vgs": np.array(vgs_points()),
        "id_per_w": drain / WIDTH,
        "gm_id": gm_id,
        "gm_gds": gm / op["gds"],
        "ft_hz": gm / (2 * math.pi * op["cgg"]),
        "n": 1 + op["gmbs"] / gm,
        "flicker": density ** 2 * WIDTH * length,
        "ic": specific_current_ic(drain, gm_id),
    }


def specific_current_ic(drain, gm_id):
    # EKV interpolation gm*n*UT/ID = 2/(1+sqrt(1+4 IC)) with n taken from the gm/ID plateau.
    # The specific current is the median fit over moderate inversion (0.6 < IC < 8). Curves
    # that do not follow the EKV shape (fit spread above 2x) get no IC column.
    plateau = np.max(gm_id)
    ratio = gm_id / plateau
    peak = int(np.argmax(gm_id))
    window = [k for k in range(peak, len(ratio)) if 0.3 <= ratio[k] <= 0.7]
    if len(window) < 3:
        return None
    ic_fit = (1 - ratio[window]) / ratio[window] ** 2
    specific_fit = drain[window] / ic_fit
    if np.min(specific_fit) <= 0 or np.max(specific_fit) > IC_FIT_SPREAD * np.min(specific_fit):
        return None
    return drain / float(np.median(specific_fit))


def write_table(path, device, corner, tables):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python/gmid.py: sky130_fd_pr__{device}, corner {corner} "
                     f"({CORNERS[corner]:g} C), W = {WIDTH:g} um, |VDS| = {VDS} V, VSB = 0, "
                     f"magnitudes, flicker in V^2 um^2/Hz at {NOISE_FREQ:g} Hz\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for length, table in tables.items():
            for k, vgs in enumerate(table["vgs"]):
                ic = "" if table["ic"] is None else f"{table['ic'][k]:.5g}"
                writer.writerow([f"{length:g}", f"{vgs:.3f}", f"{table['id_per_w'][k]:.6g}",
                                 f"{table['gm_id'][k]:.5g}", f"{table['gm_gds'][k]:.5g}",
                                 f"{table['ft_hz'][k]:.5g}", f"{table['n'][k]:.5g}",
                                 f"{table['flicker'][k]:.5g}", ic])


def build(out_dir, jobs):
    out_dir = Path(out_dir)
    jobs = min(max(jobs, 1), 2)
    started = time.monotonic()
    workdir = tempfile.mkdtemp(prefix="gmid_")
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_corner, device, corner, workdir): (device, corner)
                   for device in DEVICES for corner in CORNERS}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except Exception as error:
                failures.append(str(error))
    elapsed = time.monotonic() - started

    # Tables are written only when every run passed, so a failed build leaves no partial set.
    if failures:
        for failure in failures:
            print(f"FAIL {failure}", file=sys.stderr)
        print(f"gm/ID tables not written, run folders kept in {workdir}", file=sys.stderr)
        return 1
    out_dir.mkdir(parents=True, exist_ok=True)
    for (device, corner), tables in sorted(results.items()):
        path = out_dir / f"{device}_{corner}.csv"
        write_table(path, device, corner, tables)
        unfitted = [f"{length:g}" for length, table in tables.items() if table["ic"] is None]
        note = f" (no IC fit at L = {', '.join(unfitted)} um)" if unfitted else ""
        print(f"wrote {path}{note}")
    shutil.rmtree(workdir)
    print(f"gm/ID tables: {elapsed:.1f} s with {jobs} jobs")
    return 0


# LOOKUP
LOG_COLUMNS = {"id_per_w", "ft_hz", "flicker", "ic"}


def load_table(device, corner, table_dir=DEFAULT_TABLES):
    corner = CORNER_ALIASES.get(corner, corner)
    path = Path(table_dir) / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} missing, build it with python3 python/gmid.py --out {table_dir}")
    with open(path) as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        return list(reader)


def lookup(device, corner, length, gm_id, table_dir=DEFAULT_TABLES):
    rows = [row for row in load_table(device, corner, table_dir)
            if abs(float(row["L_um"]) - float(length)) < 1e-6]
    if not rows:
        lengths = sorted({float(row["L_um"]) for row in load_table(device, corner, table_dir)})
        raise ValueError(f"L = {length:g} um is not in the {device} table, which holds "
                         + ", ".join(f"{value:g}" for value in lengths))
    curve = np.array([float(row["gm_id"]) for row in rows])
    peak = int(np.argmax(curve))
    # Only the branch above the plateau is monotonic, so the search runs from the peak to strong inversion.
    branch = rows[peak:]
    x = curve[peak:][::-1]
    if not x[0] <= gm_id <= x[-1]:
        raise ValueError(f"gm/ID = {gm_id} outside {x[0]:.3g} to {x[-1]:.3g} for {device} L = {length}")
    result = {}
    for column in COLUMNS:
        values = [row[column] for row in branch][::-1]
        if any(value == "" for value in values):
            result[column] = None
            continue
        y = np.array([float(value) for value in values])
        if column in LOG_COLUMNS and np.all(y > 0):
            result[column] = float(np.exp(np.interp(gm_id, x, np.log(y))))
        else:
            result[column] = float(np.interp(gm_id, x, y))
    return result


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables for the SKY130 1.8 V devices")
    parser.add_argument("--out", default=str(DEFAULT_TABLES), help="table folder")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most 2")
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"))
    args = parser.parse_args()

    if args.lookup:
        device, corner, length, gm_id = args.lookup
        try:
            row = lookup(device, corner, float(length), float(gm_id), args.out)
        except (ValueError, FileNotFoundError) as error:
            print(f"lookup failed: {error}", file=sys.stderr)
            return 1
        for column in COLUMNS:
            value = row[column]
            print(f"{column:9s} {'-' if value is None else f'{value:.4g}'}")
        return 0
    return build(args.out, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
