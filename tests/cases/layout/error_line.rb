# ----------------------------------------------------------------------
# error_line.rb  Test macro that prints ERROR and exits with 0
# ----------------------------------------------------------------------
layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell("dais_probe")
top.shapes(layout.layer(189, 0)).insert(RBA::Box.new(0, 0, 480, 12600))
layout.write(File.join($root, $out))
$stderr.puts "ERROR: probe device could not be placed"
