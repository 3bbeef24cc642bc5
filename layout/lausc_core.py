# lausc core layout

import pathlib
import sys

import gdstk

# layers
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
SALBLOCK, NWELL, MIM, THICKOX = (28, 0), (31, 0), (36, 0), (44, 0)
EXTBLOCK, POLYRES, VMIM = (111, 0), (128, 0), (129, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
TEXT = 25

# via size, space and the enclosure that each via needs below and above
# Vias are spaced 0.29 um because arrays larger than 3 x 3 need it (V1.b1, Vn.b1).
VIA_RULE = {1: (0.19, 0.29, 0.05, 0.05), 2: (0.19, 0.29, 0.05, 0.05), 3: (0.19, 0.29, 0.05, 0.05),
            4: (0.19, 0.29, 0.05, 0.05), 5: (0.42, 0.42, 0.1, 0.42), 6: (0.9, 1.06, 0.5, 0.5)}
METAL_MIN = {1: 0.3, 2: 0.38, 3: 0.38, 4: 0.38, 5: 0.38, 6: 1.64, 7: 2.0}

# drawing sizes
SD = 0.6          # source/drain strip
ISLAND_GAP = 0.8  # between diffusion islands
BUS = 0.4         # Metal2 bus over the fingers
BUS_PITCH = 0.7   # 0.3 um apart, above the 0.24 um wide-line space
TRACK = 0.5       # Metal3 track
TRACK_PITCH = 1.0
RING = 0.6        # tap ring diffusion

top = gdstk.Cell("lausc_core")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def label(level, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level][0], texttype=TEXT))


def via_array(level, x0, y0, x1, y1):
    """Fill a box with the vias that join METAL[level] and METAL[level + 1]."""
    size, space = VIA_RULE[level][:2]
    columns = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(VIA[level], x, y, x + size, y + size)


def via_stack(x, y, low, high, width=0.19, height=0.19):
    """Vias from METAL[low] up to METAL[high] over a box centred on (x, y), with a pad on every level."""
    for level in range(low, high + 1):
        half_x, half_y = METAL_MIN[level] / 2, METAL_MIN[level] / 2
        for via, enclosure in ((level - 1, 3), (level, 2)):
            if low <= via < high:
                size = VIA_RULE[via][0]
                half_x = max(half_x, max(width, size) / 2 + VIA_RULE[via][enclosure])
                half_y = max(half_y, max(height, size) / 2 + VIA_RULE[via][enclosure])
        rect(METAL[level], x - half_x, y - half_y, x + half_x, y + half_y)
        if level < high:
            size = VIA_RULE[level][0]
            half_w, half_h = max(width, size) / 2, max(height, size) / 2
            via_array(level, x - half_w, y - half_h, x + half_w, y + half_h)


def contacts_column(x, y0, y1):
    """Contacts 0.16 um at a 0.36 um pitch down a strip, 0.07 um in from its ends."""
    count = int((y1 - y0 - 0.14 - 0.16) / 0.36 + 1e-6) + 1
    start = snap((y0 + y1) / 2) - (count * 0.16 + (count - 1) * 0.2) / 2
    for i in range(count):
        rect(CONT, x - 0.08, start + i * 0.36, x + 0.08, start + i * 0.36 + 0.16)


def contacts_row(x0, x1, y):
    count = int((x1 - x0 - 0.14 - 0.16) / 0.5 + 1e-6) + 1
    start = snap((x0 + x1) / 2) - (count * 0.16 + (count - 1) * 0.34) / 2
    for i in range(count):
        rect(CONT, start + i * 0.5, y - 0.08, start + i * 0.5 + 0.16, y + 0.08)


def tap_ring(x0, y0, x1, y1, ptype):
    """Contacted tap ring whose inner edge is the box; p+ on the substrate or n+ in a well."""
    for (a, b, c, d) in ((x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
                         (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)):
        rect(ACTIV, a, b, c, d)
        rect(METAL[1], a + 0.1, b + 0.1, c - 0.1, d - 0.1)
        if ptype:
            rect(PSD, a - 0.2, b - 0.2, c + 0.2, d + 0.2)
    contacts_row(x0 - RING + 0.1, x1 + RING - 0.1, y0 - RING / 2)
    contacts_row(x0 - RING + 0.1, x1 + RING - 0.1, y1 + RING / 2)
    contacts_column(x0 - RING / 2, y0 + 0.1, y1 - 0.1)
    contacts_column(x1 + RING / 2, y0 + 0.1, y1 - 0.1)


class Array:
    """A row of fingers in one tap ring. fingers: (left net, gate net, right net, w) from left to right."""

    def __init__(self, x_centre, y0, pmos, l, fingers, rail, body, stubs=0):
        self.exits = []       # (net, level, y, width, x_low, x_high): horizontal lines for the router
        self.stubs = []       # (net, x, y): device ends of Metal2 stubs to a channel (stubs -1 below, +1 above)

        # add a dummy finger on the rail at each end
        w_end = fingers[0][3]
        fingers = [(rail, rail, rail, w_end)] + fingers + [(rail, rail, rail, fingers[-1][3])]

        # place strips and gates
        strips, gates, islands, x = [], [], [], 0.0
        shorted = []          # per strip: is every finger beside it shorted onto the strip's net
        for left, gate, right, w in fingers:
            if not strips or strips[-1][1] != left or strips[-1][2] != w:
                if strips:
                    islands[-1][1] = x + SD
                    x += SD + ISLAND_GAP
                islands.append([x, None, w])
                strips.append([x, left, w])
                shorted.append(left == right)
            else:
                shorted[-1] = shorted[-1] and left == right
            gates.append((x + SD, gate, w))
            x += SD + l
            strips.append([x, right, w])
            shorted.append(left == right)
        islands[-1][1] = x + SD
        shift = snap(x_centre - (x + SD) / 2)
        for strip in strips:
            strip[0] += shift
        for island in islands:
            island[0] += shift
            island[1] += shift
        gates = [(gx + shift, net, w) for gx, net, w in gates]
        height = max(w for *_, w in fingers)
        self.x0, self.x1 = islands[0][0], islands[-1][1]
        self.y0, self.y1 = y0, y0 + height

        # draw diffusion and implant
        for a, b, w in islands:
            rect(ACTIV, a, y0, b, y0 + w)
            if pmos:
                rect(PSD, a - 0.4, y0 - 0.4, b + 0.4, y0 + w + 0.4)

        # contact the source and drain strips
        for sx, net, w in strips:
            contacts_column(sx + SD / 2, y0, y0 + w)
            if stubs:
                low, high = min(y0, y0 + w / 2 - 0.2), max(y0 + w, y0 + w / 2 + 0.2)
            else:
                low, high = y0, y0 + w
            rect(METAL[1], sx + SD / 2 - 0.13, low, sx + SD / 2 + 0.13, high)

        # contact the gates, above the fingers or below them for a second gate net
        gate_nets = list(dict.fromkeys(net for gx, net, w in gates[1:-1]))
        side_of = {net: (1 if i == 0 else -1) for i, net in enumerate(gate_nets)}
        for i, (gx, net, w) in enumerate(gates):
            dummy = i in (0, len(gates) - 1)
            side = stubs or (1 if dummy else side_of[net])
            top_edge, bottom_edge = y0 + w, y0
            if side > 0:
                rect(GATPOLY, gx, bottom_edge - 0.18, gx + l, top_edge + 0.5)
                contact_y = top_edge + 0.35
            else:
                rect(GATPOLY, gx, bottom_edge - 0.5, gx + l, top_edge + 0.18)
                contact_y = bottom_edge - 0.35
            centre = gx + l / 2
            rect(CONT, centre - 0.08, contact_y - 0.08, centre + 0.08, contact_y + 0.08)
            rect(METAL[1], centre - 0.13, contact_y - 0.15, centre + 0.13, contact_y + 0.15)
            if stubs:
                self.stubs.append((net, centre, contact_y))
            elif dummy:
                # tie the dummy gate to its outer strip
                outer = strips[0][0] if i == 0 else strips[-1][0]
                rect(METAL[1], outer + SD / 2 - 0.13, top_edge, outer + SD / 2 + 0.13, contact_y + 0.15)
                rect(METAL[1], min(outer + SD / 2, centre), contact_y - 0.15, max(outer + SD / 2, centre), contact_y + 0.15)
        if not stubs:
            for net in gate_nets:
                xs = [gx + l / 2 for gx, n, w in gates[1:-1] if n == net]
                y = self.y1 + 0.35 if side_of[net] > 0 else self.y0 - 0.35
                rect(METAL[1], min(xs) - 0.13, y - 0.15, max(xs) + 0.13, y + 0.15)
                rect(METAL[2], min(xs) - 0.13, y - 0.15, max(xs) + 0.13, y + 0.15)
                for x in (min(xs), max(xs)):
                    rect(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                self.exits.append((net, 2, y, 0.3, min(xs), max(xs)))

        # join the strips of each net on a Metal2 bus
        # A strip between two shorted dummies gets no stub of its own. It joins its neighbours on a
        # Metal1 bar beyond the fingers, so the dummies' gate stubs face as much of the net as the
        # switches' do, and the clock couples equally through both.
        if stubs:
            for i, (sx, net, w) in enumerate(strips):
                beside = strips[i - 1:i + 2] if 0 < i < len(strips) - 1 else []
                if shorted[i] and len(beside) == 3 and all(
                        strip[1] == net and abs(strip[0] - sx) < SD + l + 1e-6 for strip in beside):
                    bar = y0 + w + 0.35 if stubs < 0 else y0 - 0.35
                    left_x, right_x = strips[i - 1][0] + SD / 2, strips[i + 1][0] + SD / 2
                    for strip_x in (left_x, sx + SD / 2, right_x):
                        rect(METAL[1], strip_x - 0.13, min(bar, y0 + w / 2), strip_x + 0.13, max(bar, y0 + w / 2))
                    rect(METAL[1], left_x - 0.13, bar - 0.15, right_x + 0.13, bar + 0.15)
                    continue
                self.stubs.append((net, sx + SD / 2, y0 + w / 2))
        else:
            nets = list(dict.fromkeys(net for sx, net, w in strips))
            for i, net in enumerate(nets):
                y = y0 + height / 2 + (i - (len(nets) - 1) / 2) * BUS_PITCH
                xs = [sx + SD / 2 for sx, n, w in strips if n == net]
                rect(METAL[2], min(xs) - 0.13, y - BUS / 2, max(xs) + 0.13, y + BUS / 2)
                for x in xs:
                    rect(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                self.exits.append((net, 2, y, BUS, min(xs), max(xs)))

        # land the channel stubs on Metal2
        for net, x, y in self.stubs:
            rect(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            rect(METAL[1], x - 0.13, y - 0.18, x + 0.13, y + 0.18)

        # add the tap ring, well and thick oxide
        ring = (self.x0 - 1.0, self.y0 - 1.3, self.x1 + 1.0, self.y1 + 1.3)
        tap_ring(*ring, ptype=not pmos)
        self.outer = (ring[0] - RING, ring[1] - RING, ring[2] + RING, ring[3] + RING)
        rect(THICKOX, *(v + d for v, d in zip(self.outer, (-0.3, -0.3, 0.3, 0.3))))
        if pmos:
            rect(NWELL, *(v + d for v, d in zip(self.outer, (-0.62, -0.62, 0.62, 0.62))))
        y = ring[3] + RING / 2 if stubs < 0 else ring[1] - RING / 2
        rect(METAL[2], self.outer[0], y - 0.2, self.outer[2], y + 0.2)
        for i in range(int((self.outer[2] - self.outer[0] - 1.0) / 2.0) + 1):
            x = self.outer[0] + 0.5 + i * 2.0
            rect(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.exits.append((body, 2, y, 0.4, self.outer[0], self.outer[2]))


def pair(a, b, order, unit):
    """Interleave two devices, given as (source, gate, drain, w), by an order such as "ABBA"; unit fingers per letter.
    Fingers alternate in direction, so neighbours share a strip wherever their nets allow."""
    best = None
    for start in (0, 1):
        fingers, flip = [], start
        for letter in order:
            source, gate, drain, w = a if letter == "A" else b
            for _ in range(unit):
                fingers.append((drain, gate, source, w) if flip else (source, gate, drain, w))
                flip = 1 - flip
        breaks = sum(1 for p, q in zip(fingers, fingers[1:]) if p[2] != q[0])
        if best is None or breaks < best[0]:
            best = (breaks, fingers)
    return best[1]


def rppd(x0, y0):
    """rppd 1 um x 3.5 um with its heads below and above; returns the centres of the two Metal1 heads."""
    rect(GATPOLY, x0, y0 - 0.43, x0 + 1.0, y0 + 3.93)
    rect(POLYRES, x0, y0, x0 + 1.0, y0 + 3.5)
    rect(SALBLOCK, x0 - 0.2, y0, x0 + 1.2, y0 + 3.5)
    rect(EXTBLOCK, x0 - 0.2, y0, x0 + 1.2, y0 + 3.5)
    rect(EXTBLOCK, x0 - 0.18, y0 - 0.61, x0 + 1.18, y0 + 4.11)
    rect(PSD, x0 - 0.18, y0 - 0.61, x0 + 1.18, y0 + 4.11)
    for y in (y0 - 0.36, y0 + 3.7):
        rect(CONT, x0 + 0.07, y, x0 + 0.93, y + 0.16)
    rect(METAL[1], x0 + 0.02, y0 - 0.43, x0 + 0.98, y0 - 0.13)
    rect(METAL[1], x0 + 0.02, y0 + 3.63, x0 + 0.98, y0 + 3.93)
    return (x0 + 0.5, y0 - 0.28), (x0 + 0.5, y0 + 3.78)


def mim(x0, y0, size):
    """cap_cmim: MIM over a Metal5 bottom plate, TopMetal1 top plate through Vmim."""
    rect(MIM, x0, y0, x0 + size, y0 + size)
    rect(METAL[5], x0 - 0.6, y0 - 0.6, x0 + size + 0.6, y0 + size + 0.6)
    rect(METAL[6], x0 + 0.33, y0 + 0.33, x0 + size - 0.33, y0 + size - 0.33)
    count = int((size - 1.5 - 0.42) / 1.26 + 1e-6) + 1
    start = x0 + size / 2 - (count * 0.42 + (count - 1) * 0.84) / 2
    for i in range(count):
        for j in range(count):
            x, y = start + i * 1.26, y0 + (start - x0) + j * 1.26
            rect(VMIM, x, y, x + 0.42, y + 0.42)


def single(source, gate, drain, w, count):
    return [(drain, gate, source, w) if i % 2 else (source, gate, drain, w) for i in range(count)]


# Metal3 tracks from the core outwards, the p side on the left and the n side mirrored on the right
# The clock tracks sit between vdda and vss, away from the CMFB's floating plates, because a few fF
# from a clock onto those plates moved the output common mode by 100 mV.
CLOCKS = {"c1", "c1b", "c2", "c2b"}
LEFT = ["vdda", "c1", "c1b", "vss", "vbp", "tailc", "tail", "vcmc2", "cmfb2", "vcm", "vbp2",
        "inp", "foldp", "loadp", "rotp", "robp", "r1tp", "r1bp", "outp", "o1p"]
RIGHT = ["vdda", "c2", "c2b", "vss", "vbpc", "vbnc", "vcmc1", "cmfb1", "vref1", "vbn", None,
         "inn", "foldn", "loadn", "rotn", "robn", "r1tn", "r1bn", "outn", "o1n"]
GAP = 3.5  # between arrays, enough for NWell of another net (NW.b1)
PORTS = ("inp inn outp outn o1p o1n foldp foldn vcmc1 vcmc2 cmfb1 cmfb2 vcm vref1 vbn vbp2 vbp vbpc vbnc "
         "c1 c1b c2 c2b vdda vss").split()

OTA = [
    # pmos, l, fingers, dummy rail, body
    (True, 2.0, single("vdda", "vbp", "tailc", 10, 8), "vdda", "vdda"),
    (True, 1.0, single("tailc", "vbpc", "tail", 10, 8), "vdda", "vdda"),
    (True, 1.0, pair(("tail", "inp", "foldp", 12), ("tail", "inn", "foldn", 12), "ABBAABBA", 2), "tail", "tail"),
    (True, 2.0, pair(("vdda", "vbp", "loadp", 10), ("vdda", "vbp", "loadn", 10), "ABBAAB", 1), "vdda", "vdda"),
    (True, 1.0, pair(("loadp", "vbpc", "o1p", 10), ("loadn", "vbpc", "o1n", 10), "ABBAAB", 1), "vdda", "vdda"),
    (True, 1.0, pair(("vdda", "vcmc2", "outp", 3), ("vdda", "vcmc2", "outn", 3), "ABBAABBAABBA", 2), "vdda", "vdda"),
    (False, 1.0, pair(("foldp", "vbnc", "o1p", 10), ("foldn", "vbnc", "o1n", 10), "ABBAAB", 1), "vss", "vss"),
    (False, 4.0, pair(("vss", "vcmc1", "foldp", 5), ("vss", "vcmc1", "foldn", 5), "ABBAABBAABBA", 1), "vss", "vss"),
    (False, 1.0, pair(("vss", "o1p", "outp", 3), ("vss", "o1n", "outn", 3), "ABBAABBAABBA", 2), "vss", "vss"),
]

# CMFB switches (left net, gate, right net, w); the CMFB's vcmc1 and vcmc2 are cmfb1 and cmfb2 here
PMOS_SWITCHES = [("vcm", "c1b", "robp", 0.6), ("robp", "c2b", "outp", 0.6), ("vbp2", "c1b", "rotp", 0.6),
                 ("rotp", "c2b", "cmfb2", 0.6), ("cmfb2", "c2", "cmfb2", 0.3), ("cmfb2", "c2", "cmfb2", 0.3),
                 ("cmfb2", "c2b", "rotn", 0.6), ("rotn", "c1b", "vbp2", 0.6), ("outn", "c2b", "robn", 0.6),
                 ("robn", "c1b", "vcm", 0.6)]
NMOS_SWITCHES = [("vcm", "c1", "robp", 0.6), ("robp", "c2", "outp", 0.6), ("o1p", "c2", "r1bp", 0.6),
                 ("r1bp", "c1", "vref1", 0.6), ("vbn", "c1", "r1tp", 0.6), ("r1tp", "c2", "cmfb1", 0.6),
                 ("cmfb1", "c2b", "cmfb1", 0.5), ("cmfb1", "c2b", "cmfb1", 0.5), ("cmfb1", "c2", "r1tn", 0.6),
                 ("r1tn", "c1", "vbn", 0.6), ("vref1", "c1", "r1bn", 0.6), ("r1bn", "c2", "o1n", 0.6),
                 ("outn", "c2", "robn", 0.6), ("robn", "c1", "vcm", 0.6)]
# unit caps (top plate, bottom plate): sense caps above the switches, refresh caps below
SENSE_CAPS = [("cmfb1", "o1p")] * 2 + [("cmfb2", "outp")] * 4 + [("cmfb2", "outn")] * 4 + [("cmfb1", "o1n")] * 2
REFRESH_CAPS = [("r1tp", "r1bp")] * 2 + [("rotp", "robp")] * 4 + [("rotn", "robn")] * 4 + [("r1tn", "r1bn")] * 2
UNIT, UNIT_PITCH = 5.7, 9.0
CHANNEL_PITCH = 0.8


def unit_cap(x0, y0, top_net, bottom_net, direction, mirrored):
    """A 5.7 um unit with its two Metal5 tabs towards a channel (direction -1 below, +1 above).
    Returns (net, x, y_start) for each tab."""
    mim(x0, y0, UNIT)

    def fx(x):
        return 2 * x0 + UNIT - x if mirrored else x

    def fy(y):
        return y if direction < 0 else 2 * y0 + UNIT - y

    # lead the top plate out on TopMetal1 and down to a Metal5 island
    rect(METAL[6], fx(x0 + 3.0), fy(y0 + 1.0), fx(x0 + 5.0), fy(y0 - 2.8))
    rect(VIA[5], fx(x0 + 3.79), fy(y0 - 2.3), fx(x0 + 4.21), fy(y0 - 1.88))
    return [(bottom_net, fx(x0 - 0.1), fy(y0 - 0.6)), (top_net, fx(x0 + 4.0), fy(y0 - 1.5))]


def channel(nets, y_top, shield, clocks_first):
    """Metal4 bus heights of a channel, from y_top down. The clock buses lie on the side of the
    switch row, behind a supply bus that shields the other nets from them."""
    clocks = [net for net in nets if net in CLOCKS]
    others = [net for net in nets if net not in CLOCKS and net != shield]
    order = clocks + [shield] + others if clocks_first else others + [shield] + clocks
    return {net: y_top - i * CHANNEL_PITCH for i, net in enumerate(order)}


def build(path):
    exits = []

    # stack the OTA arrays from the top down
    arrays, cursor = [], 0.0
    for pmos, l, fingers, rail, body in OTA:
        w = max(finger[3] for finger in fingers)
        array = Array(0.0, cursor - 0.62 - RING - 1.3 - w, pmos, l, fingers, rail, body)
        arrays.append(array)
        exits += array.exits
        cursor = array.outer[1] - 0.62 - GAP
    ota_bottom = cursor
    inner = max(max(abs(a.outer[0]), abs(a.outer[2])) for a in arrays) + 3.0
    track_x = {}
    for side, nets in ((-1, LEFT), (1, RIGHT)):
        for i, net in enumerate(nets):
            if net:
                track_x.setdefault(net, []).append(side * (inner + i * TRACK_PITCH))
    outermost = inner + (len(LEFT) - 1) * TRACK_PITCH

    # place the Miller caps and nulling resistors, mirrored about x = 0
    size = 60.3
    y0 = snap(ota_bottom / 2 - size / 2)
    # Move both down until the resistor lines clear the array lines on the o1p and o1n tracks.
    while any(net in ("o1p", "o1n") and abs(y - (y0 - 7.56)) < 1.0 for net, _, y, *_ in exits):
        y0 -= 1.5
    for side, out, first in ((-1, "outp", "o1p"), (1, "outn", "o1n")):
        x_near = side * (outermost + 6.0)
        x0 = min(x_near, x_near + side * size)
        mim(x0, y0, size)
        edge = x_near - side * 0.6
        exits.append((out, 5, y0 + size / 2, 2.0, edge, edge))

        # bring the resistor's zero end up to a TopMetal1 tab
        x_resistor = x_near + side * 3.0
        low, high = rppd(x_resistor - 0.5, y0 - 7.28)
        via_stack(*high, 1, 6)
        rect(METAL[6], x_resistor - 1.0, high[1], x_resistor + 1.0, y0 + 1.0)
        rect(VIA[1], low[0] - 0.095, low[1] - 0.095, low[0] + 0.095, low[1] + 0.095)
        rect(METAL[2], low[0] - 0.3, low[1] - 0.15, low[0] + 0.3, low[1] + 0.15)
        exits.append((first, 2, low[1], 0.3, low[0] - 0.3, low[0] + 0.3))

    print(f"placed {len(arrays)} OTA arrays, Miller caps and nulling resistors")

    # stack the CMFB: sense caps, PMOS switches, two channels, NMOS switches, refresh caps
    y_caps = ota_bottom - 1.0 - UNIT
    x_first = -(len(SENSE_CAPS) * UNIT_PITCH - (UNIT_PITCH - UNIT)) / 2
    tabs_up = [tab for i, (t, b) in enumerate(SENSE_CAPS)
               for tab in unit_cap(x_first + i * UNIT_PITCH, y_caps, t, b, -1, 2 * i >= len(SENSE_CAPS))]
    pmos_row = Array(0.0, y_caps - 4.5 - 0.62 - RING - 1.3 - 0.6, True, 0.45, PMOS_SWITCHES, "vdda", "vdda", stubs=-1)
    exits += pmos_row.exits
    nets_p = list(dict.fromkeys([net for net, *_ in pmos_row.stubs] + [net for net, *_ in tabs_up]))
    bus_p = channel(nets_p + ["vdda"], pmos_row.outer[1] - 0.62 - 1.5, "vdda", True)
    y_next = min(bus_p.values()) - 1.5
    nmos_nets = list(dict.fromkeys([net for finger in NMOS_SWITCHES for net in (finger[0], finger[1], finger[2])] + ["vss"]))
    nets_n = list(dict.fromkeys(nmos_nets + [net for plates in REFRESH_CAPS for net in plates]))
    bus_n = channel(nets_n, y_next, "vss", False)
    y_nmos = min(bus_n.values()) - 1.5 - RING - 1.3 - 0.6
    nmos_row = Array(0.0, y_nmos, False, 0.45, NMOS_SWITCHES, "vss", "vss", stubs=1)
    exits += nmos_row.exits
    y_low_caps = nmos_row.outer[1] - 4.5 - UNIT
    tabs_down = [tab for i, (t, b) in enumerate(REFRESH_CAPS)
                 for tab in unit_cap(x_first + i * UNIT_PITCH, y_low_caps, t, b, 1, 2 * i >= len(REFRESH_CAPS))]

    # drop the switch stubs and cap tabs onto the channel buses
    reach = {}
    for row, buses in ((pmos_row, bus_p), (nmos_row, bus_n)):
        for net, x, y in row.stubs:
            bus = buses[net]
            rect(METAL[2], x - 0.1, min(y, bus) - 0.15, x + 0.1, max(y, bus) + 0.15)
            rect(METAL[3], x - 0.1, bus - 0.375, x + 0.1, bus + 0.375)
            rect(VIA[2], x - 0.095, bus - 0.095, x + 0.095, bus + 0.095)
            rect(VIA[3], x - 0.095, bus - 0.095, x + 0.095, bus + 0.095)
            reach.setdefault((net, bus), []).append(x)
    for tabs, buses in ((tabs_up, bus_p), (tabs_down, bus_n)):
        for net, x, y in tabs:
            bus = buses[net]
            rect(METAL[5], x - 0.5, min(y, bus) - 0.3, x + 0.5, max(y, bus) + 0.3)
            rect(VIA[4], x - 0.095, bus - 0.095, x + 0.095, bus + 0.095)
            reach.setdefault((net, bus), []).append(x)
    for buses in (bus_p, bus_n):
        for net, y in buses.items():
            xs = reach[(net, y)]
            exits.append((net, 4, y, 0.4, min(xs) - 0.1, max(xs) + 0.1))

    print(f"placed the CMFB: {len(SENSE_CAPS) + len(REFRESH_CAPS)} unit caps, "
          f"{len(PMOS_SWITCHES) + len(NMOS_SWITCHES)} switches, {len(bus_p) + len(bus_n)} channel buses")

    # ring the whole core with substrate ties
    box = top.bounding_box()
    x_low = min(box[0][0], -outermost - 1.0) - 3.0
    x_high = max(box[1][0], outermost + 1.0) + 3.0
    y_low, y_high = box[0][1] - 3.0, box[1][1] + 3.0
    tap_ring(x_low, y_low, x_high, y_high, ptype=True)
    y_ring = y_low - RING / 2
    rect(METAL[2], x_low - RING, y_ring - 0.2, x_high + RING, y_ring + 0.2)
    for i in range(int((x_high - x_low) / 4.0)):
        x = x_low + 1.0 + i * 4.0
        rect(VIA[1], x - 0.095, y_ring - 0.095, x + 0.095, y_ring + 0.095)
    exits.append(("vss", 2, y_ring, 0.4, x_low, x_high))

    # strap vdda and vss on TopMetal2
    spans = {}
    for net, y in (("vdda", (arrays[0].y0 + arrays[0].y1) / 2), ("vss", (arrays[-1].y0 + arrays[-1].y1) / 2)):
        xs = track_x[net]
        rect(METAL[7], min(xs) - 1.5, y - 3.0, max(xs) + 1.5, y + 3.0)
        for x in xs:
            via_stack(x, y, 3, 4, 0.19, 2.0)
            via_stack(x, y, 4, 7, 2.0, 2.0)
            spans.setdefault((net, x), []).append(y)

    # run every line out to its track
    for net, level, y, width, x_low, x_high in exits:
        xs = track_x[net]
        if len(xs) == 2 and not (x_low < xs[0] or x_high > xs[1]):
            targets = xs
        else:
            targets = [min(xs, key=lambda x: abs(x - (x_low + x_high) / 2))]
        left, right = min([x_low] + [x - 0.25 for x in targets]), max([x_high] + [x + 0.25 for x in targets])
        rect(METAL[level], left, y - width / 2, right, y + width / 2)
        for x in targets:
            if level == 2:
                rect(VIA[2], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            elif level == 4:
                rect(VIA[3], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            else:
                via_stack(x, y, 3, level)
            spans.setdefault((net, x), []).append(y)

    # draw the tracks and label the ports
    for (net, x), ys in spans.items():
        rect(METAL[3], x - TRACK / 2, min(ys) - 1.1, x + TRACK / 2, max(ys) + 1.1)
        if net in PORTS and (x < 0 or net not in LEFT):
            label(3, net, x, max(ys) + 0.8)
    print(f"routed {len(exits)} lines to {len(spans)} tracks")

    # write the GDS
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lausc", unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {path}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lausc_core.gds")
