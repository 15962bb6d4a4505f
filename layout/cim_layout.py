#!/usr/bin/env python3
# Bitcell and array layout

import math
from pathlib import Path

import gdstk

# device sizes (nm), as in cells/bitcell.sp
PULL_UP_W, PULL_UP_L = 300, 200
PULL_DOWN_W = 400
ACCESS_W = 200
NOR_P_W = 1000
NOR_N_W = 400
GATE_L = 130

ROWS, BITS = 16, 4

# bit column at each place, west to east: the tree is east, so the long P routes go to
# bits 1 and 3, which drive a product_driver, and the short ones to bits 0 and 2, which drive an adder
ORDER = (3, 1, 2, 0)
OUT = Path("build/gds")

# kit rules used below (nm)
CONT, CONT_SPACE, ACT_CONT, POLY_CONT = 160, 180, 70, 70
CONT_GATE, CONT_POLY_ACT, POLY_ACT, ENDCAP, POLY_SPACE = 110, 140, 70, 180, 180
ACT_SPACE, TAP, RAIL = 210, 300, 210
M1_SPACE, END = 180, 50
VIA, VIA_M1, WIRE, M2_SPACE, PAD = 190, 10, 200, 210, 720
PSD_GATE, PSD_NTAP, WELL_TAP = 300, 30, 240

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

HALF = CONT // 2


def step(length):
    """Contact centre to gate centre at the least contact-to-gate space."""
    return HALF + CONT_GATE + length // 2


# place the columns, left to right: access, inverter, inverter, access, then the NOR
DOGBONE = HALF + ACT_CONT + POLY_ACT + GATE_L // 2
CLEAR = CONT + M1_SPACE
X_BL = ACT_SPACE // 2 + ACT_CONT + HALF
X_WL = X_BL + DOGBONE
X_Q = X_WL + DOGBONE
X_GATE_QB = X_Q + CLEAR
X_MID = X_GATE_QB + step(PULL_UP_L)
X_GATE_Q = X_MID + step(PULL_UP_L)
X_QB = X_GATE_Q + CLEAR
X_WLB = X_QB + DOGBONE
X_BLB = X_WLB + DOGBONE
SIX_RIGHT = X_BLB + HALF + ACT_CONT
X_NOR_VSS = SIX_RIGHT + ACT_SPACE + ACT_CONT + HALF
X_NOR_QB = X_NOR_VSS + step(GATE_L)
X_P = X_NOR_QB + step(GATE_L)
X_NOR_INB = X_P + step(GATE_L)
X_NOR_END = X_NOR_INB + step(GATE_L)
NOR_RIGHT = X_NOR_END + HALF + ACT_CONT
WIDTH = NOR_RIGHT + ACT_SPACE // 2

# place the rows, bottom to top: VSS rail, wordline poly, NMOS, gate contacts, PMOS, VDD rail
Y_WL_CONT = RAIL // 2 + M1_SPACE + VIA // 2 + VIA_M1
WL_POLY = Y_WL_CONT - HALF - POLY_CONT
N_BOTTOM = WL_POLY + GATE_L + ENDCAP + POLY_SPACE
N_TOP = N_BOTTOM + max(PULL_DOWN_W, NOR_N_W)
Y_N_CONT = N_BOTTOM + ACT_CONT + HALF
Y_P_CONT = N_BOTTOM + NOR_N_W - ACT_CONT - HALF
Y_QB = N_TOP + CONT_POLY_ACT + HALF
Y_Q = Y_QB + CLEAR + END
P_BOTTOM = Y_Q + HALF + END + M1_SPACE - (ACT_CONT - END)
P_TOP = P_BOTTOM + max(PULL_UP_W, NOR_P_W)
Y_PMOS_CONT = P_BOTTOM + ACT_CONT + HALF
HEIGHT = P_TOP + PSD_GATE + PSD_NTAP + TAP // 2
WELL_BOTTOM = (N_TOP + P_BOTTOM) // 10 * 5

# place the row wires: WL and INB in the cell, the four P tracks of a row in the array
# WL sits on M3 right over its contact. INB and the short P routes of the two east
# places take three more M3 tracks, and the long P routes of the two west places
# two M4 tracks, as if four and two tracks were spread evenly over the row and its
# mirror images, because a minimum space between two of them couples about 0.15 fF/um.
M3_TRACKS = [round(HEIGHT * (2 * n + 1) / 40) * 5 for n in range(1, 4)]
M4_TRACKS = [round(HEIGHT * (2 * n + 1) / 20) * 5 for n in range(2)]
Y_WL, Y_INB = Y_WL_CONT, M3_TRACKS[0]
P_TRACKS = [("m4", M4_TRACKS[0]), ("m4", M4_TRACKS[1]), ("m3", M3_TRACKS[1]), ("m3", M3_TRACKS[2])]
X_BL_LINE = PAD // 2 + M2_SPACE + WIRE // 2
X_INB = X_NOR_END - HALF - M1_SPACE - VIA // 2 - VIA_M1
Y_INB_CONT = RAIL // 2 + M1_SPACE + VIA // 2 + END
X_INB_VIA = X_NOR_VSS + HALF + M1_SPACE + VIA_M1 + VIA // 2
Y_P_VIA = Y_PMOS_CONT + CONT + CONT_SPACE
P_STUB = (P_TRACKS[0][1] - VIA // 2 - END, P_TRACKS[-1][1] + VIA // 2 + END)

assert X_INB - HALF - POLY_CONT >= X_NOR_QB + GATE_L // 2 + POLY_SPACE, "INB pad too near the NOR's QB gate"
assert Y_WL_CONT - HALF >= TAP // 2 + CONT_POLY_ACT, "WL contact too near the substrate tap"
assert N_TOP + 310 <= WELL_BOTTOM <= P_BOTTOM - 310, "NWell edge too near a device"
assert Y_INB_CONT + VIA // 2 + END <= Y_P_CONT - HALF - END - M1_SPACE, "INB contact too near the P contact"
assert X_NOR_END - X_INB_VIA >= WIRE + M2_SPACE, "INB strip too near the P stub"
assert all(abs(y - track) >= WIRE + M2_SPACE for y in M4_TRACKS for track in (Y_WL, Y_INB)), "M4 stack pad too near an M3 track"


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), *LAYERS[layer]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def label(cell, layer, text, x, y):
    number, kind = TEXT[layer]
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=kind))


def gate(cell, x, length, y0, y1):
    box(cell, "poly", x - length // 2, y0, x + length // 2, y1)


def draw_bitcell():
    cell = gdstk.Cell("bitcell")

    # draw the substrate tap under VSS and the well tap under VDD
    box(cell, "activ", 0, -TAP // 2, WIDTH, TAP // 2)
    box(cell, "psd", -200, -TAP // 2 - 30, WIDTH + 200, TAP // 2 + 30)
    box(cell, "activ", 0, HEIGHT - TAP // 2, WIDTH, HEIGHT + TAP // 2)
    box(cell, "nwell", -300, WELL_BOTTOM, WIDTH + 300, HEIGHT + TAP // 2 + WELL_TAP + 10)
    for x in range(450, WIDTH - 170, 900):
        square(cell, "cont", x, 0, CONT)
        square(cell, "cont", x, HEIGHT, CONT)
    box(cell, "m1", 0, -RAIL // 2, WIDTH, RAIL // 2)
    box(cell, "m1", 0, HEIGHT - RAIL // 2, WIDTH, HEIGHT + RAIL // 2)

    # draw the 6T NMOS as a dogbone: contacts need 0.3 um of Activ, the access devices are narrower
    tall = CONT + 2 * ACT_CONT
    box(cell, "activ", X_BL - HALF - ACT_CONT, N_BOTTOM, X_WL - GATE_L // 2 - POLY_ACT, N_BOTTOM + tall)
    box(cell, "activ", X_WL - DOGBONE, N_BOTTOM, X_Q, N_BOTTOM + ACCESS_W)
    box(cell, "activ", X_Q - HALF - ACT_CONT, N_BOTTOM, X_QB + HALF + ACT_CONT, N_BOTTOM + PULL_DOWN_W)
    box(cell, "activ", X_QB, N_BOTTOM, X_WLB + DOGBONE, N_BOTTOM + ACCESS_W)
    box(cell, "activ", X_WLB + GATE_L // 2 + POLY_ACT, N_BOTTOM, SIX_RIGHT, N_BOTTOM + tall)

    # draw the 6T PMOS and the NOR's two diffusions
    box(cell, "activ", X_Q - HALF - ACT_CONT, P_BOTTOM, X_QB + HALF + ACT_CONT, P_BOTTOM + PULL_UP_W)
    box(cell, "activ", X_NOR_VSS - HALF - ACT_CONT, N_BOTTOM, NOR_RIGHT, N_BOTTOM + NOR_N_W)
    box(cell, "activ", X_NOR_VSS - HALF - ACT_CONT, P_BOTTOM, NOR_RIGHT, P_BOTTOM + NOR_P_W)
    box(cell, "psd", -200, P_BOTTOM - PSD_GATE, WIDTH + 200, P_TOP + PSD_GATE)

    # draw the wordline poly under the NMOS and the two access gates on it
    box(cell, "poly", X_WL - GATE_L // 2, WL_POLY, X_WLB + GATE_L // 2, WL_POLY + GATE_L)
    square(cell, "poly", X_WL, Y_WL_CONT, CONT + 2 * POLY_CONT)
    access_top = N_BOTTOM + ACCESS_W + ENDCAP
    gate(cell, X_WL, GATE_L, WL_POLY, access_top)
    gate(cell, X_WLB, GATE_L, WL_POLY, access_top)

    # draw the inverter gates, narrow over the NMOS and long over the PMOS, each with a contact pad
    pad = CONT + 2 * POLY_CONT
    for x, y in ((X_GATE_QB, Y_QB), (X_GATE_Q, Y_Q)):
        gate(cell, x, GATE_L, N_BOTTOM - ENDCAP, y)
        square(cell, "poly", x, y, pad)
        gate(cell, x, PULL_UP_L, y, P_BOTTOM + PULL_UP_W + ENDCAP)
        square(cell, "cont", x, y, CONT)

    # draw the NOR gates; QB is contacted left of its gate, INB below the NMOS
    for x in (X_NOR_QB, X_NOR_INB):
        gate(cell, x, GATE_L, N_BOTTOM - ENDCAP, P_TOP + ENDCAP)
    box(cell, "poly", X_NOR_VSS - pad // 2, Y_QB - pad // 2, X_NOR_QB + GATE_L // 2, Y_QB + pad // 2)
    square(cell, "cont", X_NOR_VSS, Y_QB, CONT)
    square(cell, "poly", X_INB, Y_INB_CONT, pad)
    gate(cell, X_NOR_INB, GATE_L, Y_INB_CONT, N_BOTTOM)
    square(cell, "cont", X_INB, Y_INB_CONT, CONT)

    # contact the diffusions
    for x in (X_BL, X_Q, X_MID, X_QB, X_BLB, X_NOR_VSS, X_NOR_END):
        square(cell, "cont", x, Y_N_CONT, CONT)
    square(cell, "cont", X_P, Y_P_CONT, CONT)
    for x in (X_Q, X_MID, X_QB):
        square(cell, "cont", x, Y_PMOS_CONT, CONT)
    for y in range(Y_PMOS_CONT, P_TOP - ACT_CONT - HALF + 1, CONT + CONT_SPACE):
        square(cell, "cont", X_NOR_VSS, y, CONT)
        square(cell, "cont", X_NOR_END, y, CONT)

    # tie the sources to the rails
    low, high = Y_N_CONT + HALF + END, Y_PMOS_CONT - HALF - END
    for x in (X_MID, X_NOR_VSS, X_NOR_END):
        box(cell, "m1", x - HALF, 0, x + HALF, low)
    for x in (X_MID, X_NOR_VSS):
        box(cell, "m1", x - HALF, high, x + HALF, HEIGHT)

    # cross-couple: Q at the upper height, QB at the lower one running on to the NOR
    for x in (X_Q, X_QB):
        box(cell, "m1", x - HALF, Y_N_CONT - HALF - END, x + HALF, Y_PMOS_CONT + HALF + END)
    box(cell, "m1", X_Q - HALF, Y_Q - HALF, X_GATE_Q + HALF, Y_Q + HALF)
    box(cell, "m1", X_GATE_Q - HALF, Y_Q - HALF - END, X_GATE_Q + HALF, Y_Q + HALF + END)
    box(cell, "m1", X_GATE_QB - HALF, Y_QB - HALF, X_NOR_VSS + HALF + END, Y_QB + HALF)
    box(cell, "m1", X_GATE_QB - HALF, Y_QB - HALF - END, X_GATE_QB + HALF, Y_QB + HALF + END)
    label(cell, "m1", "Q", X_Q, (Y_QB + Y_Q) // 2)
    label(cell, "m1", "QB", X_QB, (Y_QB + Y_Q) // 2)

    # join P from the NMOS middle to the PMOS end, and lift it to the M2 stub that the array taps
    box(cell, "m1", X_P - HALF, Y_P_CONT - HALF - END, X_P + HALF, Y_PMOS_CONT + HALF)
    box(cell, "m1", X_P - HALF, Y_PMOS_CONT - HALF, X_NOR_END + HALF, Y_PMOS_CONT + HALF)
    box(cell, "m1", X_NOR_END - HALF, Y_PMOS_CONT - HALF - END, X_NOR_END + HALF, P_TOP - ACT_CONT + END)
    via_pad = VIA // 2 + VIA_M1
    box(cell, "m1", X_NOR_END - via_pad, Y_PMOS_CONT - HALF, X_NOR_END + via_pad, Y_P_VIA + VIA // 2 + END)
    square(cell, "via1", X_NOR_END, Y_P_VIA, VIA)
    box(cell, "m2", X_NOR_END - WIRE // 2, P_STUB[0], X_NOR_END + WIRE // 2, P_STUB[1])
    label(cell, "m2", "P", X_NOR_END, Y_P_VIA)

    # run the bitlines on M2 from the access devices' outer contacts
    # BL jogs inward past the WL stack, because the mirrored column's BL would
    # otherwise run 0.31 um away along the whole array and couple 9 fF to it.
    for x, line, name in ((X_BL, X_BL_LINE, "BL"), (X_BLB, X_BLB, "BLB")):
        box(cell, "m1", x - 165, Y_N_CONT - VIA // 2 - END, x + 165, Y_N_CONT + VIA // 2 + END)
        square(cell, "via1", x, Y_N_CONT, VIA)
        box(cell, "m2", min(x, line) - VIA // 2 - END, Y_N_CONT - WIRE // 2, max(x, line) + WIRE // 2, Y_N_CONT + WIRE // 2)
        box(cell, "m2", line - WIRE // 2, 0, line + WIRE // 2, HEIGHT)
        label(cell, "m2", name, line, HEIGHT // 2)

    # lift WL from its poly contact to its M3 track through a stack on the cell's edge,
    # which the mirrored cell beside it shares
    square(cell, "cont", X_WL, Y_WL_CONT, CONT)
    box(cell, "m1", -VIA // 2 - END, Y_WL_CONT - via_pad, X_WL + HALF + END, Y_WL_CONT + via_pad)
    square(cell, "via1", 0, Y_WL, VIA)
    box(cell, "m2", -PAD // 2, Y_WL - WIRE // 2, PAD // 2, Y_WL + WIRE // 2)
    square(cell, "via2", 0, Y_WL, VIA)
    box(cell, "m3", -VIA // 2 - END, Y_WL - WIRE // 2, WIDTH, Y_WL + WIRE // 2)
    label(cell, "m3", "WL", WIDTH // 2, Y_WL)

    # lift INB from its poly contact to its M3 track on an M2 strip clear of the P stub
    box(cell, "m1", X_NOR_VSS + HALF + M1_SPACE, Y_INB_CONT - VIA // 2 - END, X_INB + via_pad, Y_INB_CONT + VIA // 2 + END)
    square(cell, "via1", X_INB_VIA, Y_INB_CONT, VIA)
    box(cell, "m2", X_INB_VIA - WIRE // 2, Y_INB_CONT - VIA // 2 - END, X_INB_VIA + WIRE // 2, Y_INB + VIA // 2 + END)
    square(cell, "via2", X_INB_VIA, Y_INB, VIA)
    box(cell, "m3", 0, Y_INB - WIRE // 2, WIDTH, Y_INB + WIRE // 2)
    label(cell, "m3", "INB", WIDTH // 2, Y_INB)

    label(cell, "m1", "VSS", WIDTH // 2, 0)
    label(cell, "m1", "VDD", WIDTH // 2, HEIGHT)
    return cell


def at_place(place, x):
    """Array x of the cell x at this place, where odd places are mirrored."""
    return place * WIDTH + (WIDTH - x if place % 2 else x)


def stub(place):
    """x of the P stub of the cell at this place, in the array."""
    return at_place(place, X_NOR_END)


def draw_array(bitcell):
    cell = gdstk.Cell("bitcell_array")
    east = BITS * WIDTH

    # tile the cells, mirrored in both axes so that neighbours share rails, wells and taps
    for row in range(ROWS):
        flip_y = row % 2 == 1

        def across(y):
            return (row + 1) * HEIGHT - y if flip_y else row * HEIGHT + y

        for place, bit in enumerate(ORDER):
            flip_x = place % 2 == 1
            origin = ((place + flip_x) * WIDTH / 1000, (row + flip_y) * HEIGHT / 1000)
            reference = gdstk.Reference(bitcell, origin, math.pi if flip_x else 0, x_reflection=flip_x != flip_y)
            reference.set_gds_property(61, f"xr{row}b{bit}")
            cell.add(reference)

            # take P east to the tree on the row's track of this place, lifting it to M4 through a pad
            layer, track = P_TRACKS[place]
            x, y = stub(place), across(track)
            square(cell, "via2", x, y, VIA)
            if layer == "m4":
                inward = -1 if flip_x else 1
                left, right = sorted((x + inward * (VIA // 2 + END), x - inward * (PAD - VIA // 2 - END)))
                box(cell, "m3", left, y - WIRE // 2, right, y + WIRE // 2)
                square(cell, "via3", x, y, VIA)
            box(cell, layer, x - VIA // 2 - END, y - WIRE // 2, east, y + WIRE // 2)
            label(cell, layer, f"P{row}_{bit}", east - 100, y)

        label(cell, "m3", f"WL{row}", 100, across(Y_WL))
        label(cell, "m3", f"INB{row}", 100, across(Y_INB))

    # label the bitlines
    for place, bit in enumerate(ORDER):
        for x, name in ((X_BL_LINE, "BL"), (X_BLB, "BLB")):
            label(cell, "m2", f"{name}{bit}", at_place(place, x), HEIGHT // 2)

    # strap the rails on the west side, VDD next to the array and VSS outside it
    # Keep them 2.4 um clear of the array: 0.45 um from the west bitline, they coupled 6 fF to it.
    for name, x, first in (("VDD", -2600, HEIGHT), ("VSS", -3300, 0)):
        rails = range(first, ROWS * HEIGHT + 1, 2 * HEIGHT)
        box(cell, "m2", x - 200, rails[0] - VIA // 2 - END, x + 200, rails[-1] + VIA // 2 + END)
        for y in rails:
            box(cell, "m1", x - 210, y - RAIL // 2, 0, y + RAIL // 2)
            square(cell, "via1", x, y, VIA)
        label(cell, "m2", name, x, rails[0])
    return cell


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    bitcell = draw_bitcell()

    # write the cell alone, then the array with the cell under it
    library = gdstk.Library("bitcell")
    library.add(bitcell)
    library.write_gds(OUT / "bitcell.gds")
    print(f"wrote {OUT / 'bitcell.gds'}: {WIDTH / 1000:g} x {HEIGHT / 1000:g} um")
    library = gdstk.Library("bitcell_array")
    library.add(bitcell, draw_array(bitcell))
    library.write_gds(OUT / "bitcell_array.gds")
    print(f"wrote {OUT / 'bitcell_array.gds'}: {BITS} x {ROWS} cells, {BITS * WIDTH / 1000:g} x {ROWS * HEIGHT / 1000:g} um")

    # report each bit's P route, from its stub to the east edge
    for place, bit in enumerate(ORDER):
        layer, track = P_TRACKS[place]
        print(f"P of bit {bit}: {(BITS * WIDTH - stub(place)) / 1000:.2f} um of {layer.upper()} on the track at {track / 1000:g} um")


if __name__ == "__main__":
    main()
