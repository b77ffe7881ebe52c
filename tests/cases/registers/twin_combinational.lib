library (registers_twin_combinational) {
  cell (twin_1) {
    area : 2.0;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
}
