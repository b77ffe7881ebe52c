# Keep every instance of the structural netlist
# Marked after the power grid, because global_connect skips the power pins of a dont_touch instance.
set_dont_touch [get_cells *]
puts "keep: [llength [get_cells *]] instances marked dont_touch"
