library ("registers_no_cell") {
  delay_model : "table_lookup";
  time_unit : "1ns";
}
