# ----------------------------------------------------------------------
# good.rb  Test macro that writes the probe cell
# ----------------------------------------------------------------------
layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell("dais_probe")
top.shapes(layout.layer(189, 0)).insert(RBA::Box.new(0, 0, 480, 12600))
top.shapes(layout.layer(8, 0)).insert(RBA::Box.new(0, -240, 480, 240))
layout.write(File.join($root, $out))
