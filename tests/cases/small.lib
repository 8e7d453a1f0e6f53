/* Test input for the Liberty reader and the views. Its figures are made up, not measured. */
library (itera_small_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (itera_small_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : itera_small_typ_1p20V_25C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.01, 0.04");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.01, 0.04");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (it_inv_1) {
    area : 6.6528;
    cell_leakage_power : 40.5;
    leakage_power () {
      value : 52.5;
      when : "A&!Y";
    }
    leakage_power () {
      value : 28.5;
      when : "!A&Y";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00215;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.011, 0.025, 0.07", \
            "0.021, 0.037, 0.083", \
            "0.045, 0.068, 0.121" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.008, 0.031, 0.104", \
            "0.019, 0.038, 0.108", \
            "0.061, 0.074, 0.131" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.009, 0.019, 0.052", \
            "0.018, 0.031, 0.066", \
            "0.039, 0.061, 0.104" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.006, 0.022, 0.075", \
            "0.016, 0.029, 0.079", \
            "0.05, 0.063, 0.106" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.00102, 0.00098, 0.00095", \
            "0.00121, 0.00111, 0.00103", \
            "0.00185, 0.00162, 0.00139" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.00088, 0.00085, 0.00083", \
            "0.00104, 0.00097, 0.00091", \
            "0.00166, 0.00148, 0.00127" \
          );
        }
      }
    }
  }
  cell (it_xx11) {
    area : 19.9584;
    cell_leakage_power : 101.5;
    leakage_power () {
      value : 96.0;
      when : "!A&!B";
    }
    leakage_power () {
      value : 112.0;
      when : "!A&B";
    }
    leakage_power () {
      value : 118.0;
      when : "A&!B";
    }
    leakage_power () {
      value : 80.0;
      when : "A&B";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00412;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00377;
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      max_capacitance : 0.01;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.031, 0.062", \
            "0.044, 0.09" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.02, 0.071", \
            "0.033, 0.079" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.027, 0.048", \
            "0.039, 0.06" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.018, 0.055", \
            "0.029, 0.063" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.029, 0.057", \
            "0.041, 0.08" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.019, 0.066", \
            "0.031, 0.074" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.03, 0.055", \
            "0.043, 0.07" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.021, 0.06", \
            "0.032, 0.068" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.024, 0.047", \
            "0.035, 0.05" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.017, 0.058", \
            "0.028, 0.064" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.022, 0.041", \
            "0.033, 0.052" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.015, 0.049", \
            "0.025, 0.057" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.061, 0.12", \
            "0.088, 0.2" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.04, 0.14", \
            "0.066, 0.16" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.055, 0.11", \
            "0.079, 0.19" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.036, 0.12", \
            "0.058, 0.15" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0021, 0.0019", \
            "0.0026, 0.0023" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0018, 0.0017", \
            "0.0022, 0.002" \
          );
        }
      }
    }
    pin (XN) {
      direction : "output";
      function : "!(A^B)";
      max_capacitance : 0.01;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.033, 0.064", \
            "0.046, 0.078" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.021, 0.073", \
            "0.034, 0.081" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.028, 0.05", \
            "0.04, 0.062" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.019, 0.057", \
            "0.03, 0.065" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.026, 0.049", \
            "0.037, 0.061" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.018, 0.06", \
            "0.029, 0.066" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.023, 0.043", \
            "0.034, 0.054" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.016, 0.051", \
            "0.026, 0.059" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0019, 0.0018", \
            "0.0024, 0.0021" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0017, 0.0016", \
            "0.002, 0.0019" \
          );
        }
      }
    }
  }
  cell (it_fa21) {
    area : 31.0464;
    cell_leakage_power : 210.0;
    leakage_power () {
      value : 210.0;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00631;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00588;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.00402;
    }
    pin (S) {
      direction : "output";
      function : "((A^B)^CI)";
      max_capacitance : 0.01;
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.058, 0.089", \
            "0.072, 0.105" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.024, 0.07", \
            "0.036, 0.078" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.055, 0.082", \
            "0.068, 0.097" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.021, 0.062", \
            "0.032, 0.07" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0031, 0.0029", \
            "0.0037, 0.0033" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0027, 0.0026", \
            "0.0032, 0.003" \
          );
        }
      }
    }
    pin (CO) {
      direction : "output";
      function : "((A&B)|(A&CI))|(B&CI)";
      max_capacitance : 0.01;
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.049, 0.078", \
            "0.061, 0.092" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.022, 0.066", \
            "0.033, 0.073" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.047, 0.074", \
            "0.058, 0.087" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.019, 0.058", \
            "0.029, 0.066" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0028, 0.0026", \
            "0.0034, 0.003" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0025, 0.0024", \
            "0.003, 0.0027" \
          );
        }
      }
    }
  }
}
