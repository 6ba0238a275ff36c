#!/usr/bin/env python3
# ============================================================================
# ring.py  Layout of the ring and its band bank
# ============================================================================

import argparse
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Layers and rules (nm)
# ============================================================================

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16)}

SD        = 290      # source and drain length, one licon with 60 to each side
ENDCAP    = 130      # poly past diffusion
BAR_GAP   = 250      # diffusion to gate bar
BAR       = 370      # gate bar, a licon with 100 on each side
IMPLANT   = 125      # select enclosure of diffusion and tap
TAP       = 410
TAP_GAP   = 500      # diffusion to tap strip
RAIL      = 2000     # met1 rails, 300 of it on the devices' side of the tap centre
LVTN      = 180      # lvtn enclosure of gates
NWELL     = 180      # nwell enclosure of pdiff and ntap

# cut: size, space, lower pad, upper pad
CUTS = {
    "licon": (170, 170),
    "mcon":  (170, 190, 330, 320),
    "via1":  (150, 170, 320, 320),
    "via2":  (200, 200, 370, 500),
    "via3":  (200, 200, 500, 500),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIAS = ["mcon", "via1", "via2", "via3"]

# ============================================================================
# Floorplan (nm)
# ============================================================================

COLUMNS   = 3
PITCH     = 10500    # stage column
CENTER    = 5250     # devices and bank, in a column
INPUT     = 3500     # input stub, in a column
OUTPUT    = 7000     # output stub, in a column
STUB      = 400      # met3 stub width
TRACK     = 300      # met2 track, shield and space
SPINE     = 400
EDGE      = 1400     # block edge beyond the columns
SHIELD    = 600      # met4 vss line at every column edge

# inverter: finger width, length, fingers
NMOS = (2500, 150, 2)
PMOS = (3750, 350, 4)

# bank per band bit: capacitor w (x) and l (y), switch fingers of 1 um
MIMS           = [(3720, 3720), (3720, 7600), (7600, 7600)]
SWITCH_FINGERS = [1, 2, 4]
SWITCH_FINGER  = 1000
CAP_GAP        = 1800   # between the capacitor rows, room for the lower row's via2 tab
STUB_CLEAR     = 1500   # met3 stub end to capm, over the 1.34 um that unrelated met3 needs

# capm corner (x in the column, y below the first row's top) and the bottom plate's
# tab, which is also where that bit's switch drain drops
BANK = {
    0: {"capm": (6000, -3720), "tab": 8860},
    1: {"capm": (780, -7600), "tab": 1640},
    2: {"capm": (1450, -7600 - CAP_GAP - 7600), "tab": CENTER},
}
STRIPS = [(3000, 4000), (6600, 7600)]   # met4 over the top plates

# stage k is driven by NODES[k] and drives NODES[k + 1]
NODES = ["osc", "n2", "n3"]


def snap(value):
    return int(round(value / 5.0)) * 5


# ============================================================================
# Drawing
# ============================================================================

class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, name, x1, y1, x2, y2):
        """Label and pin shape of a port on metal that is drawn already."""
        label = self.layout.layer(*LABELS[layer])
        pin = self.layout.layer(*PINS[layer])
        self.cell.shapes(pin).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))
        self.cell.shapes(label).insert(db.Text(name, db.Trans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def cuts(low, high, size, space, margin):
    """Lower edges of the most cuts that fit between low and high with margin at each end, centred."""
    room = high - low - 2 * margin
    count = max(1, (room + space) // (size + space))
    span = count * size + (count - 1) * space
    first = low + snap((high - low - span) / 2 - 2.5)
    return [first + index * (size + space) for index in range(count)]


def via(sheet, x, y, lower, upper):
    """Single cuts centred on (x, y) from layer lower up to layer upper, with their pads."""
    for level in range(STACK.index(lower), STACK.index(upper)):
        name = VIAS[level]
        size, _, below, above = CUTS[name]
        sheet.square(name, x, y, size)
        sheet.square(STACK[level], x, y, below)
        sheet.square(STACK[level + 1], x, y, above)


def via_array(sheet, name, x1, y1, x2, y2, margin):
    size, space = CUTS[name][:2]
    for x in cuts(x1, x2, size, space, margin):
        for y in cuts(y1, y2, size, space, margin):
            sheet.rect(name, x, y, x + size, y + size)


# ============================================================================
# Devices
# ============================================================================

def mosfet(sheet, x, y, finger, length, fingers, kind):
    """Diffusion from (x, y) with its licons and li; the gates are the caller's. Returns the
    strip centres (sources at even index) and the gates' left edges."""
    width = fingers * length + (fingers + 1) * SD
    sheet.rect("diff", x, y, x + width, y + finger)
    sheet.rect("nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + finger + IMPLANT)
    rows = cuts(y, y + finger, 170, 170, 60)
    strips = []
    for index in range(fingers + 1):
        center = x + index * (SD + length) + SD // 2
        for row in rows:
            sheet.rect("licon", center - 85, row, center + 85, row + 170)
        sheet.rect("li", center - 85, rows[0] - 80, center + 85, rows[-1] + 250)
        strips.append(center)
    gates = [x + SD + index * (SD + length) for index in range(fingers)]
    return strips, gates


def strap(sheet, center, y1, y2):
    """mcons along an li strip under a met1 strip; returns the met1's ends."""
    rows = cuts(y1, y2, 170, 190, 80)
    for row in rows:
        sheet.rect("mcon", center - 85, row, center + 85, row + 170)
    sheet.rect("met1", center - 115, rows[0] - 60, center + 115, rows[-1] + 230)
    return rows[0] - 60, rows[-1] + 230


def poly_contact(sheet, x, y):
    sheet.square("licon", x, y, 170)
    sheet.square("npc", x, y, 370)
    sheet.square("li", x, y, 330)


def tap_rail(sheet, kind, y, x1, x2, away):
    """Tap strip centred on y under a met1 rail that widens away (+1 up, -1 down) from the
    devices it feeds."""
    sheet.rect("tap", x1, y - TAP / 2, x2, y + TAP / 2)
    implant = "psdm" if kind == "p" else "nsdm"
    sheet.rect(implant, x1 - IMPLANT, y - TAP / 2 - IMPLANT, x2 + IMPLANT, y + TAP / 2 + IMPLANT)
    for x in cuts(x1, x2, 170, 170, 120):
        sheet.rect("licon", x, y - 85, x + 170, y + 85)
    sheet.rect("li", x1, y - 165, x2, y + 165)
    for x in cuts(x1, x2, 170, 190, 60):
        sheet.rect("mcon", x, y - 85, x + 170, y + 85)
    sheet.rect("met1", x1 - 100, y - away * 300, x2 + 100, y + away * (RAIL - 300))


# ============================================================================
# Stage
# ============================================================================

def stage(sheet, left, ndiff_y, input_end, output_end):
    """The inverter of one column, NMOS below PMOS on one gate bar, and its two met3 stubs
    down to input_end and output_end. Returns the top of the PMOS diffusion."""
    n_finger, n_length, n_count = NMOS
    p_finger, p_length, p_count = PMOS
    n_width = n_count * n_length + (n_count + 1) * SD
    p_width = p_count * p_length + (p_count + 1) * SD
    bar_low = ndiff_y + n_finger + BAR_GAP
    bar_mid = bar_low + BAR // 2
    pdiff_y = bar_low + BAR + BAR_GAP

    # devices
    n_strips, n_gates = mosfet(sheet, left + CENTER - n_width // 2, ndiff_y, n_finger, n_length, n_count, "n")
    p_strips, p_gates = mosfet(sheet, left + CENTER - p_width // 2, pdiff_y, p_finger, p_length, p_count, "p")
    for gate in n_gates:
        sheet.rect("poly", gate, ndiff_y - ENDCAP, gate + n_length, bar_low)
    for gate in p_gates:
        sheet.rect("poly", gate, bar_low + BAR, gate + p_length, pdiff_y + p_finger + ENDCAP)
    sheet.rect("poly", left + INPUT - 185, bar_low, max(p_gates[-1] + p_length, n_gates[-1] + n_length), bar_low + BAR)
    sheet.rect("lvtn", left + CENTER - p_width // 2 - LVTN, ndiff_y - LVTN,
               left + CENTER + p_width // 2 + LVTN, pdiff_y + p_finger + LVTN)

    # sources to the rails
    for strip in n_strips[0::2]:
        sheet.rect("li", strip - 85, ndiff_y - TAP_GAP - TAP // 2, strip + 85, ndiff_y + 100)
        _, top = strap(sheet, strip, ndiff_y, ndiff_y + n_finger)
        sheet.rect("met1", strip - 115, ndiff_y - TAP_GAP - TAP // 2, strip + 115, top)
    for strip in p_strips[0::2]:
        sheet.rect("li", strip - 85, pdiff_y + p_finger - 100, strip + 85, pdiff_y + p_finger + TAP_GAP + TAP // 2)
        bottom, _ = strap(sheet, strip, pdiff_y, pdiff_y + p_finger)
        sheet.rect("met1", strip - 115, bottom, strip + 115, pdiff_y + p_finger + TAP_GAP + TAP // 2)

    # drains to the output
    drain_low = bar_mid - 150
    for strip in n_strips[1::2]:
        _, top = strap(sheet, strip, ndiff_y, ndiff_y + n_finger)
        sheet.rect("met1", strip - 115, top - 100, strip + 115, drain_low + 300)
    for strip in p_strips[1::2]:
        bottom, _ = strap(sheet, strip, pdiff_y, pdiff_y + p_finger)
        sheet.rect("met1", strip - 115, drain_low, strip + 115, bottom + 100)
    first = min(p_strips[1], n_strips[1])
    sheet.rect("met1", first - 115, drain_low, left + OUTPUT + 250, drain_low + 300)
    via(sheet, left + OUTPUT, bar_mid, "met1", "met3")

    # gate
    poly_contact(sheet, left + INPUT, bar_mid)
    via(sheet, left + INPUT, bar_mid, "li", "met3")

    # stubs
    sheet.rect("met3", left + INPUT - STUB / 2, input_end, left + INPUT + STUB / 2, bar_mid + 250)
    sheet.rect("met3", left + OUTPUT - STUB / 2, output_end, left + OUTPUT + STUB / 2, bar_mid + 250)
    return pdiff_y + p_finger


# ============================================================================
# Bank
# ============================================================================

def switch(sheet, drain_x, y, fingers, vss_y):
    """A switch of 1 um fingers with its drain (or the middle of its two drains) at drain_x and
    its sources to the tap strip at vss_y. Returns the gate contact and the drain's via."""
    width = fingers * 150 + (fingers + 1) * SD
    x = drain_x - (SD + 150 + SD // 2) if fingers < 4 else drain_x - width // 2
    strips, gates = mosfet(sheet, x, y, SWITCH_FINGER, 150, fingers, "n")
    bar_high = y - BAR_GAP
    for gate in gates:
        sheet.rect("poly", gate, bar_high, gate + 150, y + SWITCH_FINGER + ENDCAP)
    contact = (gates[0] + gates[-1] + 150) // 2
    sheet.rect("poly", min(gates[0], contact - 185), bar_high - BAR, max(gates[-1] + 150, contact + 185), bar_high)
    poly_contact(sheet, contact, bar_high - BAR // 2)
    for strip in strips[0::2]:
        sheet.rect("li", strip - 85, y + SWITCH_FINGER - 100, strip + 85, vss_y)
    middle = y + SWITCH_FINGER // 2
    drains = strips[1::2]
    for strip in drains:
        strap(sheet, strip, y, y + SWITCH_FINGER)
    if len(drains) > 1:
        sheet.rect("met1", drains[0] - 115, middle - 150, drains[-1] + 115, middle + 150)
    via(sheet, drain_x, middle, "met1", "met2")
    return (contact, bar_high - BAR // 2), middle


def mim(sheet, x, y, width, length, tab):
    """capm from (x, y) on its met3 bottom plate, with a tab on the top edge for the via2 at tab.
    Returns the via2's y."""
    sheet.rect("capm", x, y, x + width, y + length)
    sheet.rect("met3", x - 140, y - 140, x + width + 140, y + length + 140)
    sheet.rect("met3", tab - 300, y + length, tab + 300, y + length + 450)
    sheet.square("via2", tab, y + length + 260, 200)
    sheet.square("met2", tab, y + length + 260, 370)
    return y + length + 260


def bank(sheet, left, mim_top, switch_y, vss_y, band_lines, node_bar):
    """Switches, capacitors, bottom-plate drops and top-plate straps of the node that the
    column's stage drives."""
    plates = []
    for bit in range(3):
        width, length = MIMS[bit]
        capm_x, capm_y = BANK[bit]["capm"]
        tab = left + BANK[bit]["tab"]
        plate_via = mim(sheet, left + capm_x, mim_top + capm_y, width, length, tab)
        plates.append((left + capm_x, mim_top + capm_y, width, length))
        (gate_x, gate_y), drain_y = switch(sheet, tab, switch_y, SWITCH_FINGERS[bit], vss_y)
        sheet.rect("met2", tab - 150, plate_via, tab + 150, drain_y)
        line = band_lines[bit]
        sheet.rect("li", gate_x - 85, line - 165, gate_x + 85, gate_y)
        via(sheet, gate_x, line, "li", "met1")

    # top plates
    bar_low, bar_high = node_bar
    sheet.rect("met4", left + STRIPS[0][0], bar_low, left + STRIPS[1][1], bar_high)
    lowest = min(y for _, y, _, _ in plates)
    for x1, x2 in STRIPS:
        sheet.rect("met4", left + x1, lowest, left + x2, bar_high)
        for capm_x, capm_y, width, length in plates:
            low, high = max(left + x1, capm_x), min(left + x2, capm_x + width)
            if high - low >= 500:
                via_array(sheet, "via3", low, capm_y, high, capm_y + length, 150)
    via(sheet, left + OUTPUT, (bar_low + bar_high) // 2, "met3", "met4")


# ============================================================================
# Floorplan
# ============================================================================

def ring():
    """The three stages stand in equal columns, each above the bank of the node that it
    drives. The ring's nodes run on three met2 tracks that span every column, each between
    vss shields, and each node has one input stub (gate zone to the lowest shield) and one
    output stub (gate zone to its bank), so every node sees the same track, stubs, bank and
    crossings whichever track it takes and wherever its stages sit."""
    sheet = Sheet("ring")
    x_low, x_high = -EDGE, COLUMNS * PITCH + EDGE
    spines = [(-1100, -1100 + SPINE), (COLUMNS * PITCH + 700, COLUMNS * PITCH + 700 + SPINE)]

    # rows from the bank up
    mim_top = 0
    mim_bottom = min(BANK[bit]["capm"][1] for bit in range(3))
    stub_end = mim_top + STUB_CLEAR
    node_bar = (stub_end, stub_end + 500)
    band_lines = {bit: node_bar[1] + 550 + 600 * (2 - bit) for bit in range(3)}
    switch_y = band_lines[0] + 150 + 300 + BAR + BAR_GAP
    switch_vss = switch_y + SWITCH_FINGER + TAP_GAP + TAP // 2
    tracks_low = switch_vss + RAIL - 300 + 300
    lines = [tracks_low + 2 * TRACK * index for index in range(7)]   # shield, track, shield, ...
    tracks = {"osc": lines[1], "n2": lines[3], "n3": lines[5]}
    vss_rail = lines[-1] + TRACK + 300 + RAIL - 300
    ndiff_y = vss_rail + TAP // 2 + TAP_GAP

    # stages and banks
    for column in range(COLUMNS):
        left = column * PITCH
        pdiff_top = stage(sheet, left, ndiff_y, lines[0] + TRACK // 2 - STUB // 2, stub_end)
        bank(sheet, left, mim_top, switch_y, switch_vss, band_lines, node_bar)
        for node, x in ((NODES[column], INPUT), (NODES[(column + 1) % COLUMNS], OUTPUT)):
            sheet.square("via2", left + x, tracks[node] + TRACK // 2, 200)

    # tracks and shields
    for index, y in enumerate(lines):
        if index % 2:
            sheet.rect("met2", spines[0][1] + 300, y, spines[1][0] - 300, y + TRACK)
        else:
            sheet.rect("met2", spines[0][0], y, spines[1][1], y + TRACK)
    for x1, x2 in spines:
        sheet.rect("met2", x1, switch_vss - 200, x2, vss_rail + 200)
        for y in (switch_vss, vss_rail):
            via(sheet, (x1 + x2) // 2, y, "met1", "met2")

    # Every bank gets a grounded line on each side. Without them the two end banks lack
    # the 0.3 fF that each inner pair shares, and the nodes' mutual capacitances differ.
    for edge in range(COLUMNS + 1):
        x = edge * PITCH
        sheet.rect("met4", x - SHIELD / 2, mim_top + mim_bottom - 200, x + SHIELD / 2, switch_vss + 250)
        via(sheet, x, switch_vss, "met1", "met4")

    # rails, ties and wells
    vreg_rail = pdiff_top + TAP_GAP + TAP // 2
    tap_rail(sheet, "p", vss_rail, x_low + 200, x_high - 200, -1)
    tap_rail(sheet, "p", switch_vss, x_low + 200, x_high - 200, +1)
    tap_rail(sheet, "n", vreg_rail, x_low + 200, x_high - 200, +1)
    top = vreg_rail + RAIL - 300 + 200
    sheet.rect("nwell", x_low, pdiff_top - PMOS[0] - 300, x_high, vreg_rail + TAP // 2 + NWELL + 100)
    for line in band_lines.values():
        sheet.rect("met1", x_low + 100, line - 150, x_high - 100, line + 150)

    # ports
    sheet.pin("met1", "vreg", x_low + 100, vreg_rail - 300, x_low + 700, vreg_rail + RAIL - 300)
    sheet.pin("met1", "vss", x_low + 100, vss_rail - RAIL + 300, x_low + 700, vss_rail + 300)
    for bit, line in band_lines.items():
        sheet.pin("met1", f"band{bit}", x_low + 100, line - 150, x_low + 700, line + 150)
    sheet.pin("met2", "osc", spines[0][1] + 300, tracks["osc"], spines[0][1] + 900, tracks["osc"] + TRACK)

    sheet.rect("boundary", x_low, mim_top + mim_bottom - 400, x_high, top)
    return sheet


def main():
    parser = argparse.ArgumentParser(description="draw the ring and its band bank")
    parser.add_argument("--out", default=str(ROOT / "build/layout/ring.gds"))
    args = parser.parse_args()
    ring().write(Path(args.out))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
