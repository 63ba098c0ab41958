import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

# DEVICES
UNIT_N = {"w": "0.15u", "l": "2u", "ng": 1}         # MN0..MN14
CASCODE = {"w": "2u", "l": "1u", "ng": 1}           # MC0..MC14
UNIT_P = {"w": "1u", "l": "4u", "ng": 1}            # MP0..MP14
STEER_N = {"w": "0.5u", "l": "0.13u", "ng": 1}      # MBN, MDN of each group
STEER_P = {"w": "1u", "l": "0.13u", "ng": 1}        # MBP, MDP of each group
ENABLE = {"w": "2u", "h": "1u", "q": "0.5u", "e": "0.25u", "d": "4u"}   # MEN and ME of each group, and of the dump
GATE_N = {"w": "1u", "l": "0.13u", "ng": 1}         # MGN
GATE_P = {"w": "1u", "l": "0.13u", "ng": 1}         # MGP
HALF_N = {"w": "0.5u", "l": "0.13u", "ng": 1}       # MGND, MSN
HALF_P = {"w": "0.5u", "l": "0.13u", "ng": 1}       # MGPD, MSP
BIAS_N = {"w": "0.15u", "l": "2u", "ng": 1}         # MBG, MBC1..MBC4, MBB..MBB4
BIAS_P = {"w": "1u", "l": "4u", "ng": 1}            # MBD1..MBD4, MBA..MBA4, MBF
BIAS_RES = {"w": "1u", "l": "50u", "b": 0}          # RB
# The bias rows from the left: vbm's diode and its four sinks, then vcm's four diodes; vbm's four pMOS diodes,
# vcm's four feeds, then the feed of vbm's diode
BIAS_N_ROW = ["vnm2_diode"] + ["vbm_sink"] * 4 + ["vnm_diode"] * 4
BIAS_P_ROW = ["vbm_diode"] * 4 + ["vcm_feed"] * 4 + ["vnm2_feed"]
DUMP_SOURCE = {"w": "4u", "l": "2u", "ng": 4}       # MDJ1, MDJ2
DUMP_SOURCES = 2
DUMP_DIODE = {"w": "1u", "l": "1u", "ng": 1}        # MDD1, MDD2
DUMP_DIODES = 2
CAP = {"w": "16.3u", "l": "16.3u"}                  # CM
PTAP = {"w": "0.78u", "l": "0.78u"}
PTAP_SIZE = 0.78
NTAP = {"w": "1u", "l": "1u"}                       # 1 um for NBL.a

# COMMON-CENTROID ARRAY
# Rows from the bottom. w, h, q and e are the groups of 8, 4, 2 and 1 units, d the dummy. The groups of 8, 4
# and 2 are symmetric about the centre, and the single unit and the dummy sit on one diagonal beside it.
GROUPS = ["w", "h", "q", "e"]
PATTERN = ["whww",
           "weqh",
           "hqdw",
           "wwhw"]
RING = 1                        # dummy tiles around the array

# PITCHES AND TRACKS (um)
TRACK = 0.25                    # Metal2 tracks over the cascodes
TRACK_PITCH = 0.5
WIRE = 0.3                      # other Metal2 tracks
WIRE_PITCH = 0.55
STRAP = 0.4                     # Metal3 verticals
STRAP_PITCH = 0.8
BUS = 1.2                       # bus strap, Metal3
N_STACK_GAP = 0.8               # unit to its cascode
N_COLUMN_GAP = 0.7
P_COLUMN_GAP = 0.9
ROW_GAP = 0.35
ARRAY_GAP = 2.5                 # nMOS array to the pMOS well
SWITCH_ROW = 7.0
DUMP_ROW = 8.0


def centroid_check():
    size = len(PATTERN)
    for group in GROUPS[:3]:
        places = [(r, c) for r, row in enumerate(PATTERN) for c, name in enumerate(row) if name == group]
        rows = sum(r for r, _ in places) / len(places)
        columns = sum(c for _, c in places) / len(places)
        assert (rows, columns) == ((size - 1) / 2, (size - 1) / 2), group


def main(path):
    centroid_check()
    block = Block("ape_mult")
    size = len(PATTERN)
    span = range(-RING, size + RING)
    core = lambda r, c: 0 <= r < size and 0 <= c < size
    group_of = lambda r, c: PATTERN[r][c] if core(r, c) else "d"

    # GEOMETRY OF THE TILES
    unit_box = block.outline("nmos", **UNIT_N)
    cascode_box = block.outline("nmos", **CASCODE)
    p_box = block.outline("pmos", **UNIT_P)
    n_width = max(unit_box[2], cascode_box[2])
    n_pitch_x = n_width + N_COLUMN_GAP
    p_pitch_x = p_box[2] + P_COLUMN_GAP
    cascode_dy = unit_box[3] + N_STACK_GAP
    # The quiet cascode sources take the tracks nearest the units, and the group nodes, which swing between bus
    # and dump, the far ones.
    group_tracks = [f"u{g}" for g in GROUPS] + [f"n{g}" for g in GROUPS]
    shield_y = (unit_box[3] + cascode_dy) / 2
    track_y = {name: cascode_dy + 0.25 + TRACK_PITCH * k for k, name in enumerate(group_tracks)}
    contact = 0.30                                # gate contact beyond the poly end
    vcm_y = max(cascode_dy + block.outline("nmos", "GatPoly", **CASCODE)[3] + contact, track_y[group_tracks[-1]] + 0.6)
    gm_y = block.outline("nmos", "GatPoly", **UNIT_N)[1] - contact
    vss_y = gm_y - WIRE_PITCH
    n_pitch_y = (vcm_y + WIRE / 2) - (vss_y - WIRE / 2) + ROW_GAP
    gate_y = block.outline("pmos", "GatPoly", **UNIT_P)[3] + contact
    p_tracks = [f"p{g}" for g in GROUPS] + ["vdd"]
    p_track_y = {name: -0.55 - TRACK_PITCH * k for k, name in enumerate(p_tracks[:-1])}
    p_track_y["vdd"] = p_track_y[p_tracks[-2]] - WIRE_PITCH
    p_pitch_y = (gate_y + WIRE / 2) - (p_track_y["vdd"] - WIRE / 2) + ROW_GAP

    x_array = 0.0
    n_origin = lambda r, c: (x_array + (c + RING) * n_pitch_x, (r + RING) * n_pitch_y)
    n_right = x_array + (size + 2 * RING) * n_pitch_x - N_COLUMN_GAP
    n_top = (size + 2 * RING - 1) * n_pitch_y + vcm_y
    p_base = n_top + ARRAY_GAP - p_track_y["vdd"] + 1.0
    p_origin = lambda r, c: (x_array + (c + RING) * p_pitch_x, p_base + (r + RING) * p_pitch_y)
    p_right = x_array + (size + 2 * RING) * p_pitch_x - P_COLUMN_GAP

    # VERTICAL STRAPS
    # gm is strapped on the left, between two vss straps, where no other track of the array goes
    left = {"vss_outer": x_array - 2.2, "gm": x_array - 1.4, "vss_inner": x_array - 0.6}
    right_names = [f"u{g}" for g in GROUPS] + ["vcm"] + [f"n{g}" for g in GROUPS] + [f"p{g}" for g in GROUPS]
    right_names += ["pd", "vbm", "vss_right"]
    straps = dict(left)
    for k, name in enumerate(right_names):
        straps[name] = n_right + 2.0 + STRAP_PITCH * k
    switch_x = straps["vss_right"] + 1.2
    enable_n = block.outline("nmos", w=ENABLE["d"], l="0.13u", ng=1)
    enable_p = block.outline("pmos", w=ENABLE["d"], l="0.13u", ng=1)
    switch_columns = [switch_x, switch_x + 1.8, switch_x + 3.4, switch_x + 5.4, switch_x + 7.0, switch_x + 8.6]
    well_x = switch_x + 4.8
    straps["vdd"] = switch_x + 10.8
    straps["bus"] = straps["vdd"] + 0.4 + BUS / 2 + 0.6
    straps["dump"] = straps["bus"] + BUS / 2 + 0.8
    control_end = straps["dump"] + 1.5
    straps["men"] = control_end + 1.0
    straps["menb"] = control_end + 1.8
    reach = {name: [] for name in straps}

    def strap_via(strap, y):
        block.via(straps[strap], y, "Metal2", "Metal3", bottom_pad=False)
        reach[strap].append(y)

    def track_to(name, y, x0, x1, width=TRACK, strap=None):
        block.hwire("Metal2", y, x0, x1, width)
        if strap:
            strap_via(strap, y)

    # NMOS ARRAY
    # Each tile is a unit under its cascode. gm runs under the units with vss below it, a vss track lies between
    # the units and the cascodes, and the group tracks run over the cascodes, so every tile sees the same wiring
    # whatever its group.
    for r in span:
        for c in span:
            x, y = n_origin(r, c)
            unit = block.pcell("nmos", x, y, **UNIT_N)
            cascode = block.pcell("nmos", x, y + cascode_dy, **CASCODE)
            gate = block.gate_contact(unit, "bottom")
            cascode_gate = block.gate_contact(cascode, "top")
            u_x, n_x, s_x = cascode.strip_x(0), cascode.strip_x(1), unit.strip_x(1)
            block.vwire("Metal1", u_x, unit.strip(0)[1], y + cascode_dy + 0.1, 0.16)
            group = group_of(r, c)
            if group == "d":
                # every terminal of a dummy on vss
                block.vwire("Metal1", u_x, gate[1] - 0.16, y + 0.1, 0.16)
                block.hwire("Metal1", gate[1], u_x - 0.08, s_x + 0.08, 0.32)
                block.box("Metal1", min(n_x, s_x) - 0.08, y + 0.02, max(n_x, s_x) + 0.08, y + cascode_dy + 0.1)
                block.vwire("Metal1", u_x, y + cascode_dy, cascode_gate[1] + 0.16, 0.16)
                block.hwire("Metal1", cascode_gate[1], u_x - 0.08, cascode_gate[0] + 0.16, 0.32)
                block.drop(s_x, unit.strip(1)[3], y + vss_y)
            else:
                # a narrower cascode than the tracks need gets its strips drawn on in Metal1
                top = y + max(track_y.values()) + 0.16
                if top > cascode.strip(0)[3]:
                    for x_strip in (u_x, n_x):
                        block.vwire("Metal1", x_strip, cascode.strip(0)[3] - 0.1, top, 0.16)
                block.via(gate[0], gate[1], "Metal1", "Metal2", top_pad=False)
                block.drop(s_x, unit.strip(1)[1], y + vss_y)
                block.via(u_x, y + track_y[f"u{group}"], top_pad=False)
                block.via(n_x, y + track_y[f"n{group}"], top_pad=False)
                block.drop(cascode_gate[0], cascode_gate[1], y + vcm_y)
        x0, y = n_origin(r, -RING)
        track_to("vss", y + vss_y, straps["vss_outer"] - 1.6, straps["vss_right"] + 0.3, WIRE)
        for strap in ("vss_outer", "vss_inner", "vss_right"):
            strap_via(strap, y + vss_y)
        for tap_x in (straps["vss_outer"] - 1.0, n_right + 0.9):
            tap = block.pcell("ptap1", tap_x - 0.39, y + vss_y - 0.39, **PTAP)
            block.via(tap_x, y + vss_y, top_pad=False)
        if 0 <= r < size:
            gm_end = n_origin(r, size - 1)[0] + n_width + 0.3
            track_to("gm", y + gm_y, straps["gm"] - 0.3, gm_end, WIRE, "gm")
            core_left = n_origin(r, 0)[0] - 0.3
            for name in group_tracks:
                track_to(name, y + track_y[name], core_left, straps[name] + 0.3, TRACK, name)
            track_to("vcm", y + vcm_y, core_left, straps["vcm"] + 0.3, WIRE, "vcm")
            # vss between the units and the group tracks, since 80 um of nw beside gm's row gave 1.7 fF
            track_to("vss", y + shield_y, straps["vss_inner"] - 0.3, straps["vss_right"] + 0.3, TRACK)
            for strap in ("vss_inner", "vss_right"):
                strap_via(strap, y + shield_y)

    # PMOS ARRAY
    for r in span:
        for c in span:
            x, y = p_origin(r, c)
            unit = block.pcell("pmos", x, y, **UNIT_P)
            gate = block.gate_contact(unit, "top")
            d_x, s_x = unit.strip_x(1), unit.strip_x(0)
            group = group_of(r, c)
            if group == "d":
                block.vwire("Metal1", s_x, y, gate[1] + 0.16, 0.16)
                block.vwire("Metal1", d_x, y, gate[1] + 0.16, 0.16)
                block.hwire("Metal1", gate[1], s_x - 0.08, d_x + 0.08, 0.32)
            else:
                block.via(gate[0], gate[1], top_pad=False)
                block.drop(d_x, y, y + p_track_y[f"p{group}"])
            block.drop(s_x, y, y + p_track_y["vdd"])
        x0, y = p_origin(r, -RING)
        track_to("vdd", y + p_track_y["vdd"], x0 - 2.0, straps["vdd"] + 0.3, WIRE, "vdd")
        for tap_x in (x0 - 1.2, p_right + 1.2):
            block.pcell("ntap1", tap_x - 0.5, y + p_track_y["vdd"] - 0.5, **NTAP)
            block.via(tap_x, y + p_track_y["vdd"], top_pad=False)
        if 0 <= r < size:
            block.hwire("Metal2", y + gate_y, x0, max(p_right, straps["vbm"] + 0.3), WIRE)
            strap_via("vbm", y + gate_y)
            for g in GROUPS:
                track_to(f"p{g}", y + p_track_y[f"p{g}"], x0, max(p_right, straps[f"p{g}"] + 0.3), TRACK, f"p{g}")
    p_bottom = p_origin(-RING, 0)[1] + p_track_y["vdd"]
    p_top = p_origin(size, 0)[1] + gate_y

    # DUMP SOURCES, beside the first pMOS row on its vbm and vdd tracks
    x, y = p_origin(0, 0)
    x = p_right + 3.0
    dump_y = y + p_track_y["vdd"] - WIRE_PITCH
    for _ in range(DUMP_SOURCES):
        source = block.pcell("pmos", x, y, **DUMP_SOURCE)
        gate = block.gate_contact(source, "top")
        block.drop(gate[0], gate[1], y + gate_y) if abs(gate[1] - y - gate_y) > 0.01 else block.via(gate[0], gate[1], top_pad=False)
        for k, strip in enumerate(source.strips):
            block.drop(source.strip_x(k), strip[1], dump_y if k % 2 else y + p_track_y["vdd"])
        x = source.active[2] + 1.2
    block.pcell("ntap1", x + 0.3, y + p_track_y["vdd"] - 0.5, **NTAP)
    block.via(x + 0.8, y + p_track_y["vdd"], top_pad=False)
    well_right = x + 2.0
    block.hwire("Metal2", y + p_track_y["vdd"], p_right, well_right - 0.5, WIRE)
    block.hwire("Metal2", y + gate_y, p_right, x, WIRE)
    track_to("pd", dump_y, straps["pd"] - 0.3, x, WIRE, "pd")
    block.box("NWell", x_array - 2.4, p_bottom - 1.0, well_right, p_top + 0.6)

    # STEERING AND ENABLE SWITCHES
    # One row a group, transmission gates to the bus and to the dump and the enable between the group's source
    # and its node, and a row for the dump's own enable. The controls leave to the right and never pass the gate
    # node, which stays on the left of the array.
    n_bottom = n_origin(-RING, 0)[1] + vss_y - WIRE / 2
    diode_y = n_bottom + 2.0
    y = diode_y + 4.3
    steer_bottom = y
    steer_top = 0.0
    link_x = switch_x - 0.35
    for g in ["d"] + GROUPS:
        enable = {"w": ENABLE[g], "l": "0.13u", "ng": 1}
        node, source = ("dump", "pd") if g == "d" else (f"n{g}", f"p{g}")
        devices = {"en": block.pcell("nmos", switch_columns[0], y, **enable),
                   "ep": block.pcell("pmos", switch_columns[5], y, **enable)}
        if g != "d":
            devices["bn"] = block.pcell("nmos", switch_columns[1], y, **STEER_N)
            devices["dn"] = block.pcell("nmos", switch_columns[2], y, **STEER_N)
            devices["bp"] = block.pcell("pmos", switch_columns[3], y, **STEER_P)
            devices["dp"] = block.pcell("pmos", switch_columns[4], y, **STEER_P)
        n_y, bus_y, dump_y, p_y = (y - 0.55 - WIRE_PITCH * k for k in range(4))
        for device in devices.values():
            block.drop(device.strip_x(0), device.strip(0)[1] + 0.05, n_y)
        for name, level in (("bn", bus_y), ("bp", bus_y), ("dn", dump_y), ("dp", dump_y), ("en", p_y), ("ep", p_y)):
            if name in devices:
                block.drop(devices[name].strip_x(1), devices[name].strip(1)[1] + 0.05, level)

        # Metal4 to the straps, since the array's own Metal2 tracks reach the same place
        if g == "d":
            track_to("dump", n_y, devices["en"].strip_x(0) - 0.3, straps["dump"] + 0.3, WIRE, "dump")
        else:
            block.hwire("Metal2", n_y, link_x - 0.2, devices["ep"].strip_x(0) + 0.3, WIRE)
            block.via(link_x, n_y, "Metal2", "Metal4", bottom_pad=False)
            block.hwire("Metal4", n_y, straps[node] - 0.2, link_x + 0.2, WIRE)
            block.via(straps[node], n_y, "Metal3", "Metal4", top_pad=False)
            reach[node].append(n_y)
            track_to("bus", bus_y, devices["bn"].strip_x(1) - 0.3, straps["bus"] + 0.3, WIRE, "bus")
            track_to("dump", dump_y, devices["dn"].strip_x(1) - 0.3, straps["dump"] + 0.3, WIRE, "dump")
        block.hwire("Metal2", p_y, link_x - 0.2, devices["ep"].strip_x(1) + 0.3, WIRE)
        block.via(link_x, p_y, "Metal2", "Metal4", bottom_pad=False)
        block.hwire("Metal4", p_y, straps[source] - 0.2, link_x + 0.2, WIRE)
        block.via(straps[source], p_y, "Metal3", "Metal4", top_pad=False)
        reach[source].append(p_y)

        # controls
        pads = {name: block.gate_contact(device, "top") for name, device in devices.items()}
        level = max(pad[1] for pad in pads.values())
        wiring = [("bn", f"s{g}"), ("dp", f"s{g}"), ("dn", f"s{g}b"), ("bp", f"s{g}b"), ("en", "men"), ("ep", "menb")]
        levels = {}
        for name, net in wiring:
            if name in pads:
                if net not in levels:
                    level += WIRE_PITCH
                    levels[net] = level
                block.drop(pads[name][0], pads[name][1], levels[net])
        for net, level in levels.items():
            if net in ("men", "menb"):
                track_to(net, level, pads["en"][0] - 0.3, straps[net] + 0.3, WIRE, net)
            else:
                block.hwire("Metal2", level, switch_columns[1], control_end, WIRE)
                block.label("Metal2", control_end - 0.2, level, net)
        tap_y = y + 0.5
        block.pcell("ntap1", straps["vdd"] - 0.5, tap_y - 0.5, **NTAP)
        block.via(straps["vdd"], tap_y, "Metal1", "Metal3")
        reach["vdd"].append(tap_y)
        steer_top = level
        y = level + WIRE / 2 + 0.35 + 3 * WIRE_PITCH + 0.55 + WIRE / 2
    block.box("NWell", well_x, steer_bottom - 1.2, straps["vdd"] + 0.8, steer_top - 0.8)

    # DUMP DIODES
    x = switch_columns[0]
    vss_y_diode, dump_y = diode_y - 0.55, diode_y - 0.55 - WIRE_PITCH
    for _ in range(DUMP_DIODES):
        diode = block.pcell("nmos", x, diode_y, **DUMP_DIODE)
        gate = block.gate_contact(diode, "top")
        block.vwire("Metal1", diode.strip_x(1), diode.strip(1)[3] - 0.1, gate[1] + 0.16, 0.16)
        block.hwire("Metal1", gate[1], gate[0], diode.strip_x(1) + 0.08, 0.32)
        block.drop(diode.strip_x(0), diode_y, vss_y_diode)
        block.drop(diode.strip_x(1), diode_y, dump_y)
        x = diode.active[2] + 0.8
    track_to("vss", vss_y_diode, straps["vss_right"] - 0.3, x, WIRE, "vss_right")
    track_to("dump", dump_y, switch_columns[0], straps["dump"] + 0.3, WIRE, "dump")

    # BIAS BRANCH
    # The nMOS mirror sits on the dump diodes' vss track, the pMOS diodes and feeds on a free stretch of the second
    # pMOS row, and the resistor stands outside the well on the right, from vnm at the bottom to vcm at the top.
    # vnm2 comes down beside the resistor in Metal3 and runs under the nMOS row to its diode.
    x = straps["menb"] + 1.5
    bias_n = []
    for k, _ in enumerate(BIAS_N_ROW):
        device = block.pcell("nmos", x, diode_y, **BIAS_N)
        bias_n.append(device)
        x = device.active[2] + 0.9
        if k == 4:
            # a substrate tap mid-row, so no device is 20 um from one (LU.b)
            block.pcell("ptap1", x, vss_y_diode - 0.39, **PTAP)
            block.via(x + 0.39, vss_y_diode, top_pad=False)
            x += PTAP_SIZE + 0.9
    block.hwire("Metal2", vss_y_diode, straps["vss_right"], x + 0.8, WIRE)
    block.pcell("ptap1", x + 0.2, vss_y_diode - 0.39, **PTAP)
    block.via(x + 0.59, vss_y_diode, top_pad=False)
    vbm_y = n_bottom - 0.4
    vnm2_low_y = vbm_y - WIRE_PITCH
    pads = [block.gate_contact(device, "top") for device in bias_n]
    vnm_y = pads[0][1]
    for role, device, pad in zip(BIAS_N_ROW, bias_n, pads):
        block.drop(device.strip_x(0), device.strip(0)[1] + 0.05, vss_y_diode)
        block.via(pad[0], pad[1], top_pad=False)
        if role == "vbm_sink":
            block.drop(device.strip_x(1), device.strip(1)[1] + 0.05, vbm_y)
        else:
            block.vwire("Metal1", device.strip_x(1), device.strip(1)[3] - 0.1, pad[1] + 0.16, 0.16)
            block.hwire("Metal1", pad[1], pad[0], device.strip_x(1) + 0.08, 0.32)
    sinks = [k for k, role in enumerate(BIAS_N_ROW) if role == "vbm_sink"]
    vnm_diodes = [k for k, role in enumerate(BIAS_N_ROW) if role == "vnm_diode"]
    track_to("vbm", vbm_y, straps["vbm"] - 0.3, bias_n[sinks[-1]].strip_x(1) + 0.3, WIRE, "vbm")
    block.hwire("Metal2", vnm_y, pads[0][0] - 0.3, pads[sinks[-1]][0] + 0.3, WIRE)
    vnm2_diode = bias_n[BIAS_N_ROW.index("vnm2_diode")]
    block.drop(vnm2_diode.strip_x(1), vnm2_diode.strip(1)[1] + 0.05, vnm2_low_y)
    bias_right = straps["vdd"] + 1.0 + len(BIAS_P_ROW) * (block.outline("pmos", **BIAS_P)[2] + 1.0) + 2 * 2.0
    resistor_x = max(x, bias_right) + 3.0
    resistor = block.pcell("rhigh", resistor_x, diode_y - 1.0, **BIAS_RES)
    bottom, top = sorted(resistor.strips, key=lambda box: box[1])
    centre = lambda box: ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    block.drop(centre(bottom)[0], centre(bottom)[1], vnm_y)
    block.hwire("Metal2", vnm_y, pads[vnm_diodes[0]][0] - 0.3, centre(bottom)[0] + 0.3, WIRE)
    vnm2_x = resistor_x - 1.5
    block.hwire("Metal2", vnm2_low_y, vnm2_diode.strip_x(1) - 0.3, vnm2_x + 0.2, WIRE)
    block.via(vnm2_x, vnm2_low_y, "Metal2", "Metal3", bottom_pad=False)

    row_y = p_origin(2, 0)[1]
    x = straps["vdd"] + 1.0
    bias_p = []
    for k, _ in enumerate(BIAS_P_ROW):
        device = block.pcell("pmos", x, row_y, **BIAS_P)
        bias_p.append(device)
        x = device.active[2] + 1.0
        if k in (3, len(BIAS_P_ROW) - 1):
            # well taps after the vbm diodes and at the row's end, so no device is 20 um from one (LU.a)
            block.pcell("ntap1", x, row_y + p_track_y["vdd"] - 0.5, **NTAP)
            block.via(x + 0.5, row_y + p_track_y["vdd"], top_pad=False)
            x += 1.0 + 1.0
    block.hwire("Metal2", row_y + p_track_y["vdd"], straps["vdd"], x, WIRE)
    block.box("NWell", well_right - 1.0, row_y + p_track_y["vdd"] - 1.0, x + 0.5, row_y + gate_y + 0.8)
    pads = [block.gate_contact(device, "top") for device in bias_p]
    vcm_y = row_y + p_track_y["pw"]
    vnm2_y = row_y + p_track_y["ph"]
    for role, device, pad in zip(BIAS_P_ROW, bias_p, pads):
        block.drop(device.strip_x(0), row_y, row_y + p_track_y["vdd"])
        block.via(pad[0], pad[1], top_pad=False)
        if role == "vbm_diode":
            block.vwire("Metal1", device.strip_x(1), device.strip(1)[3] - 0.1, pad[1] + 0.16, 0.16)
            block.hwire("Metal1", pad[1], pad[0], device.strip_x(1) + 0.08, 0.32)
        elif role == "vcm_feed":
            block.drop(device.strip_x(1), row_y, vcm_y)
        else:
            block.drop(device.strip_x(1), row_y, vnm2_y)
    diodes = [k for k, role in enumerate(BIAS_P_ROW) if role == "vbm_diode"]
    feeds = [k for k, role in enumerate(BIAS_P_ROW) if role == "vcm_feed"]
    block.hwire("Metal2", row_y + gate_y, p_right, pads[diodes[-1]][0] + 0.3, WIRE)
    block.hwire("Metal2", row_y + gate_y, pads[feeds[0]][0] - 0.3, x + 1.0, WIRE)
    block.label("Metal2", x + 0.8, row_y + gate_y, "vbp")
    first_feed = bias_p[feeds[0]]
    top_x, top_y = centre(top)
    block.hwire("Metal2", vcm_y, first_feed.strip_x(1) - 0.3, top_x + 0.2, TRACK)
    block.via(top_x, top_y)
    block.vwire("Metal2", top_x, min(top_y, vcm_y) - 0.2, max(top_y, vcm_y) + 0.15, WIRE)
    link_x = first_feed.strip_x(1) + 1.0
    block.via(link_x, vcm_y, "Metal2", "Metal4", bottom_pad=False)
    block.hwire("Metal4", vcm_y, straps["vcm"] - 0.2, link_x + 0.2, WIRE)
    block.via(straps["vcm"], vcm_y, "Metal3", "Metal4", top_pad=False)
    reach["vcm"].append(vcm_y)
    vnm2_feed = bias_p[BIAS_P_ROW.index("vnm2_feed")]
    block.hwire("Metal2", vnm2_y, vnm2_feed.strip_x(1) - 0.3, vnm2_x + 0.2, TRACK)
    block.via(vnm2_x, vnm2_y, "Metal2", "Metal3", bottom_pad=False)
    block.vwire("Metal3", vnm2_x, vnm2_low_y - 0.2, vnm2_y + 0.2, WIRE)

    # GATE SWITCH, DUMMIES, PRESET AND CAPACITOR
    # The gate switch sits under the left end of the array, next to the gm strap, so the held gate never runs
    # beside a control. The capacitor's bottom plate (vss) lies between gm and everything above.
    # Each row holds the switch, the half-size dummy and the preset, so gm is one stretch of Metal2 from the strap
    # to the preset. The bus leaves the switch to the left and nw leaves the preset to the right, each from the end
    # of the gm wire, because an nw wire drawn beside gm gave 1.45 fF.
    land_y = n_bottom - 2.2
    switch_p_y = land_y - 3.5
    switch_n_y = switch_p_y - 2.8
    bus_strap_y = switch_n_y - 3.4
    vdd_strap_y = bus_strap_y - BUS / 2 - 1.0
    gate_bus_x = straps["vss_inner"] + 0.8
    x0 = gate_bus_x + 0.9
    columns = [x0, x0 + 1.6, x0 + 3.2]
    control_x = {"mw": x0 + 5.0, "mwb": x0 + 5.8}
    label_x = control_x["mwb"] + 0.8
    tap_x = label_x + 1.6
    tap_y = switch_p_y + 1.0
    rows = (("nmos", switch_n_y, "bottom", [(GATE_N, "mw"), (HALF_N, "mwb"), (HALF_N, "pre")]),
            ("pmos", switch_p_y, "top", [(GATE_P, "mwb"), (HALF_P, "mw"), (HALF_P, "preb")]))
    for kind, y, side, row in rows:
        devices = [block.pcell(kind, x, y, **params) for x, (params, _) in zip(columns, row)]
        switch, dummy, preset = devices
        gm_y, bus_y = y + 0.25, y + 0.8
        for x_strip in (switch.strip_x(1), dummy.strip_x(0), dummy.strip_x(1), preset.strip_x(0), preset.strip_x(1)):
            block.via(x_strip, gm_y, top_pad=False)
        block.hwire("Metal2", gm_y, straps["gm"] - 0.2, preset.strip_x(0) + 0.145, 0.26)
        block.via(straps["gm"], gm_y, "Metal2", "Metal3", bottom_pad=False)
        reach["gm"].append(gm_y)
        track_to("nw", gm_y, preset.strip_x(1) - 0.145, straps["nw"] + 0.3, 0.26, "nw")
        block.via(switch.strip_x(0), bus_y, top_pad=False)
        block.hwire("Metal2", bus_y, gate_bus_x - 0.2, switch.strip_x(0) + 0.145, 0.26)
        block.via(gate_bus_x, bus_y, "Metal2", "Metal3", bottom_pad=False)

        # controls
        step = -WIRE_PITCH if side == "bottom" else WIRE_PITCH
        pads = [block.gate_contact(device, side) for device in devices]
        edge = min(pad[1] for pad in pads) if side == "bottom" else max(pad[1] for pad in pads)
        for k, (pad, (_, net)) in enumerate(zip(reversed(pads), reversed(row))):
            level = edge + step * (k + 1)
            block.drop(pad[0], pad[1], level)
            if net in control_x:
                block.hwire("Metal2", level, pad[0] - 0.3, control_x[net] + 0.3, WIRE)
                block.via(control_x[net], level, "Metal2", "Metal3", bottom_pad=False)
                reach.setdefault(net, []).append(level)
            else:
                block.hwire("Metal2", level, pad[0] - 0.3, label_x, WIRE)
                block.label("Metal2", label_x - 0.2, level, net)
    straps.update(control_x)

    block.pcell("ntap1", tap_x - 0.5, tap_y - 0.5, **NTAP)
    block.box("NWell", x0 - 0.6, switch_p_y - 1.0, tap_x + 1.0, switch_p_y + 1.9)
    block.via(tap_x, tap_y, "Metal1", "Metal4")
    block.vwire("Metal4", tap_x, vdd_strap_y, tap_y, 0.4)
    block.hwire("Metal4", vdd_strap_y, tap_x - 0.2, straps["vdd"] + 0.2, 0.4)
    vdd_low = min(reach["vdd"])
    block.vwire("Metal4", straps["vdd"], vdd_strap_y - 0.2, vdd_low, 0.4)
    block.via(straps["vdd"], vdd_low, "Metal3", "Metal4")
    # The bus reaches the gate switch along the bottom edge, under nothing, rather than across the array where
    # it would run over gm. This costs about 45 um of its wide strap, a few fF.
    block.vwire("Metal3", gate_bus_x, bus_strap_y, switch_p_y + 1.0, 0.4)
    block.hwire("Metal3", bus_strap_y, gate_bus_x - 0.2, straps["bus"] + BUS / 2, BUS)
    reach["bus"].append(bus_strap_y)

    cap_x = straps["vss_outer"] + 0.1
    cap_y = n_bottom + 1.0
    block.pcell("cmim", cap_x, cap_y, **CAP)
    block.box("TopMetal1", straps["gm"] - 0.82, land_y - 0.82, straps["gm"] + 0.82, cap_y + 2.0)
    block.via(straps["gm"], land_y, "Metal3", "TopMetal1")
    reach["gm"].append(land_y)
    plate_y = cap_y + 10.0
    block.via(straps["vss_outer"], plate_y, "Metal3", "Metal5", top_pad=False)

    # STRAPS AND PORTS
    for name, ys in reach.items():
        if ys:
            width = BUS if name == "bus" else STRAP
            block.vwire("Metal3", straps[name], min(ys) - 0.3, max(ys) + 0.3, width)
    for net, strap in (("vdd", "vdd"), ("vss", "vss_outer"), ("bus", "bus"), ("mw", "mw"), ("mwb", "mwb"),
                       ("men", "men"), ("menb", "menb")):
        block.label("Metal3", straps[strap], (min(reach[strap]) + max(reach[strap])) / 2, net)

    block.write(path)


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
main(os.environ.get("GDS", os.path.join(ROOT, "build", "gds", "ape_mult.gds")))
