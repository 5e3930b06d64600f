library (cml_slow_1p08V_125C) {
  comment : "measured in ngspice by char/characterise.py --corner slow_1p08V_125C on the extracted cells";
  date : "2026-01-06";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
  default_operating_conditions : slow_1p08V_125C;
  input_threshold_pct_rise : 50.0000;
  input_threshold_pct_fall : 50.0000;
  output_threshold_pct_rise : 50.0000;
  output_threshold_pct_fall : 50.0000;
  slew_lower_threshold_pct_rise : 20.0000;
  slew_lower_threshold_pct_fall : 20.0000;
  slew_upper_threshold_pct_rise : 80.0000;
  slew_upper_threshold_pct_fall : 80.0000;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05");
    index_2 ("0.0025, 0.005, 0.01");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.025, 0.1");
    index_2 ("0.025, 0.05, 0.1");
  }
  cell (small_buf) {
    comment : "outputs settle at 0.7000 V low and 1.0500 V high";
    area : 10.08;
    cell_leakage_power : 162000;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      complementary_pin : "A_N";
      capacitance : 0.0065;
    }
    pin (A_N) {
      direction : input;
      complementary_pin : "A";
      capacitance : 0.0075;
    }
    pin (Y) {
      direction : output;
      complementary_pin : "Y_N";
      function : "(A & !A_N)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.600, 0.601, 0.602", \
            "0.610, 0.611, 0.612", \
            "0.620, 0.621, 0.622" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.700, 0.701, 0.702", \
            "0.710, 0.711, 0.712", \
            "0.720, 0.721, 0.722" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.800, 0.801, 0.802", \
            "0.810, 0.811, 0.812", \
            "0.820, 0.821, 0.822" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.900, 0.901, 0.902", \
            "0.910, 0.911, 0.912", \
            "0.920, 0.921, 0.922" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.650, 0.651, 0.652", \
            "0.660, 0.661, 0.662", \
            "0.670, 0.671, 0.672" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.750, 0.751, 0.752", \
            "0.760, 0.761, 0.762", \
            "0.770, 0.771, 0.772" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.850, 0.851, 0.852", \
            "0.860, 0.861, 0.862", \
            "0.870, 0.871, 0.872" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.950, 0.951, 0.952", \
            "0.960, 0.961, 0.962", \
            "0.970, 0.971, 0.972" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      complementary_pin : "Y";
      function : "(!A & A_N)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.620, 0.621, 0.622", \
            "0.630, 0.631, 0.632", \
            "0.640, 0.641, 0.642" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.720, 0.721, 0.722", \
            "0.730, 0.731, 0.732", \
            "0.740, 0.741, 0.742" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.820, 0.821, 0.822", \
            "0.830, 0.831, 0.832", \
            "0.840, 0.841, 0.842" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.920, 0.921, 0.922", \
            "0.930, 0.931, 0.932", \
            "0.940, 0.941, 0.942" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.670, 0.671, 0.672", \
            "0.680, 0.681, 0.682", \
            "0.690, 0.691, 0.692" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.770, 0.771, 0.772", \
            "0.780, 0.781, 0.782", \
            "0.790, 0.791, 0.792" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.870, 0.871, 0.872", \
            "0.880, 0.881, 0.882", \
            "0.890, 0.891, 0.892" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.970, 0.971, 0.972", \
            "0.980, 0.981, 0.982", \
            "0.990, 0.991, 0.992" \
          );
        }
      }
    }
    pin (VBN) {
      direction : inout;
    }
  }
  cell (small_det) {
    area : 4.032;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (P) {
      direction : input;
      complementary_pin : "N";
      capacitance : 0.0019;
    }
    pin (N) {
      direction : input;
      complementary_pin : "P";
      capacitance : 0.0017;
    }
    pin (VDET) {
      direction : inout;
    }
  }
  cell (small_latch) {
    comment : "outputs settle at 0.6900 V low and 1.0400 V high";
    area : 20.16;
    cell_leakage_power : 135000;
    leakage_power () {
      when : "D & !D_N & CK & !CK_N";
      value : 120000;
    }
    leakage_power () {
      when : "!D & D_N & CK & !CK_N";
      value : 130000;
    }
    leakage_power () {
      when : "D & !D_N & !CK & CK_N";
      value : 140000;
    }
    leakage_power () {
      when : "!D & D_N & !CK & CK_N";
      value : 150000;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "(CK & !CK_N)";
      data_in : "(D & !D_N)";
    }
    pin (D) {
      direction : input;
      complementary_pin : "D_N";
      capacitance : 0.0032;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.130, 0.131, 0.132", \
            "0.140, 0.141, 0.142", \
            "0.150, 0.151, 0.152" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.150, 0.151, 0.152", \
            "0.160, 0.161, 0.162", \
            "0.170, 0.171, 0.172" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.102, 0.103, 0.104", \
            "0.112, 0.113, 0.114", \
            "0.122, 0.123, 0.124" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.080, 0.081, 0.082", \
            "0.090, 0.091, 0.092", \
            "0.100, 0.101, 0.102" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      complementary_pin : "D";
      capacitance : 0.0034;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.160, 0.161, 0.162", \
            "0.170, 0.171, 0.172", \
            "0.180, 0.181, 0.182" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.135, 0.136, 0.137", \
            "0.145, 0.146, 0.147", \
            "0.155, 0.156, 0.157" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.085, 0.086, 0.087", \
            "0.095, 0.096, 0.097", \
            "0.105, 0.106, 0.107" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.104, 0.105, 0.106", \
            "0.114, 0.115, 0.116", \
            "0.124, 0.125, 0.126" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      complementary_pin : "CK_N";
      capacitance : 0.0072;
    }
    pin (CK_N) {
      direction : input;
      complementary_pin : "CK";
      capacitance : 0.0062;
    }
    pin (Q) {
      direction : output;
      complementary_pin : "Q_N";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.605, 0.606, 0.607", \
            "0.615, 0.616, 0.617", \
            "0.625, 0.626, 0.627" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.705, 0.706, 0.707", \
            "0.715, 0.716, 0.717", \
            "0.725, 0.726, 0.727" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.805, 0.806, 0.807", \
            "0.815, 0.816, 0.817", \
            "0.825, 0.826, 0.827" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.905, 0.906, 0.907", \
            "0.915, 0.916, 0.917", \
            "0.925, 0.926, 0.927" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.625, 0.626, 0.627", \
            "0.635, 0.636, 0.637", \
            "0.645, 0.646, 0.647" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.725, 0.726, 0.727", \
            "0.735, 0.736, 0.737", \
            "0.745, 0.746, 0.747" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.825, 0.826, 0.827", \
            "0.835, 0.836, 0.837", \
            "0.845, 0.846, 0.847" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.925, 0.926, 0.927", \
            "0.935, 0.936, 0.937", \
            "0.945, 0.946, 0.947" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      complementary_pin : "Q";
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.615, 0.616, 0.617", \
            "0.625, 0.626, 0.627", \
            "0.635, 0.636, 0.637" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.715, 0.716, 0.717", \
            "0.725, 0.726, 0.727", \
            "0.735, 0.736, 0.737" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.815, 0.816, 0.817", \
            "0.825, 0.826, 0.827", \
            "0.835, 0.836, 0.837" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.915, 0.916, 0.917", \
            "0.925, 0.926, 0.927", \
            "0.935, 0.936, 0.937" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.635, 0.636, 0.637", \
            "0.645, 0.646, 0.647", \
            "0.655, 0.656, 0.657" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.735, 0.736, 0.737", \
            "0.745, 0.746, 0.747", \
            "0.755, 0.756, 0.757" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.835, 0.836, 0.837", \
            "0.845, 0.846, 0.847", \
            "0.855, 0.856, 0.857" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.935, 0.936, 0.937", \
            "0.945, 0.946, 0.947", \
            "0.955, 0.956, 0.957" \
          );
        }
      }
    }
    pin (VTEST) {
      direction : inout;
    }
  }
}
