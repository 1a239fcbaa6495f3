# ----------------------------------------------------------------------
# temp_folder.rb  Test macro that reports its temp folder
# ----------------------------------------------------------------------
File.write(File.join($root, "temp_folder.txt"), ENV["TMPDIR"].to_s)
raise "TMPDIR #{ENV["TMPDIR"]} is not a folder" unless File.directory?(ENV["TMPDIR"].to_s)

layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell("dais_probe")
top.shapes(layout.layer(189, 0)).insert(RBA::Box.new(0, 0, 480, 12600))
layout.write(File.join($root, $out))
