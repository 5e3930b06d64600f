library (cml_typ_1p20V_25C) {
  comment : "measured in ngspice by char/characterise.py --corner typ_1p20V_25C on the extracted cells";
  date : "2026-12-21";
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_25C;
  input_threshold_pct_rise : 50.0000;
  input_threshold_pct_fall : 50.0000;
  output_threshold_pct_rise : 50.0000;
  output_threshold_pct_fall : 50.0000;
  slew_lower_threshold_pct_rise : 20.0000;
  slew_lower_threshold_pct_fall : 20.0000;
  slew_upper_threshold_pct_rise : 80.0000;
  slew_upper_threshold_pct_fall : 80.0000;
  slew_derate_from_library : 1;
  default_max_transition : 0.15;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05, 0.1, 0.15");
    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.025, 0.1");
    index_2 ("0.01, 0.025, 0.1");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05, 0.1, 0.15");
    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
  }
  cell (cml_buf) {
    comment : "outputs settle at 0.7858 V low and 1.1989 V high";
    area : 62.496;
    cell_leakage_power : 210175;
    leakage_power () {
      when : "A & !A_N";
      value : 210175;
    }
    leakage_power () {
      when : "!A & A_N";
      value : 210175;
    }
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
      capacitance : 0.00653814;
    }
    pin (A_N) {
      direction : input;
      complementary_pin : "A";
      capacitance : 0.00658591;
    }
    pin (Y) {
      direction : output;
      complementary_pin : "Y_N";
      function : "(A & !A_N)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0111998, 0.0133994, 0.0172428, 0.025188, 0.0413966", \
            "0.00952208, 0.0122864, 0.0166527, 0.0245045, 0.0398141", \
            "0.00845532, 0.0113177, 0.0158795, 0.024352, 0.0401916", \
            "0.00737264, 0.0103659, 0.0152255, 0.0244727, 0.0413885", \
            "0.0064332, 0.00952076, 0.0145617, 0.0242712, 0.0423266" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0112142, 0.013025, 0.0162837, 0.0234946, 0.0391312", \
            "0.0143686, 0.0163632, 0.0193376, 0.0246354, 0.0381635", \
            "0.0165027, 0.0190773, 0.0230075, 0.0299455, 0.0419153", \
            "0.0185938, 0.0215649, 0.0262981, 0.0349933, 0.0501717", \
            "0.0198796, 0.0229731, 0.028002, 0.0375286, 0.05465" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0200242, 0.0240459, 0.0312444, 0.0466883, 0.0794028", \
            "0.0305622, 0.0329361, 0.0382252, 0.0513165, 0.0811944", \
            "0.0492207, 0.0509584, 0.0543586, 0.062958, 0.0880219", \
            "0.0846557, 0.0855027, 0.0874464, 0.0932302, 0.110209", \
            "0.118924, 0.119626, 0.121124, 0.125364, 0.138493" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.011388, 0.0159272, 0.0244721, 0.0419284, 0.0759489", \
            "0.0155693, 0.0172865, 0.0223318, 0.0370716, 0.0699179", \
            "0.0299828, 0.0313269, 0.0338411, 0.040703, 0.0676414", \
            "0.05987, 0.0608288, 0.0628286, 0.0678005, 0.0802936", \
            "0.0904548, 0.0911715, 0.0927319, 0.0969305, 0.107919" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0111998, 0.0133994, 0.0172428, 0.025188, 0.0413966", \
            "0.00952208, 0.0122864, 0.0166527, 0.0245045, 0.0398141", \
            "0.00845532, 0.0113177, 0.0158795, 0.024352, 0.0401916", \
            "0.00737264, 0.0103659, 0.0152255, 0.0244727, 0.0413885", \
            "0.0064332, 0.00952076, 0.0145617, 0.0242712, 0.0423266" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0112142, 0.013025, 0.0162837, 0.0234946, 0.0391312", \
            "0.0143686, 0.0163632, 0.0193376, 0.0246354, 0.0381635", \
            "0.0165027, 0.0190773, 0.0230075, 0.0299455, 0.0419153", \
            "0.0185938, 0.0215649, 0.0262981, 0.0349933, 0.0501717", \
            "0.0198796, 0.0229731, 0.028002, 0.0375286, 0.05465" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0200242, 0.0240459, 0.0312444, 0.0466883, 0.0794028", \
            "0.0305622, 0.0329361, 0.0382252, 0.0513165, 0.0811944", \
            "0.0492207, 0.0509584, 0.0543586, 0.062958, 0.0880219", \
            "0.0846557, 0.0855027, 0.0874464, 0.0932302, 0.110209", \
            "0.118924, 0.119626, 0.121124, 0.125364, 0.138493" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.011388, 0.0159272, 0.0244721, 0.0419284, 0.0759489", \
            "0.0155693, 0.0172865, 0.0223318, 0.0370716, 0.0699179", \
            "0.0299828, 0.0313269, 0.0338411, 0.040703, 0.0676414", \
            "0.05987, 0.0608288, 0.0628286, 0.0678005, 0.0802936", \
            "0.0904548, 0.0911715, 0.0927319, 0.0969305, 0.107919" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "-0.00074957, -0.00182471, -0.00361673, -0.00720096, -0.0143698", \
            "-0.000832996, -0.00190883, -0.00370158, -0.00728655, -0.0144559", \
            "-0.000966924, -0.00204399, -0.00383835, -0.00742544, -0.014597", \
            "-0.00123171, -0.00231007, -0.00410659, -0.0076975, -0.0148743", \
            "-0.0014963, -0.00257522, -0.00437284, -0.0079662, -0.0151475" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.000765249, -0.00184039, -0.0036324, -0.00721663, -0.0143855", \
            "-0.000848705, -0.00192454, -0.00371727, -0.00730223, -0.0144716", \
            "-0.000982652, -0.00205971, -0.00385406, -0.00744115, -0.0146127", \
            "-0.00124746, -0.00232582, -0.00412234, -0.00771324, -0.01489", \
            "-0.00151207, -0.00259098, -0.0043886, -0.00798196, -0.0151632" \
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
        cell_rise (delay_5x5) {
          values ( \
            "0.0112419, 0.0134446, 0.0172855, 0.0252305, 0.0414377", \
            "0.0095845, 0.0123414, 0.0167001, 0.024542, 0.039855", \
            "0.0085303, 0.0113871, 0.0159411, 0.024403, 0.0402328", \
            "0.00746105, 0.0104508, 0.0153047, 0.024542, 0.0414446", \
            "0.00653026, 0.00961507, 0.0146515, 0.0243525, 0.0423947" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0112599, 0.0130699, 0.0163342, 0.0235499, 0.039194", \
            "0.0144227, 0.0164109, 0.019378, 0.024676, 0.0382196", \
            "0.0165778, 0.0191466, 0.0230688, 0.0299966, 0.0419543", \
            "0.0186861, 0.0216537, 0.0263812, 0.0350664, 0.0502323", \
            "0.0199794, 0.0230708, 0.0280958, 0.0376145, 0.0547236" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0201419, 0.0241732, 0.0313755, 0.0468229, 0.0795347", \
            "0.0306294, 0.0330206, 0.0383277, 0.0514332, 0.0813202", \
            "0.0492703, 0.0510179, 0.0544147, 0.0630475, 0.0881337", \
            "0.08469, 0.0855439, 0.0874971, 0.0932943, 0.110294", \
            "0.118953, 0.119661, 0.121167, 0.125418, 0.138563" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0115288, 0.0160917, 0.0246589, 0.0421304, 0.0761732", \
            "0.0156128, 0.0173647, 0.0224579, 0.0372498, 0.0701301", \
            "0.0300335, 0.0313823, 0.0338995, 0.0408154, 0.0678257", \
            "0.0599199, 0.0608847, 0.0628921, 0.0678722, 0.0803999", \
            "0.090504, 0.0912263, 0.0927942, 0.0970031, 0.108003" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0112419, 0.0134446, 0.0172855, 0.0252305, 0.0414377", \
            "0.0095845, 0.0123414, 0.0167001, 0.024542, 0.039855", \
            "0.0085303, 0.0113871, 0.0159411, 0.024403, 0.0402328", \
            "0.00746105, 0.0104508, 0.0153047, 0.024542, 0.0414446", \
            "0.00653026, 0.00961507, 0.0146515, 0.0243525, 0.0423947" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0112599, 0.0130699, 0.0163342, 0.0235499, 0.039194", \
            "0.0144227, 0.0164109, 0.019378, 0.024676, 0.0382196", \
            "0.0165778, 0.0191466, 0.0230688, 0.0299966, 0.0419543", \
            "0.0186861, 0.0216537, 0.0263812, 0.0350664, 0.0502323", \
            "0.0199794, 0.0230708, 0.0280958, 0.0376145, 0.0547236" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0201419, 0.0241732, 0.0313755, 0.0468229, 0.0795347", \
            "0.0306294, 0.0330206, 0.0383277, 0.0514332, 0.0813202", \
            "0.0492703, 0.0510179, 0.0544147, 0.0630475, 0.0881337", \
            "0.08469, 0.0855439, 0.0874971, 0.0932943, 0.110294", \
            "0.118953, 0.119661, 0.121167, 0.125418, 0.138563" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0115288, 0.0160917, 0.0246589, 0.0421304, 0.0761732", \
            "0.0156128, 0.0173647, 0.0224579, 0.0372498, 0.0701301", \
            "0.0300335, 0.0313823, 0.0338995, 0.0408154, 0.0678257", \
            "0.0599199, 0.0608847, 0.0628921, 0.0678722, 0.0803999", \
            "0.090504, 0.0912263, 0.0927942, 0.0970031, 0.108003" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "-0.000765249, -0.00184039, -0.0036324, -0.00721663, -0.0143855", \
            "-0.000848705, -0.00192454, -0.00371727, -0.00730223, -0.0144716", \
            "-0.000982652, -0.00205971, -0.00385406, -0.00744115, -0.0146127", \
            "-0.00124746, -0.00232582, -0.00412234, -0.00771324, -0.01489", \
            "-0.00151207, -0.00259098, -0.0043886, -0.00798196, -0.0151632" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.00074957, -0.00182471, -0.00361673, -0.00720096, -0.0143698", \
            "-0.000832996, -0.00190883, -0.00370158, -0.00728655, -0.0144559", \
            "-0.000966924, -0.00204399, -0.00383835, -0.00742544, -0.014597", \
            "-0.00123171, -0.00231007, -0.00410659, -0.0076975, -0.0148743", \
            "-0.0014963, -0.00257522, -0.00437284, -0.0079662, -0.0151475" \
          );
        }
      }
    }
    pin (VBN) {
      direction : inout;
    }
    pin (VTEST) {
      direction : inout;
    }
    pin (VDET) {
      direction : inout;
    }
  }
  cell (cml_latch) {
    comment : "outputs settle at 0.7681 V low and 1.1942 V high";
    area : 94.752;
    cell_leakage_power : 200693;
    leakage_power () {
      when : "D & !D_N & CK & !CK_N";
      value : 195245;
    }
    leakage_power () {
      when : "!D & D_N & CK & !CK_N";
      value : 195245;
    }
    leakage_power () {
      when : "D & !D_N & !CK & CK_N";
      value : 206166;
    }
    leakage_power () {
      when : "!D & D_N & !CK & CK_N";
      value : 206114;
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
      capacitance : 0.00329161;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05391, 0.05391, 0.05938", \
            "0.04688, 0.04766, 0.05781", \
            "0.05703, 0.05938, 0.075" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.03984, 0.03828, 0.04453", \
            "0.04609, 0.04453, 0.04609", \
            "0.08828, 0.08672, 0.08203" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.00547, -0.00547, 0.00391", \
            "-0.00469, -0.00469, 0.00703", \
            "0.00078, 0.00078, 0.00078" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.00781, 0.01094, 0.01641", \
            "0.01094, 0.01406, 0.01797", \
            "0.03359, 0.03906, 0.03984" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      complementary_pin : "D";
      capacitance : 0.0033173;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03984, 0.03828, 0.04453", \
            "0.04609, 0.04453, 0.04609", \
            "0.08828, 0.08672, 0.08203" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.05391, 0.05391, 0.05938", \
            "0.04688, 0.04766, 0.05781", \
            "0.05703, 0.05938, 0.075" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.00781, 0.01094, 0.01641", \
            "0.01094, 0.01406, 0.01797", \
            "0.03359, 0.03906, 0.03984" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.00547, -0.00547, 0.00391", \
            "-0.00469, -0.00469, 0.00703", \
            "0.00078, 0.00078, 0.00078" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      complementary_pin : "CK_N";
      capacitance : 0.00735608;
    }
    pin (CK_N) {
      direction : input;
      complementary_pin : "CK";
      capacitance : 0.00551666;
    }
    pin (Q) {
      direction : output;
      complementary_pin : "Q_N";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.0499428, 0.052636, 0.0571621, 0.06632, 0.0848625", \
            "0.0505211, 0.0529352, 0.0570969, 0.0657769, 0.0838503", \
            "0.0527308, 0.0548301, 0.0585561, 0.0665917, 0.0838996", \
            "0.0521238, 0.0549026, 0.0595322, 0.0687665, 0.0869823", \
            "0.0519911, 0.0551137, 0.060255, 0.0703313, 0.0898044" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0489647, 0.0519593, 0.0569192, 0.0667618, 0.0863063", \
            "0.0471601, 0.050284, 0.0553998, 0.0654363, 0.0851756", \
            "0.0494059, 0.0521462, 0.0567964, 0.0662861, 0.0855829", \
            "0.0625326, 0.0651413, 0.0693437, 0.0772995, 0.0925909", \
            "0.0712211, 0.0741914, 0.0790036, 0.0881774, 0.105156" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0943967, 0.100058, 0.10942, 0.128018, 0.165", \
            "0.100005, 0.104968, 0.113368, 0.130522, 0.16627", \
            "0.10974, 0.114224, 0.12186, 0.1377, 0.171042", \
            "0.136682, 0.139906, 0.145617, 0.158189, 0.186686", \
            "0.170552, 0.17254, 0.176336, 0.185582, 0.209044" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.101958, 0.107838, 0.117614, 0.137009, 0.175083", \
            "0.0959822, 0.101969, 0.111955, 0.131748, 0.170487", \
            "0.0910001, 0.0965376, 0.105892, 0.124803, 0.162766", \
            "0.0959946, 0.10069, 0.108739, 0.125351, 0.159699", \
            "0.117216, 0.119594, 0.124688, 0.13746, 0.167369" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.0622334, 0.0650432, 0.0698117, 0.079467, 0.0987095", \
            "0.0618138, 0.0645223, 0.0691479, 0.0785994, 0.0976305", \
            "0.0617643, 0.064438, 0.0689929, 0.0783043, 0.0971496", \
            "0.0608507, 0.063832, 0.0687859, 0.0786188, 0.0978457", \
            "0.0588001, 0.0621423, 0.067631, 0.0783396, 0.0988961" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0860399, 0.0893403, 0.0947065, 0.105107, 0.125252", \
            "0.084699, 0.088016, 0.0934143, 0.103875, 0.124109", \
            "0.0843082, 0.0876246, 0.0930295, 0.10351, 0.123774", \
            "0.0863396, 0.0896908, 0.0951142, 0.105594, 0.125767", \
            "0.0863197, 0.0900748, 0.0961317, 0.10763, 0.128928" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.107108, 0.111694, 0.119592, 0.136082, 0.170318", \
            "0.109224, 0.113675, 0.121348, 0.137498, 0.171416", \
            "0.114279, 0.118531, 0.125858, 0.141302, 0.174179", \
            "0.127173, 0.131149, 0.13801, 0.152507, 0.183687", \
            "0.141808, 0.145775, 0.152594, 0.166844, 0.197095" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.100341, 0.10621, 0.116063, 0.13578, 0.174581", \
            "0.0992146, 0.104978, 0.114682, 0.134196, 0.172874", \
            "0.0967545, 0.102464, 0.11207, 0.131421, 0.169991", \
            "0.0957866, 0.101298, 0.110565, 0.129268, 0.166866", \
            "0.101738, 0.106898, 0.115633, 0.133445, 0.169677" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          values ( \
            "-0.000674267, -0.00175087, -0.00354521, -0.00713389, -0.0143113", \
            "-0.000737089, -0.00181375, -0.00360816, -0.00719694, -0.0143744", \
            "-0.00084105, -0.00191783, -0.00371242, -0.00730147, -0.0144793", \
            "-0.00104574, -0.00212284, -0.00391791, -0.00750775, -0.0146867", \
            "-0.00124822, -0.00232561, -0.00412113, -0.00771178, -0.014892" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.000724723, -0.00180133, -0.00359567, -0.00718436, -0.0143618", \
            "-0.000787543, -0.0018642, -0.00365861, -0.0072474, -0.0144249", \
            "-0.000891509, -0.00196829, -0.00376288, -0.00735194, -0.0145298", \
            "-0.0010962, -0.00217331, -0.00396837, -0.00755822, -0.0147372", \
            "-0.00129869, -0.00237608, -0.0041716, -0.00776225, -0.0149424" \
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
        cell_rise (delay_5x5) {
          values ( \
            "0.0497821, 0.0524589, 0.0569662, 0.0661031, 0.0846279", \
            "0.0503723, 0.05277, 0.0569122, 0.0655701, 0.0836237", \
            "0.0525725, 0.0546649, 0.0583822, 0.0664063, 0.083699", \
            "0.051956, 0.0547304, 0.0593537, 0.0685805, 0.0868061", \
            "0.0518798, 0.0549979, 0.0601326, 0.0701985, 0.0896594" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0489798, 0.051969, 0.0569243, 0.0667663, 0.0863184", \
            "0.0471058, 0.0502333, 0.0553555, 0.0654053, 0.0851662", \
            "0.0492932, 0.0520351, 0.0566911, 0.0661964, 0.0855258", \
            "0.0624604, 0.065065, 0.0692607, 0.0772032, 0.0924786", \
            "0.0711727, 0.0741404, 0.0789482, 0.0881126, 0.105073" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0945292, 0.100153, 0.109464, 0.127988, 0.164887", \
            "0.10027, 0.105198, 0.113548, 0.130626, 0.166208", \
            "0.109985, 0.114435, 0.122021, 0.137784, 0.17103", \
            "0.136976, 0.140173, 0.145843, 0.158343, 0.186739", \
            "0.170818, 0.172797, 0.176574, 0.185774, 0.209153" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.102869, 0.10874, 0.118501, 0.137868, 0.175903", \
            "0.0967676, 0.102742, 0.112727, 0.132514, 0.171243", \
            "0.091635, 0.0971742, 0.106531, 0.125445, 0.163417", \
            "0.096291, 0.101015, 0.109102, 0.125766, 0.160178", \
            "0.117287, 0.119682, 0.124814, 0.137669, 0.167693" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.0616716, 0.064489, 0.0692697, 0.0789438, 0.0982109", \
            "0.0612521, 0.0639666, 0.0686028, 0.0780721, 0.0971266", \
            "0.0612069, 0.0638865, 0.0684513, 0.0777793, 0.096646", \
            "0.0603288, 0.063314, 0.0682745, 0.0781185, 0.0973597", \
            "0.0582934, 0.0616399, 0.0671355, 0.0778559, 0.0984279" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0866405, 0.0899429, 0.0953138, 0.105723, 0.125879", \
            "0.0852945, 0.0886141, 0.0940174, 0.104488, 0.124737", \
            "0.0848902, 0.0882095, 0.0936206, 0.104114, 0.124399", \
            "0.0869266, 0.0902727, 0.0956963, 0.106184, 0.126379", \
            "0.0869753, 0.090725, 0.0967742, 0.108262, 0.129548" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.106931, 0.111498, 0.119371, 0.135836, 0.170061", \
            "0.10908, 0.113525, 0.121177, 0.137289, 0.171178", \
            "0.114154, 0.118397, 0.125711, 0.141131, 0.173977", \
            "0.127108, 0.131074, 0.137921, 0.152394, 0.183539", \
            "0.141734, 0.145693, 0.152504, 0.166746, 0.196981" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.101116, 0.106978, 0.11682, 0.136521, 0.175291", \
            "0.0999988, 0.105755, 0.115448, 0.134945, 0.173594", \
            "0.0975206, 0.103225, 0.112824, 0.132163, 0.170713", \
            "0.0963879, 0.101905, 0.111179, 0.129894, 0.167505", \
            "0.102189, 0.107361, 0.116115, 0.133953, 0.170213" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          values ( \
            "-0.000724723, -0.00180133, -0.00359567, -0.00718436, -0.0143618", \
            "-0.000787543, -0.0018642, -0.00365861, -0.0072474, -0.0144249", \
            "-0.000891509, -0.00196829, -0.00376288, -0.00735194, -0.0145298", \
            "-0.0010962, -0.00217331, -0.00396837, -0.00755822, -0.0147372", \
            "-0.00129869, -0.00237608, -0.0041716, -0.00776225, -0.0149424" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.000674267, -0.00175087, -0.00354521, -0.00713389, -0.0143113", \
            "-0.000737089, -0.00181375, -0.00360816, -0.00719694, -0.0143744", \
            "-0.00084105, -0.00191783, -0.00371242, -0.00730147, -0.0144793", \
            "-0.00104574, -0.00212284, -0.00391791, -0.00750775, -0.0146867", \
            "-0.00124822, -0.00232561, -0.00412113, -0.00771178, -0.014892" \
          );
        }
      }
    }
    pin (VBN) {
      direction : inout;
    }
    pin (VTEST) {
      direction : inout;
    }
    pin (VDET) {
      direction : inout;
    }
  }
  cell (bias_ref) {
    area : 28.224;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (IREF) {
      direction : input;
    }
    pin (VBN) {
      direction : inout;
    }
    pin (VTEST) {
      direction : inout;
    }
    pin (VDET) {
      direction : inout;
    }
  }
  cell (swing_det) {
    area : 14.112;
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
      capacitance : 0.00176965;
    }
    pin (N) {
      direction : input;
      complementary_pin : "P";
      capacitance : 0.00172585;
    }
    pin (VBN) {
      direction : inout;
    }
    pin (VTEST) {
      direction : inout;
    }
    pin (VDET) {
      direction : inout;
    }
  }
  cell (det_load) {
    area : 124.992;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (FLAG) {
      direction : output;
    }
    pin (VBN) {
      direction : inout;
    }
    pin (VTEST) {
      direction : inout;
    }
    pin (VDET) {
      direction : inout;
    }
  }
  cell (cml_tap) {
    area : 6.048;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (VBN) {
      direction : inout;
    }
    pin (VTEST) {
      direction : inout;
    }
    pin (VDET) {
      direction : inout;
    }
  }
  cell (cml_fill) {
    area : 2.016;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (VBN) {
      direction : inout;
    }
    pin (VTEST) {
      direction : inout;
    }
    pin (VDET) {
      direction : inout;
    }
  }
  cell (cml_end) {
    area : 8.064;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (VBN) {
      direction : inout;
    }
    pin (VTEST) {
      direction : inout;
    }
    pin (VDET) {
      direction : inout;
    }
  }
}
