/* Test input written for the datasheet tests; every value is made up. */
library (avstore_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (INV_1) {
    area : 4.8384;
    cell_footprint : "inv";
    cell_leakage_power : 1630.0;
    leakage_power () {
      value : 2050.0;
      when : "A";
    }
    leakage_power () {
      value : 1210.0;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0351, 0.5902", "0.1394, 0.7350");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0226, 0.8410", "0.1620, 0.9302");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0389, 0.4650", "0.1520, 0.6044");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0190, 0.6031", "0.1381, 0.6950");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.00118, 0.00131", "0.00247, 0.00170");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.00110, 0.00124", "0.00233, 0.00163");
        }
      }
    }
  }
  cell (FILL1) {
    area : 1.6128;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
