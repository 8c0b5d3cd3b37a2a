"""Cross-coupled pair: a cross-quad of four rows, each half the mirror image of the other."""

from devices import IMPLANT_ENCLOSURE, MCON, MCON_SPACE, MET1_MCON_END, Box, Canvas, cut_array, mos_row, tap, via_stack
from rows import centre_x, centre_y, column, gate_bus, gate_pad, gate_strip, row_width

FINGER_WIDTH = 4000
FINGERS = 40
LENGTH = 150

ROW_FINGERS = FINGERS // 2
DUMMY_FINGERS = 1

TAIL = 600
BUS_GAP = 900
DRAIN_BUS = 800
TOP_BUS = 1000
ROW_GAP = 400
TAP_GAP = 450
TAP = 500
CENTRE_TAP = 250
WIRE = 800
CROSS = 900
DRAIN_MET1 = 1000
BRIDGE = 1500


def dummy(canvas, x, y, upper, reach):
    """A shorted finger at a row end, tied by a met1 plate to the tap at x = reach."""
    row = mos_row(canvas, "n", x, y, FINGER_WIDTH, LENGTH, DUMMY_FINGERS, gate_side="top" if upper else "bottom")
    li = row.gate_li
    cut_array(canvas, "mcon", MCON, MCON_SPACE, Box(li.left + MET1_MCON_END, li.bottom, li.right - MET1_MCON_END, li.top))
    low = min(row.diff.bottom, li.bottom - MET1_MCON_END)
    high = max(row.diff.top, li.top + MET1_MCON_END)
    left = min(reach, row.strips[0].left)
    right = max(reach, row.strips[-1].right)
    canvas.rect("met1.drawing", Box(left, low, right, high))
    return row


def metal_column(canvas, strip):
    cut_array(canvas, "mcon", MCON, MCON_SPACE, Box(strip.left + 45, strip.bottom + MET1_MCON_END,
                                                    strip.right - 45, strip.top - MET1_MCON_END))
    canvas.rect("met1.drawing", strip)


def quadrant(canvas, left, upper):
    """One row of one device with its dummies; upper rows drain upwards."""
    if upper:
        y = TAIL + BUS_GAP
    else:
        y = -TAIL - BUS_GAP - FINGER_WIDTH
    row = mos_row(canvas, "n", left, y, FINGER_WIDTH, LENGTH, ROW_FINGERS, gate_side="top" if upper else "bottom",
                  strip_met1=False)
    other = gate_strip(canvas, row, "bottom" if upper else "top")
    buses = {"top": gate_bus(canvas, row.gate_li if upper else other),
             "bottom": gate_bus(canvas, other if upper else row.gate_li)}

    # drains to the outer bus, sources to the tail bus
    sign = 1 if upper else -1
    if upper:
        drain_bus = Box(row.diff.left, row.diff.top + BUS_GAP, row.diff.right, row.diff.top + BUS_GAP + DRAIN_BUS)
    else:
        drain_bus = Box(row.diff.left, row.diff.bottom - BUS_GAP - DRAIN_BUS, row.diff.right, row.diff.bottom - BUS_GAP)
    canvas.rect("met2.drawing", drain_bus)
    for index, strip in enumerate(row.strips):
        if index % 2:
            # the drains carry met1 only near their bus, which keeps the tank
            # nets' side wall capacitance to the sources down to the li strips
            if upper:
                strip = Box(strip.left, strip.top - DRAIN_MET1, strip.right, strip.top)
            else:
                strip = Box(strip.left, strip.bottom, strip.right, strip.bottom + DRAIN_MET1)
            metal_column(canvas, strip)
            column(canvas, strip, drain_bus.bottom if upper else drain_bus.top)
        else:
            metal_column(canvas, strip)
            column(canvas, strip, TAIL * sign)
    return row, buses, drain_bus


def draw_half(layout):
    half = Canvas(layout, "pair_half")
    dummy_width = row_width(DUMMY_FINGERS, LENGTH)
    inner_right = -CENTRE_TAP - TAP_GAP
    active_right = inner_right - dummy_width - ROW_GAP
    active_left = active_right - row_width(ROW_FINGERS, LENGTH)
    outer_left = active_left - ROW_GAP - dummy_width
    tap_box = Box(outer_left - TAP_GAP - TAP, 0, outer_left - TAP_GAP, 0)

    rows = {}
    for upper in (True, False):
        rows[upper] = quadrant(half, active_left, upper)
        y = rows[upper][0].diff.bottom
        dummy(half, outer_left, y, upper, tap_box.right)
        dummy(half, inner_right - dummy_width, y, upper, -CENTRE_TAP)

    # one implant over each row and its dummies
    for upper in (True, False):
        diff = rows[upper][0].diff
        half.rect("nsdm.drawing", Box(outer_left, diff.bottom, inner_right, diff.top).grown(IMPLANT_ENCLOSURE))

    upper_row, upper_buses, upper_drain = rows[True]
    lower_row, lower_buses, lower_drain = rows[False]
    top = upper_drain.top + (TOP_BUS - DRAIN_BUS) // 2
    bottom = lower_drain.bottom - (TOP_BUS - DRAIN_BUS) // 2

    # tail bus, meeting its mirror image at x = 0
    half.rect("met2.drawing", Box(tap_box.left, -TAIL, 0, TAIL))

    # outer substrate tap
    outer_tap = Box(tap_box.left, -top, tap_box.right, top)
    tap(half, "p", outer_tap)
    for joint in (Box(tap_box.left, top, tap_box.right, top + TAP_GAP),
                  Box(tap_box.left, -top - TAP_GAP, tap_box.right, -top)):
        half.rect("met1.drawing", joint)
        half.rect("psdm.drawing", joint.grown(IMPLANT_ENCLOSURE, 0))

    # met4 buses of the two nets
    half.rect("met4.drawing", Box(active_left, top - TOP_BUS, -CROSS + WIRE // 2, top))
    half.rect("met4.drawing", Box(active_left, bottom, -CROSS + WIRE // 2, bottom + TOP_BUS))

    # one met3 wire per net
    for wire in range(2):
        index = min(ROW_FINGERS - 1, round((ROW_FINGERS - 1) * (2 * wire + 1) / 4))
        first, second = upper_row.strips[index], upper_row.strips[index + 1]
        middle = (centre_x(first) + centre_x(second)) // 2
        span = (middle - WIRE // 2, middle + WIRE // 2)
        if wire % 2 == 0:
            # upper drains and lower gates
            pads = [(lower_buses["top"], 1), (lower_buses["bottom"], 0)]
            low = centre_y(lower_buses["bottom"]) - 200
            half.rect("met3.drawing", Box(span[0], low, span[1], top))
            via_stack(half, Box(span[0], upper_drain.bottom, span[1], upper_drain.top), "met2", "met4")
        else:
            # lower drains and upper gates
            pads = [(upper_buses["top"], 0), (upper_buses["bottom"], 1)]
            high = centre_y(upper_buses["top"]) + 200
            half.rect("met3.drawing", Box(span[0], bottom, span[1], high))
            via_stack(half, Box(span[0], lower_drain.bottom, span[1], lower_drain.top), "met2", "met4")
        for bus, parity in pads:
            pick = index if index % 2 == parity else index + 1
            gate_pad(half, centre_x(upper_row.strips[pick]), centre_y(bus))
    return half, top, tap_box


def draw(layout):
    half, top, tap_box = draw_half(layout)
    pair = Canvas(layout, "pair")
    pair.place(half)
    pair.place(half, mirror_x=True)
    width = -tap_box.left

    # substrate ring and centre tap
    ring_top = Box(-width, top + TAP_GAP, width, top + TAP_GAP + TAP)
    ring_bottom = Box(-width, -top - TAP_GAP - TAP, width, -top - TAP_GAP)
    tap(pair, "p", ring_top)
    tap(pair, "p", ring_bottom)
    tap(pair, "p", Box(-CENTRE_TAP, -top, CENTRE_TAP, top))
    for joint in (Box(-CENTRE_TAP, top, CENTRE_TAP, top + TAP_GAP),
                  Box(-CENTRE_TAP, -top - TAP_GAP, CENTRE_TAP, -top)):
        pair.rect("met1.drawing", joint)
        pair.rect("psdm.drawing", joint.grown(IMPLANT_ENCLOSURE, 0))

    # centre crossing: p stays on met3, n bridges over it on met4
    near, far = CROSS - WIRE // 2, CROSS + WIRE // 2
    half_wire = WIRE // 2
    pair.rect("met3.drawing", Box(-far, -half_wire, -near, top))
    pair.rect("met3.drawing", Box(-far, -half_wire, far, half_wire))
    pair.rect("met3.drawing", Box(near, -top, far, half_wire))
    via_stack(pair, Box(-far, top - TOP_BUS, -near, top), "met3", "met4")
    via_stack(pair, Box(near, -top, far, -top + TOP_BUS), "met3", "met4")

    pair.rect("met3.drawing", Box(near, BRIDGE - half_wire, far, top))
    via_stack(pair, Box(near, BRIDGE - half_wire, far, BRIDGE + half_wire), "met3", "met4")
    pair.rect("met4.drawing", Box(near, -half_wire, far, BRIDGE + half_wire))
    pair.rect("met4.drawing", Box(-far, -half_wire, far, half_wire))
    pair.rect("met4.drawing", Box(-far, -BRIDGE - half_wire, -near, half_wire))
    via_stack(pair, Box(-far, -BRIDGE - half_wire, -near, -BRIDGE + half_wire), "met3", "met4")
    pair.rect("met3.drawing", Box(-far, -top, -near, -BRIDGE + half_wire))
    via_stack(pair, Box(near, top - TOP_BUS, far, top), "met3", "met4")
    via_stack(pair, Box(-far, -top, -near, -top + TOP_BUS), "met3", "met4")

    # ports
    pair.port("met4", "p", Box(-width // 2 - 1000, top - TOP_BUS, -width // 2 + 1000, top))
    pair.port("met4", "n", Box(width // 2 - 1000, top - TOP_BUS, width // 2 + 1000, top))
    pair.port("met2", "tail", Box(-width, -TAIL, -width + 2000, TAIL))
    pair.port("met1", "vss", Box(-width // 2 - 1000, ring_bottom.bottom, -width // 2 + 1000, ring_bottom.top))
    return pair
