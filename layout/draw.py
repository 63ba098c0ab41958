import pya

# GDS LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
TEXT = 25                       # datatype of the net labels that the extractor reads

# RULES
VIA = 0.19                      # Via1 to Via4
VIA_PAD = 0.40                  # landing pad, above the 0.144 um2 area of Metal2 to Metal5
TOP_VIA = 0.42
TOP_VIA_PAD5 = 0.62             # Metal5 around TopVia1
TOP_VIA_PAD = 1.64              # TopMetal1 around TopVia1, also its least width
CONT = 0.16
GATE_PAD_HEIGHT = 0.51          # poly beyond the gate end, with the contact 0.3 out
GATE_CONT_OFFSET = 0.30
GATE_PAD_WIDTH = 0.36
M1_PAD = 0.32
TIE_DROP = 0.25                 # Metal1 bar that ties strips, under the row's active edge


def um(value):
    return int(round(value * 1000))


class Device:
    """A placed PCell with its source/drain strips and gate fingers in um, left to right."""

    def __init__(self, block, instance):
        self.block = block
        self.instance = instance
        layout = block.layout
        bbox = lambda name: sorted(
            {(b.left, b.bottom, b.right, b.top) for b in
             pya.Region(instance.cell.begin_shapes_rec(layout.layer(*LAYER[name]))).transformed(instance.trans).each()
             for b in [b.bbox()]})
        scale = layout.dbu
        to_um = lambda boxes: [tuple(v * scale for v in box) for box in boxes]
        self.strips = to_um(sorted(bbox("Metal1")))
        self.gates = to_um(sorted(bbox("GatPoly")))
        active = instance.bbox_per_layer(layout.layer(*LAYER["Activ"]))
        self.active = (active.left * scale, active.bottom * scale, active.right * scale, active.top * scale)

    def strip(self, index):
        return self.strips[index]

    def strip_x(self, index):
        left, _, right, _ = self.strips[index]
        return (left + right) / 2


class Block:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    # SHAPES

    def box(self, layer, x0, y0, x1, y1, datatype=None):
        number, kind = LAYER[layer]
        index = self.layout.layer(number, kind if datatype is None else datatype)
        self.top.shapes(index).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, y, x0, x1, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, x, y, text):
        index = self.layout.layer(LAYER[layer][0], TEXT)
        self.top.shapes(index).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    # DEVICES

    def outline(self, name, layer="Activ", **params):
        """Extent of one layer of a PCell variant in its own coordinates, in um."""
        cell = self._variant(name, params)
        box = cell.bbox_per_layer(self.layout.layer(*LAYER[layer]))
        return box.left * self.layout.dbu, box.bottom * self.layout.dbu, box.right * self.layout.dbu, box.top * self.layout.dbu

    def _variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", dict(params))
            if cell is None:
                raise RuntimeError(f"no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def pcell(self, name, x, y, rotation=0, mirror=False, **params):
        cell = self._variant(name, params)
        trans = pya.Trans(rotation, mirror, um(x), um(y))
        instance = self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        return Device(self, instance)

    def gate_contact(self, device, side="top", fingers=None):
        """Poly pad, contact and Metal1 pad beyond the gate ends on one side; returns the pad centre."""
        gates = device.gates if fingers is None else [device.gates[i] for i in fingers]
        centre = (gates[0][0] + gates[-1][2]) / 2
        left = min(gates[0][0], centre - GATE_PAD_WIDTH / 2)
        right = max(gates[-1][2], centre + GATE_PAD_WIDTH / 2)
        if side == "top":
            end = max(g[3] for g in gates)
            self.box("GatPoly", left, end - 0.01, right, end + GATE_PAD_HEIGHT)
            y = end + GATE_CONT_OFFSET
        else:
            end = min(g[1] for g in gates)
            self.box("GatPoly", left, end + 0.01, right, end - GATE_PAD_HEIGHT)
            y = end - GATE_CONT_OFFSET
        self.square("Cont", centre, y, CONT)
        self.square("Metal1", centre, y, M1_PAD)
        return centre, y

    # VIAS AND WIRES

    def via(self, x, y, lower="Metal1", upper="Metal2", bottom_pad=True, top_pad=True):
        """A stack of single vias from one metal to another, with a landing pad on every metal between."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            cut = VIAS[level]
            if cut == "TopVia1":
                self.square(cut, x, y, TOP_VIA)
                if bottom_pad or level > first:
                    self.square("Metal5", x, y, TOP_VIA_PAD5)
                if top_pad:
                    self.square("TopMetal1", x, y, TOP_VIA_PAD)
                continue
            self.square(cut, x, y, VIA)
            if bottom_pad or level > first:
                self.square(METALS[level], x, y, VIA_PAD if level > 0 else M1_PAD)
            if top_pad or level + 1 < last:
                self.square(METALS[level + 1], x, y, VIA_PAD)

    def via_array(self, x0, y0, x1, y1, lower, upper, pitch=0.5):
        """Vias over a rectangle that both metals already cover."""
        columns = max(1, int((x1 - x0 - VIA_PAD) / pitch) + 1)
        rows = max(1, int((y1 - y0 - VIA_PAD) / pitch) + 1)
        xs = (x0 + x1) / 2 - (columns - 1) * pitch / 2
        ys = (y0 + y1) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                self.via(xs + i * pitch, ys + j * pitch, lower, upper, bottom_pad=False, top_pad=False)

    def drop(self, x, y_from, y_to, width=0.16, via_to="Metal2", top_pad=False):
        """A Metal1 line from a device terminal to a crossing wire, with a via up to it."""
        if abs(y_from - y_to) > 0.001:
            self.vwire("Metal1", x, min(y_from, y_to), max(y_from, y_to), width)
        self.via(x, y_to, "Metal1", via_to, top_pad=top_pad)

    # OUTPUT

    def write(self, path):
        self.layout.write(path)


class Rows:
    """Units of an nMOS row and a pMOS row. Strips drop to Metal2 tracks below their row and gates rise to tracks
    above it, every track at a fixed slot of its channel, and Metal3 straps join one net's tracks."""

    def __init__(self, block, rows, channels, shared, pitch=0.55, width=0.3, gap=0.8, pieces=()):
        self.block = block
        self.rows = rows                # row name: (y of the active bottoms, channel below, channel above)
        self.channels = channels        # channel name: (y of slot 0, step)
        self.shared = {(channel, net): slot for (channel, slot), net in shared.items()}
        self.pitch, self.width, self.gap = pitch, width, gap
        self.pieces = set(pieces)       # (channel, net) drawn unit by unit, not along the whole bank
        self.unit = 0
        self.tracks = {}                # (channel, slot, net): [(x, unit)]
        self.straps = []                # (net, x, [y])
        self.labels = {}

    def y(self, channel, slot):
        base, step = self.channels[channel]
        return base + step * slot

    def connect(self, channel, slot, net, x):
        self.tracks.setdefault((channel, slot, net), []).append((x, self.unit))
        return self.y(channel, slot)

    def place(self, unit, x0, rename):
        """Places one unit from its left edge; returns its right edge and the devices by name."""
        name = lambda net: rename.get(net, net)
        self.unit += 1
        used = {}
        devices = {}
        strip_nets = {}
        right = x0

        def slot(channel, net):
            if (channel, name(net)) in self.shared:
                return self.shared[(channel, name(net))]
            return unit["local"][channel][net]

        for row, (row_y, below, above) in self.rows.items():
            x = x0
            tied = {member for _, members, _ in unit.get("ties", {}).get(row, []) for member in members}
            for label, kind, params, strips, gate in unit[row]:
                device = self.block.pcell(kind, x, row_y, **params)
                devices[label] = device
                strip_nets[label] = strips
                if len(strips) != len(device.strips):
                    # an unnamed strip would be left floating as a device of its own
                    raise RuntimeError(f"{label} has {len(device.strips)} strips and {len(strips)} nets")
                x += device.active[2] - device.active[0] + self.gap
                for k, net in enumerate(strips):
                    if (label, k) in tied:
                        continue
                    s = slot(below, net)
                    y = self.connect(below, s, name(net), device.strip_x(k))
                    self.block.drop(device.strip_x(k), device.strip(k)[1], y)
                    used.setdefault(net, set()).add((below, s))
                pad = self.block.gate_contact(device, "top")
                s = slot(above, gate)
                y = self.connect(above, s, name(gate), pad[0])
                self.block.drop(pad[0], pad[1], y)
                used.setdefault(gate, set()).add((above, s))
            right = max(right, x)
            for net, members, shift in unit.get("ties", {}).get(row, []):
                if any(strip_nets[label][k] != net for label, k in members):
                    raise RuntimeError(f"a strip tied to {net} belongs to another net")
                s = slot(below, net)
                self.connect(below, s, name(net), self.tie(devices, members, shift, row_y, self.y(below, s)))
                used.setdefault(net, set()).add((below, s))
        for net, dx in unit["straps"].items():
            self.strap(name(net), x0 + dx, used.get(net, set()) | set(unit.get("joins", {}).get(net, ())))
        return right, devices

    def tie(self, devices, members, shift, row_y, y):
        """Joins strips of one net with a Metal1 bar just below their row and drops once, from the last strip moved
        by shift, to the track at y; returns the x of the drop."""
        bar_y = row_y - TIE_DROP
        xs = [devices[label].strip_x(k) for label, k in members]
        for (label, k), x in zip(members, xs):
            self.block.vwire("Metal1", x, bar_y, devices[label].strip(k)[1], 0.16)
        x = xs[-1] + shift
        self.block.hwire("Metal1", bar_y, min(xs + [x]) - 0.08, max(xs + [x]) + 0.08, 0.16)
        self.block.drop(x, bar_y, y)
        return x

    def strap(self, net, x, places, extra=()):
        ys = list(extra)
        for channel, slot in places:
            ys.append(self.connect(channel, slot, net, x))
            self.block.via(x, self.y(channel, slot), "Metal2", "Metal3", bottom_pad=False)
        self.straps.append((net, x, ys))

    def draw(self, strap_width=0.4, labels=()):
        owners = {}
        for (channel, slot, net), places in self.tracks.items():
            if (channel, net) in self.pieces:
                groups = [[x for x, unit in places if unit == u] for u in sorted({unit for _, unit in places})]
            else:
                groups = [[x for x, _ in places]]
            for xs in groups:
                x0, x1 = min(xs) - 0.3, max(xs) + 0.3
                for other, (a, b) in owners.get((channel, slot), []):
                    if other != net and a < x1 + 0.3 and x0 < b + 0.3:
                        raise RuntimeError(f"{net} and {other} share slot {slot} of {channel}")
                owners.setdefault((channel, slot), []).append((net, (x0, x1)))
                self.block.hwire("Metal2", self.y(channel, slot), x0, x1, self.width)
                if net in labels:
                    self.block.label("Metal2", x0 + 0.1, self.y(channel, slot), net)
        for net, x, ys in self.straps:
            self.block.vwire("Metal3", x, min(ys) - 0.3, max(ys) + 0.3, strap_width)
