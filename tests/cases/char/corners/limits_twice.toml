kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27
