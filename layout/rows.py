"""Row wiring on top of mos_row: a second gate strip, gate buses, source and
drain columns lifted to met2, and stacked pads from met3 down to a gate bus."""

from devices import (LICON, LICON_DIFF_END, LICON_GATE_SPACE, LICON_POLY_END, LICON_SPACE, LI_LICON_END, MCON,
                     MCON_SPACE, MET1_MCON_END, NPC_ENCLOSURE, POLY_ENDCAP, VIA, VIA2, Box, cut_array, via_stack)

STRIP_GAP = 120
HEAD = LICON + 2 * LICON_POLY_END
BUS = 290
PAD_WIDTH = 300
PAD_HEIGHT = 400
LANDING = 650


def row_width(fingers, length):
    """Diffusion width of a mos_row."""
    inner = 2 * LICON_GATE_SPACE + LICON
    outer = LICON_GATE_SPACE + LICON + LICON_DIFF_END
    return 2 * outer + fingers * length + (fingers - 1) * inner


def gate_strip(canvas, row, side):
    """Contacted poly strip on the side of the row that mos_row left open."""
    diff = row.diff
    left, right = row.gates[0][0], row.gates[-1][1]
    if side == "top":
        strip = Box(diff.left, diff.top + POLY_ENDCAP + STRIP_GAP, diff.right,
                    diff.top + POLY_ENDCAP + STRIP_GAP + HEAD)
        reach = (diff.top, strip.bottom)
    else:
        strip = Box(diff.left, diff.bottom - POLY_ENDCAP - STRIP_GAP - HEAD, diff.right,
                    diff.bottom - POLY_ENDCAP - STRIP_GAP)
        reach = (strip.top, diff.bottom)
    for gate_left, gate_right in row.gates:
        canvas.rect("poly.drawing", Box(gate_left, reach[0], gate_right, reach[1]))
    canvas.rect("poly.drawing", strip)
    li = Box(strip.left + 50, strip.bottom + LICON_POLY_END, strip.right - 50, strip.top - LICON_POLY_END)
    cut_array(canvas, "licon1", LICON, LICON_SPACE, li.grown(-LI_LICON_END, 0))
    canvas.rect("npc.drawing", li.grown(NPC_ENCLOSURE))
    return canvas.rect("li1.drawing", li)


def gate_bus(canvas, li):
    """met1 over a gate li strip, with mcon along its length."""
    middle = (li.bottom + li.top) // 2
    cut_array(canvas, "mcon", MCON, MCON_SPACE, Box(li.left + MET1_MCON_END, li.bottom,
                                                    li.right - MET1_MCON_END, li.top))
    return canvas.rect("met1.drawing", Box(li.left, middle - BUS // 2, li.right, middle + BUS // 2))


def column(canvas, strip, reach, landing=LANDING):
    """met2 from the end of a source or drain met1 column to the y of its bus.

    Only the end of the column nearest the bus is lifted to met2, so that the
    sources and drains do not face each other on a second layer.
    """
    if reach >= strip.top:
        end = Box(strip.left, strip.top - landing, strip.right, strip.top)
        wire = Box(strip.left, end.bottom, strip.right, reach)
    else:
        end = Box(strip.left, strip.bottom, strip.right, strip.bottom + landing)
        wire = Box(strip.left, reach, strip.right, end.top)
    via_stack(canvas, end, "met1", "met2")
    canvas.rect("met2.drawing", wire)


def gate_pad(canvas, x, y):
    """via1 and via2 stacked on a met2 pad at (x, y), for a met3 wire over a gate bus."""
    canvas.rect("met2.drawing", Box(x - PAD_WIDTH // 2, y - PAD_HEIGHT // 2, x + PAD_WIDTH // 2,
                                    y + PAD_HEIGHT // 2))
    canvas.rect("via.drawing", Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
    canvas.rect("via2.drawing", Box(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))


def centre_x(box):
    return (box.left + box.right) // 2


def centre_y(box):
    return (box.bottom + box.top) // 2
