"""SKY130 layers and the few drawing rules that the layout generator relies on, in um."""

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}

LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GRID = 0.005

# via1 between the device metal1 and the metal2 straps
VIA1 = 0.15
VIA1_PAD_LONG = 0.32         # metal1 landing, 0.085 past the cut on the long side
VIA1_PAD_SHORT = 0.26        # and 0.055 on the short side
VIA1_M2_SIDE = 0.055         # metal2 past the cut along a strap, which is 0.085 past it across

# via2 from a metal2 strap or track up to a metal3 riser
VIA2 = 0.20
VIA2_M2_END = 0.085
VIA2_M3_END = 0.065

# via3 from a metal3 riser up to metal4
VIA3 = 0.20
VIA3_M3_END = 0.09
VIA3_M4_END = 0.065

# Magic gives a multi-finger device shorter than this one poly contact a finger, at alternate ends
STAGGERED_BELOW = 0.26

# guard ring contact centre past the poly ends of a 1.8 V device, as Magic draws it by default
GUARD_Y = 0.345

# metal2 straps and tracks
STRAP = 0.32
STRAP_PITCH = 0.46
M2_SPACE = 0.14
TRACK = 0.28
TRACK_PITCH = 0.42

# metal3 risers and spines, on a column grid shared by every cell (0.30 um apart)
RISER = 0.34
COLUMN = 0.64
EXIT_PITCH = 2 * COLUMN

# spacing from a wide metal3 or metal4 plate to any other metal3 or metal4
PLATE_SPACE = 0.60

# metal3 of another net keeps 1.2 um from a MIM bottom plate and 1.34 um from its capm
CAP_M3_SPACE = 1.40

# distances between neighbours
TILE_GAP = 1.40              # wells and taps of low-voltage devices
HV_GAP = 2.60                # around thick-oxide devices
BLOCK_GAP = 2.00             # capacitors, arrays and subcells
BAND_GAP = 2.00
CHANNEL_MARGIN = 0.45
