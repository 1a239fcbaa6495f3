# ----------------------------------------------------------------------
# silent.rb  Test macro that writes no GDS
# ----------------------------------------------------------------------
layout = RBA::Layout.new
layout.create_cell("dais_probe")
