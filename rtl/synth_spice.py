#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP = "rudbio_ctrl"
PORTS = ["clk", "rst_n", "en", "mode", "settle_pin", "park", "inject", "hold", "settle", "settle_out",
         "fast"]
SUPPLY = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
YOSYS_TIMEOUT = 600

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_DIR = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELL_DIR / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = CELL_DIR / "spice/sky130_fd_sc_hd.spice"

# lpflow cells carry extra supplies and probe cells are for debug, so abc must not pick them
DONT_USE = "-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*"


def fail(message):
    sys.exit(f"synth_spice: {message}")


def run_yosys(source, json_path, reader, verilog_path=None):
    writes = [f"write_json {json_path}"]
    if verilog_path:
        writes.append(f"write_verilog -noattr {verilog_path}")
    script = "; ".join([
        f"{reader} {source}",
        f"synth -top {TOP} -flatten",
        "select -assert-none t:$_DLATCH* t:$_SR_*",
        f"dfflibmap -liberty {LIBERTY} {DONT_USE}",
        f"abc -liberty {LIBERTY} {DONT_USE}",
        "opt",
        "clean",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "insbuf -buf sky130_fd_sc_hd__buf_2 A X o:*",
        f"read_liberty -lib {LIBERTY}",
        "check -assert",
    ] + writes)
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-p", script], env=env, capture_output=True,
                                text=True, timeout=YOSYS_TIMEOUT)
    except FileNotFoundError:
        fail("yosys not found")
    except subprocess.TimeoutExpired:
        fail(f"yosys timed out after {YOSYS_TIMEOUT} s")
    return result.returncode, result.stdout + result.stderr


def subckts(text):
    """Each subcircuit of a SPICE netlist as its pins and its body lines, comments left out."""
    cells = {}
    body = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            body = []
            cells[words[1]] = (words[2:], body)
        elif words and words[0].lower() == ".ends":
            body = None
        elif body is not None and words and not words[0].startswith("*"):
            body.append(line.strip())
    return cells


def kit_cells():
    """Each kit cell's pins, from the kit's SPICE netlist."""
    cells = {name: pins for name, (pins, _) in subckts(CELL_SPICE.read_text()).items()}
    if not cells:
        fail(f"no .subckt lines in {CELL_SPICE}")
    return cells


MAGIC_TIMEOUT = 300
MAGICRC = Path(PDK_ROOT) / "sky130A/libs.tech/magic/sky130A.magicrc"
CELL_MAG = CELL_DIR / "mag"


def extract_cells(kinds, scratch):
    """The used kit cells, extracted by Magic from the kit's layout of each.

    The kit's SPICE netlist of the cells has no junction areas and no wiring capacitance.
    Simulated from it, the flip-flops' latch nodes carry only gate capacitance, and the charge
    on their floating keeper nodes flips the master latch at the clock edge: the pulses came
    one cycle early at tt and two cycles late at ff, 70 C (see Design failures). The
    extracted netlists carry each device's drawn diffusion areas and the cell's capacitances.
    """
    script = ["drc off", f"path search [concat +{CELL_MAG} [path search]]"]
    for kind in kinds:
        script += [f"load {kind}", "select top cell", f"extract path {scratch}", "extract all",
                   "ext2spice lvs", "ext2spice cthresh 0", "ext2spice format ngspice",
                   f"ext2spice -p {scratch} -o {scratch}/{kind}.spice"]
    script.append("quit -noprompt")
    tcl = Path(scratch) / "extract.tcl"
    tcl.write_text("\n".join(script) + "\n")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                                capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        fail("magic not found")
    except subprocess.TimeoutExpired:
        fail(f"magic timed out after {MAGIC_TIMEOUT} s")
    bodies = {}
    for kind in kinds:
        path = Path(scratch) / f"{kind}.spice"
        if not path.is_file():
            sys.stderr.write((result.stdout + result.stderr)[-4000:] + "\n")
            fail(f"magic wrote no netlist for {kind}")
        pins, body = subckts(path.read_text()).get(kind, (None, []))
        devices = [with_squares(line) for line in body if not line.upper().startswith("C")]
        # Magic names and orders the capacitances differently from one run to the next, so they
        # are sorted and numbered anew, and the ones that it rounded to nothing are left out
        couplings = sorted(line.split()[1:] for line in body if line.upper().startswith("C"))
        couplings = [words for words in couplings
                     if len(words) != 3 or float(words[2].rstrip("f") or 0) != 0]
        if pins is None or not any(line.upper().startswith("X") for line in devices):
            fail(f"the extracted netlist of {kind} has no subcircuit {kind} or no devices")
        bodies[kind] = (pins, devices + [f"C{n} {' '.join(words)}" for n, words in enumerate(couplings)])
    return bodies


def with_squares(line):
    """A device line with its source and drain squares, where the model has none by default.

    The kit's special_nfet_01v8, in the flip-flops, defaults nrd and nrs to zero. Under .noise
    ngspice then joins each such device's drain and source through 1e3 S, and next to those
    conductances the noise analysis lost the feedback stacks' femtoampere point at ff, 70 C.
    These devices get the squares that the kit's nfet_01v8 defaults to, 0.14/w.
    """
    words = line.split()
    if "sky130_fd_pr__special_nfet_01v8" not in words or any(w.startswith("nrd=") for w in words):
        return line
    width = next((w[2:] for w in words if w.startswith("w=")), None)
    if width is None:
        fail(f"a special_nfet_01v8 without its width: {line}")
    squares = f"{0.14 / float(width):.4g}"
    return f"{line} nrd={squares} nrs={squares}"


def copy_name(kind):
    return "ext_" + kind.replace("sky130_fd_sc_hd__", "")


def spice_safe(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if name[:1].isalpha() or name[:1] == "_" else "n" + name


def convert(netlist, cells, source):
    module = netlist["modules"][TOP]
    ports = module["ports"]
    for port in PORTS:
        if port not in ports:
            fail(f"port {port} missing from the synthesised netlist")
        if len(ports[port]["bits"]) != 1:
            fail(f"port {port} is not one bit wide")
    extra = sorted(set(ports) - set(PORTS))
    if extra:
        fail(f"unexpected ports {extra}")

    # NET NAMES
    names = {}
    used = {"vdd", "vss"}
    for port in PORTS:
        bit = ports[port]["bits"][0]
        if bit in names:
            fail(f"ports {names[bit]} and {port} share one net")
        names[bit] = port
        used.add(port)
    for netname, net in sorted(module["netnames"].items()):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names and not net.get("hide_name"):
                name = netname if len(net["bits"]) == 1 else f"{netname}[{index}]"
                name = spice_safe(name)
                while name in used:
                    name += "_"
                names[bit] = name
                used.add(name)
    for net in module["netnames"].values():
        for bit in net["bits"]:
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"net{bit}"

    def net_of(bit, where):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if bit not in names:
            fail(f"{where} is on an undefined or unnamed net ({bit})")
        return names[bit]

    # CELL INSTANCES
    lines = []
    counts = {}
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            fail(f"cell {kind} ({cell_name}) is not in {CELL_SPICE}")
        instance = f"X{number}" if cell.get("hide_name") else "X" + spice_safe(cell_name)
        nodes = []
        for pin in cells[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    fail(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
                nodes.append(net_of(bits[0], f"pin {pin} of {cell_name}"))
            elif netlist["modules"].get(kind, {}).get("ports", {}).get(pin, {}).get("direction") == "output":
                nodes.append(f"{instance}_{pin}_open")
            else:
                fail(f"pin {pin} of {cell_name} ({kind}) is not connected")
        lines.append(f"{instance} {' '.join(nodes)} {copy_name(kind)}")
        counts[kind] = counts.get(kind, 0) + 1

    header = [
        f"* Generated by rtl/synth_spice.py from {source} with Yosys, do not edit.",
        "* The cells below the top, named ext_*, are the kit's sky130_fd_sc_hd cells as Magic",
        "* extracts them from the kit's layout: drawn diffusion areas and the cells' own",
        "* capacitances, which the kit's SPICE netlist of the cells leaves out. Wiring between",
        "* the cells is not drawn yet and is not included.",
        "* Cells: " + ", ".join(f"{kind.replace('sky130_fd_sc_hd__', '')} {count}"
                                for kind, count in sorted(counts.items())),
        f".subckt {TOP} {' '.join(PORTS)} vdd vss",
    ]
    return header + lines + [".ends"], counts


def cell_copies(counts, cells, extracted):
    copies = []
    for kind in sorted(counts):
        pins = cells[kind]
        drawn_pins, body = extracted[kind]
        if sorted(drawn_pins) != sorted(pins):
            fail(f"the layout of {kind} has pins {drawn_pins}, the kit's netlist {pins}")
        copies += ["", f"* {kind}, extracted from {CELL_MAG.name}/{kind}.mag",
                   f".subckt {copy_name(kind)} {' '.join(pins)}"]
        copies += body
        copies.append(f".ends {copy_name(kind)}")
    return copies


def main():
    arguments = sys.argv[1:]
    verilog = None
    if len(arguments) == 4 and arguments[2] == "--verilog":
        verilog = Path(arguments[3])
        arguments = arguments[:2]
    if len(arguments) != 2:
        fail("usage: synth_spice.py <rtl.sv> <out.spice> [--verilog <out.v>]")
    source, output = arguments[0], Path(arguments[1])
    for path in (Path(source), LIBERTY, CELL_SPICE, MAGICRC):
        if not path.is_file():
            fail(f"{path} not found")

    # GATE NETLIST
    # The Verilog netlist comes from the same Yosys run as the SPICE one, for gate-level
    # simulation with the kit's functional cell models.
    if verilog:
        verilog.parent.mkdir(parents=True, exist_ok=True)
        verilog.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(prefix="synth_spice_") as scratch:
        json_path = Path(scratch) / f"{TOP}.json"
        code, log = run_yosys(source, json_path, "read_slang", verilog)
        if code != 0 and "No such command: read_slang" in log:
            code, log = run_yosys(source, json_path, "read_verilog -sv -noautowire", verilog)
        if code != 0:
            sys.stderr.write(log[-4000:] + "\n")
            fail(f"yosys failed on {source}")
        netlist = json.loads(json_path.read_text())
    if verilog and not verilog.is_file():
        fail(f"yosys wrote no {verilog}")

    if TOP not in netlist["modules"]:
        fail(f"module {TOP} missing from the Yosys netlist")
    cells = kit_cells()
    top, counts = convert(netlist, cells, source)
    with tempfile.TemporaryDirectory(prefix="synth_spice_magic_") as scratch:
        extracted = extract_cells(sorted(counts), scratch)
    text = "\n".join(top + cell_copies(counts, cells, extracted) + [""])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"synth_spice: {sum(counts.values())} cells written to {output}, "
          f"{len(counts)} kinds extracted from the kit's layout")


if __name__ == "__main__":
    main()
