# Pin access of one placed cell array
# ulox/pin_access.py sets tech_lef, site_lef, cell_lef, def_path and tracks before sourcing this
# file, and reads every line that OpenROAD prints.
read_lef $tech_lef
read_lef $site_lef
read_lef $cell_lef
read_def $def_path
source $tracks

# Route on met1 to met5, as the platform does
set_thread_count 1
set_routing_layers -signal met1-met5

# OpenROAD stops pin_access with DRT-0073 after naming every pin that has no access point
if {[catch {pin_access} message]} {
    puts "ULOX_STOPPED $message"
}

# Print the preferred access points of every signal pin
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getSigType] ne "SIGNAL"} {
            continue
        }
        puts "ULOX_POINTS [$inst getName] [$mterm getName] [llength [$iterm getPrefAccessPoints]]"
    }
}
puts "ULOX_END"
