# ----------------------------------------------------------------------
# dais_block.sdc  Port-to-port delay budget of the routed block
# ----------------------------------------------------------------------

# Budget
# The block has no clock. The slowest path ends in the cascode Y of the
# last gate, about 1.2 ns at ss into 35 fF, and each rail stage before it
# adds about 0.12 ns. 4 ns leaves 2.6 ns of slack at ss today and room for
# the longer chain once dais_lci_1 and the two-input gates join it.
set_max_delay 4.0 -from [all_inputs] -to [all_outputs]

# Port drive and loads
set_input_transition 0.15 [all_inputs]
set_load 0.015 [get_ports {YL YH}]
set_load 0.035 [get_ports Y]
