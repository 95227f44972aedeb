import re
import sys

import pya

ROWS = 16
COLUMNS = 16


def device_sizes(path="spice/sram5t.spice"):
    sizes = {}
    for line in open(path):
        match = re.match(r"^x(\w+)\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", line, re.IGNORECASE)
        if match:
            sizes[match.group(1).lower()] = (float(match.group(2)), float(match.group(3)))
    return sizes


def nm(microns):
    return int(round(microns * 1000))


def overhang(device):
    width = nm(sizes[device][0])
    return 180 - (max(width, 300) - width) // 2


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
PSD = layout.layer(14, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL3_PIN = layout.layer(30, 2)

sizes = device_sizes()


# KLayout carries on after a PCell error with an empty cell, and exits 0 on SystemExit
# with a message, so each variant is checked and a failure leaves by sys.exit(1).
def pcell(name, **parameters):
    variant = layout.create_cell(name, "SG13_dev", parameters)
    if variant is None or variant.bbox_per_layer(ACTIV).empty():
        print(f"draw_array: PCell {name} {parameters} drew nothing", file=sys.stderr)
        sys.exit(1)
    return variant


def mos(kind, device):
    width, length = sizes[device]
    return pcell(kind, w=f"{width}u", l=f"{length}u", ng="1"), max(nm(width), 300)


access, access_pad = mos("nmos", "access")
pull_down_a, n_pad_a = mos("nmos", "na")
pull_up_a, p_pad_a = mos("pmos", "pa")
pull_down_b, n_pad_b = mos("nmos", "nb")
pull_up_b, p_pad_b = mos("pmos", "pb")
substrate_tie = pcell("ptap1", w="0.36u", l="0.36u")

cell = layout.create_cell("sram5t")


def box(layer, left, bottom, right, top):
    cell.shapes(layer).insert(pya.Box(left, bottom, right, top))


def square(layer, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    box(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def poly_span(device, trans):
    return device.bbox_per_layer(POLY).transformed(trans)


# Via pads are sized for the minimum areas of Metal1 (0.09 um2) and Metal2 (0.144 um2).
def via1(x, y, pad=True):
    square(VIA1, x, y, 95)
    if pad:
        square(METAL1, x, y, 150, 155)


# CELL GEOMETRY
# Devices lie with their gates horizontal. Inverter A and the access device have their
# sources on the bottom edge (y = 0) and inverter B on the top edge (y = HEIGHT), each
# contact centred on the edge, so the mirrored row above or below shares it.
TIE_X = 0
WORDLINE_X = 450
ACCESS_LEFT = 710
N_LEFT = ACCESS_LEFT + access_pad + overhang("access") + 180 + overhang("na")
N_RIGHT = N_LEFT + max(n_pad_a, n_pad_b)
GAP = 1000
FINGER_B_X = N_RIGHT + 250
FINGER_A_X = N_RIGHT + 750
WELL_LEFT = N_RIGHT + 500
P_LEFT = N_RIGHT + GAP
P_RIGHT = P_LEFT + max(p_pad_a, p_pad_b)
PITCH_X = P_RIGHT + 650
HEIGHT = 2200
FINGER_B_Y = 700
FINGER_A_Y = 950
VSSC_X = N_LEFT + 150

# DEVICES
# R90 puts a device's source at the bottom and R270 puts it at the top. Widths run along x.
def place_up(device, pad, left):
    trans = pya.Trans(pya.Trans.R90, left + pad, -150)
    cell.insert(pya.CellInstArray(device.cell_index(), trans))
    return poly_span(device, trans)


def place_down(device, left):
    trans = pya.Trans(pya.Trans.R270, left, HEIGHT + 150)
    cell.insert(pya.CellInstArray(device.cell_index(), trans))
    return poly_span(device, trans)


access_gate = place_up(access, access_pad, ACCESS_LEFT)
gate_na = place_up(pull_down_a, n_pad_a, N_LEFT)
gate_pa = place_up(pull_up_a, p_pad_a, P_LEFT)
gate_nb = place_down(pull_down_b, N_LEFT)
gate_pb = place_down(pull_up_b, P_LEFT)

# WORDLINE
# The access gate runs out to the left for its contact, and the stack climbs to Metal3.
wordline_y = access_gate.center().y
box(POLY, WORDLINE_X - 150, access_gate.bottom, access_gate.left + 10, access_gate.top)
square(CONT, WORDLINE_X, wordline_y, 80)
box(METAL1, WORDLINE_X - 300, wordline_y - 105, WORDLINE_X + 145, wordline_y + 105)
via1(WORDLINE_X, wordline_y, pad=False)
box(METAL2, WORDLINE_X - 120, wordline_y - 145, WORDLINE_X + 100, wordline_y + 515)
square(VIA2, WORDLINE_X, wordline_y, 95)
box(METAL3, 0, wordline_y - 100, PITCH_X, wordline_y + 100)

# GATES
# Each inverter's gate crosses the gap between the n and p devices, and a poly finger
# from the other inverter's gate reaches its contact on this inverter's output.
box(POLY, gate_na.right - 50, gate_na.bottom, FINGER_A_X + 80, gate_na.top)
box(POLY, FINGER_A_X - 80, gate_pa.bottom, gate_pa.left + 50, gate_pa.top)
box(POLY, FINGER_A_X - 80, gate_pa.bottom, FINGER_A_X + 80, FINGER_A_Y + 150)
square(POLY, FINGER_A_X, FINGER_A_Y, 150)
box(POLY, gate_nb.right - 50, gate_nb.bottom, gate_pb.left + 50, gate_nb.top)
box(POLY, FINGER_B_X - 80, FINGER_B_Y - 150, FINGER_B_X + 80, gate_nb.top)
square(POLY, FINGER_B_X, FINGER_B_Y, 150)
square(CONT, FINGER_A_X, FINGER_A_Y, 80)
square(CONT, FINGER_B_X, FINGER_B_Y, 80)

# STORAGE NODES
# Q joins the access drain, both inverter A drains and finger B; QB joins both
# inverter B drains and finger A.
box(METAL1, ACCESS_LEFT + 120, 490, N_LEFT + 100, 910)
box(METAL1, N_LEFT + 20, 430, P_LEFT + p_pad_a - 20, 650)
box(METAL1, FINGER_B_X - 130, 430, FINGER_B_X + 130, FINGER_B_Y + 80)
box(METAL1, N_LEFT + 20, HEIGHT - 980, P_RIGHT - 20, HEIGHT - 820)
box(METAL1, FINGER_A_X - 130, FINGER_A_Y - 80, FINGER_A_X + 130, HEIGHT - 820)

# BITLINE, VSSC AND VCELL
via1(ACCESS_LEFT + access_pad // 2, 0)
box(METAL2, ACCESS_LEFT + access_pad // 2 - 100, 0, ACCESS_LEFT + access_pad // 2 + 100, HEIGHT)
for y in (0, HEIGHT):
    via1(VSSC_X, y)
    box(METAL1, P_LEFT + 20, y - 80, PITCH_X, y + 80)
    via1(PITCH_X, y)
box(METAL2, VSSC_X - 100, 0, VSSC_X + 100, HEIGHT)
box(METAL2, PITCH_X - 100, 0, PITCH_X + 100, HEIGHT)

# WELL AND TIES
# The kit's ntap1 carries nBuLay, so the well tie is drawn from plain layers.
box(NWELL, WELL_LEFT, 0, PITCH_X, HEIGHT)
box(PSD, P_LEFT - 300, 0, P_RIGHT + 300, HEIGHT)
square(ACTIV, PITCH_X, HEIGHT // 2, 180)
square(CONT, PITCH_X, HEIGHT // 2, 80)
via1(PITCH_X, HEIGHT // 2)
cell.insert(pya.CellInstArray(substrate_tie.cell_index(), pya.Trans(TIE_X - 180, HEIGHT // 2 - 180)))
square(PSD, TIE_X, HEIGHT // 2, 300)
via1(TIE_X, HEIGHT // 2)
box(METAL2, TIE_X - 100, 0, TIE_X + 100, HEIGHT)

# TILES
# Odd rows mirror in y and odd columns in x, so every cell edge meets its own mirror image.
# The tile grid starts one row up, so that each bitline contact lies inside a tile and the
# tiles meet only on inverter B's sources (VSSC and VCELL). Row 0 and row 15 are one-row end
# tiles. Tiles abut unmirrored.
bitline_x = ACCESS_LEFT + access_pad // 2


def pin(target, pin_layer, text, x, y):
    target.shapes(pin_layer).insert(pya.Box(x - 100, y - 100, x + 100, y + 100))
    target.shapes(pin_layer).insert(pya.Text(text, pya.Trans(x, y)))


def draw_tile(name, mirrors, wordlines):
    target = layout.create_cell(name)
    for row, mirror_y in enumerate(mirrors):
        for column in range(2):
            mirror_x = column == 1
            x = (column + mirror_x) * PITCH_X
            y = (row + mirror_y) * HEIGHT
            if mirror_x and mirror_y:
                trans = pya.Trans(pya.Trans.R180, x, y)
            elif mirror_x:
                trans = pya.Trans(pya.Trans.M90, x, y)
            elif mirror_y:
                trans = pya.Trans(pya.Trans.M0, x, y)
            else:
                trans = pya.Trans(x, y)
            target.insert(pya.CellInstArray(cell.cell_index(), trans))

    # A via on the tile's edge needs its Metal2 endcap (M2.c1) past the edge. The array's own
    # lines cover these ends. Inner bitline ends stay flush, so that the tile's bitline wire
    # is its share of the array's.
    tile_height = len(mirrors) * HEIGHT
    for line_x in (VSSC_X, 2 * PITCH_X - VSSC_X, PITCH_X):
        target.shapes(METAL2).insert(pya.Box(line_x - 100, -145, line_x + 100, tile_height + 145))
    for line_x in (bitline_x, 2 * PITCH_X - bitline_x):
        bottom = -145 if not mirrors[0] else 0
        top = tile_height + 145 if mirrors[-1] else tile_height
        target.shapes(METAL2).insert(pya.Box(line_x - 100, bottom, line_x + 100, top))

    # Pins sit on the tile's own lines. VSSC and VSS come in two pieces each, which the array joins.
    pin(target, METAL2_PIN, "BL0", bitline_x, HEIGHT // 2)
    pin(target, METAL2_PIN, "BL1", 2 * PITCH_X - bitline_x, HEIGHT // 2)
    pin(target, METAL2_PIN, "VCELL", PITCH_X, HEIGHT // 2)
    for vssc_x in (VSSC_X, 2 * PITCH_X - VSSC_X):
        pin(target, METAL2_PIN, "VSSC", vssc_x, HEIGHT // 2)
    for tie_x in (TIE_X, 2 * PITCH_X - TIE_X):
        pin(target, METAL2_PIN, "VSS", tie_x, HEIGHT // 2)
    for row, (mirror_y, text) in enumerate(zip(mirrors, wordlines)):
        pin(target, METAL3_PIN, text, PITCH_X, row * HEIGHT + (HEIGHT - wordline_y if mirror_y else wordline_y))

    options = pya.SaveLayoutOptions()
    options.select_cell(target.cell_index())
    layout.write(f"{directory}/{name}.gds", options)
    return target


end_bottom = draw_tile("array_end_bottom", [False], ["WL"])
tile = draw_tile("array_tile", [True, False], ["WL0", "WL1"])
end_top = draw_tile("array_end_top", [True], ["WL"])

# ARRAY
top = layout.create_cell("sram_array")
for column in range(0, COLUMNS, 2):
    x = column * PITCH_X
    top.insert(pya.CellInstArray(end_bottom.cell_index(), pya.Trans(x, 0)))
    for row in range(1, ROWS - 1, 2):
        top.insert(pya.CellInstArray(tile.cell_index(), pya.Trans(x, row * HEIGHT)))
    top.insert(pya.CellInstArray(end_top.cell_index(), pya.Trans(x, (ROWS - 1) * HEIGHT)))

# The tiles' pins would name the array's lines after the tile's ports.
top.flatten(True)
top.shapes(METAL2_PIN).clear()
top.shapes(METAL3_PIN).clear()

# EDGES AND PORTS
# Each VSSC line drops to a Metal3 bar below the array and each VSS line rises to one above.
width = COLUMNS * PITCH_X
height = ROWS * HEIGHT


def label(layer, pin_layer, text, x, y, half_x, half_y):
    region = pya.Box(x - half_x, y - half_y, x + half_x, y + half_y)
    top.shapes(layer).insert(region)
    top.shapes(pin_layer).insert(region)
    top.shapes(pin_layer).insert(pya.Text(text, pya.Trans(x, y)))


for column in range(COLUMNS):
    mirrored = column % 2 == 1
    origin = (column + mirrored) * PITCH_X
    sign = -1 if mirrored else 1
    bitline_x = origin + sign * (ACCESS_LEFT + access_pad // 2)
    vssc_x = origin + sign * VSSC_X
    top.shapes(METAL2).insert(pya.Box(bitline_x - 100, -300, bitline_x + 100, height + 300))
    label(METAL2, METAL2_PIN, f"BL{column}", bitline_x, -200, 100, 100)
    top.shapes(METAL2).insert(pya.Box(vssc_x - 100, -1300, vssc_x + 100, height + 150))
    top.shapes(VIA2).insert(pya.Box(vssc_x - 95, -1245, vssc_x + 95, -1055))
for pair in range(COLUMNS // 2 + 1):
    tie_x = 2 * pair * PITCH_X
    top.shapes(METAL2).insert(pya.Box(tie_x - 100, 0, tie_x + 100, height + 1300))
    top.shapes(VIA2).insert(pya.Box(tie_x - 95, height + 1055, tie_x + 95, height + 1245))
for pair in range(COLUMNS // 2):
    vcell_x = (2 * pair + 1) * PITCH_X
    top.shapes(METAL2).insert(pya.Box(vcell_x - 100, -300, vcell_x + 100, height + 300))
    label(METAL2, METAL2_PIN, f"VCELL{pair}", vcell_x, -200, 100, 100)
for row in range(ROWS):
    y = row * HEIGHT + (HEIGHT - wordline_y if row % 2 else wordline_y)
    label(METAL3, METAL3_PIN, f"WL{row}", 100, y, 100, 100)
top.shapes(METAL3).insert(pya.Box(-100, -1250, width + 100, -1050))
label(METAL3, METAL3_PIN, "VSSC", width // 2, -1150, 100, 100)
top.shapes(METAL3).insert(pya.Box(-200, height + 1050, width + 200, height + 1250))
label(METAL3, METAL3_PIN, "VSS", width // 2, height + 1150, 100, 100)

layout.write(f"{directory}/sram_array.gds")
print(f"sram_array: tile {2 * PITCH_X / 1000:.3f} x {2 * HEIGHT / 1000:.3f} um, cell {PITCH_X / 1000:.3f} x {HEIGHT / 1000:.3f} um, "
      f"array {top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um")
