# Ulox power grid
# Staged by `make platform` (ulox/platform.py), which fills in the names between @ signs.

# Global connections
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Rails and straps
# The met4 and met5 pitches are a third of sky130hd's 27 um, because a core narrower than one pitch
# gets no strap and pdngen stops (PDN-0185).
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {@RAIL_WIDTH@} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {9.200} -offset {4.600}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {10.200} -offset {5.100}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
