import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Rows  # noqa: E402

# DEVICES OF A REGISTER
SOURCE = {"w": "4u", "l": "2u", "ng": 4}            # MJ
DRAIN_SWITCH = {"w": "1u", "l": "0.25u", "ng": 1}   # MS
CASCODE = {"w": "4u", "l": "0.5u", "ng": 1}         # MC
MEMORY = {"w": "1u", "l": "1u", "ng": 1}            # MM
MEMORY_CAP = {"w": "14u", "l": "14u"}               # CM
BUS_N = {"w": "1.5u", "l": "0.13u", "ng": 1}        # MBN
BUS_P = {"w": "1u", "l": "0.13u", "ng": 1}          # MBP
WRITE_N = {"w": "1u", "l": "0.13u", "ng": 1}        # MWN
WRITE_P = {"w": "1u", "l": "0.13u", "ng": 1}        # MWP
DUMMY_N = {"w": "0.5u", "l": "0.16u", "ng": 1}      # MDN
DUMMY_P = {"w": "0.5u", "l": "0.13u", "ng": 1}      # MDP
GATE_N = {"w": "0.3u", "l": "0.13u", "ng": 1}       # MGN
GATE_P = {"w": "0.3u", "l": "0.13u", "ng": 1}       # MGP, MGU

# BOOSTER OF A REGISTER
TAIL = {"w": "0.3u", "l": "0.6u", "ng": 1}          # MTS
TAIL_SWITCH = {"w": "0.5u", "l": "0.13u", "ng": 1}  # MTW
PAIR = {"w": "0.3u", "l": "2u", "ng": 1}            # MPA, MPB
LOAD = {"w": "0.5u", "l": "2u", "ng": 1}            # MLA, MLB
PULL_DOWN = {"w": "0.15u", "l": "0.13u", "ng": 1}   # MPD

# DEVICES OF A FINE HALF
HALF_SOURCE = {"w": "2u", "l": "2u", "ng": 2}
HALF_DRAIN_SWITCH = {"w": "0.5u", "l": "0.25u", "ng": 1}
HALF_CASCODE = {"w": "2u", "l": "0.5u", "ng": 1}
HALF_MEMORY = {"w": "0.5u", "l": "1u", "ng": 1}
QUARTER_SOURCE = {"w": "1u", "l": "2u", "ng": 1}    # J/4 branches
QUARTER_DIODE = {"w": "0.25u", "l": "1u", "ng": 1}
HALF_CAP = {"w": "10u", "l": "10u"}
HALF_BUS_N = {"w": "0.5u", "l": "0.13u", "ng": 1}
SAMPLE = {"w": "0.3u", "l": "0.13u", "ng": 1}       # MSN, MSP
SAMPLE_DUMMY_N = {"w": "0.15u", "l": "0.2u", "ng": 1}   # MDN
SAMPLE_DUMMY_P = {"w": "0.15u", "l": "0.13u", "ng": 1}  # MDP
RESET = {"w": "0.15u", "l": "0.13u", "ng": 1}       # MRN, MRP

# NULL REGISTER AND BIAS BRANCHES
NULL_SOURCE = SOURCE                                # MNJ1, MNJ2
NULL_SWITCH = {"w": "2u", "l": "0.13u", "ng": 1}    # MNS
NULL_DIODE = MEMORY                                 # MND1, MND2
NULL_BUS_N = {"w": "1u", "l": "0.13u", "ng": 1}     # MNBN
NULL_BUS_P = {"w": "2u", "l": "0.13u", "ng": 1}     # MNBP
NULL_GATE = GATE_N                                  # MNGN, MNGP
NULL_REST = RESET                                   # MNQ
CASCODE_SOURCE = QUARTER_SOURCE                     # MVJ
CASCODE_DIODE = QUARTER_DIODE                       # MVQ
CASCODE_RES = {"w": "0.5u", "l": "144u"}            # RV
HALF_BIAS_SOURCE = HALF_SOURCE                      # MHJ
HALF_BIAS_DIODE = HALF_MEMORY                       # MHD
HALF_BIAS_CAP = {"w": "8u", "l": "8u"}              # CH
VCP_RES = {"w": "0.5u", "l": "240u"}                # RP
VCP_DIODE = {"w": "0.5u", "l": "0.25u", "ng": 1}    # MPC
VCP_SINK = {"w": "0.5u", "l": "1u", "ng": 1}        # MPS
REF_SOURCE = QUARTER_SOURCE                         # MRJ
REF_RES = {"w": "0.5u", "l": "384u"}                # RR
PTAP = {"w": "0.78u", "l": "0.78u"}
NTAP = {"w": "1u", "l": "1u"}                       # 1 um for NBL.a

# TRACKS
# Channels B1 and B2 lie under the nMOS and pMOS rows and take the strips, A1 and A2 over them take the gates.
# Shared nets keep one slot across the bank. The held gate g sits between vcp and a supply in B1 and B2, and
# has slot 0 of A1 to itself for the short run from the memory's gate to its strap.
PITCH = 0.55
SHARED = {("B1", 2): "bus", ("B1", 4): "vcp", ("B1", 6): "vss", ("B1", 7): "vbh", ("A1", 1): "vcn",
          ("B2", 2): "bus", ("B2", 4): "vcp", ("B2", 6): "vdd", ("B2", 7): "vbh", ("A2", 0): "vbp",
          ("A2", 6): "vref"}
# The bus runs the length of the bank once, in B1, and vcp once, in B2. In the other channel each unit has its
# own piece of them up to its strap, which keeps about 40 fF off the bus.
PIECES = [("B2", "bus"), ("B1", "vcp")]
UNIT_GAP = 2.7                  # room for a vss TopMetal1 shield between two held top plates
SHIELD_GAP = 8.0                # plates further apart than this get no shield
LANDING_DROP = 1.8              # capacitor top plates land this far under the lowest track
RES_DROP = 2.5
RES_PITCH = 2.0
FOLD_OFFSET = 1.5               # the second half of a folded resistor sits this far right of the first

# REGISTER
# From the left: the write switch and its dummies, the drain switch's gate driver and the bus switch, the memory
# and its cascode, and the booster, whose pMOS pair stands just right of the cascode so that m and gc stay
# under 4 um.
# The J source fills the rest of the pMOS row. The g strap stands over the memory.
# The nMOS gate contacts rise 4 um to their tracks, and the one beside the memory's own took 0.12 fF from g when
# it was a write control, against 0.04 fF for the other control, which moved the held gate by 0.3 mV on every
# write. The bus switch stands there now, because c falls after a write and rises before the read by the same
# step, so its charge on g cancels in the read. The write controls are now 0.03 and 0.04 fF from g.
# The booster's output gc swings by about 0.6 V whenever the register connects, so its tracks start right of
# the cascode and never run beside g. The straps of w and wb lie left of g's tracks and in slots that g never
# reaches.
# The g strap runs 20 um from under the unit to B2, and a strap 0.4 um beside it coupled 0.8 fF (bus at 6.4)
# or 0.9 fF (m at 8.5), so it stands between two vss straps that reach as high as it does.
# d takes the lowest strip slot, under vss, because beside the bus it added 2.2 fF of bus wiring a register.
# vref has no capacitor and 200 kohm behind it, and w's gate track beside it put 1.7 fF of every register's w
# on it, so only m, which the booster holds at vref, runs in the slot next to vref.
# The write switches' bus and g strips stand 0.35 um apart, and their drops ran side by side to the tracks, with
# three g drops under the bus track, which gave 0.94 fF from the bus to g. So each switch's g strip joins its
# dummy's under the row and drops once, right of the dummy, MWN's bus drop steps 1.6 um left into the unit gap,
# and MWP's bus strip joins MBP's. About 0.11 fF per switch is left between its own strips.
# The capacitor covers the switches, the memory, the cascode and the booster's pair.
REGISTER = {
    "n": [("MWN", "nmos", WRITE_N, ["bus", "g"], "wr"),
          ("MDN", "nmos", DUMMY_N, ["g", "g"], "wrb"),
          ("MGN", "nmos", GATE_N, ["vcp", "sg"], "c"),
          ("MBN", "nmos", BUS_N, ["d", "bus"], "c"),
          ("MM", "nmos", MEMORY, ["vss", "m"], "g"),
          ("MC", "nmos", CASCODE, ["m", "d"], "gc"),
          ("MPD", "nmos", PULL_DOWN, ["gc", "vss"], "cb"),
          ("MLA", "nmos", LOAD, ["gc", "vss"], "nd"),
          ("MLB", "nmos", LOAD, ["vss", "nd"], "nd")],
    "p": [("MGU", "pmos", GATE_P, ["vdd", "sg"], "c"),
          ("MGP", "pmos", GATE_P, ["sg", "vcp"], "cb"),
          ("MS", "pmos", DRAIN_SWITCH, ["js", "d"], "sg"),
          ("MBP", "pmos", BUS_P, ["d", "bus"], "cb"),
          ("MWP", "pmos", WRITE_P, ["bus", "g"], "wrb"),
          ("MDP", "pmos", DUMMY_P, ["g", "g"], "wr"),
          ("MPA", "pmos", PAIR, ["gc", "tl"], "m"),
          ("MPB", "pmos", PAIR, ["tl", "nd"], "vref"),
          ("MTW", "pmos", TAIL_SWITCH, ["tl", "ts"], "cb"),
          ("MTS", "pmos", TAIL, ["ts", "vdd"], "vbp"),
          ("MJ", "pmos", SOURCE, ["vdd", "js", "vdd", "js", "vdd"], "vbp")],
    "local": {"B1": {"m": 0, "gc": 0, "nd": 0, "d": 7, "sg": 3, "g": 5},
              "A1": {"g": 0, "c": 2, "gc": 2, "wr": 3, "cb": 3, "wrb": 4, "nd": 4},
              "B2": {"js": 0, "d": 1, "tl": 1, "sg": 3, "gc": 3, "ts": 3, "g": 5, "nd": 5},
              "A2": {"sg": 1, "c": 1, "cb": 2, "wrb": 3, "wr": 4, "m": 5}},
    "ties": {"n": [("bus", [("MWN", 0)], -1.6), ("g", [("MWN", 1), ("MDN", 0), ("MDN", 1)], 0.0)],
             "p": [("bus", [("MWP", 0), ("MBP", 1)], 0.0), ("g", [("MWP", 1), ("MDP", 0), ("MDP", 1)], 0.0)]},
    "straps": {"wr": 0.4, "wrb": 1.2, "c": 1.9, "sg": 3.0, "vcp": 3.7, "d": 4.5, "bus": 6.1, "g": 7.7,
               "m": 9.3, "gc": 10.4, "cb": 11.8, "nd": 16.5},
    "shields": [6.9, 8.5],
    "caps": [(MEMORY_CAP, 0.6, "g", 7.7, "vss", 12.0)],
    "taps": [13.0, 22.0],
}
FREE_COLUMN = 26.0              # a register's x over its J source, with no Metal3, where RR rises

# HALF
# The gate contacts of the short nMOS rise 4 um to their tracks beside the memory's own, and the one next to it
# took 0.10 fF from g against 0.006 fF for its pMOS twin. The reset switch stands there now, because it opens
# before the fine step samples, and the sample switch's contact keeps 3.6 um from the memory's (0.011 fF).
# The sample switches' bus strips had g strips on both sides, and eight g drops crossed a bus track (1.2 fF from
# the bus to g). MSP and MRP are turned so that g's pMOS strips stand together, and g's strips join under each
# row and drop at the far ends of their groups.
HALF = {
    "n": [("MM", "nmos", HALF_MEMORY, ["vss", "m"], "g"),
          ("MRN", "nmos", RESET, ["vbh", "g"], "r"),
          ("MSN", "nmos", SAMPLE, ["g", "bus"], "s"),
          ("MDN", "nmos", SAMPLE_DUMMY_N, ["g", "g"], "sb"),
          ("MC", "nmos", HALF_CASCODE, ["m", "d"], "vcn"),
          ("MBN", "nmos", HALF_BUS_N, ["bus", "d"], "c"),
          ("MGN", "nmos", GATE_N, ["sg", "vcp"], "c")],
    "p": [("MJ", "pmos", HALF_SOURCE, ["vdd", "js", "vdd"], "vbp"),
          ("MSP", "pmos", SAMPLE, ["bus", "g"], "sb"),
          ("MDP", "pmos", SAMPLE_DUMMY_P, ["g", "g"], "s"),
          ("MRP", "pmos", RESET, ["g", "vbh"], "rb"),
          ("MS", "pmos", HALF_DRAIN_SWITCH, ["js", "d"], "sg"),
          ("MBP", "pmos", BUS_P, ["d", "bus"], "cb"),
          ("MGP", "pmos", GATE_P, ["vcp", "sg"], "cb"),
          ("MGU", "pmos", GATE_P, ["vdd", "sg"], "c")],
    "local": {"B1": {"m": 0, "d": 1, "sg": 3, "g": 5}, "A1": {"g": 0, "c": 2, "s": 3, "r": 4, "sb": 4},
              "B2": {"js": 0, "d": 1, "sg": 3, "g": 5}, "A2": {"sg": 1, "cb": 2, "s": 2, "sb": 3, "c": 4, "rb": 5}},
    "ties": {"n": [("g", [("MSN", 0), ("MRN", 1)], 0.0), ("g", [("MDN", 0), ("MDN", 1)], 0.0)],
             "p": [("g", [("MSP", 1), ("MDP", 0), ("MDP", 1), ("MRP", 0)], 0.0)]},
    "straps": {"g": 1.3, "bus": 5.0, "sb": 6.2, "d": 7.4, "s": 8.6, "sg": 9.8, "vcp": 10.6, "c": 11.4},
    "caps": [(HALF_CAP, 0.6, "g", 1.3, "vss", 6.2)],
    "taps": [1.0],
}

# NULL REGISTER
# MNGP stands between the halves of the 2J source, where its strips are nearest the ng and bus straps.
NULL = {
    "n": [("MND1", "nmos", NULL_DIODE, ["vss", "dn"], "ng"),
          ("MND2", "nmos", NULL_DIODE, ["vss", "dn"], "ng"),
          ("MNBN", "nmos", NULL_BUS_N, ["bus", "dn"], "nul"),
          ("MNGN", "nmos", NULL_GATE, ["bus", "ng"], "nul"),
          ("MNQ", "nmos", NULL_REST, ["ng", "vq"], "nulb")],
    "p": [("MNJ1", "pmos", NULL_SOURCE, ["vdd", "jn", "vdd", "jn", "vdd"], "vbp"),
          ("MNGP", "pmos", NULL_GATE, ["bus", "ng"], "nulb"),
          ("MNJ2", "pmos", NULL_SOURCE, ["vdd", "jn", "vdd", "jn", "vdd"], "vbp"),
          ("MNS", "pmos", NULL_SWITCH, ["jn", "dn"], "nulb"),
          ("MNBP", "pmos", NULL_BUS_P, ["dn", "bus"], "nulb")],
    "local": {"B1": {"vq": 0, "dn": 1, "ng": 3}, "A1": {"ng": 0, "nul": 2, "nulb": 3}, "B2": {"jn": 0, "dn": 1, "ng": 3},
              "A2": {"nulb": 2}},
    "straps": {"dn": 3.0, "ng": 5.5, "bus": 8.0, "nulb": 9.6},
    "caps": [],
    "taps": [1.0],
}

# Every branch from vbp, with the rppd resistors under the bank and CH over it. vcp, vcn and vref have no
# capacitor, and vref's track runs over the bank in A2.
BIAS = {
    "n": [("MVQ", "nmos", CASCODE_DIODE, ["vss", "vq"], "vq"),
          ("MHD", "nmos", HALF_BIAS_DIODE, ["vss", "vbh"], "vbh"),
          ("MPS", "nmos", VCP_SINK, ["vss", "vcp"], "vq")],
    "p": [("MVJ", "pmos", CASCODE_SOURCE, ["vdd", "vcn"], "vbp"),
          ("MHJ", "pmos", HALF_BIAS_SOURCE, ["vdd", "vbh", "vdd"], "vbp"),
          ("MPC", "pmos", VCP_DIODE, ["vp1", "vcp"], "vcp"),
          ("MRJ", "pmos", REF_SOURCE, ["vdd", "vref"], "vbp")],
    "local": {"B1": {"vq": 0}, "A1": {"vq": 0, "vbh": 4}, "B2": {"vcn": 0, "vp1": 1, "vref": 3},
              "A2": {"vcp": 1}},
    "straps": {"vbh": 43.0, "vcp": 7.0, "vref": 12.0},
    "joins": {"vref": [("A2", 6)]},
    "caps": [(HALF_BIAS_CAP, 41.0, "vbh", 43.0, "vss", 47.0)],
    "taps": [1.0, 48.0],
}
# Each resistor is drawn straight (b=0) in two halves on neighbouring rows under the bank, joined at one end,
# so that both of its own ends rise at one place: (params, first row, x, ends, unit, nets of the free ends).
# The bias branches' ends rise in the bias unit; RR's, whose nets run the whole bank, over the last J source.
BIAS_RESISTORS = [(VCP_RES, 0, 4.5, "left", "bias", ("vp1", "vdd")),
                  (CASCODE_RES, 2, 1.5, "left", "bias", ("vcn", "vq")),
                  (REF_RES, 2, FREE_COLUMN, "right", "register", ("vref", "vss"))]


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
        for dx in definition.get("shields", []):
            rows.strap("vss", x + dx, [("B1", 6)], extra=[rows.y("B2", 5)])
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
    x = unit(NULL, x, {"vq": "bias.vq"})
    bias_x = x
    x = unit(BIAS, x, {"vq": "bias.vq", "vp1": "bias.vp1"})
    for half in ("fa", "fb"):
        x = unit(HALF, x, {net: f"{half}.{net}" for net in ("m", "d", "g", "sg", "js")} |
                 {net: f"{half}_{net}" for net in ("c", "cb", "s", "sb", "r", "rb")})
    register_x = []
    for index in range(6):
        register_x.append(x)
        x = unit(REGISTER, x, {net: f"r{index}.{net}" for net in ("m", "d", "g", "sg", "js", "gc", "nd", "tl", "ts")} |
                 {"c": f"c{index}", "cb": f"c{index}b", "wr": f"w{index}", "wrb": f"w{index}b"})
    right = x - UNIT_GAP

    # RESISTORS UNDER THE BANK
    bias_nets = {"vq": "bias.vq", "vp1": "bias.vp1"}
    for params, level, dx, ends, owner, nets in BIAS_RESISTORS:
        half = float(params["l"].rstrip("u")) / 2
        segment = dict(params, l=f"{half:g}u", b=0)
        column = bias_x + dx if owner == "bias" else register_x[-1] + dx
        left = column if ends == "left" else column - half
        halves = [block.pcell("rppd", left + k * FOLD_OFFSET, land_y - RES_DROP - RES_PITCH * (level + k),
                              rotation=3, **segment) for k in range(2)]
        free, joined = (0, 1) if ends == "left" else (1, 0)
        terminal = lambda resistor, k: (resistor.strip_x(k), (resistor.strip(k)[1] + resistor.strip(k)[3]) / 2)
        (x0, y0), (x1, y1) = terminal(halves[0], joined), terminal(halves[1], joined)
        for x, y in ((x0, y0), (x1, y1)):
            block.via(x, y, "Metal1", "Metal2")
        block.box("Metal2", x0 - 0.2, y0 + 0.2, x1 + 0.2, y1 - 0.2)
        for resistor, net in zip(halves, nets):
            net = bias_nets.get(net, net)
            x, y = terminal(resistor, free)
            block.via(x, y, "Metal1", "Metal3")
            if owner == "bias":
                places = [key[:2] for key in rows.tracks if key[2] == net]
            else:
                places = [(channel, slot) for (channel, shared), slot in rows.shared.items() if shared == net]
            rows.strap(net, x, places, extra=[y])

    # SHIELDS
    # Neighbouring top plates coupled 0.66 fF from one register's gate to the next, so a write moved the held
    # gate beside it. A vss strip of TopMetal1 between them takes that charge.
    # It starts above the top plates' risers and reaches vss through a Metal5 strip between the bottom plates.
    for (_, left_edge), (right_edge, _) in zip(held, held[1:]):
        if right_edge - left_edge > SHIELD_GAP:
            continue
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
    ports = ["vdd", "vss", "bus", "vbp", "vcp", "vcn", "nul", "nulb"]
    ports += [f"{p}{i}{s}" for i in range(6) for p in ("c", "w") for s in ("", "b")]
    ports += [f"{h}_{n}" for h in ("fa", "fb") for n in ("c", "cb", "s", "sb", "r", "rb")]
    rows.draw(labels=ports)

    block.write(path)


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
main(os.environ.get("GDS", os.path.join(ROOT, "build", "gds", "ape_regbank.gds")))
