# ----------------------------------------------------------------------
# wrong_top.rb  Test macro whose top cell has another name
# ----------------------------------------------------------------------
layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell("dais_other")
top.shapes(layout.layer(189, 0)).insert(RBA::Box.new(0, 0, 480, 12600))
layout.write(File.join($root, $out))
