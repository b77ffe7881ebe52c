# Ulox well taps
# Staged by `make platform` (ulox/platform.py), which fills in the distance between @ signs.
# tapcell puts in-row taps twice the distance apart, in alternate rows by half that.
tapcell \
  -distance @TAPCELL_DISTANCE@ \
  -tapcell_master "$::env(TAP_CELL_NAME)"
