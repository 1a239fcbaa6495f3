# ----------------------------------------------------------------------
# template.rb  Row cell template, generated from template.py
# ----------------------------------------------------------------------
# Written by python3 tech/gen_template_rb.py; edit template.py instead.

module DaisTemplate
  SITE_NAME           = "dais_site"
  SITE_WIDTH          = 0.48
  CELL_HEIGHT         = 12.6
  DBU                 = 0.001
  METAL1_PITCH        = 0.42
  METAL2_PITCH        = 0.48
  PIN_GRID_X          = 0.48
  PIN_GRID_Y          = 0.42
  RAIL_WIDTH          = 0.48
  VSS_RAIL_Y          = 0.0
  VDDH_RAIL_Y         = 12.6
  VDD_TRACK_WIDTH     = 0.48
  VDD_TRACK_Y         = 6.3
  NW_B1               = 1.8
  NBL_C               = 3.2
  NBL_D               = 2.2
  NBL_E               = 1.0
  NMOSI_B             = 1.24
  NMOSI_C             = 0.39
  NMOSI_D             = 0.62
  NWELL_NBL_MIN_W     = 2.99
  NWELL_NBL_INSET     = 1.0
  TIE_INSET           = 0.24
  TIE_HEIGHT          = 0.3
  TIE_PSD_INSET       = 0.165
  TIE_PSD_HALF        = 0.18
  TIE_NWELL_ENCLOSURE = 0.24
  BAND1_Y             = 0.48
  BAND1_TOP           = 2.48
  TUB_BOTTOM          = 2.79
  TUB_Y               = 3.3
  TUB_TOP             = 4.3
  NBL_BOTTOM          = 4.3
  ISO_Y               = 5.54
  ISO_TOP             = 6.54
  NBL_TOP             = 7.78
  HOLE_SIDE           = 0.85
  HOLE_BOTTOM         = 4.92
  HOLE_TOP            = 6.93
  NWELL_TOP           = 12.99
  NWELL_VDDH          = 10.01
  BAND4_Y             = 10.32
  BAND4_TOP           = 11.82
  LOW_1               = 2.64
  LOW_2               = 2.98
  VDD_LINE            = 4.4799999999999995
  TUB_POLY            = 4.66
  BAND4_POLY          = 10.01
  VIA_Y               = 6.205
  LAYERS              = { "Activ" => [1, 0], "GatPoly" => [5, 0], "Cont" => [6, 0], "nSD" => [7, 0], "Metal1" => [8, 0], "Metal1_pin" => [8, 2], "Metal1_text" => [8, 25], "pSD" => [14, 0], "Via1" => [19, 0], "Metal2" => [10, 0], "Metal2_pin" => [10, 2], "Metal2_text" => [10, 25], "NWell" => [31, 0], "nBuLay" => [32, 0], "PWell" => [46, 0], "prBoundary" => [189, 0] }
end
