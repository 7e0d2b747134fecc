#!/usr/bin/env python3
import os
import subprocess
import sys

import klayout.db as db

# SWITCHES, LEFT HALF, FROM THE AMPLIFIER OUTWARD
# name, a, b, en, enb, wn, wp, lvt. The right half is the mirror image.
SWITCHES = [
    ("xro", "vocp", "vocn", "ro", "rob", 1, 1, True),  # the one unpaired switch, on the left only
    ("xfpo", "fpm", "gn", "ro", "rob", 0.5, 0.5, False),
    ("xfpc", "fpm", "gn", "mub", "mu", 0.5, 0.5, False),
    ("xfpg", "fp", "fpm", "p1", "p1b", 0.5, 0.5, False),
    ("xfpr", "fp", "vrefn", "p2", "p2b", 0.5, 0.5, False),
    ("xfpu", "fp", "vrefn", "mu", "mub", 0.5, 0.5, False),
    ("xcpx", "cp", "vocn", "cx", "cxb", 1, 1, True),
    ("xcpd", "cp", "vocp", "cd", "cdb", 1, 1, True),
    ("xcpv", "cp", "vcm", "cv", "cvb", 1, 1, True),
    ("xbpl", "bp", "vrefn", "dlo", "dlob", 3, 6, False),
    ("xbph", "bp", "vrefp", "dhi", "dhib", 3, 6, False),
    ("xs3p", "tp", "busp", "s3", "s3b", 4, 4, False),
    ("xs4p", "tp", "xp", "s45", "s45b", 8, 8, False),
    ("xs5p", "calp", "xp", "s45", "s45b", 8, 8, False),
    ("xs6p", "xp", "vrefn", "s6", "s6b", 1, 1, False),
    ("xs7p", "xp", "sp", "s7", "s7b", 1, 1, False),
    ("xshp", "hp", "sp", "p2", "p2b", 1, 1, False),
    ("xshup", "hp", "sp", "mu", "mub", 1, 1, False),
]

# OTA_CAL, LEFT HALF FROM THE AXIS OUTWARD, THEN THE BIAS DEVICES OF EACH SIDE
# name, model, w per finger, l, fingers, a, gate, b, body. Strips alternate a b a.
PLVT, NFET = "pfet_01v8_lvt", "nfet_01v8"
PAIR_UNIT = (PLVT, 5, 0.5, 2)  # four units a side give the 40/0.5 um pair
PAIR_ORDER = "ABBAABBA"  # common centroid, with a dummy unit at each end
OTA_P = [
    ("xmt", PLVT, 6, 1, 2, "vdd", "ib", "tail", "vdd"),  # half of the 24/1 um tail
    ("xmpc2", PLVT, 2, 0.5, 2, "srcp", "vcp", "vocp", "vdd"),
    ("xmp2", PLVT, 2, 1, 2, "vdd", "ib", "srcp", "vdd"),
]
OTA_P_BIAS = (
    [("xmdb", PLVT, 2, 1, 1, "vdd", "ib", "ib", "vdd"),
     ("xmpn", PLVT, 0.8, 1, 1, "vdd", "ib", "vbn", "vdd")],
    [("xmpr", PLVT, 2.3, 1, 2, "vdd", "ib", "vcn", "vdd"),
     ("xmdc", PLVT, 0.42, 2, 1, "vdd", "vcp", "vcp", "vdd")],
)
OTA_N = [
    ("xmc2", NFET, 2, 0.5, 1, "vocp", "vcn", "foldp", "vss"),
    ("xms2", NFET, 4, 1, 2, "foldp", "vbn", "vss", "vss"),
    ("xmt2a", NFET, 1, 1.5, 1, "foldp", "vocp", "vss", "vss"),
    ("xmt2b", NFET, 1, 1.5, 1, "foldp", "vocn", "vss", "vss"),
    ("xmtra", NFET, 0.5, 3, 1, "repn", "vcm", "vss", "vss"),
]
OTA_N_BIAS = (
    [("xmdn", NFET, 1, 1, 1, "vbn", "vbn", "vss", "vss"),
     ("xmcr", NFET, 2, 0.5, 1, "vcn", "vcn", "repn", "vss")],
    [("xmnc", NFET, 1, 1, 1, "vcp", "vbn", "vss", "vss"),
     ("xmsr", NFET, 2.5, 1, 1, "repn", "vbn", "vss", "vss")],
)

# CAPACITORS, LEFT HALF, TOP TO BOTTOM
# name, side (um), top plate, bottom plate
CAPS = [
    ("xchp", 22.2, "hp", "vocp"),
    ("xcop", 15.7, "sp", "gn"),
    ("xcfp", 9.85, "vocp", "fp"),
]

PORTS = ("tp tn bp bn cp cn busp busn calp caln vrefp vrefn vcm ib p1 p1b p2 p2b s3 s3b s45 s45b s6 s6b "
         "s7 s7b dhi dhib dlo dlob cv cvb cd cdb cx cxb ro rob mu mub vdd vss").split()
MIRROR = dict(pair.split(":") for pair in (
    "tp:tn bp:bn cp:cn busp:busn calp:caln xp:xn sp:sn hp:hn vocp:vocn gp:gn fp:fn fpm:fnm "
    "dhi:dlo dhib:dlob foldp:foldn srcp:srcn").split())
MIRROR.update({b: a for a, b in list(MIRROR.items())})
PASS_THROUGH = ["vrefp", "vrefn"]  # no amplifier pin, but joined across the axis through its channel

# PITCHES (um)
DEVICE_GAP = 0.8
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
DROP_WIDTH = 0.2
LEAD_PITCH = 0.8
CHANNEL_MARGIN = 0.8
ZONE = 1.5
INNER_LEADS = 9
OUTER_LEADS = 10
CAP_GAP = 3.0

MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4, NWELL = (
    (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (64, 20))
M3_LABEL = (70, 5)


def mirror_net(net):
    return MIRROR.get(net, net)


def mirror_device(device):
    name, model, w, l, nf, a, g, b, body = device
    return (name + "_m", model, w, l, nf, *map(mirror_net, (a, g, b, body)))


def switch_devices(switch):
    name, a, b, en, enb, wn, wp, lvt = switch
    n = (name + "_n", "nfet_01v8_lvt" if lvt else "nfet_01v8", wn, 0.15, 1, a, en, b, "vss")
    p = (name + "_p", "pfet_01v8_lvt" if lvt else "pfet_01v8", wp, 0.35 if lvt else 0.15, 1, a, enb, b, "vdd")
    return n, p


def generate(variants, folder):
    """Draw each variant once with the kit's Magic generators, left to right, and return the GDS."""
    lines = ["load devices -silent"]
    for index, (model, w, l, nf) in enumerate(variants):
        lines.append(f"box {index * 60}um 0 {index * 60}um 0")
        if model == "cap":
            lines.append(f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 v{index} w {w} l {l}")
        else:
            lines.append(f"magic::gencell sky130::sky130_fd_pr__{model} v{index} w {w} l {l} nf {nf}")
    lines += ["gds write devices.gds", "quit -noprompt"]
    with open(os.path.join(folder, "devices.tcl"), "w") as file:
        file.write("\n".join(lines) + "\n")
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return os.path.join(folder, "devices.gds")


class Drawing:
    def __init__(self, devices_gds):
        self.layout = db.Layout()
        self.layout.read(devices_gds)
        self.generated = self.layout.top_cell()
        self.top = self.layout.create_cell("element")
        self.cells = [i.cell for i in sorted(self.generated.each_inst(), key=lambda i: i.bbox().left)]
        self.m4_wires = []  # (box, net), so that leads can be placed around each other

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)
        return shape

    def square(self, layer, x, y, wx, wy=None):
        wy = wx if wy is None else wy
        return self.box(layer, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return [p.bbox().to_dtype(self.layout.dbu) for p in region.each()]

    def via1(self, x, y, gate=False):
        self.square(VIA1, x, y, 0.15)
        self.square(M1, x, y, *((0.32, 0.26) if gate else (0.26, 0.32)))
        self.square(M2, x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.square(M2, x, y, 0.28, 0.37)
        self.square(M3, x, y, 0.4, TRACK_WIDTH)

    def via3(self, x, y, net):
        self.square(VIA3, x, y, 0.2)
        self.square(M3, x, y, 0.4, TRACK_WIDTH)
        self.m4(net, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def m4(self, net, x1, y1, x2, y2):
        self.m4_wires.append((self.box(M4, x1, y1, x2, y2), net))

    def m4_free(self, boxes, net):
        return all(other == net or not box.enlarged(0.399, 0.399).overlaps(used)
                   for box in boxes for used, other in self.m4_wires)


class Row:
    """Transistors in a line, strips dropped to one channel and gates to another."""

    def __init__(self, kind):
        self.kind = kind
        self.items = []  # x, device, mirrored


class Channel:
    def __init__(self, split=False, extra=()):
        self.split = split  # separate left and right halves, mirrored track for track
        self.extra = list(extra)
        self.pins = []  # x, y, net
        self.tracks = {}  # net -> y; on a split channel the right half carries the mirrored net

    def y(self, net, x):
        return self.tracks[mirror_net(net) if self.split and x > 0 else net]


def device_geometry(drawing, cell):
    """Strips, top gate pads and tap ring of a generated transistor, in its own coordinates."""
    diff = drawing.shapes(cell, (65, 20))[0]
    ring = db.DBox()
    for box in drawing.shapes(cell, (65, 44)):
        ring += box
    strips, pads = [], []
    for box in drawing.shapes(cell, M1):
        if diff.bottom - 0.01 < box.center().y < diff.top + 0.01:
            strips.append(box)
        elif box.center().y > diff.top:
            pads.append(box)
    return sorted(strips, key=lambda b: b.left), pads, ring


def build(folder):
    # VARIANTS
    dummy = ("dummy",) + PAIR_UNIT + ("vdd", "vdd", "vdd", "vdd")
    pair = [dummy] + [(("xm2",) + PAIR_UNIT + ("tail", "gn", "foldp", "vdd")) if side == "A" else
                      (("xm1",) + PAIR_UNIT + ("tail", "gp", "foldn", "vdd")) for side in PAIR_ORDER] + [dummy]
    switches = [switch_devices(s) for s in SWITCHES]
    devices = [d for s in switches for d in s] + pair + OTA_P + OTA_N
    devices += [d for side in OTA_P_BIAS + OTA_N_BIAS for d in side]
    variants = sorted({d[1:5] for d in devices}) + [("cap", c[1], c[1], 1) for c in CAPS]
    drawing = Drawing(generate(variants, folder))
    cell_of = dict(zip(variants, drawing.cells))
    geometry = {v: device_geometry(drawing, cell_of[v]) for v in variants if v[0] != "cap"}

    def width(device):
        return cell_of[device[1:5]].dbbox().width()

    def height(device):
        return cell_of[device[1:5]].dbbox().height()

    # AMPLIFIER ROWS
    ota_p, ota_n = Row("p"), Row("n")
    unit = width(dummy) + DEVICE_GAP
    for index, device in enumerate(pair):
        ota_p.items.append(((index - (len(pair) - 1) / 2) * unit, device, index >= len(pair) / 2))

    def place_sides(row, left, bias, start):
        end = start
        for side, extra in ((-1, bias[0]), (1, bias[1])):
            x = start
            for device in [d if side < 0 else mirror_device(d) for d in left] + extra:
                x += width(device) / 2
                row.items.append((side * x, device, side > 0))
                x += width(device) / 2 + DEVICE_GAP
            end = max(end, x)
        return end

    ota_half = max(place_sides(ota_p, OTA_P, OTA_P_BIAS, len(pair) / 2 * unit),
                   place_sides(ota_n, OTA_N, OTA_N_BIAS, DEVICE_GAP))

    # SWITCH ROWS
    tg_n, tg_p = Row("n"), Row("p")
    tg_start = ota_half + ZONE + INNER_LEADS * LEAD_PITCH + ZONE
    x = tg_start
    for index, (n, p) in enumerate(switches):
        pitch = max(width(n), width(p), 2.2) + DEVICE_GAP
        for row, device in ((tg_n, n), (tg_p, p)):
            row.items.append((-(x + pitch / 2), device, False))
            if index:
                row.items.append((x + pitch / 2, mirror_device(device), True))
        x += pitch
    tg_end = x

    # CHANNELS AND VERTICAL STACK
    tg_gate_n, tg_sd, tg_gate_p = Channel(), Channel(split=True), Channel()
    ota_gate_n, ota_sd_n, ota_sd_p, ota_gate_p = Channel(), Channel(), Channel(extra=PASS_THROUGH), Channel()
    rows = {tg_n: (tg_sd, tg_gate_n), tg_p: (tg_sd, tg_gate_p), ota_p: (ota_sd_p, ota_gate_p),
            ota_n: (ota_sd_n, ota_gate_n)}

    def row_height(row):
        return max(height(d) for _, d, _ in row.items)

    def channel_height(channel, *sources):
        nets = set(channel.extra)
        for row, gate in sources:
            for x, (_, _, _, _, _, a, g, b, body), _ in row.items:
                if not channel.split or x < 0:
                    nets |= {g} if gate else {a, b, body}
        return len(nets) * TRACK_PITCH + 2 * CHANNEL_MARGIN

    stack_ota = [("ota_gate_n", channel_height(ota_gate_n, (ota_n, True))), ("ota_n", row_height(ota_n)),
                 ("ota_sd_n", channel_height(ota_sd_n, (ota_n, False))),
                 ("ota_sd_p", channel_height(ota_sd_p, (ota_p, False))), ("ota_p", row_height(ota_p)),
                 ("ota_gate_p", channel_height(ota_gate_p, (ota_p, True)))]
    # the switch rows hug their strip channel, so the held nodes have short drops, and the
    # height that the amplifier needs is taken up by the gate drops instead
    sd_height = channel_height(tg_sd, (tg_n, False), (tg_p, False))
    slack = max(0, sum(h for _, h in stack_ota) + 2 * ZONE - row_height(tg_p) - sd_height - row_height(tg_n)) / 2
    stack_tg = [("tg_gate_p", channel_height(tg_gate_p, (tg_p, True))), ("slack_p", slack),
                ("tg_p", row_height(tg_p)), ("tg_sd", sd_height), ("tg_n", row_height(tg_n)), ("slack_n", slack),
                ("tg_gate_n", channel_height(tg_gate_n, (tg_n, True)))]
    span = {}
    for stack, y in ((stack_tg, 0), (stack_ota, None)):
        y = span["tg_gate_p"][1] + ZONE if y is None else y
        for name, h in stack:
            span[name] = (y, y + h)
            y += h
    total_height = span["tg_gate_n"][1]
    channels = {tg_gate_p: "tg_gate_p", tg_sd: "tg_sd", tg_gate_n: "tg_gate_n", ota_gate_n: "ota_gate_n",
                ota_sd_n: "ota_sd_n", ota_sd_p: "ota_sd_p", ota_gate_p: "ota_gate_p"}
    sd_edge = {tg_p: span["tg_p"][1], tg_n: span["tg_n"][0], ota_n: span["ota_n"][1], ota_p: span["ota_p"][0]}

    # TRANSISTORS
    for row, (sd_channel, gate_channel) in rows.items():
        edge = sd_edge[row]
        up = row in (tg_p, ota_n)  # strips rise to a channel above, gates drop
        for x, device, mirrored in row.items:
            name, model, w, l, nf, a, g, b, body = device
            cell = cell_of[(model, w, l, nf)]
            strips, pads, ring = geometry[(model, w, l, nf)]
            box = cell.dbbox()
            rotation = {(False, False): db.DTrans.R0, (False, True): db.DTrans.M90,
                        (True, False): db.DTrans.M0, (True, True): db.DTrans.R180}[(up, mirrored)]
            trans = db.DTrans(rotation, db.DVector(x, edge + box.bottom if up else edge - box.bottom))
            drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))

            def at(px, py):
                point = trans * db.DPoint(px, py)
                return point.x, point.y

            for index, strip in enumerate(strips):
                sx, sy = at(strip.center().x, strip.bottom + 0.16)
                drawing.via1(sx, sy)
                sd_channel.pins.append((sx, sy, a if index % 2 == 0 else b))

            # the generated gate pads are under the minimum area, so both rows of them are widened
            left, right = min(p.left for p in pads), max(p.right for p in pads)
            for pad_y in (pads[0].center().y, -pads[0].center().y):
                drawing.box(M1, *at(min(left, -0.18), pad_y - 0.13), *at(max(right, 0.18), pad_y + 0.13))
            gx, gy = at((left + right) / 2, pads[0].center().y)
            drawing.via1(gx, gy, gate=True)
            gate_channel.pins.append((gx, gy, g))

            # n bodies tap the left corner of the ring and p bodies the right, so that the two rows
            # of switches never drop different nets at one place
            bx, by = at(ring.left + 0.085 if row.kind == "n" else ring.right - 0.085, ring.bottom + 0.085)
            drawing.square(MCON, bx, by, 0.17)
            drawing.square(M1, bx, by, 0.32)
            drawing.via1(bx, by)
            sd_channel.pins.append((bx, by, body))

    # WELLS
    for row, name, halves in ((tg_p, "tg_p", (-1, 1)), (ota_p, "ota_p", (0,))):
        for half in halves:
            xs = [x + s * width(d) / 2 for x, d, _ in row.items for s in (-1, 1) if x * half >= 0]
            drawing.box(NWELL, min(xs) - 0.3, span[name][0] - 0.3, max(xs) + 0.3, span[name][1] + 0.3)

    # TRACKS
    for channel, name in channels.items():
        bottom, top = span[name]
        nets = {net for x, _, net in channel.pins if x < 0 or not channel.split} | set(channel.extra)
        # the two nets of a pair take opposite sides of the channel, with the supplies outermost
        supplies = sorted(nets & {"vdd", "vss"})
        low = sorted(n for n in nets if n < mirror_net(n) and mirror_net(n) in nets)
        high = [mirror_net(n) for n in reversed(low)]
        order = supplies[:1] + low + sorted(nets - set(supplies + low + high)) + high + supplies[1:]
        first = (bottom + top) / 2 - (len(order) - 1) / 2 * TRACK_PITCH
        channel.tracks = {net: first + i * TRACK_PITCH for i, net in enumerate(order)}

    # DROPS
    reach = {}  # (channel, net, side) -> [x min, x max]; side is 0 on a channel that is not split

    def extend(channel, net, side, x):
        extent = reach.setdefault((channel, net, side), [x, x])
        extent[0], extent[1] = min(extent[0], x), max(extent[1], x)

    for channel in channels:
        landed = {}  # track y -> x of its vias
        for x, y, net in sorted(channel.pins):
            ty = channel.y(net, x)
            drawing.box(M2, x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, ty)
            near = [v for v in landed.get(ty, []) if abs(v - x) < 0.6]
            if near:
                # two strips of one net a few tens of nm apart share the via already there
                drawing.box(M2, near[0], ty - 0.185, x, ty + 0.185)
            else:
                drawing.via2(x, ty)
                landed.setdefault(ty, []).append(x)
            extend(channel, net, (-1 if x < 0 else 1) if channel.split else 0, x)

    zone_m3, zone_m2 = [], []  # wires between the blocks, (box, net) and x

    def lead(net, stubs, xs, exit=None):
        """A vertical lead on level two at the first free x, joining the tracks of stubs, which run in
        on level three from where they end now. A capacitor terminal at exit joins on level four."""
        for x in xs:
            boxes = [db.DBox(min(x, end) - 0.2, y - 0.2, max(x, end) + 0.2, y + 0.2) for _, _, y, end in stubs]
            wires = []
            if exit:
                boxes.append(db.DBox(x - 0.3, exit[1] - 0.225, x + 0.3, exit[1] + 0.225))
                wires = [db.DBox(min(x, exit[0]) - 0.2, exit[1] - 0.2, max(x, exit[0]) + 0.2, exit[1] + 0.2)]
            if (all(abs(x - used) > LEAD_PITCH - 0.01 for used in zone_m2) and drawing.m4_free(wires, net)
                    and all(other == net or not box.enlarged(0.299, 0.299).overlaps(used)
                            for box in boxes for used, other in zone_m3)):
                break
        else:
            raise RuntimeError(f"no room for a lead of {net}")
        zone_m2.append(x)
        zone_m3.extend((box, net) for box in boxes)
        ys = [y for _, _, y, _ in stubs] + ([exit[1]] if exit else [])
        drawing.box(M2, x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
        for y in ys:
            drawing.via2(x, y)
        for channel, side, _, _ in stubs:
            extend(channel, net, side, x)
        for wire in wires:
            drawing.m4(net, wire.left, wire.bottom, wire.right, wire.top)
            drawing.via3(x, exit[1], net)
            drawing.square(M3, x, exit[1], 0.6, 0.45)
        return x

    def inner_end(channel, net, side):
        low, high = reach[(channel, net, side if channel.split else 0)]
        return high if (side < 0) == channel.split else low

    # INNER LEADS: SWITCH CHANNEL TO AMPLIFIER
    ota_channels = [ota_gate_n, ota_sd_n, ota_sd_p, ota_gate_p]
    joined, placed = set(), {}
    for side in (-1, 1):
        slots = [side * (ota_half + ZONE + (i + 0.5) * LEAD_PITCH) for i in range(INNER_LEADS)]
        for left_net in sorted(tg_sd.tracks, key=lambda n: abs(tg_sd.tracks[n] - total_height / 2)):
            net = left_net if side < 0 else mirror_net(left_net)
            targets = [c for c in ota_channels if (c, net, 0) in reach or net in c.extra]
            if not targets or (tg_sd, net, side) not in reach:
                continue
            for channel in targets:
                if (channel, net, 0) not in reach:
                    extend(channel, net, 0, side * ota_half)
            stubs = [(tg_sd, side, tg_sd.tracks[left_net], inner_end(tg_sd, net, side))]
            stubs += [(c, 0, c.tracks[net], reach[(c, net, 0)][0 if side < 0 else 1]) for c in targets]
            mirrored = [-placed[left_net]] if side > 0 and left_net in placed else []
            placed[net if side < 0 else None] = lead(net, stubs, mirrored + slots)
            joined.add(net)

    # AMPLIFIER TRUNKS
    for net in sorted({n for c in ota_channels for n in c.tracks} - joined):
        targets = [c for c in ota_channels if (c, net, 0) in reach]
        if len(targets) < 2:
            continue
        ys = [c.tracks[net] for c in targets]
        pins = [x for c in targets for x, _, n in c.pins if n == net]
        home = round(sum(pins) / len(pins) / LEAD_PITCH) * LEAD_PITCH
        for k in range(400):
            x = home + (k + 1) // 2 * LEAD_PITCH * (1 if k % 2 else -1)
            box = db.DBox(x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
            if abs(x) < ota_half and drawing.m4_free([box], net):
                break
        drawing.m4(net, box.left, box.bottom, box.right, box.top)
        for channel in targets:
            drawing.via3(x, channel.tracks[net], net)
            extend(channel, net, 0, x)

    # MODE LINES ON BOTH GATE CHANNELS, JOINED OUTSIDE THE SWITCHES
    for net in sorted(set(tg_gate_n.tracks) & set(tg_gate_p.tracks)):
        for side in (-1, 1):
            xs = [side * (tg_end + ZONE + (i + 0.5) * LEAD_PITCH) for i in range(OUTER_LEADS)]
            stubs = [(c, 0, c.tracks[net], reach[(c, net, 0)][0 if side < 0 else 1]) for c in (tg_gate_n, tg_gate_p)]
            lead(net, stubs, xs)

    # CAPACITORS AND OUTER LEADS
    cap_inner = tg_end + ZONE + OUTER_LEADS * LEAD_PITCH + ZONE
    terminals = []  # side, net, exit x, exit y
    y = total_height
    for name, size, top_net, bottom_net in CAPS:
        cell = cell_of[("cap", size, size, 1)]
        box = cell.dbbox()
        y -= CAP_GAP / 2
        plate, strip = sorted(drawing.shapes(cell, M4), key=lambda b: b.left)
        for side in (-1, 1):
            trans = db.DTrans(db.DTrans.R0 if side < 0 else db.DTrans.M90,
                              db.DVector(side * (cap_inner + box.right), y - box.top))
            drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))
            top, bottom = (top_net, bottom_net) if side < 0 else (mirror_net(top_net), mirror_net(bottom_net))
            plate_world, strip_world = trans * plate, trans * strip
            drawing.m4_wires += [(plate_world, top), (strip_world, bottom)]
            # the top plate leaves upward, clear of the bottom plate's strip on the inner side
            px = plate_world.right - 1 if side < 0 else plate_world.left + 1
            gap_y = plate_world.top + CAP_GAP / 2 + 0.3
            drawing.m4(top, px - 0.2, plate_world.top - 0.5, px + 0.2, gap_y + 0.2)
            terminals.append((side, top, px, gap_y))
            terminals.append((side, bottom, strip_world.center().x, strip_world.center().y))
        y -= box.height() + CAP_GAP / 2
    middle = (span["tg_sd"][0] + span["tg_sd"][1]) / 2
    for side, net, ex, ey in sorted(terminals, key=lambda t: abs(t[3] - middle)):
        xs = [side * (cap_inner - ZONE - (i + 0.5) * LEAD_PITCH) for i in range(OUTER_LEADS)]
        low, high = reach[(tg_sd, net, side)]
        lead(net, [(tg_sd, side, tg_sd.y(net, side), low if side < 0 else high)], xs, exit=(ex, ey))

    # TRACK WIRES
    for (channel, net, side), (x1, x2) in reach.items():
        ty = channel.y(net, side)
        x1, x2 = min(x1, (x1 + x2) / 2 - 0.5), max(x2, (x1 + x2) / 2 + 0.5)
        drawing.box(M3, x1 - 0.3, ty - TRACK_WIDTH / 2, x2 + 0.3, ty + TRACK_WIDTH / 2)

    # PORT LABELS
    for port in PORTS:
        channel, net, side = min((k for k in reach if k[1] == port), key=lambda k: abs(reach[k][0]))
        x1, _ = reach[(channel, net, side)]
        drawing.top.shapes(drawing.layout.layer(*M3_LABEL)).insert(
            db.DText(port, db.DTrans(x1, channel.y(net, side))))

    drawing.layout.delete_cell(drawing.generated.cell_index())
    return drawing


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/element.gds"
    folder = os.path.join(os.path.dirname(out) or ".", "lay")
    os.makedirs(folder, exist_ok=True)
    drawing = build(folder)
    drawing.layout.write(out)
    box = drawing.top.dbbox()
    print(f"element: {box.width():.1f} x {box.height():.1f} um, "
          f"{sum(1 for _ in drawing.top.each_inst())} devices")


if __name__ == "__main__":
    main()
