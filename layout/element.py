#!/usr/bin/env python3
import os
import subprocess
import sys

import klayout.db as db

# SWITCHES, LEFT HALF, FROM THE CAPACITORS OUTWARD
# name, a, b, en, enb, wn, wp, lvt. The right half is the mirror image. The switches of the held nodes
# come first, so that those nodes stay short.
SWITCHES = [
    ("xshup", "hp", "sp", "mu", "mub", 1, 1, False),
    ("xshp", "hp", "sp", "p2", "p2b", 1, 1, False),
    ("xs7p", "xp", "sp", "s7", "s7b", 1, 1, False),
    ("xfpc", "fpm", "gn", "mub", "mu", 0.5, 0.5, False),
    ("xfpo", "fpm", "gn", "ro", "rob", 0.5, 0.5, False),
    ("xfpg", "fp", "fpm", "p1", "p1b", 0.5, 0.5, False),
    ("xfpu", "fp", "vrefn", "mu", "mub", 0.5, 0.5, False),
    ("xfpr", "fp", "vrefn", "p2", "p2b", 0.5, 0.5, False),
    ("xcpd", "cp", "vocp", "cd", "cdb", 1, 1, True),
    ("xro", "vocp", "vocn", "ro", "rob", 1, 1, True),  # UNPAIRED, on the left only
    ("xcpx", "cp", "vocn", "cx", "cxb", 1, 1, True),
    ("xcpv", "cp", "vcm", "cv", "cvb", 1, 1, True),
    ("xs6p", "xp", "vrefn", "s6", "s6b", 1, 1, False),
    ("xs5p", "calp", "xp", "s45", "s45b", 8, 8, False),
    ("xs4p", "tp", "xp", "s45", "s45b", 8, 8, False),
    ("xs3p", "tp", "busp", "s3", "s3b", 4, 4, False),
    ("xbph", "bp", "vrefp", "dhi", "dhib", 3, 6, False),
    ("xbpl", "bp", "vrefn", "dlo", "dlob", 3, 6, False),
]

# OTA_CAL, LEFT HALF FROM THE AXIS OUTWARD, THEN THE BIAS DEVICES OF EACH SIDE
# name, model, w per finger, l, fingers, a, gate, b, body. Strips alternate a b a.
PLVT, NFET = "pfet_01v8_lvt", "nfet_01v8"
PAIR_UNIT = (PLVT, 5, 0.5, 2)  # four units a side make the 40/0.5 um pair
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

# CAPACITORS, LEFT HALF
# name, side (um), top plate, bottom plate, above the switch channel's passage or below it (outward)
CAPS = [
    ("xchp", 22.2, "hp", "vocp", True),
    ("xcop", 15.7, "sp", "gn", False),
    ("xcfp", 9.85, "vocp", "fp", False),
]

PORTS = ("tp tn bp bn cp cn busp busn calp caln vrefp vrefn vcm ib p1 p1b p2 p2b s3 s3b s45 s45b s6 s6b "
         "s7 s7b dhi dhib dlo dlob cv cvb cd cdb cx cxb ro rob mu mub vdd vss").split()
MIRROR = dict(pair.split(":") for pair in (
    "tp:tn bp:bn cp:cn busp:busn calp:caln xp:xn sp:sn hp:hn vocp:vocn gp:gn fp:fn fpm:fnm "
    "dhi:dlo dhib:dlob foldp:foldn srcp:srcn").split())
MIRROR.update({b: a for a, b in list(MIRROR.items())})
UNPAIRED = "xro"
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
CAP_LEADS = 8
MODE_LEADS = 4
CAP_GAP = 2.0

# GDS LAYERS
DIFF, TAP, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4, NWELL = (
    (65, 20), (65, 44), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (64, 20))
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
        self.m4_wires = []  # (box, net)

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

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

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*M3_LABEL)).insert(db.DText(text, db.DTrans(x, y)))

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

    def write(self, path):
        self.layout.delete_cell(self.generated.cell_index())
        self.layout.write(path)


class Channel:
    """Level-three tracks, one a net. A split channel is two mirrored halves, named by the left one."""

    def __init__(self, split=False, extra=()):
        self.split = split
        self.extra = list(extra)
        self.pins = []  # x, y, net
        self.tracks = {}  # net -> y
        self.reach = {}  # (net, side) -> [x min, x max]; side is 0 unless split

    def y(self, net, x):
        return self.tracks[mirror_net(net) if self.split and x > 0 else net]

    def extend(self, net, side, x):
        extent = self.reach.setdefault((net, side if self.split else 0), [x, x])
        extent[0], extent[1] = min(extent[0], x), max(extent[1], x)

    def end(self, net, side, inward=False):
        """The end of a net's track towards the given side, or towards the axis."""
        low, high = self.reach[(net, side if self.split else 0)]
        return low if (side < 0) != inward else high

    def assign(self, nets, bottom, top, core=frozenset()):
        # pairs nest around the supplies, so that both nets of a pair see the same neighbours, and the
        # core nets (those that pass between the capacitors) keep together in the middle
        supplies = sorted(nets & {"vdd", "vss"})
        low = sorted(n for n in nets if n < mirror_net(n) and mirror_net(n) in nets)
        high = [mirror_net(n) for n in reversed(low)]
        others = sorted(nets - set(supplies + low + high), key=lambda n: (n in core, n))
        inner = [n for n in others if n in core]
        outer = [n for n in others if n not in core]
        a, b = len(outer) // 2, len(inner) // 2
        order = outer[:a] + inner[:b] + low + supplies + high + inner[b:] + outer[a:]
        first = (bottom + top) / 2 - (len(order) - 1) / 2 * TRACK_PITCH
        self.tracks = {net: first + i * TRACK_PITCH for i, net in enumerate(order)}


class Row:
    """Transistors in a line, strips dropped to one channel and gates to the other."""

    def __init__(self, kind, up, sd, gate):
        self.kind, self.up, self.sd, self.gate = kind, up, sd, gate  # up: strips rise and gates drop
        self.items = []  # x, device, mirrored


def device_table():
    dummy = ("dummy",) + PAIR_UNIT + ("vdd", "vdd", "vdd", "vdd")
    a = ("xm2",) + PAIR_UNIT + ("tail", "gn", "foldp", "vdd")
    b = ("xm1",) + PAIR_UNIT + ("tail", "gp", "foldn", "vdd")
    pair = [dummy] + [a if side == "A" else b for side in PAIR_ORDER] + [dummy]
    switches = [switch_devices(s) for s in SWITCHES]
    devices = [d for s in switches for d in s] + pair + OTA_P + OTA_N
    devices += [d for side in OTA_P_BIAS + OTA_N_BIAS for d in side]
    variants = sorted({d[1:5] for d in devices}) + [("cap", c[1], c[1], 1) for c in CAPS]
    return pair, switches, variants


class NoRoom(RuntimeError):
    pass


class Element:
    def __init__(self, devices_gds, shift):
        self.pair, self.switches, variants = device_table()
        self.shift = shift
        self.drawing = Drawing(devices_gds)
        self.cell = dict(zip(variants, self.drawing.cells))
        for (model, w, l, nf), cell in self.cell.items():
            # the generators name their cells at random; these names stay the same from run to run
            cell.name = f"element_{model}_w{w}_l{l}_nf{nf}".replace(".", "p")

        self.tg_gate_n, self.tg_sd, self.tg_gate_p = Channel(), Channel(split=True), Channel()
        self.ota_gate_n, self.ota_sd_n = Channel(), Channel()
        self.ota_sd_p, self.ota_gate_p = Channel(extra=PASS_THROUGH), Channel()
        self.ota_channels = [self.ota_gate_n, self.ota_sd_n, self.ota_sd_p, self.ota_gate_p]
        self.channels = [self.tg_gate_n, self.tg_sd, self.tg_gate_p] + self.ota_channels
        self.tg_n = Row("n", False, self.tg_sd, self.tg_gate_n)
        self.tg_p = Row("p", True, self.tg_sd, self.tg_gate_p)
        self.ota_n = Row("n", True, self.ota_sd_n, self.ota_gate_n)
        self.ota_p = Row("p", False, self.ota_sd_p, self.ota_gate_p)
        self.rows = [self.tg_n, self.tg_p, self.ota_n, self.ota_p]
        self.zone_m2, self.zone_m3 = [], []  # leads between the blocks: x, and (box, net)

    def size(self, device):
        return self.cell[device[1:5]].dbbox()

    def channel_nets(self, channel):
        nets = set(channel.extra)
        for row in self.rows:
            for x, (_, _, _, _, _, a, g, b, body), _ in row.items:
                if not (channel.split and x > 0):
                    nets |= ({g} if row.gate is channel else set()) | ({a, b, body} if row.sd is channel else set())
        return nets

    def extent(self, part):
        if isinstance(part, Channel):
            return len(self.channel_nets(part)) * TRACK_PITCH + 2 * CHANNEL_MARGIN
        if isinstance(part, Row):
            return max(self.size(d).height() for _, d, _ in part.items)
        return part

    # FLOOR PLAN
    def place_rows(self):
        unit = self.size(self.pair[0]).width() + DEVICE_GAP
        for index, device in enumerate(self.pair):
            x = (index - (len(self.pair) - 1) / 2) * unit
            self.ota_p.items.append((x, device, x > 0))
        self.ota_half = max(self.place_sides(self.ota_p, OTA_P, OTA_P_BIAS, len(self.pair) / 2 * unit),
                            self.place_sides(self.ota_n, OTA_N, OTA_N_BIAS, DEVICE_GAP))

        self.cap_start = self.ota_half + 2 * ZONE + INNER_LEADS * LEAD_PITCH
        self.cap_end = self.cap_start + max(self.cell[("cap", c[1], c[1], 1)].dbbox().width() for c in CAPS)
        x = self.cap_end + 2 * ZONE + CAP_LEADS * LEAD_PITCH
        for n, p in self.switches:
            pitch = max(self.size(n).width(), self.size(p).width(), 2.2) + DEVICE_GAP
            for row, device in ((self.tg_n, n), (self.tg_p, p)):
                row.items.append((-(x + pitch / 2), device, False))
                if not device[0].startswith(UNPAIRED):
                    row.items.append((x + pitch / 2, mirror_device(device), True))
            x += pitch
        self.tg_end = x

    def place_sides(self, row, left, bias, start):
        end = start
        for side, extra in ((-1, bias[0]), (1, bias[1])):
            x = start
            for device in [d if side < 0 else mirror_device(d) for d in left] + extra:
                x += self.size(device).width() / 2
                row.items.append((side * x, device, side > 0))
                x += self.size(device).width() / 2 + DEVICE_GAP
            end = max(end, x)
        return end

    def stack(self):
        ota = [self.ota_gate_n, self.ota_n, self.ota_sd_n, self.ota_sd_p, self.ota_p, self.ota_gate_p]
        middle = [self.tg_p, self.tg_sd, self.tg_n]
        passing = self.channel_nets(self.tg_sd) & set().union(*map(self.channel_nets, self.ota_channels))
        caps = {up: sum(self.cell[("cap", c[1], c[1], 1)].dbbox().height() + CAP_GAP for c in CAPS if c[4] == up)
                for up in (False, True)}
        # the switch rows hug their strip channel, which keeps the drops of the held nodes short; the
        # height that the amplifier and the capacitors need goes into the gate drops instead
        slack = [max(0, sum(map(self.extent, ota)) + 2 * ZONE - sum(map(self.extent, middle))) / 2] * 2
        for _ in range(2):
            self.span = {}
            y = 0
            for part in [self.tg_gate_p, slack[0]] + middle + [slack[1], self.tg_gate_n]:
                self.span[part] = (y, y + self.extent(part))
                y += self.extent(part)
            self.height = y
            y = (self.span[self.tg_gate_p][1] + self.span[self.tg_gate_n][0] - sum(map(self.extent, ota))) / 2
            y += self.shift
            for part in ota:
                self.span[part] = (y, y + self.extent(part))
                y += self.extent(part)
            for channel in self.channels:
                channel.assign(self.channel_nets(channel), *self.span[channel], passing)
            passage = [self.tg_sd.tracks[n] for n in passing]
            self.passage = (min(passage) - TRACK_WIDTH / 2, max(passage) + TRACK_WIDTH / 2)
            slack[0] += max(0, self.span[self.tg_gate_p][1] + ZONE - self.passage[0] + caps[False])
            slack[1] += max(0, self.passage[1] + caps[True] - self.span[self.tg_gate_n][0] + ZONE)

    # TRANSISTORS
    def draw_rows(self):
        for row in self.rows:
            low, high = self.span[row]
            edge = high if row.up else low
            for x, device, mirrored in row.items:
                self.draw_device(row, x, edge, device, mirrored)
            if row.kind == "p":
                halves = (-1, 1) if row is self.tg_p else (0,)
                for half in halves:
                    xs = [x + s * self.size(d).width() / 2 for x, d, _ in row.items for s in (-1, 1) if x * half >= 0]
                    self.drawing.box(NWELL, min(xs) - 0.3, low - 0.3, max(xs) + 0.3, high + 0.3)

    def draw_device(self, row, x, edge, device, mirrored):
        name, model, w, l, nf, a, g, b, body = device
        cell = self.cell[(model, w, l, nf)]
        box = cell.dbbox()
        rotation = {(False, False): db.DTrans.R0, (False, True): db.DTrans.M90,
                    (True, False): db.DTrans.M0, (True, True): db.DTrans.R180}[(row.up, mirrored)]
        trans = db.DTrans(rotation, db.DVector(x, edge + box.bottom if row.up else edge - box.bottom))
        self.drawing.place(cell, trans)

        def at(px, py):
            point = trans * db.DPoint(px, py)
            return point.x, point.y

        diff = self.drawing.shapes(cell, DIFF)[0]
        ring = db.DBox()
        for tap in self.drawing.shapes(cell, TAP):
            ring += tap
        strips, pads = [], []
        for metal in self.drawing.shapes(cell, M1):
            if diff.bottom - 0.01 < metal.center().y < diff.top + 0.01:
                strips.append(metal)
            elif metal.center().y > diff.top:
                pads.append(metal)

        for index, strip in enumerate(sorted(strips, key=lambda s: s.left)):
            sx, sy = at(strip.center().x, strip.bottom + 0.16)
            self.drawing.via1(sx, sy)
            row.sd.pins.append((sx, sy, a if index % 2 == 0 else b))

        # the generated gate pads are under the minimum area, so both rows of them are widened
        left, right, pad_y = min(p.left for p in pads), max(p.right for p in pads), pads[0].center().y
        for y in (pad_y, -pad_y):
            self.drawing.box(M1, *at(min(left, -0.18), y - 0.13), *at(max(right, 0.18), y + 0.13))
        gx, gy = at((left + right) / 2, pad_y)
        self.drawing.via1(gx, gy, gate=True)
        row.gate.pins.append((gx, gy, g))

        # n bodies tap the left corner of the ring and p bodies the right, so that the two rows
        # of switches never drop different nets at one place
        bx, by = at(ring.left + 0.085 if row.kind == "n" else ring.right - 0.085, ring.bottom + 0.085)
        self.drawing.square(MCON, bx, by, 0.17)
        self.drawing.square(M1, bx, by, 0.32)
        self.drawing.via1(bx, by)
        row.sd.pins.append((bx, by, body))

    def draw_drops(self):
        for channel in self.channels:
            landed = {}  # track y -> x of its vias
            for x, y, net in sorted(channel.pins):
                ty = channel.y(net, x)
                self.drawing.box(M2, x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, ty)
                near = [v for v in landed.get(ty, []) if abs(v - x) < 0.6]
                if near:
                    # strips of one net a few tens of nm apart share the via already there
                    self.drawing.box(M2, near[0], ty - 0.185, x, ty + 0.185)
                else:
                    self.drawing.via2(x, ty)
                    landed.setdefault(ty, []).append(x)
                channel.extend(net, -1 if x < 0 else 1, x)

    # LEADS
    def slot(self, net, stubs, slots, exit=None):
        """The first free slot for a vertical lead on level two that joins the tracks of stubs (channel,
        side, y, x where the track ends now), which run in to it, and a capacitor terminal or a track
        end at exit, which joins on level four. The lead is booked, not drawn."""
        for x in slots:
            boxes = [db.DBox(min(x, end) - 0.3, y - 0.2, max(x, end) + 0.3, y + 0.2) for _, _, y, end in stubs]
            wires = []
            if exit:
                boxes.append(db.DBox(x - 0.3, exit[1] - 0.225, x + 0.3, exit[1] + 0.225))
                wires = [db.DBox(min(x, exit[0]) - 0.2, exit[1] - 0.2, max(x, exit[0]) + 0.2, exit[1] + 0.2)]
            if (all(abs(x - used) > LEAD_PITCH - 0.01 for used in self.zone_m2)
                    and self.drawing.m4_free(wires, net)
                    and all(other == net or not box.enlarged(0.299, 0.299).overlaps(used)
                            for box in boxes for used, other in self.zone_m3)):
                self.zone_m2.append(x)
                self.zone_m3 += [(box, net) for box in boxes]
                self.drawing.m4_wires += [(wire, net) for wire in wires]
                return x
        return None

    def lead(self, net, stubs, slots, exit=None):
        x = self.slot(net, stubs, slots, exit)
        if x is None:
            raise NoRoom(f"no room for a lead of {net}")
        ys = sorted([y for _, _, y, _ in stubs] + ([exit[1]] if exit else []))
        self.drawing.box(M2, x - 0.15, ys[0] - 0.2, x + 0.15, ys[-1] + 0.2)
        for index, y in enumerate(ys):
            if index and y - ys[index - 1] < 1:
                # two tracks of the net at nearly one height: one via, and no gap between them
                self.drawing.box(M3, x - 0.3, ys[index - 1], x + 0.3, y)
                continue
            self.drawing.via2(x, y)
        for channel, side, _, _ in stubs:
            channel.extend(net, side, x)
        if exit:
            self.drawing.m4(net, exit[0], exit[1] - 0.2, x, exit[1] + 0.2)
            self.drawing.via3(x, exit[1], net)
            self.drawing.square(M3, x, exit[1], 0.6, 0.45)
        return x

    def leads(self, jobs):
        """Book a group of leads, each (net, stubs, slots, exit), and draw them. A lead that finds no
        room goes first in the next attempt."""
        booked = (list(self.zone_m2), list(self.zone_m3), list(self.drawing.m4_wires))
        order = list(range(len(jobs)))
        for _ in range(3 * len(jobs)):
            xs = {}
            for i in order:
                xs[i] = self.slot(*jobs[i])
                if xs[i] is None:
                    break
            self.zone_m2[:], self.zone_m3[:], self.drawing.m4_wires[:] = (list(b) for b in booked)
            if None not in xs.values():
                return {i: self.lead(*jobs[i][:2], [xs[i]], jobs[i][3]) for i in order}
            order.remove(i)
            order.insert(0, i)
        raise NoRoom("no room for the leads")

    def inner_leads(self):
        """Join the switch channel to the amplifier's channels, between the two blocks."""
        placed = {}
        for side in (-1, 1):
            slots = [side * (self.ota_half + ZONE + (i + 0.5) * LEAD_PITCH) for i in range(INNER_LEADS)]
            jobs, names = [], []
            for left_net in sorted(self.tg_sd.tracks):
                net = left_net if side < 0 else mirror_net(left_net)
                channels = [c for c in self.ota_channels if (net, 0) in c.reach or net in c.extra]
                if not channels or (net, side) not in self.tg_sd.reach:
                    continue
                # one amplifier channel is enough, the nearest with a pin on this side: the trunks
                # join the others
                ty, ex = self.tg_sd.tracks[left_net], side * (self.cap_start - ZONE / 2)
                near = [c for c in channels if any(n == net and x * side > 0 for x, _, n in c.pins)] or channels
                target = min(near, key=lambda c: abs(c.tracks[net] - ty))
                if (net, 0) not in target.reach:
                    target.extend(net, 0, side * self.ota_half)
                # the switch track runs through the passage, then on level four over the amplifier's
                # tracks, which reach out into the same zone at every height
                self.tg_sd.extend(net, side, ex)
                self.drawing.via3(ex, ty, net)
                stubs = [(target, 0, target.tracks[net], target.end(net, side))]
                mirrored = [-placed[left_net]] if left_net in placed else []
                jobs.append((net, stubs, mirrored + slots, (ex, ty)))
                names.append(left_net)
            for i, x in self.leads(jobs).items():
                placed[names[i]] = x

    def trunks(self):
        """Level-four trunks over the amplifier for its own nets that span channels."""
        for net in sorted({n for c in self.ota_channels for n, _ in c.reach}):
            targets = [c for c in self.ota_channels if (net, 0) in c.reach]
            if len(targets) < 2:
                continue
            ys = [c.tracks[net] for c in targets]
            pins = [x for c in targets for x, _, n in c.pins if n == net]
            home = round(sum(pins) / len(pins) / LEAD_PITCH) * LEAD_PITCH
            for k in range(400):
                x = home + (k + 1) // 2 * LEAD_PITCH * (1 if k % 2 else -1)
                box = db.DBox(x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
                if abs(x) < self.ota_half and self.drawing.m4_free([box], net):
                    break
            self.drawing.m4(net, box.left, box.bottom, box.right, box.top)
            for channel in targets:
                self.drawing.via3(x, channel.tracks[net], net)
                channel.extend(net, 0, x)

    def mode_leads(self):
        """mu and mub reach gates in both switch rows: join their two tracks beyond the switches."""
        channels = (self.tg_gate_n, self.tg_gate_p)
        for net in sorted(set(self.tg_gate_n.tracks) & set(self.tg_gate_p.tracks)):
            for side in (-1, 1):
                slots = [side * (self.tg_end + ZONE + (i + 0.5) * LEAD_PITCH) for i in range(MODE_LEADS)]
                self.lead(net, [(c, 0, c.tracks[net], c.end(net, side)) for c in channels], slots)

    # CAPACITORS
    def draw_caps(self):
        """The capacitors stand between the amplifier and the switches, on both sides of the passage that
        the switch channel's core tracks take to the amplifier. Both plates leave towards the switches."""
        terminals = []  # side, net, exit x, exit y
        above, below = self.passage[1] + CAP_GAP, self.passage[0] - CAP_GAP
        for name, size, top_net, bottom_net, up in CAPS:
            cell = self.cell[("cap", size, size, 1)]
            box = cell.dbbox()
            y = above - box.bottom if up else below - box.top
            if up:
                above += box.height() + CAP_GAP
            else:
                below -= box.height() + CAP_GAP
            plate, strip = sorted(self.drawing.shapes(cell, M4), key=lambda b: b.left)
            for side in (-1, 1):
                trans = db.DTrans(db.DTrans.M90 if side < 0 else db.DTrans.R0,
                                  db.DVector(side * (self.cap_end - box.right), y))
                self.drawing.place(cell, trans)
                top, bottom = (top_net, bottom_net) if side < 0 else map(mirror_net, (top_net, bottom_net))
                plate_world, strip_world = trans * plate, trans * strip
                self.drawing.m4_wires += [(plate_world, top), (strip_world, bottom)]
                # the top plate leaves upward, clear of the bottom plate's strip on the outer side
                px = plate_world.left + 1 if side < 0 else plate_world.right - 1
                gap_y = plate_world.top + CAP_GAP / 2 + 0.3
                self.drawing.m4(top, px - 0.2, plate_world.top - 0.5, px + 0.2, gap_y + 0.2)
                terminals += [(side, top, px, gap_y), (side, bottom, strip_world.center().x, strip_world.center().y)]

        middle = sum(self.passage) / 2
        for side, net, ex, ey in sorted(terminals, key=lambda t: abs(t[3] - middle)):
            slots = [side * (self.cap_end + ZONE + (i + 0.5) * LEAD_PITCH) for i in range(CAP_LEADS)]
            stub = (self.tg_sd, side, self.tg_sd.y(net, side), self.tg_sd.end(net, side, inward=True))
            self.lead(net, [stub], slots, exit=(ex, ey))

    # TRACKS AND PORTS
    def draw_tracks(self):
        for channel in self.channels:
            for (net, side), (x1, x2) in channel.reach.items():
                y = channel.y(net, side)
                x1, x2 = min(x1, (x1 + x2) / 2 - 0.5), max(x2, (x1 + x2) / 2 + 0.5)
                self.drawing.box(M3, x1 - 0.3, y - TRACK_WIDTH / 2, x2 + 0.3, y + TRACK_WIDTH / 2)
        for port in PORTS:
            channel, net, side = min(((c, n, s) for c in self.channels for n, s in c.reach if n == port),
                                     key=lambda k: abs(k[0].reach[(k[1], k[2])][0]))
            self.drawing.label(port, channel.reach[(net, side)][0], channel.y(net, side))

    def build(self):
        self.place_rows()
        self.stack()
        self.draw_rows()
        self.draw_drops()
        self.inner_leads()
        self.trunks()
        self.mode_leads()
        self.draw_caps()
        self.draw_tracks()


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/element.gds"
    folder = os.path.join(os.path.dirname(out) or ".", "lay")
    os.makedirs(folder, exist_ok=True)
    devices_gds = generate(device_table()[2], folder)
    # the leads between the blocks can block each other where a switch track and an amplifier track
    # sit at one height; moving the amplifier up by a quarter track at a time clears that
    for step in range(8):
        element = Element(devices_gds, step * TRACK_PITCH / 4)
        try:
            element.build()
            break
        except NoRoom:
            continue
    else:
        raise NoRoom("no amplifier height leaves room for the leads")
    element.drawing.write(out)
    box = element.drawing.top.dbbox()
    print(f"element: {box.width():.1f} x {box.height():.1f} um, {element.drawing.top.child_instances()} devices, "
          f"amplifier {element.shift:.1f} um up")


if __name__ == "__main__":
    main()
