# Resize step left out
# The library has no buffer yet, so repair_design cannot run. The placed design passes on as it is.
utl::set_metrics_stage "placeopt__{}"
source $::env(SCRIPTS_DIR)/load.tcl
erase_non_stage_variables place
load_design 3_3_place_gp.odb 2_floorplan.sdc

puts "resize: left out, the design is unchanged"
orfs_write_db $::env(RESULTS_DIR)/3_4_place_resized.odb
