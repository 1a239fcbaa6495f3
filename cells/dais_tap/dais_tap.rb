# ----------------------------------------------------------------------
# dais_tap.rb  Substrate and VDDH NWell tie cell
# ----------------------------------------------------------------------

raise "root is not given (-rd root=...)" unless $root
raise "out is not given (-rd out=...)"   unless $out

load File.join($root, "tech", "template.rb")
include DaisTemplate

# ----------------------------------------------------------------------
# Cell width
# ----------------------------------------------------------------------
# The cell is four sites wide because the tub nBuLays of the row cells
# reach their edges, and two of them on either side of a tap must stay
# 1.50 um apart (NBL.b). The width also keeps the notch that the tap
# leaves between the taller VDDH NWells of its neighbours above NW.b
# (0.62 um).
WIDTH = 4 * SITE_WIDTH

CELL_NAME = "dais_tap"
load File.join($root, "tech", "cell.rb")

# ----------------------------------------------------------------------
# Frame
# ----------------------------------------------------------------------
draw_frame(WIDTH)

# ----------------------------------------------------------------------
# Substrate tie under the VSS rail
# ----------------------------------------------------------------------
draw_substrate_tie(WIDTH)

# ----------------------------------------------------------------------
# VDDH NWell tie under the VDDH rail
# ----------------------------------------------------------------------
# The NWell spans the full width, so it merges with the VDDH NWell of
# band 4 on both sides. It starts no lower than its tie needs, which
# keeps it clear of the neighbours' tubs whatever their band 4 height.
draw_nwell_tie(WIDTH)

LAYOUT.write($out)
