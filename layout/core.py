# MAETRIM core layout: 16 rows of 16 data columns, a dummy column and a replica column
import sys

import klayout.db as db

# active replica cells, rows 0 up, on a replica bitline that runs the whole column
REPLICA_ACTIVE = 3

ROWS = 16
DATA_COLUMNS = 16
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/maetrim_core.gds"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
NWELL = (31, 0)

# bitcell frame in um: VSS rail on the bottom edge, VDD rail on the top edge
WIDTH = 2.24       # leaves room for a grounded shield between columns
HEIGHT = 3.35
X_Q = 0.41          # storage node column, also the bitline contact
X_GATE = 0.80       # inverter gate driving Q
X_MID = 1.12        # VSS and VDD contacts
Y_WL = 0.795        # word line centre
Y_NCONT = 1.67      # contacts on the pull-down strip
Y_TRACK_Q = 2.06    # Q to the far gate
Y_TRACK_QB = 2.40   # QB to the near gate
Y_PCONT = 2.79      # contacts on the pull-up strip
Y_BLCONT = 0.51
Y_NODE = 1.85       # storage node label, clear of the cross-coupling tracks

# row ends and the spacer that breaks the word line before the replica column
LEFT_END = 1.6
RIGHT_END = 1.2
SPACER = 0.2
INSET = 0.3         # tap ends inside the outer well edge (NW.e)
X_RWL = 0.5         # replica word line strap, clear of the replica column's outer shield

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mirror(x):
    return WIDTH - x


def strip(cell, x1, x2, tap_x1, tap_x2, contacts):
    """Rails, ties, wells and implant shared by every cell of a row."""
    box(cell, METAL1, x1, -0.13, x2, 0.13)
    box(cell, METAL1, x1, HEIGHT - 0.13, x2, HEIGHT + 0.13)
    box(cell, ACTIV, tap_x1, -0.15, tap_x2, 0.15)
    box(cell, PSD, tap_x1 - 0.03, -0.18, tap_x2 + 0.03, 0.18)
    box(cell, ACTIV, tap_x1, HEIGHT - 0.15, tap_x2, HEIGHT + 0.15)
    box(cell, NWELL, x1, 2.33, x2, HEIGHT)
    box(cell, PSD, x1, 2.415, x2, 3.165)
    for x in contacts:
        square(cell, CONT, x, 0, 0.16)
        square(cell, CONT, x, HEIGHT, 0.16)


def draw_bitcell():
    cell = layout.create_cell("mt_bitcell")
    strip(cell, 0, WIDTH, 0, WIDTH, [X_MID])

    # pull-down strip with the pass gate legs and bitline pads
    box(cell, ACTIV, X_Q - 0.15, 1.22, mirror(X_Q - 0.15), 1.82)
    for x in (X_Q, mirror(X_Q)):
        box(cell, ACTIV, x - 0.075, 0.66, x + 0.075, 1.22)
        box(cell, ACTIV, x - 0.15, 0.36, x + 0.15, 0.66)
        square(cell, CONT, x, Y_BLCONT, 0.16)
        box(cell, METAL1, x - 0.16, 0.365, x + 0.16, 0.655)
        square(cell, VIA1, x, Y_BLCONT, 0.19)

    # pull-up strip, 0.15 um wide under the gates and widened at the contacts
    box(cell, ACTIV, X_Q - 0.15, Y_PCONT - 0.075, mirror(X_Q - 0.15), Y_PCONT + 0.075)
    for x in (X_Q, X_MID, mirror(X_Q)):
        square(cell, ACTIV, x, Y_PCONT, 0.30)
        square(cell, CONT, x, Y_PCONT, 0.16)
        square(cell, CONT, x, Y_NCONT, 0.16)

    # word line
    box(cell, GATPOLY, 0, Y_WL - 0.065, WIDTH, Y_WL + 0.065)

    # inverter gates: 0.13 um over the pull-down, 0.2 um over the pull-up, contacted in the gap
    for x, y in ((X_GATE, Y_TRACK_QB), (mirror(X_GATE), Y_TRACK_Q)):
        box(cell, GATPOLY, x - 0.065, 1.04, x + 0.065, y)
        square(cell, GATPOLY, x, y, 0.30)
        box(cell, GATPOLY, x - 0.1, y, x + 0.1, 3.045)
        square(cell, CONT, x, y, 0.16)

    # storage nodes and cross-coupling
    for x in (X_Q, mirror(X_Q)):
        box(cell, METAL1, x - 0.08, Y_NCONT - 0.13, x + 0.08, Y_PCONT + 0.13)
    box(cell, METAL1, X_Q - 0.08, Y_TRACK_Q - 0.08, mirror(X_GATE) + 0.13, Y_TRACK_Q + 0.08)
    box(cell, METAL1, X_GATE - 0.13, Y_TRACK_QB - 0.08, mirror(X_Q) + 0.08, Y_TRACK_QB + 0.08)

    # sources to the rails
    box(cell, METAL1, X_MID - 0.08, 0, X_MID + 0.08, Y_NCONT + 0.13)
    box(cell, METAL1, X_MID - 0.08, Y_PCONT - 0.13, X_MID + 0.08, HEIGHT)
    return cell


def draw_replicacell(bitcell):
    """Q strapped to VSS, so the cell always reads 0 onto its bitline."""
    cell = layout.create_cell("mt_replicacell")
    cell.insert(db.DCellInstArray(bitcell.cell_index(), db.DTrans()))
    box(cell, METAL1, X_Q + 0.08, Y_NCONT - 0.08, X_MID - 0.08, Y_NCONT + 0.08)
    return cell


def draw_replicaoff(bitcell):
    """Q strapped to VDD and the word line to VSS: a held-off load on its bitline."""
    cell = layout.create_cell("mt_replicaoff")
    cell.insert(db.DCellInstArray(bitcell.cell_index(), db.DTrans()))
    box(cell, METAL1, X_Q + 0.08, Y_PCONT - 0.08, X_MID - 0.08, Y_PCONT + 0.08)

    # word line contact under the VSS drop, pad kept below the word line to clear the gate ends
    box(cell, GATPOLY, X_MID - 0.15, 0.56, X_MID + 0.15, 0.86)
    square(cell, CONT, X_MID, 0.71, 0.16)
    return cell


def draw_end(name, width, outer_left, word_line, via=False):
    """Row end: tap contacts and, where asked, the word line contact."""
    cell = layout.create_cell(name)
    x1, x2 = (-width, 0) if outer_left else (0, width)
    tap_x1, tap_x2 = (x1 + INSET, x2) if outer_left else (x1, x2 - INSET)
    strip(cell, x1, x2, tap_x1, tap_x2, [x1 + 0.5 if outer_left else x2 - 0.5])
    if word_line:
        side = -1 if outer_left else 1
        box(cell, GATPOLY, min(0, side * 0.4), Y_WL - 0.065, max(0, side * 0.4), Y_WL + 0.065)
        square(cell, GATPOLY, side * 0.25, Y_WL, 0.30)
        square(cell, CONT, side * 0.25, Y_WL, 0.16)
        box(cell, METAL1, min(side * 0.12, side * 0.75), Y_WL - 0.1, max(side * 0.12, side * 0.75), Y_WL + 0.1)
    if via:
        square(cell, METAL1, side * X_RWL, Y_WL, 0.31)
        square(cell, VIA1, side * X_RWL, Y_WL, 0.19)
    return cell


def draw_spacer():
    cell = layout.create_cell("mt_spacer")
    strip(cell, 0, SPACER, 0, SPACER, [])
    return cell


def column_line(top, x, y1, y2, label, ties, width=0.2):
    box(top, METAL2, x - width / 2, y1, x + width / 2, y2)
    for y in ties:
        square(top, VIA1, x, y, 0.19)
    if label:
        top.shapes(layout.layer(*METAL2_LABEL)).insert(db.DText(label, x, y1 + 0.1))


def row_y(row, y):
    """Height in the core of a point drawn at y in a cell of this row."""
    return (row + 1) * HEIGHT - y if row % 2 else row * HEIGHT + y


def row_place(row, x):
    """Odd rows are mirrored, so that pairs of rows share their rails."""
    if row % 2:
        return db.DTrans(db.DTrans.M0, db.DVector(x, (row + 1) * HEIGHT))
    return db.DTrans(db.DVector(x, row * HEIGHT))


def main():
    bitcell = draw_bitcell()
    replicacell = draw_replicacell(bitcell)
    replicaoff = draw_replicaoff(bitcell)
    left_end = draw_end("mt_rowend_wl", LEFT_END, True, True)
    right_end = draw_end("mt_rowend", RIGHT_END, False, False)
    right_end_rwl = draw_end("mt_rowend_rwl", RIGHT_END, False, True, via=True)
    spacer = draw_spacer()
    top = layout.create_cell("maetrim_core")

    x_dummy = DATA_COLUMNS * WIDTH
    x_replica = x_dummy + WIDTH + SPACER
    x_right = x_replica + WIDTH
    top_edge = ROWS * HEIGHT

    # rows: data columns and the dummy column share the bitcell, the replica column has its own
    for row in range(ROWS):
        placed = [(bitcell, column * WIDTH) for column in range(DATA_COLUMNS + 1)]
        placed += [(spacer, x_dummy + WIDTH), (left_end, 0)]
        active = row < REPLICA_ACTIVE
        placed += [(replicacell if active else replicaoff, x_replica)]
        placed += [(right_end_rwl if active else right_end, x_right)]
        for cell, x in placed:
            top.insert(db.DCellInstArray(cell.cell_index(), row_place(row, x)))

        y_word = row_y(row, Y_WL)
        top.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText(f"WL{row}", -0.5, y_word))

    # The dummy cell is symmetric, so LVS can't name its storage nodes. Labels give them the names
    # of the schematic's data cells, which the benches seed with start charge.
    for row in range(ROWS):
        y_node = row_y(row, Y_NODE)
        for x, node in ((X_Q, "q"), (mirror(X_Q), "qb")):
            top.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText(f"xdummy_x{row}_{node}", x_dummy + x, y_node))

    # rails: VSS on even multiples of the row height, VDD on odd ones
    vss_rails = [row * HEIGHT for row in range(0, ROWS + 1, 2)]
    vdd_rails = [row * HEIGHT for row in range(1, ROWS, 2)]

    # bitlines, leaving the array at row 0 toward the periphery
    bottom, line_top = -0.4, top_edge - 0.2
    for column in range(DATA_COLUMNS):
        column_line(top, column * WIDTH + X_Q, bottom, line_top, f"BL{column}", [])
        column_line(top, column * WIDTH + mirror(X_Q), bottom, line_top, f"BLB{column}", [])

    # grounded shields between columns, since a neighbour's falling bitline would otherwise eat the split
    for column in range(DATA_COLUMNS + 1):
        column_line(top, column * WIDTH, bottom, top_edge + 0.4, "", vss_rails)

    # dummy bitlines tied to the rail
    column_line(top, x_dummy + X_Q, bottom, line_top, "", vdd_rails)
    column_line(top, x_dummy + mirror(X_Q), bottom, line_top, "", vdd_rails)

    # replica column: RBL over every row, its other bitline tied to the rail
    column_line(top, x_replica + X_Q, bottom, line_top, "RBL", [])
    column_line(top, x_replica + mirror(X_Q), bottom, line_top, "", vdd_rails)

    # replica word line strap over the active rows' contacts
    assert 1 <= REPLICA_ACTIVE <= ROWS
    column_line(top, x_right + X_RWL, row_y(0, Y_WL) - 0.155, row_y(REPLICA_ACTIVE - 1, Y_WL) + 0.155, "RWL", [])

    # the replica column gets the same shields, so that RBL has a data bitline's capacitance per cell
    for x in (x_replica, x_replica + WIDTH):
        column_line(top, x, bottom, top_edge + 0.4, "", vss_rails)

    # supply straps on the word line end
    column_line(top, -1.36, bottom, top_edge + 0.4, "VSS", vss_rails, 0.38)
    column_line(top, -0.76, bottom, top_edge + 0.4, "VDDA", vdd_rails, 0.38)

    layout.write(OUTPUT)
    box_um = top.dbbox()
    print(f"maetrim_core {box_um.width():.2f} x {box_um.height():.2f} um")


main()
