/* a two-cell library in the kit's conventions */
library (small_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_map (vdd, 1.2);
  input_threshold_pct_rise : 50;
  operating_conditions (small_typ) {
    process : 1;
    temperature : 25;
  }
  cell (inv) {
    area : 1.5;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, \
                    0.1");
          values ( "1, 2, 3", \
                   "4, 5, 6" );
        }
      }
    }
  }
}
