/* hand-written Liberty fragment for the reader */
library ("small") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  cell ("inv") {
    area : 5.8608;
    pin ("A") {
      direction : "input";
      capacitance : 0.0036;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.02, 0.12", \
            "0.04, 0.14");
        }
      }
    }
  }
}
