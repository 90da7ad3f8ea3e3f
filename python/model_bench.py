import argparse
import csv
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import ota_fit
import spectrum
import waveform
from waveform import DataError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "ota.osdi"
OTA_DECK = ROOT / "benches" / "model_ota.sp"
LOOP_DECK = ROOT / "benches" / "model_ota_loop.sp"
THD_DECK = ROOT / "benches" / "thd.sp"
MODEL_CELLS = [ROOT / "model" / "core_model.spice", ROOT / "cells" / "bias_ref.spice", ROOT / "cells" / "cap_array.spice"]

RISE_AT, FALL_AT = 20e-6, 80e-6  # seconds, inside the 140 us transient of the OTA deck
F0, CYCLES, CLOAD = 1e3, 4, "4p"
LOOP_TONE, LOOP_VPP = 2e3, 0.8  # hertz and volts, the loop deck's tone
# The operating-point check accepts OUT within 20 mV of VCM, and so does the check of the
# transient's own point here.
OFFSET_LIMIT = 0.02

INCLUDE = re.compile(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""")
PARAM = re.compile(r"(?i)^\s*\.param\s+(.*)$")
ERROR = re.compile(r"(?i)^\s*(error\b|fatal\b)|aborted|timestep too small|no such vector|warning from checkvalid|"
                   r"undefined parameter|unable to open")


# DECKS

def subckt_names(path):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text())}


def expand(path, drop):
    """The file's lines with its .include files read in, less every subcircuit named in drop."""
    path = Path(path)
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if skipping:
            skipping = head != ".ends"
            continue
        if head == ".subckt" and len(words) > 1 and words[1].lower() in drop:
            skipping = True
            continue
        match = INCLUDE.match(line)
        if match:
            included = (path.parent / match[1]).resolve()
            if not included.is_file():
                raise DataError(f"{path}: included file {match[1]} does not exist")
            lines += expand(included, drop)
        else:
            lines.append(line)
    return lines


def params(lines, given, fixed):
    """The deck's .param defaults, less those that the header fixes, with the given values in place."""
    kept, seen = [], set()
    for line in lines:
        match = PARAM.match(line)
        if not match:
            kept.append(line)
            continue
        pairs = [(name, given.get(name.lower(), value)) for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match[1])
                 if name.lower() not in fixed]
        seen |= {name.lower() for name, _ in pairs}
        if pairs:
            kept.append(".param " + " ".join(f"{name}={value}" for name, value in pairs))
    missing = [name for name in given if name not in seen]
    if missing:
        kept.append(".param " + " ".join(f"{name}={given[name]}" for name in missing))
    return kept


def compose(deck, header, netlist, given, cells=(), swap=None):
    """A deck that runs on signoff's header and netlist, as signoff runs a deck bench."""
    drop = subckt_names(netlist)
    lines = expand(deck, drop)
    title, body = lines[0], lines[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    extra = [line for cell in cells for line in expand(cell, drop)]
    if swap:
        old, new = swap
        body = [re.sub(rf"(?i)^(x\S*\s.*\s){old}\s*$", rf"\g<1>{new}", line) for line in body]
    fixed = {name.lower() for line in Path(header).read_text().splitlines() if PARAM.match(line)
             for name in re.findall(r"(\w+)\s*=", PARAM.match(line)[1])}
    body = params(body, given, fixed)
    start = [f"pre_osdi {OSDI}"] if cells else []
    body = [line if line.strip().lower() != ".control" else "\n".join([".control", *start]) for line in body]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *extra, *body, ".end"]) + "\n"


def simulate(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    # A deck with the settled start runs itself again from its own file, so it is told its name, and
    # its title becomes a comment, because in an included file the first line is read as an element.
    text = re.sub(r"(?im)^\.control[ \t]*$", f".control\nset settled_deck = {deck.name}", text, count=1)
    if not text.startswith("*"):
        text = "* " + text
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    errors = [line.strip() for line in lines if ERROR.search(line)]
    if done.returncode != 0 or errors:
        cause = errors[0] if errors else f"exit code {done.returncode}"
        raise DataError(f"ngspice failed on {deck}: {cause}")
    return lines


def printed(lines, names):
    found = {}
    for line in lines:
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    return found


# BLOCK BENCHES AND FIT

@dataclass
class OtaFit:
    dc: ota_fit.DcFit
    gbw: float
    slew: ota_fit.Slew
    cm_gain: float
    cm_curvature: float
    cin_p: float
    cin_n: float
    load_error: float


def sweep(folder, name):
    table = waveform.read(folder / name)
    level = table.column("v(ota_out)")
    error = table.column("v(sump)") - table.column("v(sumn)")
    order = np.argsort(level)
    return level[order], error[order]


def phasor(table, name):
    return table.column(f"vr({name})") + 1j * table.column(f"vi({name})")


def fit_ota(header, netlist, folder, vcm):
    given = {"rise_at": RISE_AT, "fall_at": FALL_AT, "cload": CLOAD}
    simulate(compose(OTA_DECK, header, netlist, given), folder, "ota")
    simulate(compose(LOOP_DECK, header, netlist, {"cload": CLOAD, "vout_pp": LOOP_VPP, "tone": LOOP_TONE}), folder, "loop")

    dc = ota_fit.fit_dc(*sweep(folder, "ota_dc.txt"), vcm)
    common = waveform.read(folder / "ota_common.txt")
    cm_gain, cm_curvature = ota_fit.fit_common_mode(
        (common.column("v(sump)") + common.column("v(sumn)")) / 2 - vcm, common.column("v(sump)") - common.column("v(sumn)"))

    ac = waveform.read(folder / "ota_ac.txt")
    gain = phasor(ac, "ota_out") / (phasor(ac, "sump") - phasor(ac, "sumn"))
    gbw = ota_fit.fit_gbw(ac.scale, gain, dc.a0)

    table = waveform.read(folder / "ota_cin.txt")
    capacitances = [ota_fit.input_capacitance(table.scale, phasor(table, meter), phasor(table, node), phasor(table, reference))
                    for node, meter, reference in (("sump", "vmeter_pos#branch", "vmeter_p#branch"),
                                                   ("sumn", "vmeter_neg#branch", "vmeter_n#branch"))]

    step = waveform.read(folder / "ota_slew.txt")
    slew = ota_fit.fit_slew(step.scale, step.column("v(ota_out)"), RISE_AT, FALL_AT)

    loop = waveform.read(folder / "ota_loop.txt")
    load_error = ota_fit.fit_load_error(loop.scale, loop.column("v(ota_out)"),
                                        loop.column("v(sump)") - loop.column("v(sumn)"), dc, slew.rise, LOOP_TONE)
    return OtaFit(dc, gbw, slew, cm_gain, cm_curvature, *capacitances, load_error)


def model_card(fit, vcm):
    dc, slew = fit.dc, fit.slew
    values = {
        "gbw": fit.gbw, "a0": dc.a0, "vref": dc.vref, "vos": dc.vos,
        "cin_p": fit.cin_p, "cin_n": fit.cin_n, "cm_ref": vcm, "cm_gain": fit.cm_gain, "cm_curvature": fit.cm_curvature,
        "gain_tilt": dc.gain_tilt, "gain_bow": dc.gain_bow,
        "knee_low": dc.knee_low, "knee_width_low": dc.knee_width_low,
        "knee_high": dc.knee_high, "knee_width_high": dc.knee_width_high,
        "load_error": fit.load_error,
        "slew_rise": slew.rise, "slew_fall": slew.fall, "out_low": slew.low, "out_high": slew.high,
    }
    return ".model ota_fit rudbio_ota " + " ".join(f"{name}={value:.10g}" for name, value in values.items()) + "\n"


def figures(fit):
    dc, slew = fit.dc, fit.slew
    return [
        ("gbw_mhz", fit.gbw / 1e6),
        ("a0", dc.a0),
        ("vos_uv", dc.vos * 1e6),
        ("cin_p_pf", fit.cin_p * 1e12),
        ("cin_n_pf", fit.cin_n * 1e12),
        ("cm_gain_mv_per_v", fit.cm_gain * 1e3),
        ("cm_curvature_per_v", fit.cm_curvature),
        ("gain_tilt_per_v", dc.gain_tilt),
        ("gain_bow_per_v2", dc.gain_bow),
        ("knee_low_v", dc.knee_low),
        ("knee_width_low_mv", dc.knee_width_low * 1e3),
        ("knee_high_v", dc.knee_high),
        ("knee_width_high_mv", dc.knee_width_high * 1e3),
        ("load_error_uv", fit.load_error * 1e6),
        ("slew_rise_v_per_us", slew.rise / 1e6),
        ("slew_fall_v_per_us", slew.fall / 1e6),
        ("out_low_v", slew.low),
        ("out_high_v", slew.high),
        ("fit_span_low_v", dc.span[0]),
        ("fit_span_high_v", dc.span[1]),
        ("fit_residual_uv", dc.residual * 1e6),
    ]


# THD CASE

def thd(header, netlist, folder, vout_pp, model, vcm, start=None):
    """THD of the deck's output, and the point that its check accepted. The deck checks its own transient's point
    and writes no waveform where OUT's mean stays off VCM. With start, the nodesets that an earlier run's settled
    start wrote and the gmin that its point needed, the deck skips its own settled start and begins at that gmin, and its point is judged against VCM
    (op_ref_vcm), as it has no settled point of its own."""
    given = {"vout_pp": vout_pp, "cload": CLOAD}
    cells, swap = (MODEL_CELLS + [folder.parent / "ota_fit.spice"], ("core", "core_model")) if model else ((), None)
    text = compose(THD_DECK, header, netlist, given, cells, swap)
    if start:
        nodesets, gmin = start
        text = re.sub(r"(?m)^\.end[ \t]*$", f'.include "{nodesets}"\n.end', text, count=1)
        text = re.sub(r"(?im)^\.control[ \t]*$", f".control\nset settled_pass\nset op_ref_vcm\nset gmin = {gmin:g}\noption gmin={gmin:g}",
                      text, count=1)
    lines = simulate(text, folder, "thd")
    point = printed(lines, ("op_error_mv", "op_diff_mv", "op_gmin_fs"))
    if len(point) < 3 or not (folder / "thd.txt").is_file():
        raise DataError(f"the THD deck in {folder} found no operating point near VCM, see {folder / 'thd.log'}")
    table = waveform.read(folder / "thd.txt")
    distortion = spectrum.thd(table.scale, table.column("v(out)"), F0, CYCLES)
    if abs(distortion.offset - vcm) > OFFSET_LIMIT:
        raise DataError(f"the output of the THD deck in {folder} sits {1e3 * (distortion.offset - vcm):.1f} mV "
                        f"from VCM, which the deck's own check should have refused")
    return distortion, point


def amplitudes(text):
    values = [float(value) for value in text.split(",") if value]
    if not values or min(values) <= 0:
        raise DataError(f"'{text}' is not a list of positive amplitudes")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the OTA model from block benches on the core, then compare THD.")
    parser.add_argument("--model", type=amplitudes, default=[0.8], help="output amplitudes (Vpp) run on the model")
    parser.add_argument("--transistors", type=amplitudes, default=[0.8], help="output amplitudes (Vpp) run on the transistors")
    parser.add_argument("--csv", help="table of THD against amplitude, written in the run folder")
    parser.add_argument("--fit-only", action="store_true",
                        help="print the fit's figures and run no THD deck (the model_fit bench)")
    args = parser.parse_args(argv)

    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder, vcm = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VCM"])
    except KeyError as missing:
        raise DataError(f"{missing} is not set; the bench runs under signoff") from None
    if not OSDI.is_file():
        raise DataError(f"{OSDI} is missing; make builds it from model/ota.va")

    fit = fit_ota(header, netlist, folder / "ota", vcm)
    (folder / "ota_fit.spice").write_text(model_card(fit, vcm))
    if args.fit_only:
        waveform.emit(figures(fit))
        return
    # The transistors run first, and the model runs start from the nodesets of the first one's settled start and at
    # the gmin that its point needed: the analog part outside the core is the same in both, and on the model the
    # settled start's transient, and from a gmin of 1e-15 S the transient fallback of op, each ran over 10 minutes
    # at tt. The settled state does not depend on the amplitude, whose sources are off while it settles.
    runs, start = {}, None
    for name, wanted in (("transistors", args.transistors), ("model", args.model)):
        for vout_pp in sorted(set(wanted)):
            run = folder / f"{name}_{vout_pp:g}"
            runs[name, vout_pp] = thd(header, netlist, run, vout_pp, name == "model", vcm,
                                      start if name == "model" else None)
            if name == "transistors" and start is None:
                start = run / "nodesets.inc", runs[name, vout_pp][1]["op_gmin_fs"] * 1e-15
    results = []
    for vout_pp in sorted(set(args.model) | set(args.transistors)):
        row = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vout_pp": vout_pp}
        for name in ("model", "transistors"):
            if (name, vout_pp) in runs:
                distortion, point = runs[name, vout_pp]
                row[f"{name}_thd_db"] = distortion.thd_db
                row[f"{name}_hd2_db"] = distortion.hd2_db
                row[f"{name}_hd3_db"] = distortion.hd3_db
                row[f"{name}_gmin_fs"] = point["op_gmin_fs"]
        results.append(row)

    if args.csv:
        names = ["corner", "vout_pp"] + [f"{name}_{figure}" for name in ("model", "transistors")
                                         for figure in ("thd_db", "hd2_db", "hd3_db", "gmin_fs")]
        with open(folder / args.csv, "w", newline="") as table:
            writer = csv.DictWriter(table, names)
            writer.writeheader()
            writer.writerows(results)

    shown = figures(fit)
    for row in results:
        suffix = "" if row["vout_pp"] == 0.8 else f"_{row['vout_pp']:g}".replace(".", "p")
        both = "model_thd_db" in row and "transistors_thd_db" in row
        shown += [(f"{name}{suffix}", row[name]) for name in ("model_thd_db", "transistors_thd_db", "model_gmin_fs",
                                                              "transistors_gmin_fs") if name in row]
        if both:
            shown.append((f"thd_delta_db{suffix}", abs(row["model_thd_db"] - row["transistors_thd_db"])))
    waveform.emit(shown)


if __name__ == "__main__":
    waveform.run(main)
