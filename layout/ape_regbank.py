import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Rows  # noqa: E402

# DEVICES OF A REGISTER
SOURCE = {"w": "4u", "l": "2u", "ng": 4}            # MJ
DRAIN_SWITCH = {"w": "2u", "l": "0.5u", "ng": 1}    # MS
CASCODE = {"w": "4u", "l": "0.5u", "ng": 1}         # MC
MEMORY = {"w": "1u", "l": "1u", "ng": 1}            # MM
MEMORY_CAP = {"w": "20u", "l": "20u"}               # CM
BUS_N = {"w": "0.5u", "l": "0.13u", "ng": 1}        # MBN
BUS_P = {"w": "1u", "l": "0.13u", "ng": 1}          # MBP
WRITE_N = {"w": "0.3u", "l": "0.13u", "ng": 1}      # MWN
WRITE_P = {"w": "0.3u", "l": "0.13u", "ng": 1}      # MWP
GATE_N = {"w": "0.3u", "l": "0.13u", "ng": 1}       # MGN
GATE_P = {"w": "0.3u", "l": "0.13u", "ng": 1}       # MGP, MGU

# DEVICES OF A FINE HALF
HALF_SOURCE = {"w": "1u", "l": "2u", "ng": 1}
HALF_DRAIN_SWITCH = {"w": "0.5u", "l": "0.5u", "ng": 1}
HALF_CASCODE = {"w": "1u", "l": "0.5u", "ng": 1}
HALF_MEMORY = {"w": "0.25u", "l": "1u", "ng": 1}
HALF_CAP = {"w": "10u", "l": "10u"}
SAMPLE = {"w": "0.3u", "l": "0.13u", "ng": 1}       # MSN, MSP
RESET = {"w": "0.15u", "l": "0.13u", "ng": 1}       # MRN, MRP

# NULL REGISTER AND BIAS BRANCHES
NULL_SOURCE = SOURCE                                # MNJ1, MNJ2
NULL_SWITCH = {"w": "2u", "l": "0.13u", "ng": 1}    # MNS
NULL_DIODE = MEMORY                                 # MND1, MND2
CASCODE_SOURCE = SOURCE                             # MVJ
CASCODE_DIODE = MEMORY                              # MVQ
CASCODE_RES = {"w": "0.5u", "l": "36u", "b": 0}     # RV
CASCODE_CAP = {"w": "18u", "l": "18u"}              # CV
HALF_BIAS_SOURCE = HALF_SOURCE                      # MHJ
HALF_BIAS_DIODE = HALF_MEMORY                       # MHD
HALF_BIAS_CAP = {"w": "8u", "l": "8u"}              # CH
VCP_RES = {"w": "0.5u", "l": "120u", "b": 0}        # RP
VCP_DIODE = {"w": "2u", "l": "0.5u", "ng": 1}       # MPC
VCP_SINK = MEMORY                                   # MPS
VCP_CAP = {"w": "18u", "l": "18u"}                  # CPC
PTAP = {"w": "0.78u", "l": "0.78u"}
NTAP = {"w": "1u", "l": "1u"}                       # 1 um for NBL.a

# TRACKS
# Channels B1 and B2 lie under the nMOS and pMOS rows and take the strips, A1 and A2 over them take the gates.
# Shared nets keep one slot across the bank. The held gate g sits between vcp and a supply in B1 and B2, and
# between its own memory and vcn in A1, so no switched net runs beside it.
PITCH = 0.55
SHARED = {("B1", 2): "bus", ("B1", 4): "vcp", ("B1", 6): "vss", ("B1", 7): "vbh", ("A1", 1): "vcn",
          ("B2", 2): "bus", ("B2", 4): "vcp", ("B2", 6): "vdd", ("B2", 7): "vbh", ("A2", 0): "vbp"}
# The bus runs the length of the bank once, in B1, and vcp once, in B2. In the other channel each unit has its
# own piece of them up to its strap, which keeps about 40 fF off the bus.
PIECES = [("B2", "bus"), ("B1", "vcp")]
UNIT_GAP = 2.7                  # room for a vss TopMetal1 shield between two held top plates
LANDING_DROP = 1.8              # capacitor top plates land this far under the lowest track
RES_DROP = 2.5

# REGISTER
# The memory sits beside its write switch and its cascode, with the strap of g between them, so the held gate's
# tracks stay short. The strap stands over the memory, 1.3 um from the write switch's control as it rises to its
# track, because at 0.5 um the two ran side by side for 6 um and put 0.10 fF of w on g against 0.006 fF of wb.
# The capacitor covers the whole register.
REGISTER = {
    "n": [("MM", "nmos", MEMORY, ["vss", "m"], "g"),
          ("MWN", "nmos", WRITE_N, ["bus", "g"], "wr"),
          ("MC", "nmos", CASCODE, ["m", "d"], "vcn"),
          ("MBN", "nmos", BUS_N, ["bus", "d"], "c"),
          ("MGN", "nmos", GATE_N, ["sg", "vcp"], "c")],
    "p": [("MJ", "pmos", SOURCE, ["vdd", "js", "vdd", "js", "vdd"], "vbp"),
          ("MWP", "pmos", WRITE_P, ["g", "bus"], "wrb"),
          ("MS", "pmos", DRAIN_SWITCH, ["js", "d"], "sg"),
          ("MBP", "pmos", BUS_P, ["d", "bus"], "cb"),
          ("MGP", "pmos", GATE_P, ["vcp", "sg"], "cb"),
          ("MGU", "pmos", GATE_P, ["vdd", "sg"], "c")],
    "local": {"B1": {"m": 0, "d": 1, "sg": 3, "g": 5}, "A1": {"g": 0, "c": 2, "wr": 3},
              "B2": {"js": 0, "d": 1, "sg": 3, "g": 5}, "A2": {"sg": 1, "cb": 2, "wrb": 3, "c": 4}},
    "straps": {"g": 1.3, "bus": 5.0, "d": 7.4, "vcp": 9.0, "sg": 13.0, "c": 15.4},
    "caps": [(MEMORY_CAP, 0.6, "g", 1.3, "vss", 10.2)],
    "taps": [1.0, 20.0],
}

HALF = {
    "n": [("MM", "nmos", HALF_MEMORY, ["vss", "m"], "g"),
          ("MSN", "nmos", SAMPLE, ["bus", "g"], "s"),
          ("MRN", "nmos", RESET, ["vbh", "g"], "r"),
          ("MC", "nmos", HALF_CASCODE, ["m", "d"], "vcn"),
          ("MBN", "nmos", BUS_N, ["bus", "d"], "c"),
          ("MGN", "nmos", GATE_N, ["sg", "vcp"], "c")],
    "p": [("MJ", "pmos", HALF_SOURCE, ["vdd", "js"], "vbp"),
          ("MSP", "pmos", SAMPLE, ["g", "bus"], "sb"),
          ("MRP", "pmos", RESET, ["vbh", "g"], "rb"),
          ("MS", "pmos", HALF_DRAIN_SWITCH, ["js", "d"], "sg"),
          ("MBP", "pmos", BUS_P, ["d", "bus"], "cb"),
          ("MGP", "pmos", GATE_P, ["vcp", "sg"], "cb"),
          ("MGU", "pmos", GATE_P, ["vdd", "sg"], "c")],
    "local": {"B1": {"m": 0, "d": 1, "sg": 3, "g": 5}, "A1": {"g": 0, "c": 2, "s": 3, "r": 4},
              "B2": {"js": 0, "d": 1, "sg": 3, "g": 5}, "A2": {"sg": 1, "cb": 2, "sb": 3, "c": 4, "rb": 5}},
    "straps": {"g": 1.3, "bus": 5.0, "d": 7.4, "sg": 9.8, "vcp": 10.6, "c": 11.4},
    "caps": [(HALF_CAP, 0.6, "g", 1.3, "vss", 6.2)],
    "taps": [1.0],
}

NULL = {
    "n": [("MND1", "nmos", NULL_DIODE, ["vss", "dn"], "dn"),
          ("MND2", "nmos", NULL_DIODE, ["vss", "dn"], "dn"),
          ("MNBN", "nmos", BUS_N, ["bus", "dn"], "nul")],
    "p": [("MNJ1", "pmos", NULL_SOURCE, ["vdd", "jn", "vdd", "jn", "vdd"], "vbp"),
          ("MNJ2", "pmos", NULL_SOURCE, ["vdd", "jn", "vdd", "jn", "vdd"], "vbp"),
          ("MNS", "pmos", NULL_SWITCH, ["jn", "dn"], "nulb"),
          ("MNBP", "pmos", BUS_P, ["dn", "bus"], "nulb")],
    "local": {"B1": {"dn": 1}, "A1": {"dn": 0, "nul": 2}, "B2": {"jn": 0, "dn": 1}, "A2": {"nulb": 2}},
    "straps": {"dn": 3.0, "bus": 8.0},
    "caps": [],
    "taps": [1.0],
}

# Every branch from vbp, the rppd resistors under the bank and three capacitors over it. CPC's top plate is vdd.
BIAS = {
    "n": [("MVQ", "nmos", CASCODE_DIODE, ["vss", "vq"], "vq"),
          ("MHD", "nmos", HALF_BIAS_DIODE, ["vss", "vbh"], "vbh"),
          ("MPS", "nmos", VCP_SINK, ["vss", "vcp"], "vq")],
    "p": [("MVJ", "pmos", CASCODE_SOURCE, ["vdd", "vcn", "vdd", "vcn", "vdd"], "vbp"),
          ("MHJ", "pmos", HALF_BIAS_SOURCE, ["vdd", "vbh"], "vbp"),
          ("MPC", "pmos", VCP_DIODE, ["vp1", "vcp"], "vcp")],
    "local": {"B1": {"vq": 0}, "A1": {"vq": 0, "vbh": 4}, "B2": {"vcn": 0, "vp1": 1}, "A2": {"vcp": 1}},
    "straps": {"vbh": 43.0, "vcp": 17.0, "vdd": 22.0},
    "caps": [(CASCODE_CAP, 0.6, "vcn", None, "vss", 10.0),
             (VCP_CAP, 20.8, "vdd", 22.0, "vcp", 30.0),
             (HALF_BIAS_CAP, 41.0, "vbh", 43.0, "vss", 47.0)],
    "taps": [1.0, 48.0],
}
BIAS_RESISTORS = [(CASCODE_RES, 1.5, 0, "vcn", "vq"),   # (params, dx, row below the bank, left, right)
                  (VCP_RES, 24.0, 1, "vp1", "vdd")]
FREE_COLUMN = 19.0              # a register's x with no Metal3, where RP's far end rises to vdd


def main(path):
    block = Block("ape_regbank")
    units = [REGISTER, HALF, NULL, BIAS]
    row_height = lambda row, units: max(block.outline(kind, **params)[3] for unit in units for _, kind, params, _, _ in unit[row])
    slots = lambda channel: max(max(unit["local"].get(channel, {}).values(), default=0) for unit in units)
    b1 = max(slots("B1"), max(s for (c, s) in SHARED if c == "B1"))
    a1 = max(slots("A1"), max(s for (c, s) in SHARED if c == "A1"))
    b2 = max(slots("B2"), max(s for (c, s) in SHARED if c == "B2"))
    n_y = 0.0
    a1_y = n_y + row_height("n", units) + 0.18 + 0.30 + PITCH
    p_y = a1_y + a1 * PITCH + 0.15 + 0.45 + 0.15 + b2 * PITCH + 0.55
    a2_y = p_y + row_height("p", units) + 0.18 + 0.30 + PITCH
    channels = {"B1": (n_y - 0.55, -PITCH), "A1": (a1_y, PITCH), "B2": (p_y - 0.55, -PITCH), "A2": (a2_y, PITCH)}
    rows = Rows(block, {"n": (n_y, "B1", "A1"), "p": (p_y, "B2", "A2")}, channels, SHARED, PITCH, pieces=PIECES)
    lowest = n_y - 0.55 - b1 * PITCH
    land_y = lowest - LANDING_DROP
    cap_y = land_y + 1.6

    held = []                   # bottom plates of the capacitors that hold a register's or a half's gate

    def unit(definition, x, rename):
        right, devices = rows.place(definition, x, rename)
        name = lambda net: rename.get(net, net)
        for params, dx, top, land_dx, bottom, plate_dx in definition["caps"]:
            cap = block.pcell("cmim", x + dx, cap_y, **params)
            size = float(params["w"].rstrip("u"))
            right = max(right, x + dx + size + 0.6)
            plate = [key for key in rows.tracks if key[2] == name(bottom) and key[0] in ("B1", "B2")][0]
            plate_x = x + plate_dx
            rows.connect(plate[0], plate[1], name(bottom), plate_x)
            block.via(plate_x, rows.y(plate[0], plate[1]), "Metal2", "Metal5", bottom_pad=False, top_pad=False)
            if land_dx is not None:
                land(x + land_dx, name(top), cap_y)
            if top == "g":
                held.append((x + dx - 0.6, x + dx + size + 0.6))
        for dx in definition["taps"]:
            tap_x = x + dx
            block.pcell("ptap1", tap_x - 0.39, rows.y("B1", 6) - 0.39, **PTAP)
            block.via(tap_x, rows.y("B1", 6), top_pad=False)
            rows.connect("B1", 6, "vss", tap_x)
            block.pcell("ntap1", tap_x - 0.5, rows.y("B2", 6) - 0.5, **NTAP)
            block.via(tap_x, rows.y("B2", 6), top_pad=False)
            rows.connect("B2", 6, "vdd", tap_x)
        return right + UNIT_GAP

    def land(x, net, top_y):
        """Top plate down to a Metal3 strap of its net, outside every bottom plate."""
        block.box("TopMetal1", x - 0.82, land_y - 0.82, x + 0.82, top_y + 2.0)
        block.via(x, land_y, "Metal3", "TopMetal1")
        for strap in rows.straps:
            if strap[0] == net and abs(strap[1] - x) < 0.01:
                strap[2].append(land_y)
                return
        raise RuntimeError(f"no strap of {net} at {x}")

    # PLACEMENT, LEFT TO RIGHT
    x = 0.0
    x = unit(NULL, x, {})
    bias_x = x
    x = unit(BIAS, x, {"vq": "bias.vq", "vp1": "bias.vp1"})
    for half in ("fa", "fb"):
        x = unit(HALF, x, {net: f"{half}.{net}" for net in ("m", "d", "g", "sg", "js")} |
                 {net: f"{half}_{net}" for net in ("c", "cb", "s", "sb", "r", "rb")})
    register_x = []
    for index in range(6):
        register_x.append(x)
        x = unit(REGISTER, x, {net: f"r{index}.{net}" for net in ("m", "d", "g", "sg", "js")} |
                 {"c": f"c{index}", "cb": f"c{index}b", "wr": f"w{index}", "wrb": f"w{index}b"})
    right = x - UNIT_GAP

    # RESISTORS UNDER THE BANK
    for params, dx, level, left, right_net in BIAS_RESISTORS:
        y = land_y - RES_DROP - 2.0 * level
        length = float(params["l"].rstrip("u"))
        if right_net == "vdd":
            # move the far end into a free column of the register it lies under
            end = bias_x + dx + length
            dx += min(rx + FREE_COLUMN for rx in register_x if rx + FREE_COLUMN >= end) - end
        resistor = block.pcell("rppd", bias_x + dx, y, rotation=3, **params)
        for k, net in enumerate((left, right_net)):
            net = {"vq": "bias.vq", "vp1": "bias.vp1"}.get(net, net)
            terminal_x = resistor.strip_x(k)
            terminal_y = (resistor.strip(k)[1] + resistor.strip(k)[3]) / 2
            block.via(terminal_x, terminal_y, "Metal1", "Metal3")
            places = [key[:2] for key in rows.tracks if key[2] == net]
            rows.strap(net, terminal_x, places, extra=[terminal_y])
    if any(strap[0] == "vcn" for strap in rows.straps):
        cv_x = [s for s in rows.straps if s[0] == "vcn"][0][1]
        land(cv_x, "vcn", cap_y)

    # SHIELDS
    # Neighbouring top plates coupled 0.66 fF from one register's gate to the next, so a write moved the held
    # gate beside it. A vss strip of TopMetal1 between them takes that charge.
    # It starts above the top plates' risers and reaches vss through a Metal5 strip between the bottom plates.
    for (_, left_edge), (right_edge, _) in zip(held, held[1:]):
        middle = (left_edge + right_edge) / 2
        bottom = cap_y + 2.0 + 1.64
        block.box("TopMetal1", middle - 0.82, bottom, middle + 0.82, cap_y + float(MEMORY_CAP["l"].rstrip("u")) + 0.6)
        vss_y = rows.y("B1", 6)
        block.via(middle, vss_y, "Metal2", "Metal5", bottom_pad=False)
        block.box("Metal5", middle - 0.31, vss_y - 0.2, middle + 0.31, bottom + 1.13)
        block.via(middle, bottom + 0.82, "Metal5", "TopMetal1")
        rows.connect("B1", 6, "vss", middle)

    # WELL AND PORTS
    block.box("NWell", -1.0, rows.y("B2", b2) - 0.6, right + 1.0, p_y + row_height("p", units) + 0.6)
    ports = ["vdd", "vss", "bus", "vbp", "vcn", "nul", "nulb"]
    ports += [f"{p}{i}{s}" for i in range(6) for p in ("c", "w") for s in ("", "b")]
    ports += [f"{h}_{n}" for h in ("fa", "fb") for n in ("c", "cb", "s", "sb", "r", "rb")]
    rows.draw(labels=ports)

    block.write(path)


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
main(os.environ.get("GDS", os.path.join(ROOT, "build", "gds", "ape_regbank.gds")))
