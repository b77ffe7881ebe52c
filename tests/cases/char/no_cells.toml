kind = "cells"
kit = "sky130"

[library]
layout = "build/gds/{cell}.gds"
