/* Cells that differ only in what holds state */
library ("registers_state") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1.0, "pf");
  type ("bits2") {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
  }
  cell ("plain_inv") {
    area : 1.0;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      clock : "false";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
    }
  }
  cell ("state_ff_bank") {
    area : 4.0;
    ff_bank ("IQ", "IQN", 2) {
      clocked_on : "CK";
      next_state : "D";
    }
    bus ("D") {
      bus_type : "bits2";
      direction : input;
    }
    pin ("CK") {
      direction : input;
    }
  }
  cell ("state_latch_bank") {
    area : 4.0;
    latch_bank ("IQ", "IQN", 2) {
      enable : "G";
      data_in : "D";
    }
    bus ("D") {
      bus_type : "bits2";
      direction : input;
    }
    pin ("G") {
      direction : input;
    }
  }
  cell ("state_statetable") {
    area : 4.0;
    statetable ("D E", "Q") {
      table : "H H : - : H, \
               L H : - : L, \
               - L : - : N";
    }
    pin ("D") {
      direction : input;
    }
    pin ("E") {
      direction : input;
    }
  }
  cell ("state_clock_pin") {
    area : 2.0;
    pin ("CK") {
      direction : input;
      clock : true;
    }
  }
  cell ("state_clock_bus") {
    area : 2.0;
    bus ("CK") {
      bus_type : "bits2";
      direction : input;
      clock : "true";
    }
  }
}
