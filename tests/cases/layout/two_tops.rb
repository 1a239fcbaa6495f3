# ----------------------------------------------------------------------
# two_tops.rb  Test macro that leaves a second top cell
# ----------------------------------------------------------------------
layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell("dais_probe")
top.shapes(layout.layer(189, 0)).insert(RBA::Box.new(0, 0, 480, 12600))
layout.create_cell("dais_stray")
layout.write(File.join($root, $out))
