"""Tail mirror: the reference and every output leg interdigitated along one row of
two-finger islands, the cascodes in a row below it, the bias and enable devices
beside them and the vcas decoupling MIM at the right."""

from devices import (IMPLANT_ENCLOSURE, MCON, MCON_SPACE, MET1_MCON_END, NWELL_ENCLOSURE, VIA2, Box, Canvas,
                     cut_array, mim, mos_row, tap, via_stack)
from rows import LANDING, centre_x, column, gate_bus, row_width

FINGER_WIDTH = 8000
MIRROR_LENGTH = 300
CASCODE_LENGTH = 150

# mirror fingers, one per unit
REFERENCE_FINGERS = 1
BIAS_FINGERS = 1
TAIL_FINGERS = 20
BUFFER_FINGERS = 15

# cascodes: fingers and finger width
TAIL_CASCODE = (8, 20000)
BUFFER_CASCODE = (6, 20000)
REFERENCE_CASCODE = (1, 8000)

DECOUPLING = 40000

DUMMY_FINGERS = 2
ROW_GAP = 400
TAP_GAP = 450
TAP = 500
BUS_GAP = 900
BUS_WIDTH = 600
BUS_PITCH = 1000
STRAP = 400
WIRE = 600
WIRE_PITCH = 1300

MIRROR_TOP = -1400
MIRROR_NETS = ["tmid", "bmidp", "bmidn", "mref", "pbias"]
VERTICALS = ["pbias", "casg", "vcas", "enb", "en", "vdd", "vss"]


def mirror_pattern():
    """Drain net of every finger from left to right, symmetric about the row centre.

    The reference and the cascode bias unit take the two middle fingers, and
    the legs fill mirrored pairs of fingers outwards, spread evenly. Each
    buffer leg has an odd count, so one pair is split between bufp on the left
    and bufn on the right.
    """
    wanted = {"tmid": TAIL_FINGERS // 2, "bmidp": BUFFER_FINGERS // 2, "bmidn": BUFFER_FINGERS // 2, "split": 1}
    pairs = sum(wanted.values())
    given = dict.fromkeys(wanted, 0)
    order = []
    for step in range(pairs):
        kind = max(wanted, key=lambda name: wanted[name] * (step + 1) / pairs - given[name])
        given[kind] += 1
        order.append(kind)

    nets = [None] * (2 * pairs + REFERENCE_FINGERS + BIAS_FINGERS)
    middle = len(nets) // 2
    nets[middle - 1], nets[middle] = "mref", "pbias"
    for offset, kind in enumerate(order):
        left, right = middle - 2 - offset, middle + 1 + offset
        nets[left], nets[right] = ("bmidp", "bmidn") if kind == "split" else (kind, kind)
    return nets


def dummy(canvas, x, y, length, reach):
    """Shorted end fingers tied by a met1 plate to the tap at x = reach."""
    row = mos_row(canvas, "n", x, y, FINGER_WIDTH, length, DUMMY_FINGERS, gate_side="bottom")
    li = row.gate_li
    cut_array(canvas, "mcon", MCON, MCON_SPACE, Box(li.left + MET1_MCON_END, li.bottom, li.right - MET1_MCON_END, li.top))
    left = min(reach, row.strips[0].left)
    right = max(reach, row.strips[-1].right)
    canvas.rect("met1.drawing", Box(left, li.bottom - MET1_MCON_END, right, row.diff.top))
    return row


def bus_box(net, left, right):
    index = MIRROR_NETS.index(net)
    top = MIRROR_TOP - FINGER_WIDTH - BUS_GAP - index * BUS_PITCH
    return Box(left, top - BUS_WIDTH, right, top)


def drop(canvas, x, top, bus):
    """met2 from y = top down to a met3 bus at x, with its via2."""
    canvas.rect("met2.drawing", Box(x - 150, bus.bottom, x + 150, top))
    canvas.rect("via2.drawing", Box(x - VIA2 // 2, bus.bottom + 200, x + VIA2 // 2, bus.bottom + 200 + VIA2))


def draw_mirror(canvas, left):
    """Mirror islands with their dummies, taps, source columns and drain buses."""
    nets = mirror_pattern()
    bottom = MIRROR_TOP - FINGER_WIDTH
    island_width = row_width(2, MIRROR_LENGTH)
    dummy_width = row_width(DUMMY_FINGERS, MIRROR_LENGTH)
    outer_tap = Box(left, bottom, left + TAP, MIRROR_TOP)
    dummy_left = outer_tap.right + TAP_GAP

    # a single-finger unit needs its drain at a diffusion end, so every finger
    # gets one: drain, gate, shared source, gate, drain, which leaves the
    # reference and every leg finger with the same diffusion around them
    islands = []
    x = dummy_left + dummy_width + ROW_GAP
    for _ in range(len(nets) // 2):
        islands.append(mos_row(canvas, "n", x, bottom, FINGER_WIDTH, MIRROR_LENGTH, 2, gate_side="top"))
        x += island_width + ROW_GAP
    diff = Box(islands[0].diff.left, bottom, islands[-1].diff.right, MIRROR_TOP)

    # dummies one island gap from the row ends
    right_dummy = diff.right + ROW_GAP
    right_tap = Box(right_dummy + dummy_width + TAP_GAP, bottom, right_dummy + dummy_width + TAP_GAP + TAP, MIRROR_TOP)
    dummy(canvas, dummy_left, bottom, MIRROR_LENGTH, outer_tap.right)
    dummy(canvas, right_dummy, bottom, MIRROR_LENGTH, right_tap.left)
    canvas.rect("nsdm.drawing", Box(dummy_left, bottom, right_dummy + dummy_width, MIRROR_TOP).grown(IMPLANT_ENCLOSURE))
    tap(canvas, "p", outer_tap)
    tap(canvas, "p", right_tap)

    # sources up to the substrate tap above the gate strips
    top_tap = Box(left, MIRROR_TOP + BUS_GAP + 100, right_tap.right, MIRROR_TOP + BUS_GAP + 100 + TAP)
    tap(canvas, "p", top_tap)
    for side in (outer_tap, right_tap):
        joint = Box(side.left, side.top, side.right, top_tap.bottom)
        canvas.rect("met1.drawing", joint)
        canvas.rect("psdm.drawing", joint.grown(IMPLANT_ENCLOSURE, 0))
    buses = [gate_bus(canvas, island.gate_li) for island in islands]
    gate = canvas.rect("met1.drawing", Box(buses[0].left, buses[0].bottom, buses[-1].right, buses[0].top))
    sources = [island.strips[1] for island in islands]
    for strip in sources:
        column(canvas, strip, top_tap.top)
        via_stack(canvas, Box(strip.left, top_tap.bottom, strip.right, top_tap.top), "met1", "met2")

    # drains down to the bus of their net
    drains = [island.strips[side] for island in islands for side in (0, 2)]
    spans = {}
    for net, strip in zip(nets, drains):
        via_stack(canvas, Box(strip.left, strip.bottom, strip.right, strip.bottom + LANDING), "met1", "met2")
        drop(canvas, centre_x(strip), strip.bottom + LANDING, bus_box(net, 0, 1))
        low, high = spans.get(net, (strip.left, strip.right))
        spans[net] = (min(low, strip.left), max(high, strip.right))
    return diff, gate, spans, top_tap, (outer_tap.left, right_tap.right), sources, drains


def rise(canvas, x, bottom, bus):
    """met2 from y = bottom up to a met3 bus at x, with its via2."""
    canvas.rect("met2.drawing", Box(x - 150, bottom, x + 150, bus.top))
    canvas.rect("via2.drawing", Box(x - VIA2 // 2, bus.top - 200 - VIA2, x + VIA2 // 2, bus.top - 200))


def cascode(canvas, x, bottom, fingers, finger, out):
    """One cascode: gate strip below, sources up to a met1 strap, drains down to the met2 strap `out`."""
    row = mos_row(canvas, "n", x, bottom, finger, CASCODE_LENGTH, fingers, gate_side="bottom")
    gate = gate_bus(canvas, row.gate_li)
    strap = Box(row.strips[0].left, row.diff.top + 300, row.strips[-1].right, row.diff.top + 300 + STRAP)
    canvas.rect("met1.drawing", strap)
    for index, strip in enumerate(row.strips):
        if index % 2 == 0:
            canvas.rect("met1.drawing", Box(strip.left, strip.top, strip.right, strap.bottom))
        else:
            column(canvas, strip, out.top)
    canvas.rect("met2.drawing", Box(row.diff.left, out.bottom, row.diff.right, out.top))
    return row, gate, strap


def stack(canvas, x, y, height=600):
    """via1 to via3 at (x, y): from a met1 gate bus to met4."""
    canvas.rect("via.drawing", Box(x - 75, y - 75, x + 75, y + 75))
    via_stack(canvas, Box(x - 200, y - height // 2, x + 200, y + height // 2), "met2", "met4")


def bias_device(canvas, kind, x, top, fingers, finger, length, gate_net, strip_nets, threshold=None):
    """A small device below y = top with its gate strip on top; returns its met2 lines as (net, box),
    each ending at x (the lines are drawn later, out to the vertical of their net)."""
    diff_top = top - 580
    row = mos_row(canvas, kind, x, diff_top - finger, finger, length, fingers, gate_side="top", threshold=threshold)
    lines = []

    # gate out on met2
    bus = gate_bus(canvas, row.gate_li)
    canvas.rect("met1.drawing", Box(x - 1000, bus.bottom, bus.left + 100, bus.top))
    via_stack(canvas, Box(x - 1000, bus.bottom, x - 600, bus.top), "met1", "met2")
    lines.append((gate_net, Box(x - 1000, bus.bottom, x - 600, bus.top)))

    # met2 strap for each source and drain net
    nets = list(dict.fromkeys(strip_nets))
    bottom = row.diff.bottom
    step = (finger - 500) // max(1, len(nets) - 1)
    slots = [(bottom + 100 + index * step, bottom + 400 + index * step) for index in range(len(nets))]
    for net, (low, high) in zip(nets, slots):
        last = max(index for index, name in enumerate(strip_nets) if name == net)
        strap = Box(x - 1000, low, row.strips[last].right + 50, high)
        canvas.rect("met2.drawing", strap)
        for index, name in enumerate(strip_nets):
            if name == net:
                middle = centre_x(row.strips[index])
                canvas.rect("via.drawing", Box(middle - 75, (low + high) // 2 - 75, middle + 75, (low + high) // 2 + 75))
        lines.append((net, strap))
    return row, lines


def well_tap(canvas, kind, x, top, lines):
    """A tap strip below y = top for the bias devices, with its met2 line; returns its bottom."""
    strip = Box(x, top - TAP, x + row_width(12, 350), top)
    tap(canvas, kind, strip)
    canvas.rect("via.drawing", Box(strip.left + 200, strip.bottom + 175, strip.left + 350, strip.bottom + 325))
    line = Box(x - 1000, strip.bottom + 100, strip.left + 450, strip.bottom + 400)
    canvas.rect("met2.drawing", line)
    lines.append(("vdd" if kind == "n" else "vss", line))
    return strip.bottom


BIAS_DEVICES = [
    # kind, fingers, finger width, length, threshold, gate, net of each strip
    ("p", 4, 4000, 500, None, "pbias", ["vdd", "pbias", "vdd", "vcas", "vdd"]),
    ("p", 12, 8000, 350, "lvt", "enb", ["vcas", "casg"] * 6 + ["vcas"]),
    ("p", 1, 2000, 150, None, "en", ["vdd", "enb"]),
    ("n", 1, 1000, 150, None, "en", ["vss", "enb"]),
    ("n", 1, 2000, 150, None, "enb", ["vss", "casg"]),
    ("n", 4, 4000, 150, "lvt", "en", ["vcas", "casg", "vcas", "casg", "vcas"]),
    ("n", 1, 2000, 300, None, "vcas", ["vss", "vcas"]),
]
DEVICE_GAP = 800
WELL_GAP = 1500


def draw(layout):
    canvas = Canvas(layout, "tail")

    # mirror row and its buses
    diff, mirror_gate, spans, top_tap, (left, right), mirror_sources, mirror_drains = draw_mirror(canvas, 0)

    # cascode row, reference cascode last
    cascode_bottom = bus_box("pbias", 0, 1).bottom - 300 - STRAP - 300 - TAIL_CASCODE[1]
    out = Box(0, cascode_bottom - 1800, 0, cascode_bottom - 1000)
    widths = [row_width(BUFFER_CASCODE[0], CASCODE_LENGTH), row_width(TAIL_CASCODE[0], CASCODE_LENGTH),
              row_width(BUFFER_CASCODE[0], CASCODE_LENGTH)]
    gap = 600
    x = centre_x(diff) - (sum(widths) + 2 * gap) // 2
    segments = {}
    for net, drain, (fingers, finger), width in zip(["bmidp", "tmid", "bmidn"], ["bufp", "tail", "bufn"],
                                                    [BUFFER_CASCODE, TAIL_CASCODE, BUFFER_CASCODE], widths):
        segments[net] = cascode(canvas, x, cascode_bottom, fingers, finger, out)
        canvas.port("met2", drain, Box(x + width // 2 - 1000, out.bottom, x + width // 2 + 1000, out.top))
        x += width + gap
    casg_right = x - gap
    reference_x = casg_right + 1500
    segments["mref"] = cascode(canvas, reference_x, cascode_bottom, *REFERENCE_CASCODE, out)
    reference = segments["mref"][0]
    canvas.rect("nsdm.drawing", Box(centre_x(diff) - (sum(widths) + 2 * gap) // 2, cascode_bottom,
                                    casg_right, cascode_bottom + BUFFER_CASCODE[1]).grown(IMPLANT_ENCLOSURE))

    # cascode gate bus across the three legs
    first_gate, last_gate = segments["bmidp"][1], segments["bmidn"][1]
    canvas.rect("met1.drawing", Box(first_gate.left, first_gate.bottom, last_gate.right, last_gate.top))

    # cascode sources rise at the x of mirror sources, clear of the drain drops
    sources = [centre_x(strip) for strip in mirror_sources]
    for net, (_, _, strap) in segments.items():
        inside = [x for x in sources if strap.left + 300 <= x <= strap.right - 300]
        if len(inside) > 2:
            picks = [inside[len(inside) // 3], inside[2 * len(inside) // 3]]
        else:
            picks = [min(sources, key=lambda x: abs(x - centre_x(strap)))]
            canvas.rect("met1.drawing", Box(min(strap.left, picks[0] - 200), strap.bottom,
                                            max(strap.right, picks[0] + 200), strap.top))
        for x in picks:
            via_stack(canvas, Box(x - 150, strap.bottom, x + 150, strap.top), "met1", "met2")
            rise(canvas, x, strap.bottom, bus_box(net, 0, 1))
            low, high = spans[net]
            spans[net] = (min(low, x), max(high, x))

    # bias section: net verticals, then stacked devices
    vertical_left = max(right, reference.diff.right) + 1500
    verticals = {net: Box(vertical_left + index * WIRE_PITCH, 0, vertical_left + index * WIRE_PITCH + WIRE, 0)
                 for index, net in enumerate(VERTICALS)}
    device_x = vertical_left + len(VERTICALS) * WIRE_PITCH + 1200
    casg_line_y = out.bottom - 1000
    bottom_tap = Box(left, casg_line_y - 900 - TAP, verticals["vss"].right, casg_line_y - 900)
    keep_clear = [top_tap.grown(0, 600), bottom_tap.grown(0, 600)]
    lines = []
    wells = []
    top = keep_clear[0].bottom
    for index, (kind, fingers, finger, length, threshold, gate, strips) in enumerate(BIAS_DEVICES):
        if index == 0:
            top = well_tap(canvas, "n", device_x, top, lines) - DEVICE_GAP
        if kind == "n" and BIAS_DEVICES[index - 1][0] == "p":
            top = well_tap(canvas, "n", device_x, top, lines) - WELL_GAP
        height = 580 + finger
        for window in keep_clear:
            if top > window.bottom and top - height < window.top:
                top = window.bottom
        device, found = bias_device(canvas, kind, device_x, top, fingers, finger, length, gate, strips, threshold)
        lines += found
        if kind == "p":
            wells.append(device.well)
        top = device.diff.bottom - DEVICE_GAP
    well_tap(canvas, "p", device_x, top, lines)
    well = Box(min(w.left for w in wells), min(w.bottom for w in wells), max(w.right for w in wells),
               max(w.top for w in wells))
    canvas.rect("nwell.drawing", well.grown(0, TAP + DEVICE_GAP + NWELL_ENCLOSURE))

    # links from the rows to the bias section
    pad = Box(casg_right + 350, first_gate.bottom - 55, casg_right + 750, first_gate.top + 55)
    canvas.rect("met1.drawing", Box(last_gate.right, last_gate.bottom, pad.right, last_gate.top))
    via_stack(canvas, pad, "met1", "met3")
    casg_line = Box(pad.left, casg_line_y, verticals["casg"].right, casg_line_y + 600)
    canvas.rect("met3.drawing", Box(pad.left, casg_line.bottom, pad.right, pad.top))
    canvas.rect("met3.drawing", casg_line)

    reference_gate = segments["mref"][1]
    vcas_pad = Box(reference_gate.right + 300, reference_gate.bottom, reference_gate.right + 700, reference_gate.top)
    canvas.rect("met1.drawing", Box(reference_gate.left, reference_gate.bottom, vcas_pad.right, reference_gate.top))
    via_stack(canvas, vcas_pad, "met1", "met2")
    lines.append(("vcas", Box(vcas_pad.left, vcas_pad.bottom, vertical_left, vcas_pad.top)))
    canvas.rect("met2.drawing", lines[-1][1])

    # ibias on met4
    drains = [centre_x(strip) for strip in mirror_drains]
    ibias_x = min(drains, key=lambda x: abs(x - centre_x(reference.diff)))
    stack(canvas, ibias_x, (mirror_gate.bottom + mirror_gate.top) // 2)
    reference_out = Box(reference.diff.left, out.bottom, reference.diff.right, out.top)
    canvas.rect("met2.drawing", Box(min(ibias_x - 200, reference_out.left), out.bottom,
                                    max(ibias_x + 200, reference_out.right), out.top))
    via_stack(canvas, Box(ibias_x - 200, out.bottom, ibias_x + 200, out.top), "met2", "met4")
    ibias = Box(ibias_x - 300, out.bottom, ibias_x + 300, (mirror_gate.bottom + mirror_gate.top) // 2 + 300)
    canvas.rect("met4.drawing", ibias)
    canvas.port("met4", "ibias", Box(ibias.left, ibias.top - 2000, ibias.right, ibias.top - 1000))

    # drain buses
    spans["pbias"] = (spans["pbias"][0], verticals["pbias"].right)
    for net, (low, high) in spans.items():
        canvas.rect("met3.drawing", bus_box(net, low - 300, high + 300))

    # lower substrate tap, both taps to vss
    tap(canvas, "p", bottom_tap)
    canvas.rect("met1.drawing", Box(top_tap.right, top_tap.bottom, verticals["vss"].right, top_tap.top))
    for strip in (top_tap, bottom_tap):
        via_stack(canvas, Box(verticals["vss"].left, strip.bottom, verticals["vss"].right, strip.top), "met1", "met3")
    lines.append(("vss", Box(verticals["vss"].left, top_tap.bottom, verticals["vss"].right, top_tap.top)))
    lines.append(("vss", Box(verticals["vss"].left, bottom_tap.bottom, verticals["vss"].right, bottom_tap.top)))
    lines.append(("pbias", bus_box("pbias", verticals["pbias"].left, verticals["pbias"].right)))
    lines.append(("casg", casg_line))

    # the 20 um cascodes reach more than 15 um from the lower tap (LU.2), so a
    # second tap rises from it along their left side
    first = segments["bmidp"][0].diff
    tap(canvas, "p", Box(first.left - TAP_GAP - TAP, bottom_tap.top, first.left - TAP_GAP, first.top))

    # vcas decoupling MIM
    mim_x = device_x + row_width(12, 350) + 2000
    _, plate, top_plate = mim(canvas, mim_x, top_tap.top - DECOUPLING - 140, DECOUPLING, DECOUPLING)
    link = Box(verticals["vcas"].left, top_plate.top - 3000, top_plate.left + 1000, top_plate.top - 2000)
    canvas.rect("met4.drawing", link)
    via_stack(canvas, Box(verticals["vcas"].left, link.bottom, verticals["vcas"].right, link.top), "met3", "met4")
    lines.append(("vcas", Box(verticals["vcas"].left, link.bottom, verticals["vcas"].right, link.top)))
    ground = Box(verticals["vss"].left, plate.bottom, plate.left + 1000, plate.bottom + 1000)
    canvas.rect("met3.drawing", ground)
    lines.append(("vss", Box(verticals["vss"].left, ground.bottom, verticals["vss"].right, ground.top)))

    # every line out to its vertical
    for net, vertical in verticals.items():
        mine = [box for name, box in lines if name == net]
        canvas.rect("met3.drawing", Box(vertical.left, min(b.bottom for b in mine) - 200, vertical.right,
                                        max(b.top for b in mine) + 200))
        for box in mine:
            if box.left > vertical.right or box.right < vertical.left:
                canvas.rect("met2.drawing", Box(min(vertical.left, box.right - 100), box.bottom,
                                                max(vertical.right, box.left + 100), box.top))
                middle = (box.bottom + box.top) // 2
                xmid = centre_x(vertical)
                canvas.rect("via2.drawing", Box(xmid - 100, middle - 100, xmid + 100, middle + 100))
        if net in ("en", "vdd"):
            middle = (min(b.bottom for b in mine) + max(b.top for b in mine)) // 2
            canvas.port("met3", net, Box(vertical.left, middle - 500, vertical.right, middle + 500))

    canvas.port("met1", "vss", Box(left, bottom_tap.bottom, left + 2000, bottom_tap.top))
    return canvas
