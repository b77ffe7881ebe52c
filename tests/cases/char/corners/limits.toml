kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100
