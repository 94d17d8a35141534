"""Draw node 2's core, node_mid_core, as a GDS file for sky130."""

import argparse
import pathlib

import gdstk

# DEVICE SIZES (um)
# One line a device kind; the drawing follows this table only.
SIZES = {
    "unit": (2.0, 12.0),        # memory, b-c and end dummy fingers
    "switch": (2.52, 0.15),     # write switches
    "switch_dummy": (1.58, 0.15),
    "gate_n": (1.0, 0.15),      # transmission-gate NMOS halves, low threshold
    "gate_p": (0.42, 0.15),     # transmission-gate PMOS halves
}
TAP_HEIGHT = 1.0

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)

# DRAWING RULES (um)
# Most are a little above the kit's minimum to leave room for grid snapping.
CUT = 0.17                  # licon and mcon
VIA = 0.15
LICON_PITCH = 0.34
MCON_PITCH = 0.36
CONTACT_GAP = 0.5           # diffusion between two gates, or beyond the last one
STRIP_SPACE = 1.0           # between diffusion islands of a row
ENDCAP = 0.2
PAD_GAP = 0.3               # diffusion edge to gate pad
PAD = 0.37
IMPLANT = 0.125
LVTN_MARGIN = 0.2           # lvtn past the diffusion, where lvtn.4b asks 0.18
LI_WIDTH = 0.23
STUB = 0.26
BUS = 0.4
BUS_PITCH = 0.7
CHANNEL_MARGIN = 0.6
STRAP = 0.4
STRAP_PITCH = 0.8
RING = 0.6
RING_MARGIN = 1.2
WELL_MARGIN = 0.4

PORTS = ["vdd", "vss", "s", "n", "ga", "gb", "y1", "y3", "p1", "p1b", "p2", "p2b",
         "w1", "w1b", "w2", "w2b", "sma", "smb", "sbp", "sbq"]


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def cuts(self, layer, x0, x1, y0, y1, pitch):
        """Centre as many cuts as fit in the box, in a grid of the given pitch."""
        count_x = max(1, int((x1 - x0 - CUT) / pitch + 1e-6) + 1)
        count_y = max(1, int((y1 - y0 - CUT) / pitch + 1e-6) + 1)
        start_x = (x0 + x1) / 2 - ((count_x - 1) * pitch) / 2
        start_y = (y0 + y1) / 2 - ((count_y - 1) * pitch) / 2
        for i in range(count_x):
            for j in range(count_y):
                cx = snap(start_x + i * pitch)
                cy = snap(start_y + j * pitch)
                self.rect(layer, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)


# ARRANGEMENT
# A strip is one diffusion island: contact nets left to right with a gate net between each pair.
def strip(kind, size, contacts, gates, gaps=None):
    """gaps: width of each contact region, CONTACT_GAP unless given."""
    return {"kind": kind, "size": size, "contacts": contacts, "gates": gates,
            "gaps": gaps or [CONTACT_GAP] * len(contacts)}


def dimensions(item):
    """Width and length from the size table, read when drawn."""
    return SIZES[item["size"]] if item["size"] else (TAP_HEIGHT, 0)


def dummy():
    return strip("n", "unit", ["vss", "vss"], ["vss"])


def tap():
    return strip("ptap", None, ["vss"], [])


def with_taps(strips):
    """A substrate tap at each end of a row keeps every n-diffusion near one."""
    return [tap()] + strips + [tap()]


def memory_row(pattern):
    """One strip of shared contacts between two end dummies."""
    source = {"A": "sma", "B": "smb"}
    # memory B's pads face away from the shared gate channel of memory A
    gate = {"A": "ga", "B": ("gb", "flip")}
    contacts = [source[pattern[0]]]
    for index, finger in enumerate(pattern):
        contacts.append("s" if index % 2 == 0 else source[finger])
    gates = [gate[finger] for finger in pattern]
    return [
        dummy(),
        strip("n", "unit", contacts, gates),
        dummy(),
    ]


# Memory A and B interleave ABBA in one row and BAAB in the next, so both centroids sit
# on the array's centre; the b-c pair is PQQP around its two shared drains.
ROWS = [
    # A shared or widened node contact keeps n off the memory gates' stubs, but made the
    # transient decks several times slower in ngspice, so the switches stay apart for now.
    {"pads": "down", "strips": with_taps([
        strip("n", "switch", ["n", "ga"], ["w1"]),
        strip("n", "switch_dummy", ["ga", "ga"], ["w1b"]),
        strip("n", "switch_dummy", ["gb", "gb"], ["w2b"]),
        strip("n", "switch", ["gb", "n"], ["w2"]),
    ])},
    {"pads": "up", "strips": memory_row("ABBAABBAAB")},
    {"pads": "down", "strips": memory_row("BAABBAABBA")},
    {"pads": "up", "strips": [
        dummy(),
        strip("n", "unit", ["sbp", "s", "sbq", "s", "sbp"], ["gbp", "gbq", "gbq", "gbp"]),
        dummy(),
    ]},
    {"pads": "up", "strips": with_taps([
        strip("nlvt", "gate_n", ["y1", "gbp"], ["p1"]),
        strip("nlvt", "gate_n", ["y3", "gbp"], ["p2"]),
        strip("nlvt", "gate_n", ["y3", "gbq"], ["p1"]),
        strip("nlvt", "gate_n", ["y1", "gbq"], ["p2"]),
    ])},
    {"pads": "down", "strips": [
        strip("p", "gate_p", ["y1", "gbp"], ["p1b"]),
        strip("p", "gate_p", ["y3", "gbp"], ["p2b"]),
        strip("p", "gate_p", ["y3", "gbq"], ["p1b"]),
        strip("p", "gate_p", ["y1", "gbq"], ["p2b"]),
        strip("ntap", None, ["vdd"], []),
    ]},
]

# Bus order in each channel, bottom to top. Row i sits between channel i and channel i + 1.
# A pair is one track split in two, the first net on the left. Every memory gate bus has a
# vss line on each side, shares no channel with a phase and crosses no bus of the other
# memory's gate.
CHANNELS = [
    ["w1", "w1b", "w2b", "w2"],
    ["n", "vss", ("ga", "gb"), "vss", "s", "sma", "smb", "vss", "gb", "vss"],
    ["vss", "ga", "vss", "ga", "vss"],
    ["vss", "gb", "vss", "s", "sma", "smb", "vss", "s", "sbp", "sbq", "vss"],
    ["gbp", "gbq", "vss", "gbp", "gbq", "y1", "y3", "vss"],
    ["p1", "p2", "p1b", "p2b"],
    ["y1", "y3", "gbp", "gbq", "vdd"],
]

# memory B's gate is strapped on the right, so no bus of either memory crosses the other's strap
RIGHT_STRAPS = {"gb"}

# P-TAP STRIPS
# Taps at the ends of the unit rows would leave the middle fingers beyond LU.2's 15 um, so a
# p-tap strip runs the array's width under a vss track that no stub crosses. It costs no
# height, and the strip between the two memory rows is shared by both.
TAP_TRACKS = [(2, 2), (4, 2)]   # (channel, track)
TAP_STRIP = 0.5
TAP_VIA_PITCH = 1.0


# DEVICES
def flip(side):
    return "down" if side == "up" else "up"


def place_strip(drawing, item, x, base, pads):
    """Draw one strip; return its width and the terminals as (net, x0, x1, y0, y1, side)."""
    width, length = dimensions(item)
    gaps = item["gaps"]
    total = sum(gaps) + len(item["gates"]) * length
    is_tap = item["kind"] in ("ntap", "ptap")
    if is_tap:
        total = 0.5
    top, bottom = base + width, base
    drawing.rect(TAP if is_tap else DIFF, x, bottom, x + total, top)
    implant = PSDM if item["kind"] in ("p", "ptap") else NSDM
    drawing.rect(implant, x - IMPLANT, bottom - IMPLANT, x + total + IMPLANT, top + IMPLANT)
    if item["kind"] == "nlvt":
        drawing.rect(LVTN, x - LVTN_MARGIN, bottom - LVTN_MARGIN, x + total + LVTN_MARGIN, top + LVTN_MARGIN)

    terminals = []
    for index, net in enumerate(item["contacts"]):
        if is_tap:
            center = x + total / 2
        else:
            center = x + sum(gaps[:index]) + index * length + gaps[index] / 2
        drawing.cuts(LICON, center, center, bottom + 0.08, top - 0.08, LICON_PITCH)
        cut_rows = max(1, int((width - 0.16 - CUT) / LICON_PITCH + 1e-6) + 1)
        span = (cut_rows - 1) * LICON_PITCH + CUT
        li_bottom = bottom + width / 2 - span / 2 - 0.08
        li_top = bottom + width / 2 + span / 2 + 0.08
        drawing.rect(LI, center - LI_WIDTH / 2, li_bottom, center + LI_WIDTH / 2, li_top)
        # kept 0.03 um inside the local interconnect, so the stub encloses every cut by 0.06 um
        drawing.cuts(MCON, center, center, li_bottom + 0.03, li_top - 0.03, MCON_PITCH)
        terminals.append((net, center - STUB / 2, center + STUB / 2, li_bottom - 0.03, li_top + 0.03,
                          flip(pads)))

    for index, spec in enumerate(item["gates"]):
        net, side = (spec[0], flip(pads)) if isinstance(spec, tuple) else (spec, pads)
        gate_left = x + sum(gaps[:index + 1]) + index * length
        gate_right = gate_left + length
        middle = (gate_left + gate_right) / 2
        pad_width = max(length, PAD)
        if side == "up":
            pad_bottom = top + PAD_GAP
            pad_top = pad_bottom + PAD
            drawing.rect(POLY, gate_left, bottom - ENDCAP, gate_right, pad_top)
        else:
            pad_top = bottom - PAD_GAP
            pad_bottom = pad_top - PAD
            drawing.rect(POLY, gate_left, pad_bottom, gate_right, top + ENDCAP)
        drawing.rect(POLY, middle - pad_width / 2, pad_bottom, middle + pad_width / 2, pad_top)
        cut_left = middle - pad_width / 2 + 0.1
        cut_right = middle + pad_width / 2 - 0.1
        center_y = (pad_bottom + pad_top) / 2
        drawing.cuts(LICON, cut_left, cut_right, center_y, center_y, LICON_PITCH)
        drawing.rect(NPC, cut_left - 0.1, pad_bottom, cut_right + 0.1, pad_top)
        drawing.rect(LI, cut_left - 0.08, center_y - 0.125, cut_right + 0.08, center_y + 0.125)
        # one narrow stub a gate, so a stub crossing another bus adds little
        drawing.cuts(MCON, middle, middle, center_y, center_y, MCON_PITCH)
        terminals.append((net, middle - STUB / 2, middle + STUB / 2, center_y - 0.145, center_y + 0.145, side))
    return total, terminals


def row_extent(row):
    """Height of a row's diffusion, and how far it reaches below and above it."""
    height = max(dimensions(item)[0] for item in row["strips"])
    sides = set()
    for item in row["strips"]:
        for spec in item["gates"]:
            sides.add(flip(row["pads"]) if isinstance(spec, tuple) else row["pads"])
    below = PAD_GAP + PAD if "down" in sides else ENDCAP
    above = PAD_GAP + PAD if "up" in sides else ENDCAP
    return height, below, above


# ASSEMBLY
def draw(name):
    drawing = Drawing(name)
    buses = []          # (net, y, channel index, part of a split track or None)
    terminals = []      # (net, x0, x1, y0, y1, channel index)
    wells = []
    row_right = []

    def add_channel(index, y):
        for k, entry in enumerate(CHANNELS[index]):
            center = y + BUS / 2 + k * BUS_PITCH
            if isinstance(entry, tuple):
                buses.append((entry[0], center, index, "left"))
                buses.append((entry[1], center, index, "right"))
            else:
                buses.append((entry, center, index, None))
        return y + len(CHANNELS[index]) * BUS_PITCH - (BUS_PITCH - BUS)

    y = 0.0
    for index, row in enumerate(ROWS):
        y = add_channel(index, y) + CHANNEL_MARGIN
        height, below, above = row_extent(row)
        base = y + below
        x = 0.0
        for item in row["strips"]:
            width, found = place_strip(drawing, item, x, base, row["pads"])
            if item["kind"] in ("p", "ntap"):
                wells.append((x, base, x + width, base + dimensions(item)[0]))
            for net, x0, x1, y0, y1, side in found:
                terminals.append((net, x0, x1, y0, y1, index + (1 if side == "up" else 0)))
            x += width + STRIP_SPACE
        row_right.append(x - STRIP_SPACE)
        y = base + height + above + CHANNEL_MARGIN
    top = add_channel(len(ROWS), y)
    width = max(row_right)

    # STUBS
    # Each terminal runs on metal 1 to the nearest bus of its net in its channel.
    reach = {}
    stubs = []
    for net, x0, x1, y0, y1, channel_index in terminals:
        candidates = [b for b in buses if b[0] == net and b[2] == channel_index]
        if not candidates:
            raise SystemExit(f"no bus for {net} in channel {channel_index}")
        target = min(candidates, key=lambda b: min(abs(b[1] - y0), abs(b[1] - y1)))
        low, high = min(y0, target[1] - BUS / 2), max(y1, target[1] + BUS / 2)
        drawing.rect(MET1, x0, low, x1, high)
        stubs.append((net, x0, x1, low, high))
        middle = (x0 + x1) / 2
        drawing.rect(VIA1, middle - VIA / 2, target[1] - VIA / 2, middle + VIA / 2, target[1] + VIA / 2)
        low, high = reach.get(target, (x0, x1))
        reach[target] = (min(low, x0), max(high, x1))

    # STRAPS AND RING
    # Nets with more than one bus are joined by metal 1 straps beside the array; every vss
    # bus ends on the ring.
    nets = list(dict.fromkeys(b[0] for b in buses))
    strapped = [net for net in nets if net != "vss" and sum(b[0] == net for b in buses) > 1]
    left = [net for net in strapped if net not in RIGHT_STRAPS]
    right = [net for net in strapped if net in RIGHT_STRAPS]
    strap_x = {net: -1.0 - STRAP / 2 - k * STRAP_PITCH for k, net in enumerate(left)}
    strap_x.update({net: width + 1.0 + STRAP / 2 + k * STRAP_PITCH for k, net in enumerate(right)})
    ring_inner = (min(strap_x.values(), default=-1.0) - STRAP / 2 - RING_MARGIN, -RING_MARGIN,
                  max(strap_x.values(), default=width) + STRAP / 2 + RING_MARGIN, top + RING_MARGIN)

    ends = {}
    for bus in buses:
        net, center = bus[0], bus[1]
        if net == "vss":
            x0, x1 = ring_inner[0] - RING / 2 - VIA / 2 - 0.125, width
            drawing.rect(VIA1, ring_inner[0] - RING / 2 - VIA / 2, center - VIA / 2,
                         ring_inner[0] - RING / 2 + VIA / 2, center + VIA / 2)
        elif bus not in reach:
            raise SystemExit(f"bus {net} at {center:.2f} reaches no terminal")
        else:
            x0, x1 = reach[bus][0] - 0.2, reach[bus][1] + 0.2
            if net in strap_x:
                x0 = min(x0, strap_x[net] - STRAP / 2)
                x1 = max(x1, strap_x[net] + STRAP / 2)
                drawing.rect(VIA1, strap_x[net] - VIA / 2, center - VIA / 2, strap_x[net] + VIA / 2, center + VIA / 2)
        drawing.rect(MET2, x0, center - BUS / 2, x1, center + BUS / 2)
        ends[bus] = (x0, x1)
    for net, x in strap_x.items():
        levels = [b[1] for b in buses if b[0] == net]
        drawing.rect(MET1, x - STRAP / 2, min(levels) - BUS / 2, x + STRAP / 2, max(levels) + BUS / 2)

    # the two halves of a split track must stay apart
    for bus in buses:
        if bus[3] == "left":
            partner = next(b for b in buses if b[1] == bus[1] and b[2] == bus[2] and b[3] == "right")
            if ends[bus][1] + 0.3 > ends[partner][0]:
                raise SystemExit(f"split track {bus[0]}/{partner[0]} overlaps")

    # P-TAP STRIPS
    for channel_index, track in TAP_TRACKS:
        centers = sorted({b[1] for b in buses if b[2] == channel_index})
        center = centers[track]
        if [b[0] for b in buses if b[1] == center] != ["vss"]:
            raise SystemExit(f"tap strip in channel {channel_index} is not under a vss track")
        landing = []
        for net, x0, x1, low, high in stubs:
            if low < center + BUS_PITCH / 2 - 0.05 and high > center - BUS_PITCH / 2 + 0.05:
                if net != "vss":
                    raise SystemExit(f"a {net} stub crosses the tap strip in channel {channel_index}")
                landing.append((x0, x1))
        draw_tap_strip(drawing, center, 0.0, width, landing)

    draw_ring(drawing, ring_inner)

    # N-WELL
    # The p-type devices and their tap share one well, tied to vdd.
    if wells:
        drawing.rect(NWELL, min(w[0] for w in wells) - WELL_MARGIN, min(w[1] for w in wells) - WELL_MARGIN,
                     max(w[2] for w in wells) + WELL_MARGIN, max(w[3] for w in wells) + WELL_MARGIN)

    # PORT LABELS
    for net in PORTS:
        if net == "vss":
            drawing.label(MET1_LABEL, net, ring_inner[0] - RING / 2, (ring_inner[1] + ring_inner[3]) / 2)
            continue
        found = [b for b in buses if b[0] == net]
        if not found:
            raise SystemExit(f"port {net} has no bus")
        drawing.label(MET2_LABEL, net, ends[found[0]][1] - 0.2, found[0][1])
    return drawing.cell


def draw_tap_strip(drawing, y, x0, x1, landing):
    """A p-tap strip centred on a vss bus, joined to it by metal 1 and vias.

    landing: x spans of vss stubs that bring their own via to this bus.
    """
    half = TAP_STRIP / 2
    drawing.rect(TAP, x0, y - half, x1, y + half)
    drawing.rect(PSDM, x0 - IMPLANT, y - half - IMPLANT, x1 + IMPLANT, y + half + IMPLANT)
    drawing.cuts(LICON, x0 + 0.2, x1 - 0.2, y, y, 0.5)
    drawing.rect(LI, x0 + 0.1, y - 0.165, x1 - 0.1, y + 0.165)
    drawing.cuts(MCON, x0 + 0.2, x1 - 0.2, y, y, 0.5)
    drawing.rect(MET1, x0 + 0.1, y - 0.145, x1 - 0.1, y + 0.145)
    count = int((x1 - x0 - 0.6) / TAP_VIA_PITCH) + 1
    start = (x0 + x1) / 2 - (count - 1) * TAP_VIA_PITCH / 2
    for k in range(count):
        x = start + k * TAP_VIA_PITCH
        if any(low - 0.4 < x < high + 0.4 for low, high in landing):
            continue
        drawing.rect(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def draw_ring(drawing, inner):
    x0, y0, x1, y1 = inner

    def frame(layer, inset):
        outer = (x0 - RING + inset, y0 - RING + inset, x1 + RING - inset, y1 + RING - inset)
        hole = (x0 - inset, y0 - inset, x1 + inset, y1 + inset)
        drawing.rect(layer, outer[0], outer[1], outer[2], hole[1])
        drawing.rect(layer, outer[0], hole[3], outer[2], outer[3])
        drawing.rect(layer, outer[0], outer[1], hole[0], outer[3])
        drawing.rect(layer, hole[2], outer[1], outer[2], outer[3])

    frame(TAP, 0)
    frame(PSDM, -IMPLANT)
    frame(LI, 0.1)
    frame(MET1, 0.05)
    # contacts along each side, clear of the corners so none doubles up
    middle_x0, middle_x1 = x0 - RING / 2, x1 + RING / 2
    middle_y0, middle_y1 = y0 - RING / 2, y1 + RING / 2
    for layer, pitch in ((LICON, 0.5), (MCON, 0.5)):
        drawing.cuts(layer, middle_x0, middle_x1, middle_y0, middle_y0, pitch)
        drawing.cuts(layer, middle_x0, middle_x1, middle_y1, middle_y1, pitch)
        drawing.cuts(layer, middle_x0, middle_x0, middle_y0 + pitch, middle_y1 - pitch, pitch)
        drawing.cuts(layer, middle_x1, middle_x1, middle_y0 + pitch, middle_y1 - pitch, pitch)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/node_mid_core.gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(draw("node_mid_core"))
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
