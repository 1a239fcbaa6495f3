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
NWELL_NBL_MIN_W = 3.00      # NWell width that generates nBuLay
NWELL_NBL_INSET = 1.00      # generated nBuLay inset from its NWell edge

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
