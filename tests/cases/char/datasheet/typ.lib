library (cml_typ_1p20V_25C) {
  comment : "measured in ngspice by char/characterise.py --corner typ_1p20V_25C on the extracted cells";
  date : "2026-01-05";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_operating_conditions : typ_1p20V_25C;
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
    comment : "outputs settle at 0.8000 V low and 1.1900 V high";
    area : 10.08;
    cell_leakage_power : 240000;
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
      capacitance : 0.006;
    }
    pin (A_N) {
      direction : input;
      complementary_pin : "A";
      capacitance : 0.007;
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
            "0.100, 0.101, 0.102", \
            "0.110, 0.111, 0.112", \
            "0.120, 0.121, 0.122" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.200, 0.201, 0.202", \
            "0.210, 0.211, 0.212", \
            "0.220, 0.221, 0.222" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.300, 0.301, 0.302", \
            "0.310, 0.311, 0.312", \
            "0.320, 0.321, 0.322" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.400, 0.401, 0.402", \
            "0.410, 0.411, 0.412", \
            "0.420, 0.421, 0.422" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.150, 0.151, 0.152", \
            "0.160, 0.161, 0.162", \
            "0.170, 0.171, 0.172" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.250, 0.251, 0.252", \
            "0.260, 0.261, 0.262", \
            "0.270, 0.271, 0.272" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.350, 0.351, 0.352", \
            "0.360, 0.361, 0.362", \
            "0.370, 0.371, 0.372" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.450, 0.451, 0.452", \
            "0.460, 0.461, 0.462", \
            "0.470, 0.471, 0.472" \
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
            "0.120, 0.121, 0.122", \
            "0.130, 0.131, 0.132", \
            "0.140, 0.141, 0.142" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.220, 0.221, 0.222", \
            "0.230, 0.231, 0.232", \
            "0.240, 0.241, 0.242" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.320, 0.321, 0.322", \
            "0.330, 0.331, 0.332", \
            "0.340, 0.341, 0.342" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.420, 0.421, 0.422", \
            "0.430, 0.431, 0.432", \
            "0.440, 0.441, 0.442" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.170, 0.171, 0.172", \
            "0.180, 0.181, 0.182", \
            "0.190, 0.191, 0.192" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.270, 0.271, 0.272", \
            "0.280, 0.281, 0.282", \
            "0.290, 0.291, 0.292" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.370, 0.371, 0.372", \
            "0.380, 0.381, 0.382", \
            "0.390, 0.391, 0.392" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.470, 0.471, 0.472", \
            "0.480, 0.481, 0.482", \
            "0.490, 0.491, 0.492" \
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
      capacitance : 0.0018;
    }
    pin (N) {
      direction : input;
      complementary_pin : "P";
      capacitance : 0.0016;
    }
    pin (VDET) {
      direction : inout;
    }
  }
  cell (small_latch) {
    comment : "outputs settle at 0.7800 V low and 1.1800 V high";
    area : 20.16;
    cell_leakage_power : 195000;
    leakage_power () {
      when : "D & !D_N & CK & !CK_N";
      value : 180000;
    }
    leakage_power () {
      when : "!D & D_N & CK & !CK_N";
      value : 190000;
    }
    leakage_power () {
      when : "D & !D_N & !CK & CK_N";
      value : 200000;
    }
    leakage_power () {
      when : "!D & D_N & !CK & CK_N";
      value : 210000;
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
      capacitance : 0.0031;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.030, 0.031, 0.032", \
            "0.040, 0.041, 0.042", \
            "0.050, 0.051, 0.052" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.050, 0.051, 0.052", \
            "0.060, 0.061, 0.062", \
            "0.070, 0.071, 0.072" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.002, 0.003, 0.004", \
            "0.012, 0.013, 0.014", \
            "0.022, 0.023, 0.024" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.020, -0.019, -0.018", \
            "-0.010, -0.009, -0.008", \
            "0.000, 0.001, 0.002" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      complementary_pin : "D";
      capacitance : 0.0033;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.060, 0.061, 0.062", \
            "0.070, 0.071, 0.072", \
            "0.080, 0.081, 0.082" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.035, 0.036, 0.037", \
            "0.045, 0.046, 0.047", \
            "0.055, 0.056, 0.057" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.015, -0.014, -0.013", \
            "-0.005, -0.004, -0.003", \
            "0.005, 0.006, 0.007" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.004, 0.005, 0.006", \
            "0.014, 0.015, 0.016", \
            "0.024, 0.025, 0.026" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      complementary_pin : "CK_N";
      capacitance : 0.0071;
    }
    pin (CK_N) {
      direction : input;
      complementary_pin : "CK";
      capacitance : 0.0061;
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
            "0.105, 0.106, 0.107", \
            "0.115, 0.116, 0.117", \
            "0.125, 0.126, 0.127" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.205, 0.206, 0.207", \
            "0.215, 0.216, 0.217", \
            "0.225, 0.226, 0.227" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.305, 0.306, 0.307", \
            "0.315, 0.316, 0.317", \
            "0.325, 0.326, 0.327" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.405, 0.406, 0.407", \
            "0.415, 0.416, 0.417", \
            "0.425, 0.426, 0.427" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.125, 0.126, 0.127", \
            "0.135, 0.136, 0.137", \
            "0.145, 0.146, 0.147" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.225, 0.226, 0.227", \
            "0.235, 0.236, 0.237", \
            "0.245, 0.246, 0.247" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.325, 0.326, 0.327", \
            "0.335, 0.336, 0.337", \
            "0.345, 0.346, 0.347" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.425, 0.426, 0.427", \
            "0.435, 0.436, 0.437", \
            "0.445, 0.446, 0.447" \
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
            "0.115, 0.116, 0.117", \
            "0.125, 0.126, 0.127", \
            "0.135, 0.136, 0.137" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.215, 0.216, 0.217", \
            "0.225, 0.226, 0.227", \
            "0.235, 0.236, 0.237" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.315, 0.316, 0.317", \
            "0.325, 0.326, 0.327", \
            "0.335, 0.336, 0.337" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.415, 0.416, 0.417", \
            "0.425, 0.426, 0.427", \
            "0.435, 0.436, 0.437" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.135, 0.136, 0.137", \
            "0.145, 0.146, 0.147", \
            "0.155, 0.156, 0.157" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.235, 0.236, 0.237", \
            "0.245, 0.246, 0.247", \
            "0.255, 0.256, 0.257" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.335, 0.336, 0.337", \
            "0.345, 0.346, 0.347", \
            "0.355, 0.356, 0.357" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.435, 0.436, 0.437", \
            "0.445, 0.446, 0.447", \
            "0.455, 0.456, 0.457" \
          );
        }
      }
    }
    pin (VTEST) {
      direction : inout;
    }
  }
}
