import argparse
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20),
}
LABEL_LAYER = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}

TRACK_PITCH = 1.0
TRACK_WIDTH = 0.5
STUB_WIDTH = 0.32
VERTICAL_WIDTH = 0.6
VERTICAL_PITCH = 1.4
ROW_GAP = 1.5
MIRROR = ("x2_xm3", "x2_xm4", "x2_xm3s", "x2_xm4s")  # each drawn as two single-finger halves


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# NETLIST

def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": words[2:], "lines": []}
                subckts[words[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subckts


def flatten(subckts, name, nets, prefix, devices):
    body = subckts[name]
    mapping = dict(zip((port.lower() for port in body["ports"]), nets))
    for words in body["lines"]:
        if not words[0].upper().startswith("X"):
            raise SystemExit(f"unexpected element in {name}: {' '.join(words)}")
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                positional.append(word)
        model = positional[-1]
        local = [mapping.get(net.lower(), f"{prefix}{net}".lower()) for net in positional[:-1]]
        path = f"{prefix}{words[0]}".lower()
        if model in subckts:
            flatten(subckts, model, local, f"{path}_", devices)
        else:
            devices.append({"name": path, "model": model, "nets": local,
                            "params": {k: float(v) for k, v in params.items()
                                       if re.fullmatch(r"[0-9.eE+-]+", v)}})


# MAGIC DEVICE GENERATORS

class Generator:
    def __init__(self, workdir):
        self.workdir = Path(workdir)
        self.requests = {}

    def request(self, generator, **params):
        text = " ".join(f"{k} {v}" for k, v in params.items())
        key = f"{generator} {text}"
        if key not in self.requests:
            self.requests[key] = (f"gen{len(self.requests)}", generator, text)
        return key

    def run(self, library):
        self.workdir.mkdir(parents=True, exist_ok=True)
        script = []
        for stem, generator, text in self.requests.values():
            script += [f"load {stem}", "box 0um 0um 0um 0um",
                       f"magic::gencell sky130::{generator} xdev {text}",
                       f"gds write {stem}.gds"]
        script.append("quit -noprompt")
        (self.workdir / "gen.tcl").write_text("\n".join(script) + "\n")
        rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
        with open(self.workdir / "magic.log", "w") as log:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "gen.tcl"],
                           cwd=self.workdir, stdout=log, stderr=subprocess.STDOUT, check=True)
        cells = {}
        for key, (stem, generator, _) in self.requests.items():
            source = gdstk.read_gds(str(self.workdir / f"{stem}.gds"))
            found = [c for c in source.cells if c.name.startswith(generator)]
            if len(found) != 1:
                raise SystemExit(f"magic did not generate {key}")
            cell = found[0]
            existing = {c.name: c for c in library.cells}
            if cell.name not in existing:
                library.add(cell)
                cells[key] = cell
            else:
                cells[key] = existing[cell.name]
        return cells


# GEOMETRY

class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, x0, x1, y, width):
        y = snap(y)
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        x = snap(x)
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def via1(self, x, y):
        self.box("met1", x, y, 0.32)
        self.box("via1", x, y, 0.15)
        self.box("met2", x, y, 0.32)

    def via2(self, x, y):
        self.box("met2", x, y, 0.4)
        self.box("via2", x, y, 0.2)
        self.box("met3", x, y, 0.4)

    def via3(self, x, y):
        self.box("met3", x, y, 0.4)
        self.box("via3", x, y, 0.2)
        self.box("met4", x, y, 0.4)

    def via4(self, x, y):
        self.box("met4", x, y, 1.2)
        self.box("via4", x, y, 0.8)
        self.box("met5", x, y, 1.6)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL_LAYER[layer], texttype=5))


def shapes(cell, layer):
    number, datatype = layer
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


# MOS DEVICE

class Mos:
    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        diff = shapes(cell, (65, 20))[0]
        self.diff = diff
        metal = shapes(cell, LAYERS["met1"])
        self.strips = sorted(((a + c) / 2 for a, b, c, d in metal
                              if d - b > c - a and b >= diff[1] - 0.05 and d <= diff[3] + 0.05))
        self.top_pads = sorted((s for s in metal if s[1] > diff[3] and s[2] - s[0] < self.x1 - self.x0 - 0.6),
                               key=lambda s: s[0])
        self.bottom_pads = sorted((s for s in metal if s[3] < diff[1] and s[2] - s[0] < self.x1 - self.x0 - 0.6),
                                  key=lambda s: s[0])
        guards = [s for s in metal if s[2] - s[0] >= self.x1 - self.x0 - 0.6]
        self.guard_top = max(guards, key=lambda s: s[1])

    @property
    def width(self):
        return self.x1 - self.x0


class Layout:
    def __init__(self, cell):
        self.top = cell
        self.canvas = Canvas(self.top)
        self.stubs = []          # (net, x, y_from, direction, row)
        self.segments = {}       # net -> list of (y, x0, x1)
        self.fixed_verticals = []  # (net, x, y_top)
        self.reserved = []       # (x, y0, y1) of met4 that verticals avoid

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def mos(self, device, mos, x, y, row):
        d, g, s, b = device["nets"]
        canvas = self.canvas
        self.place(mos.cell, x, y)
        strips = [x + value for value in mos.strips]
        top, bottom = y + mos.diff[3], y + mos.diff[1]

        # gate
        first, last = mos.top_pads[0], mos.top_pads[-1]
        canvas.rect("met1", x + first[0], y + first[1], x + last[2], y + first[3])
        for pad in mos.bottom_pads:
            canvas.rect("met1", x + pad[0], y + pad[1] - 0.08, x + pad[2], y + pad[3])
        middle = mos.top_pads[len(mos.top_pads) // 2]
        guard = mos.guard_top
        body_x = x + guard[2] - 0.4
        body_y = y + (guard[1] + guard[3]) / 2
        gate_x = x + (middle[0] + middle[2]) / 2
        gate_y = y + middle[1] + 0.16
        if body_x - gate_x < 0.8:
            # short gates: move the gate's via aside so that its stub clears the body's
            gate_x = body_x - 0.8
            canvas.rect("met1", gate_x - 0.16, y + middle[1], x + middle[2], gate_y + 0.16)
        canvas.via1(gate_x, gate_y)
        self.stubs.append((g, gate_x, gate_y, +1, row))

        # body
        canvas.via1(body_x, body_y)
        self.stubs.append((b, body_x, body_y, +1, row))

        # source and drain
        if len(strips) == 2:
            for net, strip, side in ((s, strips[0], -1), (d, strips[1], +1)):
                reach = strip + side * 0.6
                canvas.rect("met1", strip, y - 0.16, reach, y + 0.16)
                canvas.via1(reach, y)
                self.stubs.append((net, reach, y, -1, row))
        else:
            upper, lower = top - 0.6, bottom + 0.6
            for index, strip in enumerate(strips):
                canvas.via1(strip, upper if index % 2 == 0 else lower)
            canvas.hwire("met2", strips[0], strips[-1], upper, 0.4)
            canvas.hwire("met2", strips[1], strips[-2], lower, 0.4)
            self.stubs.append((s, strips[0], upper, +1, row))
            self.stubs.append((d, strips[1], lower, -1, row))

    def channels(self, row_count):
        """Nets per channel: the row above owns the upper half, the row below the lower half."""
        tracks = []
        for index in range(row_count + 1):
            above = sorted({n for n, _, _, direction, row in self.stubs if row == index - 1 and direction < 0})
            below = sorted({n for n, _, _, direction, row in self.stubs if row == index and direction > 0})
            tracks.append((above, below))
        return tracks

    def route(self, channel_y, tracks):
        canvas = self.canvas
        for channel, (above, below) in enumerate(tracks):
            for half, nets, direction, row in (("upper", above, -1, channel - 1), ("lower", below, +1, channel)):
                for net in nets:
                    y = channel_y[(channel, half, net)]
                    xs = [x for n, x, _, d, r in self.stubs if n == net and d == direction and r == row]
                    for n, x, y_from, d, r in self.stubs:
                        if n == net and d == direction and r == row:
                            canvas.vwire("met2", x, y_from, y, STUB_WIDTH)
                            canvas.via2(x, y)
                    self.segments.setdefault(net, []).append([y, min(xs), max(xs)])

    def verticals(self):
        canvas = self.canvas
        taken = list(self.reserved)
        plans = []
        fixed = {net: (x, y_top) for net, x, y_top in self.fixed_verticals}
        for net, segments in sorted(self.segments.items()):
            if len(segments) < 2 and net not in fixed:
                continue
            y0 = min(s[0] for s in segments)
            y1 = max(s[0] for s in segments)
            if net in fixed:
                x, y_top = fixed[net]
                y1 = max(y1, y_top)
            else:
                centre = sum((s[1] + s[2]) / 2 for s in segments) / len(segments)
                x = self.free_x(centre, y0, y1, taken)
            taken.append((x, y0, y1))
            plans.append((net, x, y0, y1))
        for net, x, y0, y1 in plans:
            canvas.rect("met4", x - VERTICAL_WIDTH / 2, y0 - 0.3, x + VERTICAL_WIDTH / 2, y1)
            for segment in self.segments[net]:
                segment[1] = min(segment[1], x)
                segment[2] = max(segment[2], x)
                canvas.via3(x, segment[0])
        for net, segments in self.segments.items():
            for y, x0, x1 in segments:
                canvas.hwire("met3", x0, x1, y, TRACK_WIDTH)

    @staticmethod
    def free_x(centre, y0, y1, taken):
        for step in range(400):
            for sign in (1, -1):
                x = snap(centre + sign * step * VERTICAL_PITCH / 2)
                clear = all(abs(x - tx) >= VERTICAL_PITCH or y1 < ty0 - 1 or y0 > ty1 + 1
                            for tx, ty0, ty1 in taken)
                if clear:
                    return x
        raise SystemExit("no free column for a vertical")


# CAPACITOR ARRAY

def array_map():
    """Unit positions (row 0 on top): Cf and the small capacitors in the centre, Cin around them."""
    inner = {(2, 2): "ctp", (2, 3): "dummy", (2, 4): "ct",
             (3, 2): "cfp", (3, 3): "dummy", (3, 4): "cfn",
             (4, 2): "ct", (4, 3): "dummy", (4, 4): "ctp"}
    grid = {}
    for row in range(7):
        for column in range(7):
            if (row, column) in inner:
                grid[row, column] = inner[row, column]
            else:
                grid[row, column] = "cinp" if (row + column) % 2 == 0 else "cinn"
    return grid


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/core.gds")
    parser.add_argument("--work", default="build/layout")
    args = parser.parse_args()

    sources = ("core.spice", "bias_ref.spice", "ota.spice", "cap_array.spice")
    subckts = read_subckts([ROOT / "cells" / name for name in sources])
    core = subckts["core"]
    devices = []
    flatten(subckts, "core", core["ports"], "", devices)
    by_name = {d["name"]: d for d in devices}

    library = gdstk.Library("rudbioamp", unit=1e-6, precision=1e-9)
    generator = Generator(ROOT / args.work)

    # DEVICE REQUESTS
    unit_key = generator.request("sky130_fd_pr__cap_mim_m3_1", w=22.2, l=22.2)
    cc = by_name["x2_xcc"]
    # The generator stops at 30 um a side, so Cc is drawn as two equal units in parallel with its area.
    cc_area = cc["params"]["w"] * cc["params"]["l"]
    cc_key = generator.request("sky130_fd_pr__cap_mim_m3_1", w=30, l=snap(cc_area / 2 / 30))
    def chain(prefix):
        units = [d for d in devices if d["name"].startswith(prefix)]
        return sorted(units, key=lambda d: int(re.search(r"(\d+)$", d["name"]).group(1)))

    chain_b, chain_c = chain("x1_xrb"), chain("x2_xrc")
    resistor_key = generator.request("sky130_fd_pr__res_high_po_1p41", w=1.41, l=42,
                                     nx=len(chain_b) + len(chain_c) + 2, viagt=100)
    pair = by_name["x2_xm1"]
    pair_fingers = int(pair["params"]["nf"])
    pair_key = generator.request("sky130_fd_pr__pfet_01v8_lvt", w=round(pair["params"]["w"] / pair_fingers, 3),
                                 l=pair["params"]["l"], nf=2 * pair_fingers + 2, viagt=100)
    mos_keys = {}
    for device in devices:
        if "fet" not in device["model"] or device["name"] in ("x2_xm1", "x2_xm2"):
            continue
        fingers = int(device["params"].get("nf", 1))
        width = device["params"]["w"] / fingers
        if device["name"] in MIRROR:
            width, fingers = device["params"]["w"] / 2, 1
        generator_name = device["model"].replace("sky130_fd_pr__", "")
        mos_keys[device["name"]] = generator.request(f"sky130_fd_pr__{generator_name}", w=round(width, 3),
                                                     l=device["params"]["l"], nf=fingers, viagt=100)
    cells = generator.run(library)

    # ARRAY GEOMETRY
    unit = cells[unit_key]
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    pitch_x, pitch_y = ux1 - ux0 + 5.0, uy1 - uy0 + 5.6
    grid = array_map()
    bottom_nets = {"cinp": "inp", "cinn": "inn", "cfp": "vcm", "ctp": "vcm", "dummy": "vcm",
                   "cfn": "out", "ct": "ct_b"}
    top_nets = {"cinp": "sump", "cinn": "sumn", "cfp": "sump", "ctp": "sump", "cfn": "sumn", "ct": "sumn"}
    line_offsets = {"inp": 8.0, "vcm": 4.0, "out": 0.0, "ct_b": -4.0, "inn": -8.0}
    # Top plates reach met5 lines in the gaps between rows, sump above its row and sumn below, so
    # that no summing-node line runs over the other node's plates.
    plate_lines = {"sump": uy1 + 1.2, "sumn": uy0 - 1.2}
    met4_plate = max(shapes(unit, LAYERS["met4"]), key=lambda s: s[2] - s[0])
    met4_strip = min(shapes(unit, LAYERS["met4"]), key=lambda s: s[2] - s[0])

    def unit_centre(row, column):
        return (column - 3) * pitch_x, (3 - row) * pitch_y

    array_left = -3 * pitch_x + ux0
    array_right = 3 * pitch_x + ux1
    array_bottom = -3 * pitch_y + uy0
    trunk_x = {"sump": -pitch_x / 2, "sumn": pitch_x / 2}
    bottom_trunk_x = {net: array_left - 2.0 - 2.5 * index for index, net in enumerate(line_offsets)}
    top_row_y = unit_centre(0, 0)[1]

    # DEVICE GEOMETRY
    cc_cell = cells[cc_key]
    mos_cells = {name: Mos(cells[key]) for name, key in mos_keys.items()}
    pair_mos = Mos(cells[pair_key])
    resistor = cells[resistor_key]
    (rx0, ry0), (rx1, ry1) = resistor.bounding_box()
    nfets = [d for d in devices if d["model"].endswith("nfet_01v8")]
    pfets = [d for d in devices if "pfet" in d["model"] and d["name"] not in ("x2_xm1", "x2_xm2")]
    unit_like = [d for d in nfets if d["params"].get("nf") == 4 and d["params"]["w"] == 16 and d["params"]["l"] == 2]
    reference = by_name["x1_xmn1"]
    copies = [d for d in unit_like if d["name"].startswith("x2_xm6")]
    others = [d for d in unit_like if d is not reference and d not in copies]
    row1 = [by_name[name] for upper, lower in (("x2_xm3", "x2_xm4"), ("x2_xm3s", "x2_xm4s")) if upper in by_name
            for name in (upper, lower, lower, upper)]
    half = len(others) // 2
    row2 = others[:half] + [copies[0], reference] + copies[1:] + others[half:]
    row2 += [d for d in nfets if d not in unit_like and d["name"] not in MIRROR]
    row3 = sorted(pfets, key=lambda d: -d["params"]["w"] * d["params"]["l"])
    rows = [row1, row2, row3]
    row_heights = ([pair_mos.y1 - pair_mos.y0]
                   + [max(mos_cells[d["name"]].y1 - mos_cells[d["name"]].y0 for d in row) for row in rows]
                   + [ry1 - ry0])

    def draw(layout, channel_heights):
        canvas = layout.canvas

        # capacitor units
        row_lines = {}
        plate_spans = {}
        for (row, column), kind in sorted(grid.items()):
            x, y = unit_centre(row, column)
            layout.place(unit, x, y)
            net = bottom_nets[kind]
            line_y = y + line_offsets[net]
            tab_x = x + ux1 + 0.7
            canvas.rect("met3", x + ux1 - 0.5, line_y - 0.35, tab_x + 0.35, line_y + 0.35)
            canvas.via2(tab_x, line_y)
            span = row_lines.setdefault((row, net), [line_y, tab_x, tab_x])
            span[1], span[2] = min(span[1], tab_x), max(span[2], tab_x)
            if kind == "dummy":
                canvas.rect("met4", x + met4_plate[2] - 0.5, y - 5, x + met4_strip[0] + 0.3, y + 5)
                continue
            plate = top_nets[kind]
            tab_x = x + (met4_plate[0] + met4_plate[2]) / 2
            edge = met4_plate[3] - 0.5 if plate == "sump" else met4_plate[1] + 0.5
            canvas.rect("met4", tab_x - 0.6, y + edge, tab_x + 0.6, y + plate_lines[plate])
            canvas.via4(tab_x, y + plate_lines[plate])
            span = plate_spans.setdefault((row, plate), [trunk_x[plate], trunk_x[plate]])
            span[0], span[1] = min(span[0], tab_x), max(span[1], tab_x)

        # bottom plate lines and trunks
        for (row, net), (line_y, x0, x1) in row_lines.items():
            canvas.hwire("met2", bottom_trunk_x[net], x1, line_y, 1.0)
            canvas.via2(bottom_trunk_x[net], line_y)
        for net, x in bottom_trunk_x.items():
            ys = [span[0] for (row, n), span in row_lines.items() if n == net]
            canvas.vwire("met3", x, min(ys), max(ys), 1.2)
            canvas.label("met3", net, x, min(ys))

        # top plate lines
        for (row, net), (x0, x1) in plate_spans.items():
            y = unit_centre(row, 0)[1] + plate_lines[net]
            canvas.hwire("met5", x0, x1, y, 1.6)
            canvas.via4(trunk_x[net], y)
        for net, offset in plate_lines.items():
            canvas.label("met5", net, trunk_x[net], top_row_y + offset)

        # compensation capacitor, two units
        (cx0, cy0), (_, cy1) = cc_cell.bounding_box()
        cc_x, cc_y = array_right + 6.0 - cx0, array_bottom - cy0
        upper_y = cc_y + cy1 - cy0 + 2.0
        layout.place(cc_cell, cc_x, cc_y)
        layout.place(cc_cell, cc_x, upper_y)
        cc_plate = max(shapes(cc_cell, LAYERS["met4"]), key=lambda s: s[2] - s[0])
        cc_strip = min(shapes(cc_cell, LAYERS["met4"]), key=lambda s: s[2] - s[0])
        for left, right in ((cc_plate[0] + 2.0, cc_plate[2] - 2.0), (cc_strip[0], cc_strip[2])):
            canvas.rect("met4", cc_x + left, cc_y + cc_plate[3] - 1.0, cc_x + right, upper_y + cc_plate[1] + 1.0)
        cc_top_net, cc_bottom_net = cc["nets"]
        layout.fixed_verticals.append((cc_top_net, cc_x + (cc_plate[0] + cc_plate[2]) / 2, cc_y + cc_plate[1] + 1.0))
        layout.fixed_verticals.append((cc_bottom_net, cc_x + (cc_strip[0] + cc_strip[2]) / 2,
                                       cc_y + cc_strip[1] + 1.0))

        # row frames
        positions = []
        y = array_bottom
        for index, height in enumerate(row_heights):
            y -= channel_heights[index]
            positions.append((y - height, y))
            y -= height

        # input pair
        bottom, top = positions[0]
        pair_drawing(layout, -(pair_mos.x0 + pair_mos.x1) / 2, bottom - pair_mos.y0)

        # transistor rows
        for index, row in enumerate(rows, start=1):
            bottom, top = positions[index]
            widths = [mos_cells[d["name"]].width for d in row]
            x = -(sum(widths) + ROW_GAP * (len(row) - 1)) / 2
            for device, width in zip(row, widths):
                mos = mos_cells[device["name"]]
                layout.mos(device, mos, x - mos.x0, top - mos.y1, index)
                x += width + ROW_GAP

        # resistor row
        bottom, top = positions[4]
        resistor_drawing(layout, -(rx0 + rx1) / 2, top - ry1)
        return positions

    def pair_drawing(layout, x, y):
        canvas = layout.canvas
        mos = pair_mos
        layout.place(mos.cell, x, y)
        strips = [x + value for value in mos.strips]
        top, bottom = y + mos.diff[3], y + mos.diff[1]
        d1, _, tail, _ = pair["nets"]
        x_net = by_name["x2_xm2"]["nets"][0]
        tail_y, d1_y, x_y = top - 0.6, (top + bottom) / 2, bottom + 0.6
        pattern = "ABBA"

        # gates, dummies at both ends
        a_pads, b_pads = [], []
        for finger in range(len(strips) - 1):
            if finger in (0, len(strips) - 2):
                pad = mos.top_pads[finger]
                px, py = x + (pad[0] + pad[2]) / 2, y + pad[1] + 0.16
                canvas.via1(px, py)
                layout.stubs.append((tail, px, py, +1, 0))
            elif pattern[((finger - 1) // 2) % 4] == "A":
                pad = mos.top_pads[finger]
                a_pads.append((x + (pad[0] + pad[2]) / 2, y + pad[1] + 0.16))
            else:
                pad = mos.bottom_pads[finger]
                b_pads.append((x + (pad[0] + pad[2]) / 2, y + pad[3] - 0.16))
        for px, py in a_pads + b_pads:
            canvas.via1(px, py)
            canvas.via2(px, py)
        a_y, b_y = a_pads[0][1], b_pads[0][1]
        canvas.hwire("met3", a_pads[0][0], a_pads[-1][0], a_y, 0.4)
        canvas.hwire("met3", b_pads[0][0], b_pads[-1][0], b_y, 0.4)

        # summing node trunks end on the gate straps
        for net, y_end in (("sump", b_y), ("sumn", a_y)):
            canvas.via3(trunk_x[net], y_end)
            canvas.rect("met4", trunk_x[net] - 1.0, y_end - 0.3, trunk_x[net] + 1.0, top_row_y + plate_lines[net] + 1.0)
            layout.reserved.append((trunk_x[net], y_end - 1.0, top_row_y + plate_lines[net] + 1.0))

        # tail on odd strips and the outer dummy strips, drains on even strips by unit
        d1_strips, x_strips = [], []
        for index, strip in enumerate(strips):
            if index % 2 == 1 or index in (0, len(strips) - 1):
                canvas.via1(strip, tail_y)
            elif pattern[((index - 2) // 2) % 4] == "A":
                d1_strips.append(strip)
                canvas.via1(strip, d1_y)
            else:
                x_strips.append(strip)
                canvas.via1(strip, x_y)
        escape = x + mos.x0 - 1.0
        canvas.hwire("met2", strips[0], strips[-1], tail_y, 0.4)
        canvas.hwire("met2", escape, d1_strips[-1], d1_y, 0.4)
        canvas.hwire("met2", x_strips[0], x_strips[-1], x_y, 0.4)
        guard = mos.guard_top
        body_x, body_y = x + guard[2] - 0.4, y + (guard[1] + guard[3]) / 2
        canvas.via1(body_x, body_y)
        layout.stubs.append((tail, body_x, body_y, +1, 0))
        layout.stubs.append((tail, strips[1], tail_y, +1, 0))
        layout.stubs.append((d1, escape, d1_y, -1, 0))
        layout.stubs.append((x_net, x_strips[0], x_y, -1, 0))

    def resistor_drawing(layout, x, y):
        canvas = layout.canvas
        layout.place(resistor, x, y)
        metal = shapes(resistor, LAYERS["met1"])
        guard = max(metal, key=lambda s: s[2] - s[0])
        pads = [p for p in metal if p is not guard]
        top_pads = sorted((p for p in pads if p[1] > 0), key=lambda p: p[0])
        bottom_pads = sorted((p for p in pads if p[3] < 0), key=lambda p: p[0])
        # one R_C unit in every three places (14 and 6 give a row symmetric about its centre), a dummy at each end
        queue_b, queue_c = list(chain_b), list(chain_c)
        order = [queue_c.pop(0) if position % 3 == 0 and queue_c else queue_b.pop(0)
                 for position in range(1, len(chain_b) + len(chain_c) + 1)]
        order = [None] + order + [None]
        for index, device in enumerate(order):
            top, bottom = top_pads[index], bottom_pads[index]
            px = x + (top[0] + top[2]) / 2
            ty, by = y + (top[1] + top[3]) / 2, y + (bottom[1] + bottom[3]) / 2
            if device is None:
                top_net = bottom_net = "vss"
            else:
                first, second, _ = device["nets"]
                number = int(re.search(r"(\d+)$", device["name"]).group(1))
                top_net, bottom_net = (second, first) if number % 2 == 1 else (first, second)
            canvas.via1(px, ty)
            canvas.via1(px, by)
            layout.stubs.append((top_net, px, ty, +1, 4))
            layout.stubs.append((bottom_net, px, by, -1, 4))
        body_x, body_y = x + guard[2] - 0.4, y + (guard[1] + guard[3]) / 2
        canvas.via1(body_x, body_y)
        layout.stubs.append(("vss", body_x, body_y, +1, 4))

    # TWO PASSES
    # The channels are sized from the nets that a first, discarded drawing brings to them.
    trial = Layout(gdstk.Cell("core"))
    draw(trial, [12.0] * len(row_heights))
    tracks = trial.channels(len(row_heights))
    heights = [max(3.0, (len(above) + len(below)) * TRACK_PITCH + 2.5) for above, below in tracks]
    layout = Layout(library.new_cell("core"))
    positions = draw(layout, heights)
    tracks = layout.channels(len(row_heights))
    edges = [array_bottom] + [bottom for bottom, _ in positions]
    channel_y = {}
    for channel, (above, below) in enumerate(tracks):
        for k, net in enumerate(above):
            channel_y[channel, "upper", net] = edges[channel] - 1.25 - k * TRACK_PITCH
        if channel < len(positions):
            for k, net in enumerate(below):
                channel_y[channel, "lower", net] = positions[channel][1] + 1.25 + k * TRACK_PITCH
    layout.route(channel_y, tracks)
    layout.verticals()
    canvas = layout.canvas

    # PORT LABELS
    for port in core["ports"]:
        if port in ("inp", "inn", "vcm", "ct_b", "out", "sump", "sumn"):
            continue
        segments = layout.segments.get(port)
        if not segments:
            raise SystemExit(f"port {port} has no wire to label")
        y, x0, x1 = segments[0]
        canvas.label("met3", port, (x0 + x1) / 2, y)

    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


if __name__ == "__main__":
    main()
