# Akerail layout
#
# Run by KLayout with the kit's PCells: klayout -zz -r layout/draw.py (make gds).
# Device sizes come from the leaf netlists in circuit/, so the drawing and the
# schematic that LVS compares it with cannot drift apart.

import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db


class DrawError(Exception):
    pass


def fail(message):
    raise DrawError(message)

ROOT = Path(os.environ.get("AKERAIL_ROOT", Path(__file__).resolve().parent.parent))
OUT = ROOT / "build" / "gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0), "SalBlock": (28, 0),
}
PIN_LAYERS = {"Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}

# Row geometry, um from the bottom of the active area
BAR_BOTTOM = -0.62
BAR_TOP = -0.32
TIE_TOP = -1.6
TIE_HEIGHT = 1.0
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.29
SUPPLY_WIDTH = 0.4
CHANNEL_MARGIN = 0.6
MIN_CHANNEL = 2.2
WELL_GAP = 1.9
# PMOS units sit 0.7 um apart, because at 0.6 um their pSD edges fail pSD.b
PMOS_GAP = 0.7
SUPPLIES = ("VDD", "VSS")

# Current density of the output path
# The kit's limits (SG13G2 Process Specification, section 2.15) hold for 11 years at 105 C, and
# the buffer runs to 125 C, so every segment is held to half of them.
OUTPUT_CURRENT = 1.1
DERATING = 0.5
LINE_LIMITS = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
CUT_LIMITS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
# Arrays keep the 0.29 um space of arrays larger than 3 x 3 (V1.b1, Vn.b1) whatever their size
CUT_SIZE = 0.19
CUT_PITCH = 0.48
CUT_MARGIN = 0.05
CURRENT_TABLE = []


def required(layer, current):
    """Width in um, or number of cuts, that carries current (mA) within half of the kit's limit."""
    if layer in LINE_LIMITS:
        return current / (LINE_LIMITS[layer] * DERATING)
    return math.ceil(current / (CUT_LIMITS[layer] * DERATING) - 1e-9)


def line_width(layer, current, least=0.0):
    """Drawn width on the 0.01 um grid for a line that carries current."""
    return max(least, math.ceil(round(required(layer, current) * 100, 6)) / 100)


def junction_side(layer, current):
    """Side of the square junction whose cut grid carries current."""
    per_side = math.ceil(math.sqrt(required(layer, current)))
    return round(CUT_SIZE + 2 * CUT_MARGIN + (per_side - 1) * CUT_PITCH, 2)


def carry(segment, layer, current, drawn):
    """Note one segment of the output path as drawn, for the check and the table."""
    CURRENT_TABLE.append({"segment": segment, "layer": layer, "current": current, "drawn": drawn,
                          "required": required(layer, current)})


def check_current_density(cells):
    """Write the table of the output path and stop on a segment drawn too narrow or with too few cuts."""
    owners = {entry["segment"].split()[0] for entry in CURRENT_TABLE}
    for cell, owner in (("akerail_output", "MP"), ("akerail", "buffer")):
        if cell in cells and owner not in owners:
            fail(f"{cell}: no segment of the output path was noted, so its current density is unchecked")
    if not CURRENT_TABLE:
        return

    # Keep the worst of the segments that share a name
    worst = {}
    for entry in CURRENT_TABLE:
        key = entry["segment"]
        if key not in worst or entry["drawn"] - entry["required"] < worst[key]["drawn"] - worst[key]["required"]:
            worst[key] = entry
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "current_density.txt"
    lines = [f"Output path at {OUTPUT_CURRENT:g} mA, within {DERATING:g} of the kit's current-density limits",
             "",
             f"{'segment':<44} {'layer':<9} {'mA':>7} {'drawn':>8} {'required':>9} {'limit':>12}"]
    short = []
    for key, entry in worst.items():
        layer = entry["layer"]
        if layer in LINE_LIMITS:
            unit, limit = "um", f"{LINE_LIMITS[layer] * DERATING:g} mA/um"
            drawn_text, need_text = f"{entry['drawn']:.2f}", f"{entry['required']:.3f}"
        else:
            unit, limit = "cuts", f"{CUT_LIMITS[layer] * DERATING:g} mA/cut"
            drawn_text, need_text = f"{entry['drawn']:d}", f"{entry['required']:d}"
        lines.append(f"{key:<44} {layer:<9} {entry['current']:7.4f} {drawn_text:>8} {need_text:>9} {limit:>12}")
        if entry["drawn"] < entry["required"] - 1e-9:
            short.append(f"{key} ({layer}) is {drawn_text} {unit} for {entry['current']:.4f} mA, "
                         f"{need_text} {unit} needed")
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} ({len(worst)} segments)", flush=True)
    if short:
        fail("current density exceeded on the output path: " + "; ".join(short))


# Netlist

class Device:
    def __init__(self, name, kind, nets, params):
        self.name = name
        self.kind = kind
        self.nets = nets
        self.params = params

    def size(self, key, default=None):
        text = self.params.get(key)
        if text is None:
            return default
        value = float(re.match(r"[-+0-9.eE]+", text).group(0))
        return value if text.endswith("u") else value * 1e6 if key in ("w", "l") else value


def read_netlist(cell):
    """Ports and devices of one leaf, keyed by instance name."""
    text = (ROOT / "circuit" / f"{cell}.spice").read_text()
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, devices = [], {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        if model == "cparasitic":
            continue
        if "m" in params:
            fail(f"{cell}: {words[0]} has m=, which the drawing does not repeat")
        devices[words[0]] = Device(words[0], model, plain[:-1], params)
    return ports, devices


# Drawing

class Block:
    """One leaf: rows of devices over channels of Metal2 tracks, and a Metal3 spine."""

    def __init__(self, layout, name):
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.ports, self.devices = read_netlist(name)
        self.drawn = {name: 0.0 for name in self.devices}
        self.rows = []
        self.pins = []          # (channel, net, x) of every strip, gate and tie that needs a track
        self.wide = {}          # track and column width of nets that carry the output current
        self.cursor = 0.0
        self.overlays = []
        self.carriers = {}      # devices on the output path, by their name in the current table
        self.channel_current = {}

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.cell).shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via1(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        self.box("Metal2", x - 0.25, y - 0.145, x + 0.25, y + 0.145)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2", x - 0.25, y - 0.145, x + 0.25, y + 0.145)
        self.box("Metal3", x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    def via3(self, x, y, cell=None):
        self.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)
        self.box("Metal3", x - 0.145, y - 0.25, x + 0.145, y + 0.25, cell)
        self.box("Metal4", x - 0.25, y - 0.145, x + 0.25, y + 0.145, cell)

    def pcell(self, name, params, x, y, mirror=False, angle=0.0):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            fail(f"{self.name}: the kit has no PCell {name}")
        transform = db.DCplxTrans(1.0, (180.0 if mirror else 0.0) + angle, mirror, x, y)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), transform))
        return cell

    # A row of MOS devices above its tie strip

    def row(self, units, kind, gap=0.6, ties=None, wells=None):
        """Place units left to right.  A unit is (instance, parts), ("dummy", w, l, ng), ("tie",) or a gap in um.
        A dummy may name its net as a fifth item, otherwise it sits on the row's rail.

        ties lists (net, x_from, x_to) tie segments; wells lists (net, x_from, x_to) NWell segments
        for PMOS rows, each with its own ntap.  Both default to the whole row on the rail."""
        row = {"kind": kind, "units": [], "index": len(self.rows)}
        x = 0.0
        for unit in units:
            if isinstance(unit, (int, float)):
                x += unit
                continue
            if unit[0] == "tie":
                row["units"].append({"x": x, "tie": True, "width": 1.0, "finger": 0.0})
                x += 1.0 + gap
                continue
            if unit[0] == "dummy":
                _, w, l, ng = unit[:4]
                net = unit[4] if len(unit) > 4 else ("VSS" if kind == "n" else "VDD")
                nets = {"d": net, "g": net, "s": net}
            else:
                name, parts = unit
                device = self.devices[name]
                if device.kind != f"sg13_hv_{'nmos' if kind == 'n' else 'pmos'}":
                    fail(f"{self.name}: {name} is {device.kind}, not in a {kind} row")
                w = device.size("w") / parts
                l = device.size("l")
                ng = max(1, int(round(device.size("ng", 1) / parts)))
                if abs(device.size("ng", 1) / parts - ng) > 1e-6:
                    ng = 1
                    w = device.size("w") / parts
                self.drawn[name] += 1.0 / parts
                d, g, s, b = device.nets
                nets = {"d": d, "g": g, "s": s, "b": b}
            finger = w / ng
            pitch = l + 0.38
            width = ng * pitch + 0.3
            row["units"].append({"x": x, "w": w, "l": l, "ng": ng, "finger": finger, "nets": nets,
                                 "pitch": pitch, "width": width, "name": unit[0]})
            x += width + gap
        row["width"] = x - gap
        row["height"] = max(unit["finger"] for unit in row["units"])
        for unit in row["units"]:
            if unit.get("tie"):
                unit["finger"] = row["height"]
        row["ties"] = ties
        row["wells"] = wells
        self.rows.append(row)
        return row

    def span(self, row, names):
        """Left and right edge of the named units of a row, for tie and well segments."""
        units = [unit for unit in row["units"] if unit.get("name") in names]
        if not units:
            fail(f"{self.name}: none of {names} in row {row['index']}")
        return min(unit["x"] for unit in units), max(unit["x"] + unit["width"] for unit in units)

    def overlay(self, draw):
        """Drawing beside the rows, called as draw(block, touch) once rows and channels are placed."""
        self.overlays.append(draw)

    def special(self, height, draw, channel_nets_below=(), channel_nets_above=()):
        """A row drawn by a block's own function: resistors or capacitors."""
        row = {"kind": "special", "height": height, "draw": draw, "index": len(self.rows),
               "units": [], "width": 0.0, "below": list(channel_nets_below), "above": list(channel_nets_above)}
        self.rows.append(row)
        return row

    # Channels, tracks and spine

    def finish(self, order=None, spine=None, local_columns=None):
        """Lay out rows and channels bottom up, draw devices, tracks and the Metal3 spine.

        spine orders the port columns from the left, where the port order would put a switching
        line beside a quiet one. local_columns maps internal nets to an x from the left of the rows,
        where their Metal3 column stands instead of in the spine; keep that x clear of the rows'
        Metal3 drops."""
        channels = [[] for _ in range(len(self.rows) + 1)]

        def need(index, net):
            if net not in channels[index]:
                channels[index].append(net)

        for row in self.rows:
            k = row["index"]
            if row["kind"] == "special":
                for net in row["below"]:
                    need(k, net)
                for net in row["above"]:
                    need(k + 1, net)
                continue
            rail = "VSS" if row["kind"] == "n" else "VDD"
            for unit in row["units"]:
                if unit.get("tie"):
                    continue
                need(k, unit["nets"]["g"])
                need(k + 1, unit["nets"]["s"])
                need(k + 1, unit["nets"]["d"])
            for net, _, _ in [(rail, 0, 0)] if row["ties"] is None else row["ties"]:
                need(k, net)
            if any(unit.get("tie") for unit in row["units"]):
                for net, _, _ in row["wells"] or [(rail, 0, 0)]:
                    need(k, net)

        # Order tracks: supplies outermost, then the given order
        rank = {net: i for i, net in enumerate(order or [])}
        for nets in channels:
            nets.sort(key=lambda net: (net not in SUPPLIES, rank.get(net, 999), net))

        # Spine columns for nets in more than one channel and for ports
        count = {}
        for nets in channels:
            for net in nets:
                count[net] = count.get(net, 0) + 1
        if spine is not None and sorted(spine) != sorted(self.ports):
            fail(f"{self.name}: the spine order must list every port once")
        spine = list(spine or self.ports)
        local_columns = local_columns or {}
        spine += sorted(net for net in count if count[net] > 1 and net not in spine and net not in local_columns)
        columns, x = {}, 0.6
        for net in spine:
            width = self.wide.get(net, 1.0 if net in SUPPLIES else 0.3)
            columns[net] = (x + width / 2, width)
            x += width + 0.6
        self.columns = columns
        left = x + 1.0
        for net, offset in local_columns.items():
            if net in self.ports:
                fail(f"{self.name}: port {net} must stay in the spine")
            if count.get(net, 0) > 1:
                columns[net] = (left + offset, 0.3)

        # Place rows and channels bottom up
        y = 0.0
        track_y = []
        for k, row in enumerate(self.rows + [None]):
            nets = channels[k]
            pitches = [self.wide[net] + TRACK_PITCH - TRACK_WIDTH if net in self.wide else TRACK_PITCH
                       for net in nets]
            height = max(MIN_CHANNEL, sum(pitches) + 2 * CHANNEL_MARGIN)
            positions = {net: y + CHANNEL_MARGIN + sum(pitches[:i]) + pitches[i] / 2 for i, net in enumerate(nets)}
            track_y.append(positions)
            y += height
            if row is None:
                break
            if row["kind"] == "special":
                row["y"] = y
                y += row["height"] + 0.6
            else:
                row["y"] = y - TIE_TOP + 0.6 + (0.3 if row["kind"] == "p" else 0.0)
                y = row["y"] + row["height"] + (0.9 if row["kind"] == "p" else 0.5)
        self.height = y
        self.track_y = track_y
        self.left = left

        # Draw rows
        spans = {}

        def touch(k, net, x):
            low, high = spans.get((k, net), (x, x))
            spans[(k, net)] = (min(low, x), max(high, x))

        for row in self.rows:
            k = row["index"]
            if row["kind"] == "special":
                row["draw"](self, left, row["y"], track_y[k], track_y[k + 1], touch, k)
                continue
            self.draw_row(row, left, track_y[k], track_y[k + 1], touch, k)
        for draw in self.overlays:
            draw(self, touch)

        # Draw tracks and spine
        self.width = left + max([row["width"] for row in self.rows] + [0.0]) + 1.0
        for (k, net), (low, high) in spans.items():
            yt = track_y[k][net]
            if net in columns:
                xc, column_width = columns[net]
                low = min(low, xc, xc - column_width / 2 + 0.25)
                high = max(high, xc, xc + column_width / 2 - 0.25)
            width = self.wide.get(net, SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH)
            self.box("Metal2", low - 0.25, yt - width / 2, high + 0.25, yt + width / 2)
            current = self.channel_current.get((k, net))
            if current:
                if net not in columns:
                    fail(f"{self.name}: {net} carries the output current in channel {k} but has no column")
                place = f"{net} channel {k}"
                carry(f"{place} track", "Metal2", current, width)
                count = self.cut_grid("Via2", columns[net][0], yt, columns[net][1], width)
                carry(f"{place} Via2 to the column", "Via2", current, count)
                carry(f"{net} column", "Metal3", current, columns[net][1])
            elif net in columns:
                count = max(1, int(width / 0.5))
                for i in range(count):
                    self.via2(columns[net][0], yt + (i - (count - 1) / 2) * 0.5)
        for net, (xc, width) in columns.items():
            ys = [track_y[k][n] for (k, n) in spans if n == net]
            if net in self.ports:
                low, high = 0.0, self.height
            else:
                low, high = min(ys) - 0.25, max(ys) + 0.25
            self.box("Metal3", xc - width / 2, low, xc + width / 2, high)
            if net in self.ports:
                self.label(net, xc, high - 0.5, "Metal3", width)
        self.check_drawn()

    def label(self, net, x, y, layer, width=0.3, cell=None):
        index = self.layout.layer(*PIN_LAYERS[layer])
        target = cell or self.cell
        target.shapes(index).insert(db.DBox(x - width / 2, y - 0.25, x + width / 2, y + 0.25))
        target.shapes(index).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def drop(self, x, y_from, y_to):
        """A Metal3 drop from a Metal1 point at y_from to a Metal2 track at y_to."""
        self.via1(x, y_from)
        self.via2(x, y_from)
        self.box("Metal3", x - 0.145, y_to, x + 0.145, y_from)
        self.via2(x, y_to)

    def draw_row(self, row, left, below, above, touch, k):
        kind = row["kind"]
        y0 = row["y"]
        rail = "VSS" if kind == "n" else "VDD"
        x_first = left + row["units"][0]["x"]
        x_last = left + row["width"]

        # Tie strips, each with a Metal3 drop at its left end
        ties = [(rail, 0.0, row["width"])] if row["ties"] is None else row["ties"]
        tie_bottom = y0 + TIE_TOP - TIE_HEIGHT
        for net, start, stop in ties:
            x1, x2 = left + start - 1.2, left + stop
            length = round(x2 - x1, 2)
            name = "ptap1" if kind == "n" else "ntap1"
            self.pcell(name, {"w": f"{length}u", "l": f"{TIE_HEIGHT}u"}, x1, tie_bottom)
            xd = x1 + 0.5
            self.drop(xd, tie_bottom + TIE_HEIGHT / 2, below[net])
            touch(k, net, xd)

        # Wells for PMOS rows
        if kind == "p":
            wells = row["wells"] or [(rail, 0.0, row["width"])]
            for net, start, stop in wells:
                self.box("NWell", left + start - 1.2 - 0.62, tie_bottom - 0.62,
                         left + stop + 0.62, y0 + row["height"] + 0.62)

        # Thick oxide over the whole row
        self.box("ThickGateOx", x_first - 0.62, y0 + BAR_BOTTOM - 0.4, x_last + 0.62, y0 + row["height"] + 0.62)

        for unit in row["units"]:
            x = left + unit["x"]
            if unit.get("tie"):
                self.tie_column(row, x, below, touch, k)
                continue
            name = "nmosHV" if kind == "n" else "pmosHV"
            cell = self.pcell(name, {"w": f"{round(unit['w'], 3)}u", "l": f"{unit['l']}u", "ng": unit["ng"]}, x, y0)
            pitch, l, ng = unit["pitch"], unit["l"], unit["ng"]

            # Gate bar below the active area
            gx1 = x + 0.34
            gx2 = x + 0.34 + (ng - 1) * pitch + l
            bar_x1 = min(gx1, (gx1 + gx2) / 2 - 0.35)
            bar_x2 = max(gx2, (gx1 + gx2) / 2 + 0.35)
            for i in range(ng):
                gx = x + 0.34 + i * pitch
                self.box("GatPoly", gx, y0 + BAR_TOP - 0.01, gx + l, y0 - 0.18)
                cx = gx + l / 2
                self.box("Cont", cx - 0.08, y0 - 0.55, cx + 0.08, y0 - 0.39)
            self.box("GatPoly", bar_x1, y0 + BAR_BOTTOM, bar_x2, y0 + BAR_TOP)
            self.box("Metal1", bar_x1, y0 - 0.6, bar_x2, y0 - 0.34)
            xg = (gx1 + gx2) / 2 if ng % 2 == 0 or ng == 1 else gx1 + l / 2
            self.drop(xg, y0 - 0.47, below[unit["nets"]["g"]])
            touch(k, unit["nets"]["g"], xg)

            # Source and drain strips up to their tracks
            for i in range(ng + 1):
                net = unit["nets"]["s" if i % 2 == 0 else "d"]
                xs = x + 0.15 + i * pitch
                yt = above[net]
                touch(k + 1, net, xs)
                if unit["name"] not in self.carriers:
                    self.box("Metal1", xs - 0.08, y0 + unit["finger"] - 0.3, xs + 0.08, yt)
                    self.via1(xs, yt)
                    continue
                self.carrier_strip(unit, cell, i, net, x, xs, y0, yt, k + 1)

    def carrier_strip(self, unit, cell, i, net, x, xs, y0, yt, channel):
        """A strip of MP or MN, sized for its fingers' share of the output current."""
        device = self.devices[unit["name"]]
        label = self.carriers[unit["name"]]
        fingers = 1 if i in (0, unit["ng"]) else 2
        current = OUTPUT_CURRENT * fingers / device.size("ng", 1)
        place = "edge" if fingers == 1 else "inner"
        role = "source" if net == unit["nets"]["s"] else "drain"
        self.channel_current[(channel, net)] = self.channel_current.get((channel, net), 0.0) + current

        # Widen the strip over the whole finger
        width = line_width("Metal1", current, least=0.16)
        self.box("Metal1", xs - width / 2, y0, xs + width / 2, yt)
        carry(f"{label} {place} {role} strip", "Metal1", current, width)

        # Count the kit's contacts along the strip
        index = self.layout.layer(*LAYERS["Cont"])
        cuts = db.Region(cell.begin_shapes_rec(index)).each()
        contacts = sum(1 for cut in cuts if abs(cut.bbox().center().x * self.layout.dbu + x - xs) < 0.1)
        carry(f"{label} {place} {role} contacts", "Cont", current, contacts)

        # Stack the Via1 cuts along the track
        count = required("Via1", current)
        for j in range(count):
            self.via1(xs, yt + (j - (count - 1) / 2) * CUT_PITCH)
        carry(f"{label} {place} {role} Via1", "Via1", current, count)

    def cut_grid(self, layer, x, y, width, height, cell=None):
        """As many cuts as fit a junction of width by height centred on x, y, and their number."""
        columns = max(1, int((width - 2 * CUT_MARGIN - CUT_SIZE) / CUT_PITCH + 1e-9) + 1)
        rows = max(1, int((height - 2 * CUT_MARGIN - CUT_SIZE) / CUT_PITCH + 1e-9) + 1)
        half = CUT_SIZE / 2
        for column in range(columns):
            for row in range(rows):
                xc = x + (column - (columns - 1) / 2) * CUT_PITCH
                yc = y + (row - (rows - 1) / 2) * CUT_PITCH
                self.box(layer, xc - half, yc - half, xc + half, yc + half, cell)
        return columns * rows

    def tie_column(self, row, x, below, touch, k):
        """A substrate or well tie between finger groups, as tall as the row."""
        kind, y0 = row["kind"], row["y"]
        net = "VSS" if kind == "n" else self.well_net(row, x - self.left)
        self.pcell("ptap1" if kind == "n" else "ntap1", {"w": "1.0u", "l": f"{round(row['height'], 2)}u"}, x, y0)
        self.drop(x + 0.5, y0 + 0.3, below[net])
        touch(k, net, x + 0.5)

    def well_net(self, row, x):
        for net, start, stop in row["wells"] or [("VDD", 0.0, row["width"])]:
            if start - 1.0 <= x <= stop:
                return net
        fail(f"{self.name}: no well at x = {x:.2f} in row {row['index']}")

    def check_drawn(self):
        for name, share in self.drawn.items():
            device = self.devices[name]
            if device.kind.startswith("sg13_hv") and abs(share - 1.0) > 1e-6:
                fail(f"{self.name}: {name} drawn {share:.2f} times")

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"{self.name}.gds"
        self.cell.write(str(path))
        print(f"wrote {path} ({self.width:.1f} um x {self.height:.1f} um)", flush=True)


# Blocks

def draw_bias(layout):
    block = Block(layout, "akerail_bias")
    sink = ("dummy", 4.0, 10.0, 1)
    source = ("dummy", 7.0, 5.0, 1)

    # Interleave the NBIAS units
    block.row([sink, ("xmref_a", 1), ("xmnbias_a", 1), ("xmsinkp", 1), ("xmsinkpc", 1),
               ("xmsinkpt", 1), ("xmnbias_b", 1), ("xmref_b", 1), sink], "n")

    # Interleave the NBIAS follower with its replica
    replica = ("xmrepn", 4)
    follower = ("xmfoln", 4)
    units = [replica, follower, follower, replica] * 2
    units += [("xmntail", 1), ("xmncas", 1), ("xmninv", 1)]
    units += [(name, 1) for name in ["xmoffg", "xmoffnr", "xmoffnb", "xmoffnc", "xmoffnt"]]
    block.row(units, "n")

    # Place the PBIAS follower and replica apart
    # The 3.7 um gaps keep their own wells 1.8 um from the next well (NW.b1).
    units = [("xmrepp", 1), 3.7, ("xmfolp", 1), 3.7]
    units += [("xmptail", 1), ("xmpcas", 1), ("xmpinv", 1), ("xmpass", 1), ("xmpinup", 1)]
    units += [(name, 1) for name in ["xmoffgp", "xmoffpr", "xmoffpb", "xmoffpc", "xmoffpt"]]

    # Interleave the PBIAS units in halves
    halves = ["xmpref", "xmsrcnc", "xmpbias", "xmsrcnt"]
    units += [source] + [(name, 2) for name in halves + halves[::-1]] + [source]

    # Tie each well to its own net
    # PMOS units sit 0.7 um apart, because their pSD edges must keep 0.31 um (pSD.b).
    row = block.row(units, "p", gap=PMOS_GAP)
    row["wells"] = [("PREF", *block.span(row, ["xmrepp"])), ("PBIAS", *block.span(row, ["xmfolp"])),
                    ("VDD", block.span(row, ["xmptail"])[0], row["width"])]
    row["ties"] = row["wells"]

    block.finish(order=["PD", "PDB", "GATE", "NREF", "NBIAS", "GATEP", "PREF", "PBIAS"])
    return block


# ---- end of draw_bias ----


# PMOS units sit 0.7 um apart, because at 0.6 um their pSD edges are closer than pSD.b allows
def group(block, names, order, parts, net=None):
    """Units of the devices in the order of the letters (A is the first name), with a dummy at each end."""
    device = block.devices[names[0]]
    fingers = device.size("ng", 1) / parts
    width = device.size("w") / parts / (fingers if fingers == int(fingers) else 1)
    dummy = ("dummy", width, device.size("l"), 1) + ((net,) if net else ())
    return [dummy] + [(names[ord(letter) - ord("A")], parts) for letter in order] + [dummy]


def beside(block, rows, nets):
    """Local columns just right of the given rows, where they are narrower than the rows above and below."""
    edge = max(block.rows[index]["width"] for index in rows) + 1.0
    return {net: edge + 0.9 * i for i, net in enumerate(nets)}


def chopper(prefix, suffix=""):
    """The switches of a chopper, each beside the one of the other phase on a shared node (1 with 3, 2 with 4)."""
    return [(f"{prefix}{number}{suffix}", 1) for number in (1, 3, 2, 4)]


def draw_stage_n(layout):
    block = Block(layout, "akerail_stage_n")
    pair = ("xin1", "xin2")
    cascodes = ("xcasn1", "xcasn2")
    sources = ("xsrc1", "xsrc2")

    # Place NMOS mirror, pair, cascodes and tail
    # The NMOS switches fill the pair rows up to the width of the mirror row.
    block.row(group(block, ("xmir1", "xmir2"), "ABBA", 2), "n")
    block.row(group(block, pair, "ABBA", 4) + group(block, cascodes, "ABBA", 2) + chopper("xchout", "n"), "n")
    block.row(group(block, pair, "BAAB", 4) + group(block, ("xtail",), "A", 1) + chopper("xchin", "n"), "n")

    # Place PMOS cascodes and switches, then folding sources
    switches = chopper("xchin", "p") + chopper("xchout", "p")
    block.row(group(block, ("xcasp1", "xcasp2"), "ABBAAB", 3) + switches, "p", gap=PMOS_GAP)
    block.row(group(block, sources, "AB", 2), "p", gap=PMOS_GAP)
    block.row(group(block, sources, "BA", 2), "p", gap=PMOS_GAP)

    # Join the switch nets right of the middle rows rather than in the spine
    # The folding sources drop their gates left of these columns, at the start of each unit.
    block.finish(local_columns=beside(block, (1, 2, 3), ["gate1", "gate2", "branch1", "branch2"]))
    return block


# ---- end of draw_stage_n ----


def draw_stage_p(layout):
    block = Block(layout, "akerail_stage_p")
    pair = ("xin1", "xin2")
    mirror = ("xmir1", "xmir2")

    # Place folding sinks beside NMOS cascodes
    block.row(group(block, ("xsnk1", "xsnk2"), "ABBA", 2) + group(block, ("xcasn1", "xcasn2"), "ABBA", 2), "n")

    # Give the NMOS switches a row of their own
    # The sink row is already the widest. A row adds only height, and the block stays lower than
    # the output stage, which sets the height of the buffer.
    block.row(chopper("xchin", "n") + chopper("xchout", "n"), "n")

    # Place pair beside tail with the PMOS switches, and beside PMOS cascodes
    # The pair and its dummies sit in a well tied to tail. A well reaches 1.82 um left and 0.62 um right
    # of its units, so the space below keeps the tail well WELL_GAP from the VDD well.
    space = WELL_GAP + 1.82 + 0.62 - PMOS_GAP
    switches = chopper("xchin", "p") + chopper("xchout", "p")
    others = (group(block, ("xtail",), "A", 1) + switches, group(block, ("xcasp1", "xcasp2"), "ABBAAB", 3))
    for order, other in zip(("ABBA", "BAAB"), others):
        units = group(block, pair, order, 4, "tail")
        row = block.row(units + [space] + other, "p", gap=PMOS_GAP)
        last, first = row["units"][len(units) - 1], row["units"][len(units)]
        row["wells"] = row["ties"] = [("tail", 0.0, last["x"] + last["width"]), ("VDD", first["x"], row["width"])]

    # Place PMOS mirror
    block.row(group(block, mirror, "AB", 2), "p", gap=PMOS_GAP)
    block.row(group(block, mirror, "BA", 2), "p", gap=PMOS_GAP)

    # Join the switch nets right of the middle rows rather than in the spine
    # The mirror drops its gates left of these columns, at the start of each unit.
    block.finish(local_columns=beside(block, (1, 2, 3), ["gate1", "gate2", "branch1", "branch2"]))
    return block


# ---- end of draw_stage_p ----


def draw_divider(block, left, y, below, above, touch, k):
    pitch = 0.9
    start = left + 3.0
    ends = [("VSS", "VSS"), ("TOP", "R1"), ("GREF", "R1"), ("GREF", "R3"), ("VSS", "R3"), ("VSS", "VSS"),
            ("VIN", "VINM"), ("VIND", "VINM")]
    centres = [y + 0.45 + i * pitch for i in range(len(ends))]

    # Place equal units, a dummy at each end of the divider, and the detector's input resistor above
    for centre in centres:
        block.pcell("rhigh", {"w": "0.5u", "l": "51u"}, start, centre + 0.25, angle=270.0)

    # Cover the gaps between units
    # Their own pSD, nSD and EXTBlock edges stop 0.04 um apart, which fails pSD.b and EXTB.b.
    low, high = centres[0], centres[-1]
    for layer in ("pSD", "nSD"):
        block.box(layer, start - 0.61, low - 0.43, start + 51.61, high + 0.43)
    block.box("EXTBlock", start - 0.61, low - 0.45, start + 51.61, high + 0.45)
    block.box("SalBlock", start, low - 0.45, start + 51.0, high + 0.45)

    # Join the series units at their heads
    left_head, right_head = start - 0.28, start + 51.28
    for side, head in ((0, left_head), (1, right_head)):
        for i in range(len(ends) - 1):
            if ends[i][side] == ends[i + 1][side] != "VSS":
                block.box("Metal1", head - 0.13, centres[i], head + 0.13, centres[i + 1])

    # Bring TOP, GREF and the input resistor's ends down to their tracks
    columns = {"GREF": start - 1.0, "TOP": start - 1.7, "VIN": start - 3.1, "VIND": start - 3.8}
    for net, unit in (("TOP", 1), ("GREF", 2), ("VIN", 6), ("VIND", 7)):
        x = columns[net]
        block.box("Metal1", x, centres[unit] - 0.15, left_head, centres[unit] + 0.15)
        block.drop(x, centres[unit], below[net])
        touch(k, net, x)

    # Tie the dummies and the divider foot to VSS, below the input resistor
    top = centres[5]
    for x, head, units in ((start - 2.4, left_head, (0, 4, 5)), (start + 52.3, right_head, (0, 5))):
        for unit in units:
            block.box("Metal1", x, centres[unit] - 0.15, head, centres[unit] + 0.15)
        block.box("Metal1", x - 0.15, low, x + 0.15, top)
        block.drop(x, low, below["VSS"])
        touch(k, "VSS", x)
    block.rows[k]["width"] = start + 52.6 - left


def draw_degeneration(block, left, y, below, above, touch, k):
    device = block.devices["xrdegin"]
    length = device.size("l")
    pitch = 0.9
    start = left + 3.0
    ends = [("VDD", "VDD"), ("VDD", "SIN"), ("VDD", "SREF"), ("VDD", "VDD")]
    centres = [y + 0.45 + i * pitch for i in range(len(ends))]

    # Place the matched pair between dummies
    for centre in centres:
        block.pcell("rppd", {"w": "0.5u", "l": f"{length}u"}, start, centre + 0.25, angle=270.0)

    # Cover the gaps between units
    low, high = centres[0], centres[-1]
    block.box("pSD", start - 0.61, low - 0.43, start + length + 0.61, high + 0.43)
    block.box("EXTBlock", start - 0.61, low - 0.45, start + length + 0.61, high + 0.45)
    block.box("SalBlock", start, low - 0.45, start + length, high + 0.45)

    # Tie every left head and the dummies to VDD
    left_head, right_head = start - 0.28, start + length + 0.28
    x = start - 1.2
    for unit in range(len(ends)):
        block.box("Metal1", x, centres[unit] - 0.15, left_head, centres[unit] + 0.15)
    block.box("Metal1", x - 0.15, low, x + 0.15, high)
    block.drop(x, low, below["VDD"])
    touch(k, "VDD", x)
    x = start + length + 1.2
    for unit in (0, 3):
        block.box("Metal1", right_head, centres[unit] - 0.15, x, centres[unit] + 0.15)
    block.box("Metal1", x - 0.15, low, x + 0.15, high)
    block.drop(x, low, below["VDD"])
    touch(k, "VDD", x)

    # Bring SIN and SREF down beside the right heads
    for net, unit, offset in (("SIN", 1, 0.6), ("SREF", 2, 1.4)):
        xs = right_head - offset
        block.box("Metal1", xs - 0.15, centres[unit] - 0.15, right_head, centres[unit] + 0.15)
        block.drop(xs, centres[unit], below[net])
        touch(k, net, xs)
    block.rows[k]["width"] = start + length + 1.5 - left


def draw_reference_cap(block, touch):
    channel = 2
    x = block.left + max(row["width"] for row in block.rows[1:3]) + 3.0
    y = (block.track_y[channel]["GREF"] + block.track_y[channel]["VSS"]) / 2 - 7.0
    block.pcell("cmim", {"w": "14u", "l": "14u"}, x, y)

    # Keep each Metal4 landing to 0.5 um square, because the top cell runs Metal4 tracks over the leaves
    def stack(xc, yc):
        block.box("Via4", xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
        block.via3(xc, yc)
        block.box("Metal4", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)

    # Take the bottom plate (VSS) out on a Metal5 tab
    block.box("Metal5", x + 14.0, y + 1.5, x + 16.0, y + 2.5)
    stack(x + 15.5, y + 2.0)
    block.box("Metal3", x + 15.355, y + 2.0, x + 15.645, block.track_y[channel]["VSS"])
    block.via2(x + 15.5, block.track_y[channel]["VSS"])
    touch(channel, "VSS", x + 15.5)

    # Take the top plate (GREF) down through TopVia1 to a Metal5 island
    block.box("TopMetal1", x + 13.0, y + 4.0, x + 18.04, y + 5.64)
    block.box("Metal5", x + 16.4, y + 4.0, x + 18.04, y + 5.64)
    block.box("TopVia1", x + 17.01, y + 4.61, x + 17.43, y + 5.03)
    stack(x + 16.7, y + 4.3)
    block.box("Metal3", x + 16.555, y + 4.3, x + 16.845, block.track_y[channel]["GREF"])
    block.via2(x + 16.7, block.track_y[channel]["GREF"])
    touch(channel, "GREF", x + 16.7)


def draw_detector(layout):
    block = Block(layout, "akerail_detector")

    # Interleave the tail halves and the output mirror
    tail = ("dummy", 2.5, 1.0, 1)
    mirror = ("dummy", 1.0, 2.0, 1)
    units = [tail, ("xmtail_a", 2), ("xmtail_b", 2), ("xmtail_b", 2), ("xmtail_a", 2), tail]
    units += [mirror, ("xmmirn", 2), ("xmoutn", 2), ("xmoutn", 2), ("xmmirn", 2), mirror]
    units += [(name, 1) for name in ["xmselbn", "xmseln", "xmgrefoff", "xmmiroff", "xmoutoff"]]
    block.row(units, "n")

    # Split the comparator pair ABBA over BAAB
    dummy = ("dummy", 5.0, 2.0, 1)
    first, second = ("xmin", 4), ("xmref", 4)
    block.row([dummy, first, second, second, first, dummy], "n")
    block.row([dummy, second, first, first, second, dummy], "n")

    # Place the loads symmetrically, then the output stage and switches
    units = [("xminoff", 1), ("xmcrossin", 1), ("xmdiodein", 1), ("xmdioderef", 1), ("xmcrossref", 1),
             ("xmrefoff", 1), ("xmoutp", 1), ("xmmirp", 1), ("xmselbp", 1), ("xmselp", 1)]
    units += [("xmtop", 2)] * 2
    block.row(units, "p", gap=PMOS_GAP)

    # Lay the degeneration pair and the GREF divider flat above the loads, the capacitor beside the pair
    block.special(3.6, draw_degeneration, channel_nets_below=["VDD", "SIN", "SREF"])
    block.special(7.2, draw_divider, channel_nets_below=["TOP", "GREF", "VSS", "VIN", "VIND"])
    block.overlay(draw_reference_cap)

    # Keep SEL and SELB beyond the supply columns from NTAIL and VIN
    block.finish(order=["PD", "PDB", "NTAIL", "TAIL", "VIN", "GREF", "VINT", "REFT"],
                 spine=["VIN", "PD", "PDB", "NTAIL", "VDD", "VSS", "SEL", "SELB"])
    return block


# ---- end of draw_detector ----


def draw_output(layout):
    block = Block(layout, "akerail_output")

    spacing = PMOS_GAP

    # Keep wells on other nets 1.8 um from the next well (NW.b1)
    well_gap = 3.7

    def extent(units, gap):
        x = 0.0
        for unit in units:
            if isinstance(unit, (int, float)):
                x += unit
            elif unit[0] == "tie":
                x += 1.0 + gap
            elif unit[0] == "dummy":
                x += unit[3] * (unit[2] + 0.38) + 0.3 + gap
            else:
                device = block.devices[unit[0]]
                x += device.size("ng", 1) / unit[1] * (device.size("l") + 0.38) + 0.3 + gap
        return x - gap

    def groups(name, count):
        units = [(name, count)]
        for _ in range(count - 1):
            units += [("tie",), (name, count)]
        return units

    sink = ("dummy", 16.0, 10.0, 1)
    sink_cascode = ("dummy", 8.0, 1.0, 1)
    source = ("dummy", 7.0, 5.0, 1)
    source_cascode = ("dummy", 10.0, 1.0, 1)
    switches_n = [("xtna_n", 1), ("xtpa_n", 1), ("xtnk_n", 1), ("xtpk_n", 1)]
    switches_p = [("xtna_p", 1), ("xtpa_p", 1), ("xtnk_p", 1), ("xtpk_p", 1)]

    # Line up the PMOS switches over the NMOS ones
    # The source chopper follows its cascodes in the space that the alignment leaves free.
    head_n = [("xparksink", 1), ("xstackp", 1), ("xpdfn", 1), ("xpdref", 1)]
    head_p = [("xpark", 1), ("xpdfp", 1), ("xpda", 1), source_cascode, ("xrefsrccas", 1), ("xsrccas", 1), source_cascode]
    head_p += chopper("xchsrc")
    shift = extent(head_n, 0.6) + 0.6 - extent(head_p, spacing) - spacing

    # Gather the NMOS on A and B, the MN replica last
    steering = [max(0.0, -shift)] + head_n + switches_n
    steering += [sink_cascode, ("xrefcas", 1), ("xsinkcas", 1), sink_cascode] + chopper("xchsink")
    steering += [("xrepfn", 1), ("xfn", 1), ("xpdb", 1), ("xrepn", 1)]

    # Gather the PMOS on A and B, the floating PMOS and its replica last in wells of their own
    floating = [max(0.0, shift)] + head_p + switches_p
    floating += [("xrepp", 1), well_gap, ("xrepfp", 1), well_gap, ("xfp", 1)]

    # Split the PBIAS sources in common centroid over two rows
    sources = [[source, ("xsrc", 2), ("xrefsrc", 2), ("xstackn", 2), ("xcasdrivesrc", 2), source],
               [source, ("xrefsrc", 2), ("xsrc", 2), ("xcasdrivesrc", 2), ("xstackn", 2), source]]

    # Find the right edge of the rows beside the capacitors
    right = max(extent(steering, 0.6), extent(floating, spacing), *(extent(units, spacing) for units in sources))

    # Interdigitate the sinks in the bottom row, one 16 um finger a unit
    # Single fingers keep the row close to the width of the rows above, which the capacitors cover.
    block.row([("xcasdrive", 1), sink, ("xsink", 2), ("xrefsink", 2), ("xrefsink", 2), ("xsink", 2), sink], "n")

    # Stack the NMOS and PMOS on A and B under MP
    block.row(steering, "n", ties=[("VSS", steering[0], extent(steering, 0.6))])
    row = block.row(floating, "p", gap=spacing)
    row["wells"] = [("VDD", floating[0], block.span(row, ["xrepp"])[1]),
                    ("stackp", *block.span(row, ["xrepfp"])), ("A", *block.span(row, ["xfp"]))]
    row["ties"] = row["wells"]

    # Set MP and MN alone in their rows, against the columns of A and B
    # PMOS rows lie above and below MN, so its own ties are the only ones within 20 um (LU.b).
    mp = groups("xmp", 4)
    start = right - extent(mp, spacing)
    drive = block.row([start] + mp, "p", gap=spacing, ties=[("VDD", start, right)], wells=[("VDD", start, right)])
    mn = groups("xmn", 4)
    start = right - extent(mn, 0.6)
    block.row([start] + mn, "n", ties=[("VSS", start, right)])
    for units in sources:
        block.row(units, "p", gap=spacing)

    # Size the tracks and columns of the output current from its figure
    # Each is as wide as its line needs and as the Via2 grid at its junction needs, whichever is more.
    width = max(line_width("Metal2", OUTPUT_CURRENT), line_width("Metal3", OUTPUT_CURRENT),
                junction_side("Via2", OUTPUT_CURRENT))
    block.wide = {"VOUT": width, "VDD": width, "VSS": width}
    block.carriers = {"xmp": "MP", "xmn": "MN"}

    # Keep A and B in short columns right of the rows
    # Keep SEL, SELB and the chopper lines beyond the supply columns from the stage outputs and bias lines
    spine = ["NBIAS", "NCAS", "PBIAS", "PCAS", "PD", "PDB", "VDD", "OUTN", "OUTP", "VOUT", "VSS", "SEL", "SELB",
             "CHOP", "CHOPB"]
    block.finish(spine=spine, local_columns={"A": right + 1.0, "B": right + 1.9})
    floor = block.rows[0]["y"] + block.rows[0]["height"]
    draw_miller(block, drive["index"] + 1, block.left + right - 2.0, floor)
    return block


def draw_miller(block, output, drain, floor):
    """xcca and xccb stacked over the rows, bottom plates on A and B, top plates on VOUT.

    The MP drains reach VOUT in channel output at drain, and the capacitors stay above floor."""
    size = block.devices["xcca"].size("w")
    for name, nets in (("xcca", ["VOUT", "A"]), ("xccb", ["VOUT", "B"])):
        device = block.devices[name]
        if device.nets != nets or device.size("w") != size or device.size("l") != size:
            fail(f"{block.name}: {name} is not a {size:g} um square MIM from {nets[0]} to {nets[1]}")
    ya = [tracks["A"] for tracks in block.track_y if "A" in tracks]
    yb = [tracks["B"] for tracks in block.track_y if "B" in tracks]
    yv = block.track_y[output]["VOUT"]
    xa, xb = block.columns["A"][0], block.columns["B"][0]
    xv = xb + 1.1

    # Stand the capacitors over the rows, right edge 1.2 um short of the A column
    # The rows below wire on Metal1 to Metal3 and the plates start at Metal5, so nothing under a
    # MIM shares its layers. Each Via4 stays 0.6 um clear of the MIM.
    right = xa - 1.2
    left = right - size
    if left < block.left + 1.0:
        fail(f"{block.name}: the Miller capacitors are wider than the rows")
    block.width = max(block.width, xv + 0.82 + 1.0)

    # Raise the block and its port columns where the rows are lower than the capacitors
    height = floor + 0.6 + 2 * size + 2.0 + 0.9
    if block.height < height:
        for net in block.ports:
            x, width = block.columns[net]
            block.box("Metal3", x - width / 2, block.height - 0.5, x + width / 2, height)
        block.height = height

    # Centre the gap between the capacitors on VOUT, inside the block
    middle = min(max(yv, floor + 0.6 + size + 1.0), block.height - 0.9 - size - 1.0)
    lower, upper = middle - 1.0 - size, middle + 1.0

    # Extend the A and B columns to tabs halfway up their plates
    # A tab keeps 1.5 um from VOUT's stack beside the B column, whose Metal5 would touch it.
    def tab(bottom):
        y = bottom + size / 2
        if abs(y - yv) < 1.5:
            y = yv + math.copysign(1.5, y - yv)
        if not bottom + 1.0 <= y <= bottom + size - 1.0:
            fail(f"{block.name}: A or B cannot reach its capacitor")
        return y

    low, high = tab(lower), tab(upper)
    block.box("Metal3", xa - 0.15, min(low, min(ya)) - 0.15, xa + 0.15, max(low, max(ya)) + 0.15)
    block.box("Metal3", xb - 0.15, min(high, min(yb)) - 0.15, xb + 0.15, max(high, max(yb)) + 0.15)

    # Draw the capacitors, each bottom plate with a Metal5 tab out to its column
    for y, tab, column in ((lower, low, xa), (upper, high, xb)):
        block.pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, left, y)
        block.box("Metal5", right, tab - 0.6, column + 0.6, tab + 0.6)
        via_stack(block, column, tab, "Metal5")

    # Bring VOUT from the MP drains up to both top plates
    block.box("Metal2", drain, yv - 0.145, xv + 0.25, yv + 0.145)
    block.via2(xv, yv)
    via_stack(block, xv, yv, "TopMetal1")
    block.box("TopMetal1", right - 12.0, min(yv - 0.82, lower + size - 1.7), xv + 0.82, max(yv + 0.82, upper + 1.7))

    # Check that no Via4 or Metal5 of the block's own lies under a capacitor
    footprint = db.Region()
    for y in (lower, upper):
        footprint.insert(db.DBox(left, y, right, y + size).to_itype(block.layout.dbu))
    for layer in ("Via4", "Metal5"):
        own = db.Region(block.cell.shapes(block.layout.layer(*LAYERS[layer])))
        if not (own & footprint).is_empty():
            fail(f"{block.name}: {layer} of the block lies under a Miller capacitor")


def via_stack(block, x, y, top):
    """The kit's stack of 2 x 2 vias from Metal3 up to the given layer, centred on x, y."""
    params = {"b_layer": "Metal3", "t_layer": top, "vn_columns": 2, "vn_rows": 2}
    cell = block.layout.create_cell("via_stack", "SG13_dev", params)
    block.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# ---- end of draw_output ----


def draw_skew_caps(block, left, y, below, above, touch, k):
    """xcapd and xcapdb side by side over the spine, top plates on the D and DB columns."""
    size = block.devices["xcapd"].size("w")
    vdd, width = block.columns["VDD"]
    xd, xdb = block.columns["D"][0], block.columns["DB"][0]
    bottom = y + 0.9

    # Check plates and nets
    for name, nets in (("xcapd", ["D", "VSS"]), ("xcapdb", ["DB", "VDD"])):
        device = block.devices[name]
        if device.nets != nets or device.size("w") != size or device.size("l") != size:
            fail(f"{block.name}: {name} is not a {size:g} um square MIM from {nets[0]} to {nets[1]}")

    # Place xcapd from the spine edge and xcapdb right of the DB island
    # An island is 0.7 um of Metal5 under 1.64 um of TopMetal1, which must keep 0.21 um and 1.64 um
    # from the plates of the other net.
    first = vdd - width / 2 + 0.6
    second = xdb + 0.35 + 0.3 + 0.6
    if first + size + 0.6 + 0.21 > xd - 0.35 or first + size - 0.48 + 1.64 > xdb - 0.82 \
            or second + 0.48 - 1.64 < xd + 0.82:
        fail(f"{block.name}: the skew capacitors do not clear the D and DB islands")
    for x in (first, second):
        block.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, bottom)
    block.rows[k]["width"] = second + size + 0.6 - left

    # Drop the top plates onto the D and DB columns
    # The two islands overlap in x, so D lands at the foot of the plates and DB at their head.
    low, high = bottom + 1.3, bottom + size - 1.3
    block.box("TopMetal1", first + size - 1.0, low - 0.82, xd + 0.82, low + 0.82)
    block.box("TopMetal1", xdb - 0.82, high - 0.82, second + 1.0, high + 0.82)
    for net, x, yc in (("D", xd, low), ("DB", xdb, high)):
        via_stack(block, x, yc, "TopMetal1")
        top = max(tracks[net] for tracks in block.track_y if net in tracks)
        block.box("Metal3", x - 0.15, top, x + 0.15, yc)

    # Drop the bottom plates onto VSS and VDD
    # Each tab keeps its Via4 0.3 um below the MIM, so no via lies under a capacitor. xcapd lands
    # on the VSS column, xcapdb on the VDD track beside the spine.
    tab = y + 0.31
    via_stack(block, block.columns["VSS"][0], tab, "Metal5")
    x = left - 0.5
    via_stack(block, x, tab, "Metal5")
    block.box("Metal3", x - 0.145, below["VDD"], x + 0.145, tab)
    block.via2(x, below["VDD"])
    touch(k, "VDD", x)


def draw_polarity(layout):
    block = Block(layout, "akerail_polarity")
    size = block.devices["xcapd"].size("w")

    # Stack the gates and the storage pair in the middle rows, the drivers outside
    # Four short rows rather than two long ones, because the width of the block adds to the buffer
    # and its height does not.
    block.row([("xchopn", 1), ("xchopbn", 1)], "n")
    block.row([("xinn", 1), ("xholdn", 1), ("xstoren", 1), ("xkeepn", 1)], "n")
    block.row([("xinp", 1), ("xholdp", 1), ("xstorep", 1), ("xkeepp", 1)], "p", gap=PMOS_GAP)
    block.row([("xchopp", 1), ("xchopbp", 1)], "p", gap=PMOS_GAP)

    # Lay the MIM capacitors over the spine above the rows
    # The top cell keeps its Metal4 tracks clear of leaf plates, and the lowest tracks are this
    # block's own. Plates above the rows lift only the tracks that pass over the block.
    block.special(size + 1.5, draw_skew_caps, channel_nets_below=["VDD"])
    block.finish(order=["PD", "PDB", "POL", "D", "DB", "DF"])
    return block


# ---- end of draw_polarity ----


LEAF_GAP = 1.0
CHANNEL_SPACE = 1.0
TOP_TRACK_WIDTH = 0.4
TOP_WIDE = {"VDD": 3.0, "VSS": 3.0, "VOUT": 1.5}
TOP_SPACE = 0.6


def read_top():
    """Ports of the buffer and, for every leaf instance, its ports on the buffer's nets."""
    ports, instances = [], {}
    for line in (ROOT / "circuit" / "akerail.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            instances[words[-1]] = words[1:-1]
    return ports, instances


class Top:
    def __init__(self, layout, leaves):
        self.layout = layout
        self.name = "akerail"
        self.cell = layout.create_cell("akerail")
        self.leaves = leaves

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via3(self, x, y):
        self.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal3", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
        self.box("Metal4", x - 0.25, y - 0.145, x + 0.25, y + 0.145)

    def keepout(self, leaf, transform):
        """Boxes where a placed leaf holds Metal4 or a capacitor plate, which the tracks must clear."""
        bands = []
        for layer in ("Metal4", "Metal5", "TopMetal1"):
            index = self.layout.layer(*LAYERS[layer])
            region = db.Region(leaf.cell.begin_shapes_rec(index))
            for polygon in region.merged().each():
                box = transform * polygon.bbox().to_dtype(self.layout.dbu)
                bands.append((box.left, box.right, box.bottom - TOP_SPACE, box.top + TOP_SPACE))
        return bands

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / "akerail.gds"
        self.cell.write(str(path))
        box = self.cell.dbbox()
        print(f"wrote {path} ({box.width():.1f} um x {box.height():.1f} um)", flush=True)


def floorplan(leaves):
    """Placement of every leaf, and the x and height of a VSS shield column: the polarity latch at
    the left, the bias block beside it with the detector above, then the stages and the output."""
    boxes = {name: leaves[name].cell.dbbox() for name in LEAVES}

    def reach(name):
        leaf = leaves[name]
        return (min(leaf.columns[port][0] - leaf.columns[port][1] / 2 for port in leaf.ports),
                max(leaf.columns[port][0] + leaf.columns[port][1] / 2 for port in leaf.ports))

    def place(x, y):
        return db.DTrans(db.DVector(x, y))

    # Put the polarity latch first, so that POL runs from its pin straight into the latch
    # Its nets then take the lowest tracks, which its short columns reach.
    # A POL track across the bias block coupled 1 fF into PREF, and each POL edge while PD was
    # low then moved VOUT by 0.23 mV, where 0.01 mV is seen with the latch at the left.
    placement = {"akerail_polarity": place(-boxes["akerail_polarity"].left, 0.0)}
    shield = boxes["akerail_polarity"].width() + CHANNEL_SPACE

    # Bring the detector's columns down beyond the shield, left of the bias block
    detector = shield + 0.15 + CHANNEL_SPACE - reach("akerail_detector")[0]
    bias = detector + reach("akerail_detector")[1] + CHANNEL_SPACE
    upper = leaves["akerail_bias"].height + LEAF_GAP
    if detector + boxes["akerail_detector"].left < boxes["akerail_polarity"].width() + 0.5:
        fail("akerail: the detector overlaps the polarity latch")
    placement["akerail_bias"] = place(bias - boxes["akerail_bias"].left, 0.0)
    placement["akerail_detector"] = place(detector, upper)

    # Line up the stages and the output stage right of the first column
    x = max(bias + boxes["akerail_bias"].width(), detector + boxes["akerail_detector"].right) + LEAF_GAP
    for name in ("akerail_stage_n", "akerail_stage_p", "akerail_output"):
        placement[name] = place(x - boxes[name].left, 0.0)
        x += boxes[name].width() + LEAF_GAP
    return placement, (shield, boxes["akerail_polarity"].height())


def draw_top(layout, leaves):
    top = Top(layout, leaves)
    ports, instances = read_top()

    for name in LEAVES:
        if name not in leaves:
            fail(f"akerail: leaf {name} is not drawn")
        if len(instances[name]) != len(leaves[name].ports):
            fail(f"akerail: {name} has {len(leaves[name].ports)} ports, the instance {len(instances[name])}")
    placement, (shield, shield_top) = floorplan(leaves)
    for name, transform in placement.items():
        top.cell.insert(db.DCellInstArray(leaves[name].cell.cell_index(), transform))
    height = top.cell.dbbox().height()

    # Collect the leaf port columns of every net of the buffer, each with the y it spans
    columns = {}
    for name, transform in placement.items():
        leaf = leaves[name]
        bottom = transform.disp.y
        for port, net in zip(leaf.ports, instances[name]):
            xc, width = leaf.columns[port]
            x = (transform * db.DPoint(xc, 0.0)).x
            columns.setdefault(net, []).append((name, x, width, 0.0, bottom + leaf.height))

            # Bring the port columns of an upper leaf down its channel to the tracks
            if bottom > 0.0:
                top.box("Metal3", x - width / 2, 0.0, x + width / 2, bottom + 0.5)

    # Shield the detector's channel from the edge of the polarity latch with a VSS column
    top.box("Metal3", shield - 0.15, 0.0, shield + 0.15, shield_top)
    columns["VSS"].append(("shield", shield, 0.3, 0.0, shield_top))

    bands = [band for name in LEAVES for band in top.keepout(leaves[name], placement[name])]

    # Stack one Metal4 track a net from the bottom, clear of capacitors and leaf Metal4
    def span(net):
        low = min(xc - max(0.5, width / 2) for _, xc, width, _, _ in columns[net])
        high = max(xc + max(0.5, width / 2) for _, xc, width, _, _ in columns[net])
        return (min(low, 0.0) if net in ports else low), high

    # Keep a track below the top of every column it joins
    def reach(net):
        low, high = span(net)
        return min(column_top for _, xc, _, _, column_top in columns[net] if low <= xc <= high)

    def clear(low, high, y, width, limit=None):
        limit = height if limit is None else limit
        while any(x1 < high and x2 > low and y1 < y + width and y2 > y for x1, x2, y1, y2 in bands):
            y += 0.1
        if y + width > limit:
            fail(f"akerail: no room for a Metal4 track below {limit:.1f} um")
        return y

    def track(net, low, high, y, width, pin=True):
        top.box("Metal4", low, y, high, y + width)
        for name, xc, column_width, column_bottom, column_top in columns[net]:
            if not (low <= xc <= high and column_bottom <= y and y + width <= column_top):
                continue
            carried = {carried_net for _, carried_net in leaves[name].channel_current} if name in leaves else set()
            if pin and net in carried:
                count = leaves[name].cut_grid("Via3", xc, y + width / 2, column_width, width, top.cell)
                carry(f"buffer {net} Via3 from {name}", "Via3", OUTPUT_CURRENT, count)
                carry(f"buffer {net} track to the pin", "Metal4", OUTPUT_CURRENT, width)
                continue
            count = 3 if width >= 1.5 else 1
            for i in range(count):
                top.via3(xc, y + (i + 0.5) * width / count)
        if pin and net in ports:
            index = layout.layer(*PIN_LAYERS["Metal4"])
            top.cell.shapes(index).insert(db.DBox(low, y, low + 1.0, y + width))
            top.cell.shapes(index).insert(db.DText(net, db.DTrans(db.DVector(low + 0.5, y + width / 2))))
        return y + width + TOP_SPACE

    # Stack the supplies, then every other net with a VSS shield above it
    # The tracks run side by side for up to 500 um, and unshielded PCAS coupled 54 fF into NTAIL.
    y = 1.0
    for net in SUPPLIES[::-1]:
        width = TOP_WIDE[net]
        y = track(net, *span(net), clear(*span(net), y, width, reach(net)), width)
    signals = [net for net in columns if net not in SUPPLIES]
    for i, net in enumerate(signals):
        width = TOP_WIDE.get(net, TOP_TRACK_WIDTH)
        y = track(net, *span(net), clear(*span(net), y, width, reach(net)), width)
        if i + 1 < len(signals):
            high = max(span(net)[1], span(signals[i + 1])[1])
            y = track("VSS", 0.0, high, clear(0.0, high, y, TOP_TRACK_WIDTH), TOP_TRACK_WIDTH, pin=False)
    missing = [net for net in ports if net not in columns]
    if missing:
        fail(f"akerail: ports {' '.join(missing)} reach no leaf")

    return top


def erase_labels(layout, leaves):
    """Erase the leaf labels, which name leaf nets, once the leaves are written."""
    for leaf in leaves.values():
        for layer in PIN_LAYERS.values():
            index = layout.layer(*layer)
            for shape in list(leaf.cell.shapes(index).each()):
                if shape.is_text():
                    leaf.cell.shapes(index).erase(shape)


# ---- end of draw_top ----


LEAVES = ["akerail_polarity", "akerail_bias", "akerail_stage_n", "akerail_stage_p", "akerail_detector",
          "akerail_output"]


def main():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    names = os.environ.get("AKERAIL_CELLS", "").split() or LEAVES + ["akerail"]
    leaves = {}
    for name in names:
        if name != "akerail":
            leaves[name] = globals()["draw_" + name.replace("akerail_", "")](layout)
    top = draw_top(layout, leaves) if "akerail" in names else None

    # Check the output path before any GDS is written
    check_current_density(names)
    for block in leaves.values():
        block.write()
    if top is not None:
        erase_labels(layout, leaves)
        top.write()


# Report failures with a non-zero status, because KLayout exits 0 on sys.exit
try:
    main()
except Exception as error:
    print(f"draw.py: error: {error}", file=sys.stderr, flush=True)
    if not isinstance(error, DrawError):
        import traceback
        traceback.print_exc()
    sys.stderr.flush()
    os._exit(1)
