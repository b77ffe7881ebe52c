# DRC of the tap corner array: taps and ulox_inv_1 meeting at the corners of shared rails.
# `make tap-corner` writes the layout from tests/cases/tap_corner/rows.txt and build/gds.
kind = "cells"
kit = "sky130"
name = "tap_corner"

[library]
cells = []

[[cell]]
name = "tap_corner"
layout = "build/tap_corner/tap_corner.gds"
row = false
