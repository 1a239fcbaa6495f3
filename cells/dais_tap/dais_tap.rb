# ----------------------------------------------------------------------
# dais_tap.rb  Substrate and VDDH NWell tie cell
# ----------------------------------------------------------------------

raise "root is not given (-rd root=...)" unless $root
raise "out is not given (-rd out=...)"   unless $out

load File.join($root, "tech", "template.rb")
include DaisTemplate

# ----------------------------------------------------------------------
# Cell geometry, in microns
# ----------------------------------------------------------------------
# Every tie shape keeps half of its spacing rule from the left and right
# edges, so any neighbour that does the same abuts cleanly. The cell is
# four sites wide because the tub nBuLays of the row cells reach their
# edges, and two of them on either side of a tap must stay 1.50 um apart
# (NBL.b). The width also keeps the notch that the tap leaves between the
# taller VDDH NWells of its neighbours above NW.b (0.62 um).
WIDTH          = 4 * SITE_WIDTH

TIE_ACTIV_X    = 0.24      # tie Activ inset, NWell enclosure at the sides (NW.e)
TIE_ACTIV_H    = 0.30
CONT_SIZE      = 0.16
PSD_INSET_X    = 0.165     # half the pSD spacing (pSD.b), on grid
PSD_HALF_H     = 0.18      # as the row cells, clear of their band 1 gates (pSD.j)
NWELL_ENCLOSE  = 0.24      # NWell enclosure of the ntap (NW.e)

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------
CELL_NAME = "dais_tap"
load File.join($root, "tech", "cell.rb")

# Tie Activ centred on a rail at height y. Its contacts sit on the inner
# site edges, as in every row cell, so cells of the rows above and below
# put theirs on exactly the same squares or a full site away.
def tie(y)
  draw("Activ", TIE_ACTIV_X, y - TIE_ACTIV_H / 2, WIDTH - TIE_ACTIV_X, y + TIE_ACTIV_H / 2)
  (1...(WIDTH / SITE_WIDTH).round).each do |site|
    x = site * SITE_WIDTH
    draw("Cont", x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)
  end
end

# ----------------------------------------------------------------------
# Frame
# ----------------------------------------------------------------------
draw("prBoundary", 0.0, 0.0, WIDTH, CELL_HEIGHT)

port("Metal1", "VSS",  0.0, VSS_RAIL_Y - RAIL_WIDTH / 2,  WIDTH, VSS_RAIL_Y + RAIL_WIDTH / 2)
port("Metal1", "VDDH", 0.0, VDDH_RAIL_Y - RAIL_WIDTH / 2, WIDTH, VDDH_RAIL_Y + RAIL_WIDTH / 2)
port("Metal2", "VDD",  0.0, VDD_TRACK_Y - VDD_TRACK_WIDTH / 2, WIDTH, VDD_TRACK_Y + VDD_TRACK_WIDTH / 2)

# ----------------------------------------------------------------------
# Substrate tie under the VSS rail
# ----------------------------------------------------------------------
tie(VSS_RAIL_Y)
draw("pSD", PSD_INSET_X, VSS_RAIL_Y - PSD_HALF_H, WIDTH - PSD_INSET_X, VSS_RAIL_Y + PSD_HALF_H)

# ----------------------------------------------------------------------
# VDDH NWell tie under the VDDH rail
# ----------------------------------------------------------------------
# The NWell spans the full width, so it merges with the VDDH NWell of
# band 4 on both sides. It starts no lower than its tie needs, which
# keeps it clear of the neighbours' tubs whatever their band 4 height.
tie(VDDH_RAIL_Y)
nwell_bottom = VDDH_RAIL_Y - TIE_ACTIV_H / 2 - NWELL_ENCLOSE
nwell_top    = VDDH_RAIL_Y + TIE_ACTIV_H / 2 + NWELL_ENCLOSE
draw("NWell", 0.0, nwell_bottom, WIDTH, nwell_top)

LAYOUT.write($out)
