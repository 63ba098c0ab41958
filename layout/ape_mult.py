import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

# DEVICES
UNIT_N = {"w": "0.15u", "l": "2u", "ng": 1}         # MN0..MN14
CASCODE = {"w": "4u", "l": "2u", "ng": 1}           # MC0..MC14
UNIT_P = {"w": "1u", "l": "4u", "ng": 1}            # MP0..MP14
STEER_N = {"w": "0.5u", "l": "0.13u", "ng": 1}      # MBN, MDN of each group
STEER_P = {"w": "1u", "l": "0.13u", "ng": 1}        # MBP, MDP of each group
GATE_N = {"w": "0.15u", "l": "0.13u", "ng": 1}      # MGN
GATE_P = {"w": "0.15u", "l": "0.13u", "ng": 1}      # MGP
DUMP_SOURCE = {"w": "4u", "l": "2u", "ng": 4}       # MDJ1, MDJ2
DUMP_SOURCES = 2
DUMP_DIODE = {"w": "1u", "l": "1u", "ng": 1}        # MDD1, MDD2
DUMP_DIODES = 2
CAP = {"w": "20u", "l": "20u"}                      # CM
PTAP = {"w": "0.78u", "l": "0.78u"}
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
SWITCH_ROW = 5.0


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
    vcn_y = max(cascode_dy + block.outline("nmos", "GatPoly", **CASCODE)[3] + contact, track_y[group_tracks[-1]] + 0.6)
    gm_y = block.outline("nmos", "GatPoly", **UNIT_N)[1] - contact
    vss_y = gm_y - WIRE_PITCH
    n_pitch_y = (vcn_y + WIRE / 2) - (vss_y - WIRE / 2) + ROW_GAP
    vbp_y = block.outline("pmos", "GatPoly", **UNIT_P)[3] + contact
    p_tracks = [f"n{g}" for g in GROUPS] + ["vdd"]
    p_track_y = {name: -0.55 - TRACK_PITCH * k for k, name in enumerate(p_tracks[:-1])}
    p_track_y["vdd"] = p_track_y[p_tracks[-2]] - WIRE_PITCH
    p_pitch_y = (vbp_y + WIRE / 2) - (p_track_y["vdd"] - WIRE / 2) + ROW_GAP

    x_array = 0.0
    n_origin = lambda r, c: (x_array + (c + RING) * n_pitch_x, (r + RING) * n_pitch_y)
    n_right = x_array + (size + 2 * RING) * n_pitch_x - N_COLUMN_GAP
    n_top = (size + 2 * RING - 1) * n_pitch_y + vcn_y
    p_base = n_top + ARRAY_GAP - p_track_y["vdd"] + 1.0
    p_origin = lambda r, c: (x_array + (c + RING) * p_pitch_x, p_base + (r + RING) * p_pitch_y)
    p_right = x_array + (size + 2 * RING) * p_pitch_x - P_COLUMN_GAP

    # VERTICAL STRAPS
    # gm is strapped on the left, between two vss straps, where no other track of the array goes
    left = {"vss_outer": x_array - 2.2, "gm": x_array - 1.4, "vss_inner": x_array - 0.6}
    right_names = [f"u{g}" for g in GROUPS] + ["vcn"] + [f"n{g}" for g in GROUPS] + ["vbp", "vss_right"]
    straps = dict(left)
    for k, name in enumerate(right_names):
        straps[name] = n_right + 2.0 + STRAP_PITCH * k
    switch_x = straps["vss_right"] + 1.2
    switch_columns = [switch_x, switch_x + 1.6, switch_x + 3.6, switch_x + 5.2]
    well_x = switch_x + 3.0
    straps["vdd"] = switch_x + 7.2
    straps["bus"] = straps["vdd"] + 0.4 + BUS / 2 + 0.6
    straps["dump"] = straps["bus"] + BUS / 2 + 0.8
    control_end = straps["dump"] + 1.5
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
                block.drop(cascode_gate[0], cascode_gate[1], y + vcn_y)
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
            track_to("vcn", y + vcn_y, core_left, straps["vcn"] + 0.3, WIRE, "vcn")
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
                block.drop(d_x, y, y + p_track_y[f"n{group}"])
            block.drop(s_x, y, y + p_track_y["vdd"])
        x0, y = p_origin(r, -RING)
        track_to("vdd", y + p_track_y["vdd"], x0 - 2.0, straps["vdd"] + 0.3, WIRE, "vdd")
        for tap_x in (x0 - 1.2, p_right + 1.2):
            block.pcell("ntap1", tap_x - 0.5, y + p_track_y["vdd"] - 0.5, **NTAP)
            block.via(tap_x, y + p_track_y["vdd"], top_pad=False)
        if 0 <= r < size:
            block.hwire("Metal2", y + vbp_y, x0, max(p_right, straps["vbp"] + 0.3), WIRE)
            strap_via("vbp", y + vbp_y)
            for g in GROUPS:
                track_to(f"n{g}", y + p_track_y[f"n{g}"], x0, max(p_right, straps[f"n{g}"] + 0.3), TRACK, f"n{g}")
    p_bottom = p_origin(-RING, 0)[1] + p_track_y["vdd"]
    p_top = p_origin(size, 0)[1] + vbp_y

    # DUMP SOURCES, beside the first pMOS row on its vbp and vdd tracks
    x, y = p_origin(0, 0)
    x = p_right + 3.0
    dump_y = y + p_track_y["vdd"] - WIRE_PITCH
    for _ in range(DUMP_SOURCES):
        source = block.pcell("pmos", x, y, **DUMP_SOURCE)
        gate = block.gate_contact(source, "top")
        block.drop(gate[0], gate[1], y + vbp_y) if abs(gate[1] - y - vbp_y) > 0.01 else block.via(gate[0], gate[1], top_pad=False)
        for k, strip in enumerate(source.strips):
            block.drop(source.strip_x(k), strip[1], dump_y if k % 2 else y + p_track_y["vdd"])
        x = source.active[2] + 1.2
    block.pcell("ntap1", x + 0.3, y + p_track_y["vdd"] - 0.5, **NTAP)
    block.via(x + 0.8, y + p_track_y["vdd"], top_pad=False)
    well_right = x + 2.0
    block.hwire("Metal2", y + p_track_y["vdd"], p_right, well_right - 0.5, WIRE)
    block.hwire("Metal2", y + vbp_y, p_right, x, WIRE)
    track_to("dump", dump_y, p_right + 2.8, max(x, straps["dump"] + 0.3), WIRE, "dump")
    block.box("NWell", x_array - 2.4, p_bottom - 1.0, well_right, p_top + 0.6)

    # STEERING SWITCHES
    # One row a group, transmission gates to the bus and to the dump. The controls leave to the right and never
    # pass the gate node, which stays on the left of the array.
    n_bottom = n_origin(-RING, 0)[1] + vss_y - WIRE / 2
    diode_y = n_bottom + 2.0
    first_row = diode_y + SWITCH_ROW
    steer_top = 0.0
    for i, g in enumerate(GROUPS):
        y = first_row + i * SWITCH_ROW
        bus_n = block.pcell("nmos", switch_columns[0], y, **STEER_N)
        dump_n = block.pcell("nmos", switch_columns[1], y, **STEER_N)
        bus_p = block.pcell("pmos", switch_columns[2], y, **STEER_P)
        dump_p = block.pcell("pmos", switch_columns[3], y, **STEER_P)
        n_y, bus_y, dump_y = y - 0.55, y - 0.55 - WIRE_PITCH, y - 0.55 - 2 * WIRE_PITCH
        for device in (bus_n, dump_n, bus_p, dump_p):
            block.drop(device.strip_x(0), y, n_y)
        for device in (bus_n, bus_p):
            block.drop(device.strip_x(1), y, bus_y)
        for device in (dump_n, dump_p):
            block.drop(device.strip_x(1), y, dump_y)
        # Metal4 to the straps, since the array's own Metal2 tracks reach the same place
        link_x = switch_x - 0.35
        block.hwire("Metal2", n_y, link_x - 0.2, dump_p.strip_x(0) + 0.3, WIRE)
        block.via(link_x, n_y, "Metal2", "Metal4", bottom_pad=False)
        block.hwire("Metal4", n_y, straps[f"n{g}"] - 0.2, link_x + 0.2, WIRE)
        block.via(straps[f"n{g}"], n_y, "Metal3", "Metal4", top_pad=False)
        reach[f"n{g}"].append(n_y)
        track_to("bus", bus_y, bus_n.strip_x(1) - 0.3, straps["bus"] + 0.3, WIRE, "bus")
        track_to("dump", dump_y, dump_n.strip_x(1) - 0.3, straps["dump"] + 0.3, WIRE, "dump")
        pads = {name: block.gate_contact(device, "top") for name, device in
                (("bn", bus_n), ("dn", dump_n), ("bp", bus_p), ("dp", dump_p))}
        select_y = max(pad[1] for pad in pads.values()) + WIRE_PITCH
        inverse_y = select_y + WIRE_PITCH
        for name, level in (("bn", select_y), ("dp", select_y), ("dn", inverse_y), ("bp", inverse_y)):
            block.drop(pads[name][0], pads[name][1], level)
        for net, level in ((f"s{g}", select_y), (f"s{g}b", inverse_y)):
            block.hwire("Metal2", level, switch_columns[0], control_end, WIRE)
            block.label("Metal2", control_end - 0.2, level, net)
        tap_y = y + 0.5
        block.pcell("ntap1", straps["vdd"] - 0.5, tap_y - 0.5, **NTAP)
        block.via(straps["vdd"], tap_y, "Metal1", "Metal3")
        reach["vdd"].append(tap_y)
        steer_top = inverse_y
    block.box("NWell", well_x, first_row - 1.2, straps["vdd"] + 0.8, steer_top - 0.8)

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

    # GATE SWITCH AND CAPACITOR
    # The gate switch sits under the left end of the array, next to the gm strap, so the held gate never runs
    # beside a control or the bus. The capacitor's bottom plate (vss) lies between gm and everything above.
    land_y = n_bottom - 2.2
    n_switch = block.outline("nmos", **GATE_N)
    p_switch = block.outline("pmos", **GATE_P)
    switch_p_y = land_y - 2.5 - p_switch[3]
    switch_n_y = switch_p_y - 1.7 - n_switch[3]
    bus_strap_y = switch_n_y - 1.8
    vdd_strap_y = bus_strap_y - BUS / 2 - 1.0
    x = straps["vss_inner"] + 0.7
    gate_bus_x = x + max(n_switch[2], p_switch[2]) + 1.0
    tap_x = gate_bus_x + 1.6
    tap_y = switch_p_y + p_switch[3] / 2
    for kind, params, y, side, net in (("nmos", GATE_N, switch_n_y, "bottom", "mw"),
                                       ("pmos", GATE_P, switch_p_y, "top", "mwb")):
        device = block.pcell(kind, x, y, **params)
        middle = (device.strip(0)[1] + device.strip(0)[3]) / 2
        block.via(device.strip_x(0), middle, top_pad=False)
        block.hwire("Metal2", middle, straps["gm"] - 0.2, device.strip_x(0) + 0.145, 0.26)
        block.via(straps["gm"], middle, "Metal2", "Metal3", bottom_pad=False)
        block.via(device.strip_x(1), middle, top_pad=False)
        block.hwire("Metal2", middle, device.strip_x(1) - 0.145, gate_bus_x + 0.2, 0.26)
        block.via(gate_bus_x, middle, "Metal2", "Metal3", bottom_pad=False)
        pad = block.gate_contact(device, side)
        block.via(pad[0], pad[1])
        end = pad[1] - 0.9 if side == "bottom" else pad[1] + 0.9
        block.vwire("Metal2", pad[0], min(pad[1], end), max(pad[1], end), 0.3)
        block.label("Metal2", pad[0], end, net)
    reach["gm"].append(switch_n_y)
    block.pcell("ntap1", tap_x - 0.5, tap_y - 0.5, **NTAP)
    block.box("NWell", x - 0.6, switch_p_y - 1.0, tap_x + 1.0, switch_p_y + p_switch[3] + 0.9)
    block.via(tap_x, tap_y, "Metal1", "Metal4")
    block.vwire("Metal4", tap_x, vdd_strap_y, tap_y, 0.4)
    block.hwire("Metal4", vdd_strap_y, tap_x - 0.2, straps["vdd"] + 0.2, 0.4)
    vdd_low = min(reach["vdd"])
    block.vwire("Metal4", straps["vdd"], vdd_strap_y - 0.2, vdd_low, 0.4)
    block.via(straps["vdd"], vdd_low, "Metal3", "Metal4")
    # The bus reaches the gate switch along the bottom edge, under nothing, rather than across the array where
    # it would run over gm. This costs about 45 um of its wide strap, a few fF.
    block.vwire("Metal3", gate_bus_x, bus_strap_y, switch_p_y + p_switch[3], 0.4)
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
    for net, strap in (("vdd", "vdd"), ("vss", "vss_outer"), ("bus", "bus"), ("vbp", "vbp"), ("vcn", "vcn")):
        block.label("Metal3", straps[strap], (min(reach[strap]) + max(reach[strap])) / 2, net)

    block.write(path)


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
main(os.environ.get("GDS", os.path.join(ROOT, "build", "gds", "ape_mult.gds")))
