library (flow_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  /* a register, a buffer and two gates, enough for the netlist checker */
  cell (dff) {
    area : 20.0;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
  cell (buf) {
    area : 4.0;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (inv) {
    area : 3.0;
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
  cell (and2) {
    area : 5.0;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(A*B)";
    }
  }
}
