# ----------------------------------------------------------------------
# environment.rb  Test macro that checks the kit environment
# ----------------------------------------------------------------------
expected = File.join(ENV["PDK_ROOT"].to_s, "ihp-sg13g2", "libs.tech", "klayout")
if ENV["PDK"] != "ihp-sg13g2" || ENV["KLAYOUT_PATH"] != expected
  raise "PDK #{ENV["PDK"]} and KLAYOUT_PATH #{ENV["KLAYOUT_PATH"]} do not follow PDK_ROOT"
end

layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell("dais_probe")
top.shapes(layout.layer(189, 0)).insert(RBA::Box.new(0, 0, 480, 12600))
layout.write(File.join($root, $out))
