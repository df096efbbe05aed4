"""SKY130 layers and the drawing rules the primitives are built to, in nm."""

DBU = 0.001  # um per database unit
GRID = 5

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}
LABEL = {"met1": ("met1_label", "met1_pin"), "met2": ("met2_label", "met2_pin")}

# CUTS
CONTACT = 170  # licon and mcon
VIA = 150
LICON_SPACE = 170
MCON_SPACE = 190
VIA_SPACE = 170

# DIFFUSION AND TAP
DIFF_SPACE = 270
DIFF_LICON = 60  # enclosure of a diffusion contact at the finger ends
TAP_WIDTH = 290
TAP_LICON = 60
NWELL_TAP = 180
NWELL_PDIFF = 180
NWELL_SPACE = 1270
NWELL_PTAP = 130
NWELL_WIDTH = 840
LATCHUP_SPAN = 27000  # tap to tap, so that no diffusion is 15 um or more from a tap

# POLY
POLY_SPACE = 210
POLY_DIFF = 75
POLY_TAP = 55
ENDCAP = 130
GATE_LICON = 55  # diffusion contact to gate
PAD_LICON = 50  # poly enclosure of a poly contact
PAD_LICON_END = 80  # the same on two opposite sides
PC_DIFF = 235  # poly contact to p diffusion, also used for n
PAD_WIDTH = CONTACT + 2 * PAD_LICON
NPC_LICON = 100
NPC_SPACE = 270
NPC_DIFF = 90

# IMPLANTS AND THRESHOLD
IMPLANT_DIFF = 125
IMPLANT_MIN = 380  # width and spacing
LVTN_GATE = 180
LVTN_MIN = 380  # width and spacing
LVTN_PDIFF = 235  # lvtn to the source and drain of a pfet of the other threshold
VT_ROW_SPACE = 600  # diffusion gap between rows of different threshold
VT_ISLAND_SPACE = 415  # diffusion gap between islands of different threshold in one row

# LOCAL INTERCONNECT
LI_WIDTH = 170
LI_SPACE = 170
LI_LICON_END = 80
LI_MIN_LENGTH = 360  # keeps every stub above the 0.0561 um2 area rule

# METAL
M1_WIDTH = 140
M1_SPACE = 140
M1_MCON = 30
M1_MCON_END = 60
M2_SPACE = 140
METAL_VIA = 55
METAL_VIA_END = 85
WIRE = VIA + 2 * METAL_VIA  # width of every met1 strap and met2 track
VIA_REACH = VIA // 2 + METAL_VIA_END  # from a via centre to the end of its wire
TRACK_PITCH = WIRE + M2_SPACE
M1_MIN_LENGTH = 400  # keeps a lone channel segment above the 0.083 um2 area rule

# STRIPS BETWEEN GATES
SD_MIN = CONTACT + 2 * GATE_LICON
SD_END = 290


def snap(value):
    """Round nm up to the manufacturing grid."""
    return -(-int(round(value)) // GRID) * GRID


def nm(um):
    return int(round(um / DBU))
