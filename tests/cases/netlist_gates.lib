/* three cells */
library (gates) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  cell (inv_x) {
    area : 5.4;
    pin (Y) {
      direction : "output";
      function : "!A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (dff_x) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
  }
  cell (tie_x) {
    pin (HI) {
      direction : "output";
      function : "1";
    }
  }
}
