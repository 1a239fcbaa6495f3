# ----------------------------------------------------------------------
# template.py  Row cell template of the dais library
# ----------------------------------------------------------------------
"""Fixed numbers of the dais row cell template, in microns.

The layout macros read these values through tech/template.rb, which
tech/gen_template_rb.py writes from this module.
"""

# ----------------------------------------------------------------------
# Site and grid
# ----------------------------------------------------------------------
SITE_NAME       = "dais_site"
SITE_WIDTH      = 0.48
CELL_HEIGHT     = 12.60
DBU             = 0.001

METAL1_PITCH    = 0.42      # horizontal Metal1 tracks, pin rows
METAL2_PITCH    = 0.48      # vertical Metal2 tracks, pin columns
PIN_GRID_X      = METAL2_PITCH
PIN_GRID_Y      = METAL1_PITCH

# ----------------------------------------------------------------------
# Supply rails and the VDD track
# ----------------------------------------------------------------------
RAIL_WIDTH      = 0.48      # Metal1 VSS and VDDH rails, centred on the cell edges
VSS_RAIL_Y      = 0.0
VDDH_RAIL_Y     = CELL_HEIGHT
VDD_TRACK_WIDTH = 0.48      # Metal2, full cell width
VDD_TRACK_Y     = CELL_HEIGHT / 2

# ----------------------------------------------------------------------
# Layout rule spacings used by the band plan
# ----------------------------------------------------------------------
NW_B1           = 1.80      # NWell to NWell on different nets
NBL_C           = 3.20      # nBuLay to nBuLay
NBL_D           = 2.20      # nBuLay to NWell on another net
NBL_E           = 1.00      # nBuLay to unrelated N+ Activ
NMOSI_B         = 1.24      # nBuLay enclosure of isolated Activ
NMOSI_C         = 0.39      # NWell to isolated Activ
NMOSI_D         = 0.62      # NWell-and-nBuLay ring width
NWELL_NBL_MIN_W = 2.99      # NWell width that generates nBuLay, twice the deck's 1.495 um undersize
NWELL_NBL_INSET = 1.00      # generated nBuLay inset from its NWell edge

# ----------------------------------------------------------------------
# Tie rows under the rails
# ----------------------------------------------------------------------
# Every tie shape keeps half of its spacing rule from the left and right
# edges, so any neighbour that does the same abuts cleanly.
TIE_INSET           = 0.24                  # tie Activ from the cell edges, NW.e at the sides
TIE_HEIGHT          = 0.30
TIE_PSD_INSET       = 0.165                 # half of pSD.b, on grid
TIE_PSD_HALF        = 0.18                  # pSD.j to the band 1 gates
TIE_NWELL_ENCLOSURE = 0.24                  # NW.e

# ----------------------------------------------------------------------
# Band plan, bottom and top edges
# ----------------------------------------------------------------------
BAND1_Y             = VSS_RAIL_Y + TIE_PSD_HALF + 0.30
BAND1_TOP           = BAND1_Y + 2.00        # 2 um stack NMOS, wider devices folded
TUB_BOTTOM          = BAND1_TOP + 0.31      # tub NWell, NW.d from band 1
TUB_Y               = 3.30                  # two Metal1 levels above band 1
TUB_TOP             = TUB_Y + 1.00

# Magic reads PSD diffusion over a thin nBuLay-and-NWell strip as a
# pnp, so the buried layer starts at the top of the tub PMOS.
NBL_BOTTOM          = TUB_TOP
ISO_Y               = max(TUB_TOP + 0.85, NBL_BOTTOM + NMOSI_B)
ISO_TOP             = ISO_Y + 1.00
NBL_TOP             = ISO_TOP + NMOSI_B

HOLE_SIDE           = 0.85                  # tub ring at the sides, NMOSI_B less NMOSI_C
HOLE_BOTTOM         = NBL_BOTTOM + NMOSI_D
HOLE_TOP            = ISO_TOP + NMOSI_C

# The VDDH NWell of one row stays under the width that generates nBuLay.
# The buried layer then appears only where flipped rows merge their bands,
# as a plain rectangle, and never as a notched sliver at a cell edge.
NWELL_TOP           = VDDH_RAIL_Y + TIE_HEIGHT / 2 + TIE_NWELL_ENCLOSURE
NWELL_VDDH          = max(NBL_TOP + NBL_D, NWELL_TOP - NWELL_NBL_MIN_W + 0.01)
BAND4_Y             = NWELL_VDDH + 0.31     # NW.c
BAND4_TOP           = BAND4_Y + 1.50

# ----------------------------------------------------------------------
# Shared routing levels, bottom edges
# ----------------------------------------------------------------------
LOW_1               = 2.64                  # Metal1 channel between band 1 and the tub
LOW_2               = 2.98
VDD_LINE            = TUB_TOP + 0.18        # Metal1 over the tub, VDD sources and tie
TUB_POLY            = TUB_TOP + 0.36        # GatPoly over the tub
BAND4_POLY          = BAND4_Y - 0.31        # GatPoly under band 4, folded gates
VIA_Y               = VDD_TRACK_Y - 0.095   # Via1 row on the VDD track

# ----------------------------------------------------------------------
# Kit layers, GDS layer and datatype
# ----------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1_pin":  (8, 2),
    "Metal1_text": (8, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2_pin":  (10, 2),
    "Metal2_text": (10, 25),
    "NWell":       (31, 0),
    "nBuLay":      (32, 0),
    "PWell":       (46, 0),
    "prBoundary":  (189, 0),
}
