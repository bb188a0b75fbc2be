"""Layout of the detector pair, the integrator and the compensation current"""

import argparse
import itertools
import os
import pathlib
import subprocess
import sys

import gdstk

# layers, as GDS number and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
TEXT_TYPE = 25

# routing, um
TRACK_PITCH = 0.7
TRACK_HALF = 0.15
BAND_MARGIN = 0.9
COLUMN_PITCH = 0.8
COLUMN_START = 3.0
STUB_HALF = 0.08
DEVICE_GAP = 1.0
TAP_SPACING = 24.0
CONTACT = 0.16

PICTURE_SCRIPT = """
import pya
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 900, 900, 0, 0, 0, pya.DBox(), False)
"""

KLAYOUT_SCRIPT = """
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
for name, pcell, params in VARIANTS:
    device = layout.create_cell(pcell, "SG13_dev", params)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)
layout.write(OUTPUT)
"""


def snap(value):
    # 5 nm grid
    return round(value * 200) / 200


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x1, y1), (x2, y2) = polygon.bounding_box()
            found.add((round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3)))
    return sorted(found)


class Device:
    """One device: a kit PCell or a tie drawn here, with the nets of its terminals."""

    def __init__(self, name, kind, params, nets):
        self.name = name
        self.kind = kind
        self.params = params
        self.nets = nets
        self.well = None
        self.cell = None
        self.x = 0.0
        self.y = 0.0
        self.up = []
        self.down = []
        self.low = 0.0
        self.high = 0.0
        self.left = 0.0
        self.right = 0.0

    @property
    def variant(self):
        values = "_".join(str(value).replace(".", "p") for value in self.params.values())
        return f"{self.kind}_{values}"

    def shapes(self, layer):
        return [(x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y) for x1, y1, x2, y2 in boxes(self.cell, layer)]


def nmos(name, drain, gate, source, w, l, ng=1):
    return Device(name, "nmos", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)},
                  {"drain": drain, "gate": gate, "source": source})


def pmos(name, drain, gate, source, w, l, ng=1):
    return Device(name, "pmos", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)},
                  {"drain": drain, "gate": gate, "source": source})


def rppd(name, top, bottom, w, l):
    return Device(name, "rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, {"top": top, "bottom": bottom})


def rhigh(name, top, bottom, w, l):
    return Device(name, "rhigh", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, {"top": top, "bottom": bottom})


def cmim(name, top, bottom, w, l):
    return Device(name, "cmim", {"w": f"{w}u", "l": f"{l}u"}, {"top": top, "bottom": bottom})


def segmented(make, name, first, last, inner, count, w, l):
    """A resistor in count equal segments in a row, each turned so that neighbours share an end."""
    nets = [first] + [f"{inner}{k}" for k in range(1, count)] + [last]
    chain = []
    for k in range(count):
        low, high = (nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k])
        chain.append(make(f"{name}_{k + 1}", high, low, w, l))
    return chain


def tie(name, net, height=2.0):
    return Device(name, "tie", {"h": height}, {"tie": net})


def in_well(net, devices):
    """Put devices in an NWell of their own, inside a row that has none."""
    for device in devices:
        device.well = net
    return devices


class Block:
    """A drawn block. Devices sit in rows. Each row has a band of horizontal Metal2 tracks above
    it for drains, sources, ties and capacitor plates, and one below it for gates and the lower
    ends of resistors. A Metal1 stub runs from each terminal to its net's track, and Metal3
    columns at the left join the tracks of each net and carry the port labels."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.cell = gdstk.Cell(name)
        self.rows = []
        self.upper_tracks = []

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))), (snap(max(x1, x2)), snap(max(y1, y2))),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, lower, x, y):
        """Via from metal level lower to the next one, with both landing pads, centred on (x, y)."""
        if lower == 4:
            self.rect(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.rect(METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            self.rect(TOPMETAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            return
        self.rect(VIAS[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if lower == 0:
            self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        else:
            self.rect(METALS[lower], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(METALS[lower + 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def add_row(self, devices, well=None, upper_tracks=0):
        """Add a row of devices, left to right; well names the net of an NWell under the whole row,
        and upper_tracks reserves room for that many tracks above it, so that rows keep one pitch."""
        self.rows.append((devices, well))
        self.upper_tracks.append(upper_tracks)

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT_TYPE))

    # device geometry, relative to the device origin

    def shape_mos(self, device):
        active = max(boxes(device.cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        strips = [b for b in boxes(device.cell, METAL1) if b[1] >= active[1] - 0.01 and b[3] <= active[3] + 0.01]
        strips = sorted({(b[0], b[2]): b for b in strips}.values())
        fingers = sorted({(b[0], b[2]): b for b in boxes(device.cell, GATPOLY)}.values())
        for index, strip in enumerate(strips):
            net = device.nets["source"] if index % 2 == 0 else device.nets["drain"]
            device.up.append((net, (strip[0] + strip[2]) / 2, strip[3]))

        # join the gate fingers below the channel and contact them to a Metal1 bar
        bottom = min(f[1] for f in fingers)
        left, right = fingers[0][0], fingers[-1][2]
        if right - left < 0.6:
            middle = (left + right) / 2
            left, right = middle - 0.3, middle + 0.3
        device.gate_bar = (left, bottom - 0.42, right, bottom)
        count = max(1, int((right - left - 0.14 - CONTACT) / 0.4 + 1e-9) + 1)
        start = (left + right) / 2 - ((count - 1) * 0.4 + CONTACT) / 2
        device.contacts = [(start + 0.4 * k, bottom - 0.33) for k in range(count)]
        device.down.append((device.nets["gate"], (left + right) / 2, bottom - 0.36))
        device.low = bottom - 0.6
        (x1, y1), (x2, y2) = device.cell.bounding_box()
        device.high = max(y2, active[3])
        device.left, device.right = min(x1, left), max(x2, right)

    def shape_rppd(self, device):
        heads = sorted(boxes(device.cell, METAL1), key=lambda b: b[1])
        low_head, high_head = heads[0], heads[-1]
        device.down.append((device.nets["bottom"], (low_head[0] + low_head[2]) / 2, low_head[1]))
        device.up.append((device.nets["top"], (high_head[0] + high_head[2]) / 2, high_head[3]))
        (x1, y1), (x2, y2) = device.cell.bounding_box()
        device.low, device.high, device.left, device.right = y1, y2, x1, x2

    shape_rhigh = shape_rppd

    def shape_cmim(self, device):
        plate = boxes(device.cell, METAL5)[0]
        top = boxes(device.cell, TOPMETAL1)[0]

        # bottom plate: a Metal5 tab above the plate's left end, stacked down to Metal1
        tab_x = plate[0] + 0.5
        device.tab = (plate[0] + 0.1, plate[3] - 0.1, plate[0] + 0.9, plate[3] + 0.8)
        device.tab_via = (tab_x, plate[3] + 0.4)
        device.up.append((device.nets["bottom"], tab_x, plate[3] + 0.4))

        # top plate: a TopMetal1 tab above its right end, down through TopVia1 onto a Metal5 island
        island_x = top[2] - 0.82
        island_y = plate[3] + 1.4
        device.island = (island_x, island_y)
        device.top_tab = (top[2] - 1.64, top[3] - 0.1, top[2], island_y + 0.82)
        device.up.append((device.nets["top"], island_x, island_y))
        device.low = plate[1]
        device.high = island_y + 0.82
        device.left, device.right = plate[0], plate[2]

    def shape_tie(self, device):
        height = device.params["h"]
        device.tie_box = (0.0, 0.0, 0.8, height)
        device.up.append((device.nets["tie"], 0.4, height - 0.05))
        device.low, device.high, device.left, device.right = -0.1, height + 0.1, -0.1, 0.9

    # drawing

    def draw_device(self, device, well):
        x, y = device.x, device.y
        if device.cell is not None:
            self.cell.add(gdstk.Reference(device.cell, (x, y)))
        if device.kind in ("nmos", "pmos"):
            left, low, right, high = device.gate_bar
            self.rect(GATPOLY, x + left, y + low, x + right, y + high)
            for cx, cy in device.contacts:
                self.rect(CONT, x + cx, y + cy, x + cx + CONTACT, y + cy + CONTACT)
            first, last = device.contacts[0], device.contacts[-1]
            self.rect(METAL1, x + first[0] - 0.05, y + first[1] - 0.05, x + last[0] + CONTACT + 0.05,
                      y + last[1] + CONTACT + 0.05)
        elif device.kind == "cmim":
            self.rect(METAL5, *(value + offset for value, offset in zip(device.tab, (x, y, x, y))))
            self.stack(x + device.tab_via[0], y + device.tab_via[1], 0, 4)
            self.rect(TOPMETAL1, *(value + offset for value, offset in zip(device.top_tab, (x, y, x, y))))
            self.via(4, x + device.island[0], y + device.island[1])
            self.stack(x + device.island[0], y + device.island[1], 0, 4)
        elif device.kind == "tie":
            x1, y1, x2, y2 = device.tie_box
            self.rect(ACTIV, x + x1, y + y1, x + x2, y + y2)
            if well is None:
                self.rect(PSD, x + x1 - 0.03, y + y1 - 0.03, x + x2 + 0.03, y + y2 + 0.03)
            cy = y1 + 0.2
            while cy + CONTACT <= y2 - 0.2 + 1e-9:
                self.rect(CONT, x + 0.32, y + cy, x + 0.32 + CONTACT, y + cy + CONTACT)
                cy += 0.36
            self.rect(METAL1, x + 0.27, y + y1 + 0.1, x + 0.53, y + y2 - 0.05)

    def build(self, pcells):
        for devices, _ in self.rows:
            for device in devices:
                if device.kind != "tie":
                    device.cell = pcells[device.variant]
                getattr(self, "shape_mos" if device.kind in ("nmos", "pmos") else f"shape_{device.kind}")(device)

        # nets of each band, in order of first use
        bands = []
        for devices, _ in self.rows:
            up = list(dict.fromkeys(net for device in devices for net, _, _ in device.up))
            down = list(dict.fromkeys(net for device in devices for net, _, _ in device.down))
            bands.append((down, up))
        nets = list(dict.fromkeys(net for down, up in bands for net in down + up))
        missing = set(self.ports) - set(nets)
        if missing:
            raise ValueError(f"{self.name}: ports with no device: {sorted(missing)}")

        # stack the rows upward: lower band, devices, upper band
        tracks = {}
        cursor = 0.0
        for (devices, well), (down, up), reserved in zip(self.rows, bands, self.upper_tracks):
            down_y = {net: cursor + BAND_MARGIN + index * TRACK_PITCH for index, net in enumerate(down)}
            cursor += 2 * BAND_MARGIN + max(len(down) - 1, 0) * TRACK_PITCH
            base = cursor - min(device.low for device in devices)
            x = 0.0
            for device in devices:
                device.x = snap(x - device.left)
                device.y = snap(base)
                x = device.x + device.right + DEVICE_GAP
            top = base + max(device.high for device in devices)
            up_y = {net: top + BAND_MARGIN + index * TRACK_PITCH for index, net in enumerate(up)}
            cursor = top + 2 * BAND_MARGIN + max(len(up) - 1, reserved - 1, 0) * TRACK_PITCH

            # draw one NWell under each run of devices that share a well net
            for net, run in itertools.groupby(devices, key=lambda d: d.well or well):
                run = list(run)
                if net is not None:
                    left = min(d.x + d.left for d in run) - 0.4
                    right = max(d.x + d.right for d in run) + 0.4
                    self.rect(NWELL, left, base - 0.35, right, top + 0.05)
            for device in devices:
                self.draw_device(device, device.well or well)
                for net, px, py in device.up:
                    self.stub(net, device.x + px, device.y + py, up_y[net], tracks)
                for net, px, py in device.down:
                    self.stub(net, device.x + px, device.y + py, down_y[net], tracks)

        # tracks out to their columns, and the columns; a net on one track needs no column
        joined = [net for net in nets if len(tracks[net]) > 1 or net in self.ports]
        columns = {net: -COLUMN_START - index * COLUMN_PITCH for index, net in enumerate(joined)}
        for net, track_list in tracks.items():
            column = columns.get(net)
            if column is None:
                (track_y, xs), = track_list.items()
                self.rect(METAL2, min(xs) - 0.2, track_y - TRACK_HALF, max(xs) + 0.2, track_y + TRACK_HALF)
                continue
            for track_y, xs in track_list.items():
                self.rect(METAL2, column - 0.2, track_y - TRACK_HALF, max(xs) + 0.2, track_y + TRACK_HALF)
                self.via(1, column, track_y)
            ys = list(track_list)
            self.rect(METAL3, column - TRACK_HALF, min(ys) - 0.2, column + TRACK_HALF, max(ys) + 0.2)
            if net in self.ports:
                self.label(net, METAL3, column, (min(ys) + max(ys)) / 2)

    def stub(self, net, x, y, track_y, tracks):
        """Metal1 stub from a terminal at (x, y) to its track, and the via onto the track."""
        self.rect(METAL1, x - STUB_HALF, y, x + STUB_HALF, track_y)
        self.via(0, x, track_y)
        tracks.setdefault(net, {}).setdefault(track_y, []).append(x)


def pcell_library(blocks, folder):
    """Draw every device variant with the kit's PCells in one KLayout run."""
    variants = {}
    for block in blocks:
        for devices, _ in block.rows:
            for device in devices:
                if device.kind != "tie":
                    variants[device.variant] = (device.kind, device.params)
    folder = pathlib.Path(folder)
    output = folder / "pcells.gds"
    script = folder / "pcells.py"
    table = [(name, kind, {key: str(value) for key, value in params.items()}) for name, (kind, params) in variants.items()]
    script.write_text(f"VARIANTS = {table!r}\nOUTPUT = {str(output)!r}\n" + KLAYOUT_SCRIPT)
    environment = dict(os.environ, KLAYOUT_PATH=str(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    print(f"drawing {len(table)} device variants with the kit's PCells", file=sys.stderr)
    subprocess.run(["klayout", "-zz", "-r", str(script)], check=True, env=environment)
    return {cell.name: cell for cell in gdstk.read_gds(str(output)).cells}


def integrator():
    block = Block("integrator", ["vdet", "vrep", "sum", "vamp", "vint", "run", "mode", "ibias", "vdd", "vss"])

    # input pair, 80 um each in four units, ABBA over BAAB in the tail's well
    def inn(k):
        return pmos(f"XMinn_{k}", "mirror", "sum", "tail", 20, 1, 4)

    def inp(k):
        return pmos(f"XMinp_{k}", "pdrain", "vrep", "tail", 20, 1, 4)

    def pair_dummy(k):
        return pmos(f"Dpair_{k}", "tail", "tail", "tail", 5, 1, 1)

    block.add_row([tie("Tpair_a", "tail"), pair_dummy(1), inn(1), inp(1), inp(2), inn(2), pair_dummy(2),
                   tie("Tpair_b", "tail")], well="tail")
    block.add_row([tie("Tpair_c", "tail"), pair_dummy(3), inp(3), inn(3), inn(4), inp(4), pair_dummy(4),
                   tie("Tpair_d", "tail")], well="tail")

    # first-stage load: cascodes and mirror, each pair ABBA with dummies
    block.add_row([
        tie("Tload_a", "vss"),
        nmos("Dcas_1", "vss", "vss", "vss", 5.6, 1, 1),
        nmos("XMcascd_1", "diode", "mirror", "casd", 11.2, 1, 2),
        nmos("XMcasco_1", "stage1", "mirror", "caso", 11.2, 1, 2),
        nmos("XMcasco_2", "stage1", "mirror", "caso", 11.2, 1, 2),
        nmos("XMcascd_2", "diode", "mirror", "casd", 11.2, 1, 2),
        nmos("Dcas_2", "vss", "vss", "vss", 5.6, 1, 1),
        tie("Tload_b", "vss"),
        nmos("Dmir_1", "vss", "vss", "vss", 5.6, 2, 1),
        nmos("XMdiode_1", "casd", "diode", "vss", 5.6, 2, 1),
        nmos("XMmirror_1", "caso", "diode", "vss", 5.6, 2, 1),
        nmos("XMmirror_2", "caso", "diode", "vss", 5.6, 2, 1),
        nmos("XMdiode_2", "casd", "diode", "vss", 5.6, 2, 1),
        nmos("Dmir_2", "vss", "vss", "vss", 5.6, 2, 1),
        tie("Tload_c", "vss"),
    ])

    # output stage, clamp sense and switches
    block.add_row([
        tie("Tout_a", "vss"),
        nmos("XMdrive", "vamp", "stage1", "vss", 30, 0.5, 6),
        nmos("XMcdiode", "csense", "csense", "vss", 1, 1, 1),
        nmos("XMcout", "sum", "csense", "vss", 2, 1, 1),
        tie("Tout_b", "vss"),
        nmos("XMrunn", "run_b", "run", "vss", 0.5, 0.13, 1),
        nmos("XMmoden", "mode_b", "mode", "vss", 0.5, 0.13, 1),
        nmos("XMrstn", "vint", "run_b", "sum", 2, 0.3, 1),
        nmos("XMslown", "bank", "mode_b", "vint", 6, 0.13, 2),
        nmos("XMfastn", "bank", "mode", "sum", 1, 0.3, 1),
        tie("Tout_c", "vss"),
    ])

    # supply-side PMOS
    block.add_row([
        tie("Tvdd_a", "vdd"),
        pmos("XMbias", "ibias", "ibias", "vdd", 9, 0.5, 10),
        pmos("XMtail", "tail", "ibias", "vdd", 21.6, 0.5, 24),
        tie("Tvdd_d", "vdd"),
        pmos("XMload_1", "vamp", "ibias", "vdd", 27, 0.5, 30),
        tie("Tvdd_e", "vdd"),
        pmos("XMload_2", "vamp", "ibias", "vdd", 27, 0.5, 30),
        pmos("XMctail", "ctail", "ibias", "vdd", 0.9, 0.5, 1),
        tie("Tvdd_b", "vdd"),
        pmos("XMrunp", "run_b", "run", "vdd", 1, 0.13, 1),
        pmos("XMmodep", "mode_b", "mode", "vdd", 1, 0.13, 1),
        pmos("XMrstp", "vint", "run", "sum", 2, 0.3, 1),
        pmos("XMslowp", "bank", "mode", "vint", 12, 0.13, 2),
        pmos("XMfastp", "bank", "mode_b", "sum", 1, 0.3, 1),
        tie("Tvdd_c", "vdd"),
    ], well="vdd")

    # clamp pair in its own well
    block.add_row([
        tie("Tclamp_a", "ctail"),
        pmos("XMcref", "vss", "vrep", "ctail", 64, 0.5, 16),
        pmos("XMcsense", "csense", "vint", "ctail", 1, 1, 1),
        tie("Tclamp_b", "ctail"),
    ], well="ctail")

    # resistors: the input resistor in eight segments, the matched load pair, the zero
    block.add_row(segmented(rppd, "XRin", "vdet", "sum", "rin", 8, 0.5, 24.575) + [
        rppd("XRmatch", "pdrain", "stage1", 0.5, 19.2),
        rppd("XRcasc", "mirror", "diode", 0.5, 19.2),
        rppd("XRz", "stage1", "zero", 1, 30),
    ])

    # capacitors
    block.add_row([
        cmim("XCc", "zero", "vamp", 21, 21),
        cmim("XCfast", "sum", "vint", 25.8, 25.8),
        cmim("XCslow", "sum", "bank", 77.4, 25.8),
    ])
    return block


def detector_pair():
    block = Block("detector_pair", ["tap", "gate_rep", "vbias", "vbias_rep", "vdet", "vrep", "vdd", "vss"])

    # followers, 160 um each in four units, ABBA over BAAB between dummies
    def main(k):
        return nmos(f"XMmain_{k}", "vdd", "tap", "hold", 40, 0.5, 4)

    def replica(k):
        return nmos(f"XMrep_{k}", "vdd", "gate_rep", "hold_rep", 40, 0.5, 4)

    def dummy(k):
        return nmos(f"Dfollower_{k}", "vss", "vss", "vss", 10, 0.5, 1)

    block.add_row([tie("Tfollower_a", "vss"), dummy(1), main(1), replica(1), replica(2), main(2), dummy(2),
                   tie("Tfollower_b", "vss")])
    block.add_row([tie("Tfollower_c", "vss"), dummy(3), replica(3), main(3), main(4), replica(4), dummy(4),
                   tie("Tfollower_d", "vss")])

    # resistor segments, each matched pair interleaved ABBA
    block.add_row([
        rppd("XRgate_a", "gate_mid", "tap", 0.5, 25),
        rppd("XRgate_rep_a", "gate_rep_mid", "gate_rep", 0.5, 25),
        rppd("XRgate_rep_b", "gate_rep_mid", "vbias_rep", 0.5, 25),
        rppd("XRgate_b", "gate_mid", "vbias", 0.5, 25),
        rppd("XRbleed_a", "bleed_mid", "hold", 1, 43.5),
        rppd("XRbleed_rep_a", "bleed_rep_mid", "hold_rep", 1, 43.5),
        rppd("XRbleed_rep_b", "bleed_rep_mid", "vss", 1, 43.5),
        rppd("XRbleed_b", "bleed_mid", "vss", 1, 43.5),
        rppd("XRlp_a", "lp_mid", "hold", 1, 15),
        rppd("XRlp_rep_a", "lp_rep_mid", "hold_rep", 1, 15),
        rppd("XRlp_rep_b", "lp_rep_mid", "vrep", 1, 15),
        rppd("XRlp_b", "lp_mid", "vdet", 1, 15),
    ])

    # hold and low-pass capacitors, ABBA, and the replica's gate load
    block.add_row([
        cmim("XChold_a", "hold", "vss", 12.87, 12.87),
        cmim("XChold_rep_a", "hold_rep", "vss", 12.87, 12.87),
        cmim("XChold_rep_b", "hold_rep", "vss", 12.87, 12.87),
        cmim("XChold_b", "hold", "vss", 12.87, 12.87),
        cmim("XCrep_div", "gate_rep", "vss", 17.5, 17.5),
    ])
    block.add_row([
        cmim("XClp_a", "vdet", "vss", 18.81, 18.81),
        cmim("XClp_rep_a", "vrep", "vss", 18.81, 18.81),
        cmim("XClp_rep_b", "vrep", "vss", 18.81, 18.81),
        cmim("XClp_b", "vdet", "vss", 18.81, 18.81),
        cmim("XCrep_shunt", "gate_rep", "vss", 26.5, 26.5),
    ])
    return block


def icomp():
    block = Block("icomp", ["iref_comp", "icomp", "vdd", "vss"])

    # place the slew aid in one row, the 61 um resistor in four segments and each PMOS in a well
    # on its own bulk; a substrate tie keeps the two wells, on different nets, apart (NW.b1)
    chain = segmented(rhigh, "XRs", "iref_comp", "gate", "rs", 4, 0.5, 15.3)
    block.add_row(
        [tie("Tslew_a", "vss", 20)] + chain + [tie("Tslew_b", "vss", 20)]
        + in_well("gate", [tie("Tpull_a", "gate"), pmos("XMH", "vss", "iref_comp", "gate", 2, 0.5),
                           tie("Tpull_b", "gate")])
        + [tie("Tslew_c", "vss", 20)]
        + in_well("iref_comp", [tie("Tclamp_a", "iref_comp", 20), pmos("XMK", "gate", "gate", "iref_comp", 20, 0.5),
                                tie("Tclamp_b", "iref_comp", 20)]))

    # place the mirror as 15 rows of 7 units with the four corners left as dummies; the output
    # units sit at the centre and at four points symmetric about it
    rows, columns = 15, 7
    corners = {(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)}
    outputs = {(7, 3), (3, 1), (3, 5), (11, 1), (11, 5)}
    count = {"D": 0, "O": 0, "dummy": 0}

    def unit(role):
        count[role] += 1
        if role == "D":
            return pmos(f"XMD_{count[role]}", "iref_comp", "gate", "vdd", 2, 30)
        if role == "O":
            return pmos(f"XMO_{count[role]}", "icomp", "gate", "vdd", 2, 30)
        return pmos(f"Dmirror_{count[role]}", "vdd", "vdd", "vdd", 2, 30)

    # put a well tie beside every unit, which keeps each 30 um channel within 20 um of one (LU.a)
    for row in range(rows):
        roles = ["dummy"]
        for column in range(columns):
            if (row, column) in corners:
                roles.append("dummy")
            else:
                roles.append("O" if (row, column) in outputs else "D")
        roles.append("dummy")
        devices = [tie(f"Tmirror_{row}_0", "vdd")]
        for index, role in enumerate(roles):
            devices += [unit(role), tie(f"Tmirror_{row}_{index + 1}", "vdd")]
        block.add_row(devices, well="vdd", upper_tracks=3)
    if (count["D"], count["O"]) != (96, 5):
        raise ValueError(f"icomp: {count['D']} diode and {count['O']} output units")
    return block


BLOCKS = {"integrator": integrator, "detector_pair": detector_pair, "icomp": icomp}


def picture(gds, png, folder):
    """Render a layout to a small PNG with the kit's layer colours."""
    script = pathlib.Path(folder) / "picture.py"
    layers = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    script.write_text(f"GDS = {str(gds)!r}\nPNG = {str(png)!r}\nLAYERS = {str(layers)!r}\n" + PICTURE_SCRIPT)
    subprocess.run(["klayout", "-zz", "-r", str(script)], check=True)
    print(f"wrote {png}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout", help="output folder")
    parser.add_argument("--pictures", help="folder for a PNG of each block")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS), help="blocks to draw")
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = [BLOCKS[name]() for name in args.blocks]
    pcells = pcell_library(blocks, folder)
    for block in blocks:
        print(f"placing and wiring {block.name}", file=sys.stderr)
        block.build(pcells)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(block.cell, *block.cell.dependencies(True))
        path = folder / f"{block.name}.gds"
        library.write_gds(str(path))
        (x1, y1), (x2, y2) = block.cell.bounding_box()
        print(f"wrote {path}: {x2 - x1:.1f} um by {y2 - y1:.1f} um", file=sys.stderr)
        if args.pictures:
            picture(path.resolve(), (pathlib.Path(args.pictures) / f"layout_{block.name}.png").resolve(), folder)


if __name__ == "__main__":
    main()
