import argparse
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
GRID = 0.005

# KIT LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN2, TEXT2 = (10, 2), (10, 25)
PIN3, TEXT3 = (30, 2), (30, 25)

# RULES USED HERE (um)
VIA_SIZE = 0.19
TRACK_PITCH = 0.5
TIMING_PITCH = 1.0         # the sampling-edge path's channel: half the coupling between its nets
WIRE = 0.2
DEVICE_GAP = 1.0
RAIL_OFFSET = 0.9          # rail centre below the row's active edge
RAIL_WIDTH = 0.5
SPINE_PITCH = 0.6
SUPPLY_SPINE = 2.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# SCHEMATIC
def read_subcircuits():
    """{name: (ports, [(instance, nodes, model, params)])} of every cell file of pw_core."""
    subcircuits = {}
    for name in ("pw_core", "pw_fall", "pw_delay", "pw_rise", "pw_ctrl", "pw_pump"):
        current = None
        for line in (CELLS / f"{name}.sp").read_text().splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits.setdefault(words[1], (words[2:], []))
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0].lower().startswith("x"):
                params = dict(word.split("=") for word in words if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                current[1].append((words[0], plain[:-1], plain[-1], params))
    return subcircuits


def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def flatten():
    """Devices of pw_core: {name: (model, {terminal: net}, params)}, nets named as in the extraction."""
    subcircuits = read_subcircuits()
    ports, instances = subcircuits["pw_core"]
    devices = {}
    for instance, nodes, model, _ in instances:
        if model == "cparasitic":
            continue
        child_ports, child_instances = subcircuits[model]
        mapping = dict(zip(child_ports, nodes))
        for name, child_nodes, child_model, params in child_instances:
            if child_model == "cparasitic":
                continue
            nets = [mapping.get(node, f"{instance}_{node}") for node in child_nodes]
            terminals = ("d", "g", "s", "b") if child_model.startswith("sg13_lv") else ("a", "b", "bulk")
            devices[f"{instance}.{name}"] = (child_model, dict(zip(terminals, nets)), params)
    return ports, devices


# KIT PCELLS
def kit_cells(requests):
    """gdstk cells of the kit's PCells, one per (kind, params) request, drawn by KLayout."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import pya

    # The kit writes and deletes fixed names in the temporary folder while it loads, so two builds
    # at once (the sign-off's fault copies) removed each other's files: each build gets its own.
    shared_tempdir = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="pw_core_kit_")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared_tempdir

    layout = pya.Layout()
    layout.dbu = 0.001
    names = {}
    for key in sorted(requests):
        kind, params = key[0], dict(key[1])
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            raise SystemExit(f"the kit's PCell {kind} {params} drew nothing")
        holder = layout.create_cell("kit_" + re.sub(r"[^A-Za-z0-9]+", "_", f"{kind}_{params}").strip("_"))
        holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
        names[key] = holder.name
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "kit.gds"
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(path), options)
        library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    return {key: cells[name] for key, name in names.items()}, library.cells


def rects(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


# DRAWING
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, level, x, y):
        """Via from metal level to level + 1 with both metals' pads, long in y to reach Metal2's area."""
        self.centred(VIA[level], x, y, VIA_SIZE, VIA_SIZE)
        self.centred(METAL[level], x, y, *((0.21, 0.29) if level == 1 else (0.26, 0.56)))
        self.centred(METAL[level + 1], x, y, 0.26, 0.56)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)


class Element:
    """One device (or a part of one) in local coordinates: active edge at y = 0, channel above.

    A terminal is a via stack up to the row's stub layer: Metal2 in a row below its channel,
    Metal4 in a row above it, so the two rows' stubs never meet and tracks on Metal3 need no order.
    """

    def __init__(self, name, cell, width, height):
        self.name, self.cell, self.width, self.height = name, cell, width, height
        self.terminals = []   # (net, x, y)
        self.rails = []       # (x, y, width): Metal1 drop to the row's rail
        self.left = 0.0


def mos_element(name, kit_cell, nets, rail_net, stub_metal):
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(kit_cell))
    draw = Drawing(cell)
    active = max(rects(kit_cell, ACTIV), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    finger = active[3] - active[1]
    strips = sorted({r for r in rects(kit_cell, METAL[1]) if snap(r[3] - r[1]) == snap(finger)})
    gates = sorted(rects(kit_cell, GATPOLY))
    element = Element(name, cell, active[2], finger + 0.53)

    # SOURCE AND DRAIN STRIPS
    for index, strip in enumerate(strips):
        net = nets["s"] if index % 2 == 0 else nets["d"]
        x = (strip[0] + strip[2]) / 2
        if net == rail_net:
            element.rails.append((x, 0.0, 0.16))
        else:
            y = finger - 0.2
            draw.centred(METAL[1], x, y, 0.21, 0.44)   # Metal1 area on the short fingers
            draw.stack(x, y, 1, stub_metal)
            element.terminals.append((net, x, y))

    # GATE BAR AND CONTACT
    bar = (finger + 0.10, finger + 0.40)
    draw.box(GATPOLY, -0.62, bar[0], gates[-1][2], bar[1])
    gate_x, gate_y = -0.47, (bar[0] + bar[1]) / 2
    draw.centred(CONT, gate_x, gate_y, 0.16, 0.16)
    draw.centred(METAL[1], gate_x, gate_y, 0.30, 0.30)
    draw.stack(gate_x, gate_y, 1, stub_metal)
    if nets["g"] == rail_net:
        raise SystemExit(f"{name}: a gate on the row's own rail needs a channel net")
    element.terminals.append((nets["g"], gate_x, gate_y))
    element.left = -0.62
    return element


def resistor_element(name, kit_cell, nets, rail_net, stub_metal):
    """The kit's resistor laid along the row: ends left and right."""
    cell = gdstk.Cell(name)
    (x0, y0), (x1, y1) = kit_cell.bounding_box()
    # a quarter turn takes (x, y) to (-y, x); the shift brings the box to the origin
    shift = (snap(y1), snap(-x0))
    cell.add(gdstk.Reference(kit_cell, origin=shift, rotation=3.141592653589793 / 2))
    draw = Drawing(cell)
    pads = sorted((-r[3] + shift[0], r[0] + shift[1], -r[1] + shift[0], r[2] + shift[1])
                  for r in rects(kit_cell, METAL[1]))
    element = Element(name, cell, snap(y1 - y0), snap(x1 - x0) + 0.3)
    for pad, net in zip((pads[0], pads[-1]), (nets["a"], nets["b"])):
        x, y = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
        if net == rail_net:
            element.rails.append((x, y, 0.3))
        else:
            draw.stack(x, y, 1, stub_metal)
            element.terminals.append((net, x, y))
    return element


def mim_element(name, kit_cell, nets, rail_net, stub_metal):
    """A small MIM capacitor standing in a row below its channel: top plate up, bottom plate to the rail."""
    if stub_metal != 2:
        raise SystemExit(f"{name}: a capacitor in a row stands below its channel")
    cell = gdstk.Cell(name)
    plate = rects(kit_cell, METAL[5])[0]
    cell.add(gdstk.Reference(kit_cell, origin=(-plate[0], -plate[1])))
    draw = Drawing(cell)
    size = plate[2] - plate[0]
    middle = size / 2
    island = size + 0.21 + 0.5
    draw.centred(METAL[5], middle, island, 1.0, 1.0)
    draw.centred(TOPVIA1, middle, island, 0.42, 0.42)
    draw.box(TOPMETAL1, middle - 0.82, middle, middle + 0.82, island + 0.21 + 0.42)
    draw.stack(middle, island, 2, 5)
    element = Element(name, cell, size, island + 0.63)
    element.terminals.append((nets["a"], middle, island))
    if nets["b"] != rail_net:
        raise SystemExit(f"{name}: the bottom plate must be on the row's rail")
    draw.stack(middle, 0.3, 1, 5)
    element.rails.append((middle, 0.3, 0.3))
    return element


# FLOORPLAN
# Rows in pairs around a channel, bottom row facing up, each as its rail, its elements from left
# to right and an optional shift; a unit name#k is part k of a device split into equal parts,
# interleaved with its matched partner.
SPLIT = {
    "xpump.xmp_up": 5, "xpump.xmp_rup": 5,
    "xpump.xmn_dn": 2, "xpump.xmn_rdn": 2,
    "xdelay.xmp_dio": 2, "xdelay.xmp_mir": 2,
    "xpump.xmp_bd": 2, "xpump.xmp_bo": 2,
    "xpump.xmn_ina": 2, "xpump.xmn_inb": 2,
    "xpump.xmn_bp": 2, "xpump.xmn_bn": 2,
    "xpump.xmp_ia": 2, "xpump.xmp_ib": 2,
    "xpump.xmp_fa": 2, "xpump.xmp_fb": 2,
    "xpump.xmn_fd": 2, "xpump.xmn_fo": 2,
}

PAIRS = [
    # sampling-edge path in signal order: pulse, control stage, rising-edge generator, C1, delay stage
    (("vss", ["xfall.xmn_inv", "xfall.xmn_d1", "xfall.xmn_d2", "xfall.xmn_d3", "xfall.xmn_d4",
              "xfall.xmn_a", "xfall.xmn_b", "xctrl.xmn_en", "xctrl.xmn_m1", "xctrl.xmn_k2",
              "xctrl.xmn_k1", "xctrl.xmn_o1", "xrise.xmn_na", "xrise.xmn_nb",
              "xrise.xmn_d2o", "xrise.xmn_d2", "xrise.xmn_d1", "xrise.xmn_b2", "xrise.xmn_b1",
              "xdelay.xc1", "xdelay.xmn_sw", "xdelay.xmn_starve", "xdelay.xmn_tinv"]),
     ("vddr", ["xfall.xmp_inv", "xfall.xmp_d1", "xfall.xmp_d2", "xfall.xmp_d3", "xfall.xmp_d4",
               "xfall.xmp_b", "xfall.xmp_a", "xctrl.xmp_m2a", "xctrl.xmp_m2b", "xctrl.xmp_k2",
               "xctrl.xmp_k1", "xctrl.xmp_o1", "xrise.xmp_nb", "xrise.xmp_na",
               "xrise.xmp_d2o", "xrise.xmp_d2", "xrise.xmp_d1", "xrise.xmp_b2", "xrise.xmp_fb",
               "xrise.xmp_b1", "xdelay.xmp_pre", "xdelay.xmp_tinv"])),
    # delay-stage amplifier and pump bias
    (("vddr", ["xdelay.xmp_dio#0", "xdelay.xmp_mir#0", "xdelay.xmp_mir#1", "xdelay.xmp_dio#1",
               "xpump.xmp_dio", "xpump.xmp_bd#0", "xpump.xmp_bo#0", "xpump.xmp_bo#1",
               "xpump.xmp_bd#1", "xpump.xmp_enb"]),
     ("vss", ["xdelay.xmn_amp", "xdelay.xmn_dio", "xdelay.xr_deg", "xpump.xmn_ref",
              "xpump.xmn_fix", "xpump.xmn_tail", "xpump.xmn_ina#0", "xpump.xmn_inb#0",
              "xpump.xmn_inb#1", "xpump.xmn_ina#1", "xpump.xmn_enb"])),
    # complementary halves of the replica amplifier and the idle follower, for a low vc
    (("vss", ["xpump.xmn_pbias", "xpump.xmn_py1", "xpump.xmn_pa", "xpump.xmn_pb", "xpump.xmn_py2",
              "xpump.xmn_fd#0", "xpump.xmn_fo#0", "xpump.xmn_fo#1", "xpump.xmn_fd#1"]),
     ("vddr", ["xpump.xmp_pbias", "xpump.xmp_ptail", "xpump.xmp_ia#0", "xpump.xmp_ib#0",
               "xpump.xmp_ib#1", "xpump.xmp_ia#1", "xpump.xmp_ax", "xpump.xmp_ao", "xpump.xmp_fbt",
               "xpump.xmp_fa#0", "xpump.xmp_fb#0", "xpump.xmp_fb#1", "xpump.xmp_fa#1"])),
    # switches and their clock phases beside the source and its replica, interleaved
    (("vss", ["xpump.xmn_uv", "xpump.xmn_ui", "xpump.xmn_dv", "xpump.xmn_di", "xpump.xmn_rus",
              "xpump.xmn_rds", "xpump.xmn_pre", "xpump.xmn_ckt", "xpump.xmn_ckb", "xpump.xmn_ckd",
              "xpump.xmn_ck", "xpump.xmn_al1", "xpump.xmn_al2", "xpump.xmn_btail",
              "xpump.xmn_bp#0", "xpump.xmn_bn#0", "xpump.xmn_bn#1", "xpump.xmn_bp#1"]),
     ("vddr", ["feed:xpump_dn", "feed:xpump_rdn", "xpump.xmp_ckt", "xpump.xmp_ckb", "xpump.xmp_ckd", "xpump.xmp_ck",
               "xpump.xmp_al1", "xpump.xmp_al2", "xpump.xmp_uv", "xpump.xmp_ui", "xpump.xmp_dv",
               "xpump.xmp_di", "xpump.xmp_rus", "xpump.xmp_rds", "xpump.xmp_pre",
               "xpump.xmp_up#0", "xpump.xmp_rup#0", "xpump.xmp_rup#1", "xpump.xmp_up#1",
               "xpump.xmp_rup#2", "xpump.xmp_up#2", "xpump.xmp_up#3", "xpump.xmp_rup#3",
               "xpump.xmp_rup#4", "xpump.xmp_up#4"])),
    # sink and replica sink, common centroid over two rows, fed down to their switches
    (("vss", ["feed:xpump_dn", "feed:xpump_rdn", "xpump.xmn_dn#0", "xpump.xmn_rdn#0", "xpump.xr_ref"]),
     ("vss", ["xpump.xmn_rdn#1", "xpump.xmn_dn#1"], 3.59)),
]

# big capacitors over the rows, each with its column, filled bottom up
CAPACITORS = [("xpump.xc_rep", 0), ("xpump.xc_filter1", 0), ("xpump.xc_idle", 1), ("xpump.xc_filter2", 1)]
CAP_COLUMN_GAP = 3.0
PAIR_GAP = 2.5


def device_params(model, params, parts):
    if model.startswith("sg13_lv"):
        ng = int(params.get("ng", "1"))
        if ng % parts:
            raise SystemExit(f"{ng} fingers do not split into {parts} parts")
        width = value(params["w"]) / parts
        return ("nmos" if "nmos" in model else "pmos",
                (("l", f"{value(params['l']):g}u"), ("ng", ng // parts), ("w", f"{width:g}u")))
    if model in ("rppd", "rhigh"):
        return model, (("b", int(params.get("b", "0"))), ("l", f"{value(params['l']):g}u"),
                       ("w", f"{value(params['w']):g}u"))
    if model == "cap_cmim":
        return "cmim", (("l", f"{value(params['l']):g}u"), ("w", f"{value(params['w']):g}u"))
    raise SystemExit(f"no layout for the model {model}")


def build(out):
    ports, devices = flatten()
    placed = [name for pair in PAIRS for row in pair for name in row[1] if not name.startswith("feed:")]
    placed += [name for name, _ in CAPACITORS]
    units = {}
    for name in placed:
        base = name.split("#")[0]
        units.setdefault(base, []).append(name)
    for base, names in units.items():
        if base not in devices:
            raise SystemExit(f"{base} is placed but is not in the schematic")
        if len(names) != SPLIT.get(base, 1):
            raise SystemExit(f"{base} is placed {len(names)} times, split {SPLIT.get(base, 1)}")
    missing = sorted(set(devices) - set(units))
    if missing:
        raise SystemExit(f"devices not placed: {' '.join(missing)}")

    requests = {name: device_params(devices[name.split('#')[0]][0], devices[name.split('#')[0]][2],
                                    SPLIT.get(name.split('#')[0], 1)) for name in placed}
    kit, kit_library = kit_cells(set(requests.values()))

    top = gdstk.Cell("pw_core")
    draw = Drawing(top)
    element_cells = []

    def element_for(name, rail, stub_metal):
        if name.startswith("feed:"):
            # a net passing on Metal4 through this row and the facing row of the next pair
            element = Element(name, None, WIRE, 0.0)
            element.terminals.append((name[5:], WIRE / 2, None))
            return element
        model, nets, _ = devices[name.split("#")[0]]
        maker = {"nmos": mos_element, "pmos": mos_element, "rppd": resistor_element,
                 "rhigh": resistor_element, "cmim": mim_element}[requests[name][0]]
        element = maker(name.replace(".", "_").replace("#", "_"), kit[requests[name]], nets, rail, stub_metal)
        element_cells.append(element.cell)
        return element

    # ROWS AND CHANNELS
    pairs = []
    for index, (bottom, upper) in enumerate(PAIRS):
        rows = []
        for (rail, names, *shift), facing in ((bottom, 1), (upper, -1)):
            elements, x = [], shift[0] if shift else 0.0
            for name in names:
                element = element_for(name, rail, 2 if facing > 0 else 4)
                elements.append((x - element.left, element))
                x = x - element.left + element.width + DEVICE_GAP
            rows.append({"rail": rail, "facing": facing, "elements": elements,
                         "height": max(e.height for _, e in elements)})
        pairs.append({"rows": rows})

    # spine nets: the supplies, a big capacitor's plate, or a net in two channels that no feed joins
    channels_of = {}
    for index, pair in enumerate(pairs):
        for row in pair["rows"]:
            for _, element in row["elements"]:
                for net, _, _ in element.terminals:
                    channels_of.setdefault(net, set()).add(index)
    feeds = {(element.terminals[0][0], index) for index, pair in enumerate(pairs)
             for _, element in pair["rows"][1]["elements"] if element.cell is None}
    cap_nets = {devices[name][1][plate] for name, _ in CAPACITORS for plate in ("a", "b")}
    global_nets = sorted(net for net, found in channels_of.items()
                         if net in cap_nets or net in ("vss", "vddr")
                         or len(found) - sum((net, i) in feeds for i in found) > 1)
    signal_nets = [net for net in global_nets if net not in ("vss", "vddr")]
    spine_x = {net: -1.5 - i * SPINE_PITCH for i, net in enumerate(signal_nets)}
    spine_x["vddr"] = -1.5 - len(signal_nets) * SPINE_PITCH - 0.4 - SUPPLY_SPINE / 2
    spine_x["vss"] = spine_x["vddr"] - SUPPLY_SPINE - 0.6
    spine_y = {net: [] for net in spine_x}

    y = 0.0
    for index, pair in enumerate(pairs):
        bottom, upper = pair["rows"]
        if index:
            shared = bottom["rail"] == pairs[index - 1]["rows"][1]["rail"]
            y = pairs[index - 1]["top_rail"] + RAIL_OFFSET + (0.0 if shared else PAIR_GAP + 0.5)
        bottom["base"] = y
        spans = {}
        for row in pair["rows"]:
            for x, element in row["elements"]:
                for net, tx, _ in element.terminals:
                    spans.setdefault(net, []).append(x + tx)
        for net in spans:
            if net in spine_x:
                spans[net].append(spine_x[net])
        # tracks shared left to right by nets that do not overlap
        tracks, ends = {}, []
        for net in sorted(spans, key=lambda n: (min(spans[n]), n)):
            left, right = min(spans[net]) - 0.15, max(spans[net]) + 0.15
            for number, end in enumerate(ends):
                if end + 0.5 <= left:
                    ends[number] = right
                    break
            else:
                number = len(ends)
                ends.append(right)
            tracks[net] = number
        first = y + bottom["height"] + 0.45
        pitch = TIMING_PITCH if index == 0 else TRACK_PITCH
        pair["tracks"] = {net: first + number * pitch for net, number in tracks.items()}
        pair["spans"] = spans
        upper["base"] = first + (len(ends) - 1) * pitch + 0.45 + upper["height"]
        pair["top_rail"] = upper["base"] + RAIL_OFFSET

    # DRAW ROWS, RAILS, TAPS AND WELLS
    # every element stands at its row's channel edge, so a short device beside a tall one keeps its
    # stubs short and only its Metal1 drops to the rail grow: the clock phases run in such a row
    def element_base(row, element):
        return row["base"] + row["facing"] * (row["height"] - element.height)

    bands = []   # y ranges free of Metal3 and Metal4 across the rows, for the capacitors' lines
    for index, pair in enumerate(pairs):
        for row in pair["rows"]:
            facing, base, rail = row["facing"], row["base"], row["rail"]
            x0 = min(x + e.left for x, e in row["elements"])
            x1 = max(x + e.width for x, e in row["elements"])
            for x, element in row["elements"]:
                if element.cell is None:
                    continue
                near = element_base(row, element)
                top.add(gdstk.Reference(element.cell, origin=(snap(x), snap(near)), x_reflection=facing < 0))
                for rx, ry, width in element.rails:
                    draw.box(METAL[1], x + rx - width / 2, near + facing * ry,
                             x + rx + width / 2, base - facing * (RAIL_OFFSET - 0.1))
            rail_y = base - facing * RAIL_OFFSET
            draw.box(METAL[1], spine_x[rail] - SUPPLY_SPINE / 2, rail_y - RAIL_WIDTH / 2, x1 + 0.5,
                     rail_y + RAIL_WIDTH / 2)
            for vx in (-0.6, 0.0, 0.6):
                draw.centred(VIA[1], spine_x[rail] + vx, rail_y, VIA_SIZE, VIA_SIZE)
            spine_y[rail].append(rail_y)
            draw.box(ACTIV, x0 - 0.3, rail_y - 0.15, x1 + 0.3, rail_y + 0.15)
            contact = x0 - 0.2
            while contact + 0.16 <= x1 + 0.2:
                draw.box(CONT, contact, rail_y - 0.08, contact + 0.16, rail_y + 0.08)
                contact += 0.5
            if rail == "vddr":
                draw.box(NWELL, x0 - 1.0, rail_y - facing * 0.6, x1 + 1.0, base + facing * (row["height"] + 0.31))
            else:
                draw.box(PSD, x0 - 0.33, rail_y - 0.18, x1 + 0.33, rail_y + 0.18)
            if facing > 0 and index > 0:
                bands.append((rail_y + 0.6, base + row["height"] - 0.3, index))

    # STUBS, FEEDS AND TRACKS
    for index, pair in enumerate(pairs):
        for row in pair["rows"]:
            facing, base = row["facing"], row["base"]
            for x, element in row["elements"]:
                for net, tx, ty in element.terminals:
                    if ty is None:
                        continue
                    x_at, y_from, y_to = x + tx, element_base(row, element) + facing * ty, pair["tracks"][net]
                    stub = METAL[2] if facing > 0 else METAL[4]
                    draw.box(stub, x_at - WIRE / 2, y_from, x_at + WIRE / 2, y_to + facing * 0.145)
                    draw.centred(VIA[2] if facing > 0 else VIA[3], x_at, y_to, VIA_SIZE, VIA_SIZE)
        for x, element in pair["rows"][1]["elements"]:
            if element.cell is None:
                net = element.terminals[0][0]
                x_at = x + element.terminals[0][1]
                y_from, y_to = pair["tracks"][net], pairs[index + 1]["tracks"][net]
                draw.box(METAL[4], x_at - WIRE / 2, y_from - 0.145, x_at + WIRE / 2, y_to + 0.145)
                draw.centred(VIA[3], x_at, y_from, VIA_SIZE, VIA_SIZE)
                draw.centred(VIA[3], x_at, y_to, VIA_SIZE, VIA_SIZE)
                upper_row = pairs[index + 1]["rows"][1]
                for ux, other in upper_row["elements"]:
                    for other_net, tx, _ in other.terminals:
                        if other_net != net and abs(ux + tx - x_at) < 0.45:
                            raise SystemExit(f"the feed of {net} meets a stub of {other_net}")
        for net, y_track in pair["tracks"].items():
            xs = pair["spans"][net]
            draw.box(METAL[3], min(xs) - 0.15, y_track - WIRE / 2, max(xs) + 0.15, y_track + WIRE / 2)
            if net in ports and net not in spine_x:
                # a port used in one channel only is labelled on its track, at the left end
                draw.box(PIN3, min(xs) - 0.15, y_track - WIRE / 2, min(xs) + 0.25, y_track + WIRE / 2)
                top.add(gdstk.Label(net, (snap(min(xs)), snap(y_track)), layer=TEXT3[0], texttype=TEXT3[1]))
            if net in spine_x:
                draw.centred(VIA[2], spine_x[net], y_track, VIA_SIZE, VIA_SIZE)
                spine_y[net].append(y_track)

    # BIG CAPACITORS
    # each plate reaches its spine on Metal4, along a band where the rows use neither Metal3 nor Metal4
    cap_y0 = pairs[0]["top_rail"] + 2.0
    widths = [rects(kit[requests[n]], METAL[5])[0] for n, c in CAPACITORS if c == 0]
    # the first column starts over the spines, so its lines stay clear of the feeds
    column_x = [-3.0, max(r[2] - r[0] for r in widths) - 3.0 + CAP_COLUMN_GAP]
    column_y = [cap_y0, cap_y0]
    feed_top = max((pairs[i + 1]["tracks"][net] for net, i in feeds), default=-1e9)
    feed_bottom = min((pairs[i]["tracks"][net] for net, i in feeds), default=1e9)
    bands.append((pairs[-1]["top_rail"] + 0.6, pairs[-1]["top_rail"] + 200.0, len(pairs)))
    slots = []
    for low, high, _ in bands:
        level = low
        while level <= high:
            slots.append(level)
            level += 0.8
    lines = []
    for name, column in CAPACITORS:
        kit_cell = kit[requests[name]]
        plate = rects(kit_cell, METAL[5])[0]
        size = plate[2] - plate[0]
        x0, y0 = column_x[column], column_y[column]
        column_y[column] += size + 1.0
        top.add(gdstk.Reference(kit_cell, origin=(snap(x0 - plate[0]), snap(y0 - plate[1]))))
        # a line from the second column passes under the first and across the feeds
        free = [level for level in slots if y0 + 1.5 < level < y0 + size - 1.5
                and (column == 0 or not feed_bottom - 0.5 < level < feed_top + 0.5)]
        if len(free) < 2:
            raise SystemExit(f"{name} lies over no band free for its two lines")
        line_top, line_bottom = free[0], free[1]
        slots = [level for level in slots if level not in (line_top, line_bottom)]
        island = x0 - 0.21 - 0.5
        draw.centred(METAL[5], island, line_top, 1.0, 1.0)
        draw.centred(TOPVIA1, island, line_top, 0.42, 0.42)
        draw.box(TOPMETAL1, island - 0.63, line_top - 0.82, x0 + 3.0, line_top + 0.82)
        draw.centred(VIA[4], island, line_top, VIA_SIZE, VIA_SIZE)
        lines.append((devices[name][1]["a"], island, island, line_top))
        for dx in (0.0, 0.6, 1.2):
            draw.centred(VIA[4], x0 + 0.3 + dx, line_bottom, VIA_SIZE, VIA_SIZE)
        lines.append((devices[name][1]["b"], x0 + 0.3, x0 + 1.5, line_bottom))
    for net, left, right, level in lines:
        x_spine = spine_x[net]
        draw.box(METAL[4], min(left, x_spine) - 0.15, level - 0.15, max(right, x_spine) + 0.15, level + 0.15)
        draw.centred(VIA[3], x_spine, level, VIA_SIZE, VIA_SIZE)
        draw.centred(METAL[3], x_spine, level, 0.56, 0.26)
        draw.centred(VIA[2], x_spine, level, VIA_SIZE, VIA_SIZE)
        spine_y[net].append(level)

    # SPINES AND PORT LABELS
    label_y = min(min(v) for v in spine_y.values() if v) - 1.0
    for net, x in spine_x.items():
        width = SUPPLY_SPINE if net in ("vss", "vddr") else WIRE
        ys = spine_y[net] + [label_y]
        draw.box(METAL[2], x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
        if net in ports:
            draw.box(PIN2, x - width / 2, label_y - 0.3, x + width / 2, label_y + 0.3)
            top.add(gdstk.Label(net, (snap(x), snap(label_y)), layer=TEXT2[0], texttype=TEXT2[1]))

    library = gdstk.Library("pw_core", unit=1e-6, precision=1e-9)
    library.add(top, *element_cells, *kit_library)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"pw_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {len(devices)} devices")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds/pw_core.gds")
    build(parser.parse_args().out)
