/* Test input written for the datasheet tests; every value is made up. */
library (avstore_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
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
    cell_leakage_power : 41.7;
    leakage_power () {
      value : 52.4;
      when : "A";
    }
    leakage_power () {
      value : 31.0;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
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
          values ("0.0193, 0.3310", "0.0782, 0.4125");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0124, 0.4712", "0.0911, 0.5230");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0217, 0.2604", "0.0853, 0.3391");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0106, 0.3380", "0.0774, 0.3902");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.00142, 0.00161", "0.00298, 0.00205");
        }
        fall_power (energy_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.00133, 0.00150", "0.00281, 0.00197");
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
