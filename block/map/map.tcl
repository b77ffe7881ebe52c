# Map the block's RTL onto one family
# yosys -c block/map/map.tcl, from the project's root, with DESIGN (the design JSON, for its top and
# RTL files), MAP (the family's techmap file), LIBERTY (the cells) and OUT in the environment.
package require json

set map $::env(MAP)
set ports [file join [file dirname [info script]] ports.v]
set channel [open $::env(DESIGN)]
set design [json::json2dict [read $channel]]
close $channel
set top [dict get $design top]
foreach file [list $map $ports] {
    if {![file exists $file]} {
        error "map: no techmap file $file"
    }
}

# Read the cells as black boxes and the RTL
yosys read_liberty -lib $::env(LIBERTY)
foreach file [dict get $design files] {
    yosys read_slang $file
}
yosys hierarchy -check -top $top
yosys proc
yosys flatten

# Port inverters, then generic gates
yosys iopadmap -bits -inpad {$__ULOX_IN} Y:A -outpad {$__ULOX_OUT} A:Y $top
yosys techmap -map $ports
yosys synth -flatten -top $top

# Family cells
yosys techmap -map $map
yosys opt_clean
yosys hierarchy -check -top $top
yosys select -assert-none {t:$*}
yosys tee -o [file rootname $::env(OUT)].stat stat
yosys write_verilog -noattr $::env(OUT)
