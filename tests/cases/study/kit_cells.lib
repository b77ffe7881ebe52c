/* Liberty cells of the study tests, in the kit's layout */
library ("study_kit") {
    cell ("study_kit_xor2") {
        area : 8.7584;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            capacitance : 0.0043770000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0043390000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
            }
        }
    }
    cell ("study_kit_nofunction") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
    cell ("study_kit_garbled") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&";
        }
    }
    cell ("study_kit_power_down_only") {
        area : 8.7584;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            power_down_function : "(!VPWR + VGND)";
        }
    }
}
