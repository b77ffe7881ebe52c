# DRC of the generator element probe between two taps. From the project root:
#   python tests/cases/elements_probe/probe.py build/elements_probe/elements_probe.gds
#   signoff run tests/cases/elements_probe/elements_probe.toml --only drc
kind = "cells"
kit = "sky130"
name = "elements_probe"

[library]
cells = []

[[cell]]
name = "elements_probe"
layout = "build/elements_probe/elements_probe.gds"
row = false
