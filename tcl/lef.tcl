# Write one cell's LEF abstract from its GDS with Magic (`lef write`).
# Run by ulox/build.py, which sets before sourcing this file:
#   gds_path  build/gds/CELL.gds      cell       CELL
#   lef_dir   build/lef               lef_class  CORE | CORE WELLTAP | ...
#   site      ulox_7t                 pins       {NAME class use NAME class use ...}
gds read $gds_path
load $cell
select top cell
set index 1
foreach {name class use} $pins {
    # Pins in the schematic's port order (inputs, VGND, VNB, VPB, VPWR, outputs).
    port $name index $index
    incr index
    port $name class $class
    port $name use $use
    if {$use eq "power" || $use eq "ground"} {
        # Rails abut along the row; body ports (VNB, VPB) are wells, not rails.
        if {$name eq "VGND" || $name eq "VPWR"} { port $name shape abutment }
    }
}
property LEFclass $lef_class
property LEFsite $site
property LEFsymmetry "X Y"
cd $lef_dir
lef write $cell.lef
quit -noprompt
