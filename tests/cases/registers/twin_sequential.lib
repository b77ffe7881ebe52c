library (registers_twin_sequential) {
  cell (twin_1) {
    area : 2.0;
    latch (IQ, IQN) {
      enable : "A";
      data_in : "A";
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "IQ";
    }
  }
}
