# ----------------------------------------------------------------------
# raises.rb  Test macro that stops on a Ruby exception
# ----------------------------------------------------------------------
layout = RBA::Layout.new
layout.create_cell("dais_probe")
raise "probe macro stopped before writing"
