library (cml_slow_1p08V_125C) {
  comment : "measured in ngspice by char/characterise.py --corner slow_1p08V_125C on the extracted cells";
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : slow_1p08V_125C;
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
  voltage_map (VDD, 1.08);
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
    comment : "outputs settle at 0.6627 V low and 1.0769 V high";
    area : 62.496;
    cell_leakage_power : 172477;
    leakage_power () {
      when : "A & !A_N";
      value : 172477;
    }
    leakage_power () {
      when : "!A & A_N";
      value : 172477;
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
      capacitance : 0.00638683;
    }
    pin (A_N) {
      direction : input;
      complementary_pin : "A";
      capacitance : 0.00643473;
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
            "0.0126785, 0.0151938, 0.019527, 0.0283935, 0.0463744", \
            "0.0113312, 0.0143865, 0.0192591, 0.0275518, 0.0447148", \
            "0.00966247, 0.0128879, 0.0179934, 0.0274282, 0.044828", \
            "0.00733454, 0.0107125, 0.0162014, 0.0266057, 0.0454994", \
            "0.00512144, 0.00858165, 0.0142514, 0.0251951, 0.0454703" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0125377, 0.0146663, 0.0184159, 0.0264844, 0.0436831", \
            "0.0160846, 0.0182378, 0.0213827, 0.0275977, 0.043122", \
            "0.0188607, 0.0216699, 0.0259505, 0.0334867, 0.0464711", \
            "0.022068, 0.0253406, 0.0305484, 0.0400972, 0.0567069", \
            "0.0245165, 0.0279277, 0.033472, 0.0439665, 0.0627865" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0217168, 0.0263091, 0.0343777, 0.0520321, 0.08819", \
            "0.0317796, 0.0348389, 0.0411856, 0.0562017, 0.089671", \
            "0.051406, 0.053687, 0.0570285, 0.0676217, 0.0963978", \
            "0.0889938, 0.0900544, 0.092481, 0.0995359, 0.118885", \
            "0.126428, 0.127182, 0.128883, 0.133865, 0.14926" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0138988, 0.0191069, 0.0284799, 0.0473825, 0.0843531", \
            "0.0172332, 0.0198927, 0.026374, 0.0430921, 0.0792122", \
            "0.0329258, 0.0343609, 0.0368635, 0.0466879, 0.07771", \
            "0.0660341, 0.0670478, 0.0691693, 0.0744167, 0.0904796", \
            "0.0999823, 0.100721, 0.102347, 0.106752, 0.118235" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0126785, 0.0151938, 0.019527, 0.0283935, 0.0463744", \
            "0.0113312, 0.0143865, 0.0192591, 0.0275518, 0.0447148", \
            "0.00966247, 0.0128879, 0.0179934, 0.0274282, 0.044828", \
            "0.00733454, 0.0107125, 0.0162014, 0.0266057, 0.0454994", \
            "0.00512144, 0.00858165, 0.0142514, 0.0251951, 0.0454703" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0125377, 0.0146663, 0.0184159, 0.0264844, 0.0436831", \
            "0.0160846, 0.0182378, 0.0213827, 0.0275977, 0.043122", \
            "0.0188607, 0.0216699, 0.0259505, 0.0334867, 0.0464711", \
            "0.022068, 0.0253406, 0.0305484, 0.0400972, 0.0567069", \
            "0.0245165, 0.0279277, 0.033472, 0.0439665, 0.0627865" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0217168, 0.0263091, 0.0343777, 0.0520321, 0.08819", \
            "0.0317796, 0.0348389, 0.0411856, 0.0562017, 0.089671", \
            "0.051406, 0.053687, 0.0570285, 0.0676217, 0.0963978", \
            "0.0889938, 0.0900544, 0.092481, 0.0995359, 0.118885", \
            "0.126428, 0.127182, 0.128883, 0.133865, 0.14926" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0138988, 0.0191069, 0.0284799, 0.0473825, 0.0843531", \
            "0.0172332, 0.0198927, 0.026374, 0.0430921, 0.0792122", \
            "0.0329258, 0.0343609, 0.0368635, 0.0466879, 0.07771", \
            "0.0660341, 0.0670478, 0.0691693, 0.0744167, 0.0904796", \
            "0.0999823, 0.100721, 0.102347, 0.106752, 0.118235" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "-0.00061698, -0.00148368, -0.00292847, -0.00581838, -0.0115989", \
            "-0.000728334, -0.00159601, -0.00304176, -0.00593259, -0.0117137", \
            "-0.000908356, -0.00177788, -0.00322598, -0.00611984, -0.0119039", \
            "-0.00126592, -0.00213754, -0.00358904, -0.0064887, -0.0122804", \
            "-0.00162521, -0.0024978, -0.00395114, -0.00685475, -0.0126535" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.000632201, -0.00149888, -0.00294366, -0.00583354, -0.011614", \
            "-0.000743617, -0.00161127, -0.003057, -0.0059478, -0.0117288", \
            "-0.000923716, -0.00179322, -0.0032413, -0.00613511, -0.0119191", \
            "-0.00128138, -0.00215299, -0.00360447, -0.00650409, -0.0122958", \
            "-0.00164073, -0.00251331, -0.00396664, -0.00687023, -0.0126689" \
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
            "0.0127302, 0.0152458, 0.0195758, 0.0284409, 0.0464209", \
            "0.0113967, 0.0144439, 0.0193084, 0.0275946, 0.0447601", \
            "0.00974239, 0.0129616, 0.0180583, 0.0274815, 0.0448689", \
            "0.00742712, 0.0108016, 0.0162846, 0.0266782, 0.0455576", \
            "0.00522161, 0.00867931, 0.0143447, 0.0252798, 0.0455409" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0125868, 0.0147157, 0.0184712, 0.0265447, 0.0437485", \
            "0.0161402, 0.0182862, 0.0214192, 0.0276453, 0.0431823", \
            "0.0189388, 0.0217416, 0.0260132, 0.033538, 0.046518", \
            "0.0221641, 0.025433, 0.0306344, 0.0401722, 0.0567679", \
            "0.0246201, 0.0280291, 0.0335693, 0.0440551, 0.0628614" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0218547, 0.0264541, 0.0345284, 0.0521809, 0.0883367", \
            "0.031866, 0.0349407, 0.0413048, 0.056334, 0.0898134", \
            "0.0514633, 0.0537549, 0.0571009, 0.0677262, 0.0965242", \
            "0.0890302, 0.0900989, 0.0925367, 0.0996062, 0.118983", \
            "0.126457, 0.127218, 0.128928, 0.133924, 0.149335" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0140587, 0.0192888, 0.0286779, 0.047593, 0.0845821", \
            "0.0173039, 0.0200005, 0.0265256, 0.0432846, 0.0794336", \
            "0.0329752, 0.0344157, 0.036924, 0.0468277, 0.0779065", \
            "0.0660807, 0.0671009, 0.0692306, 0.0744866, 0.0906179", \
            "0.100027, 0.100771, 0.102406, 0.106821, 0.118316" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0127302, 0.0152458, 0.0195758, 0.0284409, 0.0464209", \
            "0.0113967, 0.0144439, 0.0193084, 0.0275946, 0.0447601", \
            "0.00974239, 0.0129616, 0.0180583, 0.0274815, 0.0448689", \
            "0.00742712, 0.0108016, 0.0162846, 0.0266782, 0.0455576", \
            "0.00522161, 0.00867931, 0.0143447, 0.0252798, 0.0455409" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0125868, 0.0147157, 0.0184712, 0.0265447, 0.0437485", \
            "0.0161402, 0.0182862, 0.0214192, 0.0276453, 0.0431823", \
            "0.0189388, 0.0217416, 0.0260132, 0.033538, 0.046518", \
            "0.0221641, 0.025433, 0.0306344, 0.0401722, 0.0567679", \
            "0.0246201, 0.0280291, 0.0335693, 0.0440551, 0.0628614" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0218547, 0.0264541, 0.0345284, 0.0521809, 0.0883367", \
            "0.031866, 0.0349407, 0.0413048, 0.056334, 0.0898134", \
            "0.0514633, 0.0537549, 0.0571009, 0.0677262, 0.0965242", \
            "0.0890302, 0.0900989, 0.0925367, 0.0996062, 0.118983", \
            "0.126457, 0.127218, 0.128928, 0.133924, 0.149335" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0140587, 0.0192888, 0.0286779, 0.047593, 0.0845821", \
            "0.0173039, 0.0200005, 0.0265256, 0.0432846, 0.0794336", \
            "0.0329752, 0.0344157, 0.036924, 0.0468277, 0.0779065", \
            "0.0660807, 0.0671009, 0.0692306, 0.0744866, 0.0906179", \
            "0.100027, 0.100771, 0.102406, 0.106821, 0.118316" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "-0.000632201, -0.00149888, -0.00294366, -0.00583354, -0.011614", \
            "-0.000743617, -0.00161127, -0.003057, -0.0059478, -0.0117288", \
            "-0.000923716, -0.00179322, -0.0032413, -0.00613511, -0.0119191", \
            "-0.00128138, -0.00215299, -0.00360447, -0.00650409, -0.0122958", \
            "-0.00164073, -0.00251331, -0.00396664, -0.00687023, -0.0126689" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.00061698, -0.00148368, -0.00292847, -0.00581838, -0.0115989", \
            "-0.000728334, -0.00159601, -0.00304176, -0.00593259, -0.0117137", \
            "-0.000908356, -0.00177788, -0.00322598, -0.00611984, -0.0119039", \
            "-0.00126592, -0.00213754, -0.00358904, -0.0064887, -0.0122804", \
            "-0.00162521, -0.0024978, -0.00395114, -0.00685475, -0.0126535" \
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
    comment : "outputs settle at 0.7053 V low and 1.0735 V high";
    area : 94.752;
    cell_leakage_power : 144621;
    leakage_power () {
      when : "D & !D_N & CK & !CK_N";
      value : 134504;
    }
    leakage_power () {
      when : "!D & D_N & CK & !CK_N";
      value : 134504;
    }
    leakage_power () {
      when : "D & !D_N & !CK & CK_N";
      value : 154759;
    }
    leakage_power () {
      when : "!D & D_N & !CK & CK_N";
      value : 154719;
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
      capacitance : 0.00316267;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.06094, 0.06094, 0.06328", \
            "0.05547, 0.05547, 0.0625", \
            "0.0625, 0.06406, 0.07734" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.03828, 0.0375, 0.03984", \
            "0.04297, 0.04219, 0.04063", \
            "0.08906, 0.0875, 0.07422" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.01797, -0.01797, -0.01641", \
            "-0.01797, -0.01719, -0.01328", \
            "-0.01484, -0.01484, -0.01641" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.01406, 0.01875, 0.02422", \
            "0.01719, 0.02188, 0.02734", \
            "0.04141, 0.04688, 0.05234" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      complementary_pin : "D";
      capacitance : 0.00318759;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03828, 0.0375, 0.03984", \
            "0.04297, 0.04219, 0.04063", \
            "0.08906, 0.0875, 0.07422" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.06094, 0.06094, 0.06328", \
            "0.05547, 0.05547, 0.0625", \
            "0.0625, 0.06406, 0.07734" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.01406, 0.01875, 0.02422", \
            "0.01719, 0.02188, 0.02734", \
            "0.04141, 0.04688, 0.05234" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.01797, -0.01797, -0.01641", \
            "-0.01797, -0.01719, -0.01328", \
            "-0.01484, -0.01484, -0.01641" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      complementary_pin : "CK_N";
      capacitance : 0.00692478;
    }
    pin (CK_N) {
      direction : input;
      complementary_pin : "CK";
      capacitance : 0.00544394;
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
            "0.0562416, 0.0593004, 0.0644339, 0.0747957, 0.0957205", \
            "0.0562612, 0.0590594, 0.0638589, 0.0737929, 0.0943054", \
            "0.0574922, 0.0599546, 0.0643068, 0.0736125, 0.0934158", \
            "0.0554556, 0.0585659, 0.0637695, 0.0741946, 0.0944464", \
            "0.0535, 0.0569291, 0.0625976, 0.0737596, 0.0954179" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0560004, 0.0592923, 0.0647502, 0.0755978, 0.0971708", \
            "0.0550999, 0.0585158, 0.064122, 0.0751462, 0.0968798", \
            "0.0573358, 0.0605951, 0.0660059, 0.0767841, 0.0982769", \
            "0.0712711, 0.074097, 0.0786224, 0.0871543, 0.105813", \
            "0.0823963, 0.0856679, 0.0909423, 0.100917, 0.11916" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.106003, 0.112291, 0.122721, 0.143496, 0.184921", \
            "0.111621, 0.117174, 0.126577, 0.145988, 0.186464", \
            "0.121897, 0.126969, 0.135625, 0.153605, 0.191408", \
            "0.149065, 0.152895, 0.159643, 0.174357, 0.207296", \
            "0.183268, 0.18582, 0.190614, 0.201969, 0.229809" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.111558, 0.11799, 0.128684, 0.149912, 0.19171", \
            "0.106392, 0.112945, 0.123852, 0.145487, 0.187944", \
            "0.100813, 0.107076, 0.117619, 0.138843, 0.18129", \
            "0.105397, 0.110849, 0.120132, 0.139152, 0.178104", \
            "0.123262, 0.127292, 0.134625, 0.150697, 0.185564" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.0711867, 0.0744146, 0.0798492, 0.0907709, 0.112358", \
            "0.0703956, 0.0735259, 0.0788248, 0.0895545, 0.110959", \
            "0.0699236, 0.0729772, 0.0781568, 0.0886908, 0.109882", \
            "0.0682886, 0.071586, 0.0770735, 0.0879306, 0.109338", \
            "0.0653337, 0.0689593, 0.0749259, 0.0866122, 0.10921" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0986524, 0.102273, 0.108175, 0.119655, 0.141897", \
            "0.097663, 0.101318, 0.107278, 0.118856, 0.141262", \
            "0.0972373, 0.100928, 0.106945, 0.118624, 0.141198", \
            "0.0983627, 0.102066, 0.108108, 0.119834, 0.142483", \
            "0.0984748, 0.102544, 0.10911, 0.12159, 0.144814" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.117328, 0.122555, 0.131536, 0.150192, 0.18842", \
            "0.119705, 0.124783, 0.133543, 0.151874, 0.189858", \
            "0.125427, 0.130284, 0.138647, 0.156199, 0.193137", \
            "0.139766, 0.144293, 0.152097, 0.168545, 0.203683", \
            "0.156412, 0.160852, 0.16845, 0.184322, 0.218086" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.1099, 0.116572, 0.127738, 0.149999, 0.193447", \
            "0.108847, 0.115403, 0.126408, 0.148468, 0.191877", \
            "0.106681, 0.113146, 0.124015, 0.145884, 0.189274", \
            "0.104995, 0.111261, 0.121804, 0.143095, 0.185817", \
            "0.10979, 0.115701, 0.125711, 0.146109, 0.187528" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          values ( \
            "-0.000523627, -0.00139222, -0.00283988, -0.00573518, -0.0115261", \
            "-0.00064258, -0.00151127, -0.00295905, -0.00585452, -0.0116455", \
            "-0.000839851, -0.00170875, -0.00315684, -0.00605282, -0.0118444", \
            "-0.00122948, -0.00209893, -0.00354786, -0.00644523, -0.0122387", \
            "-0.00161487, -0.00248488, -0.00393468, -0.00683359, -0.0126295" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.000572584, -0.00144118, -0.00288884, -0.00578414, -0.011575", \
            "-0.000691571, -0.00156026, -0.00300804, -0.0059035, -0.0116945", \
            "-0.000888898, -0.00175779, -0.00320588, -0.00610185, -0.0118934", \
            "-0.0012786, -0.00214805, -0.00359696, -0.00649432, -0.0122878", \
            "-0.00166403, -0.00253404, -0.00398384, -0.00688273, -0.0126786" \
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
            "0.0560157, 0.0590585, 0.0641735, 0.0745151, 0.0954245", \
            "0.0560376, 0.0588191, 0.0636007, 0.0735148, 0.0940117", \
            "0.0572466, 0.0597019, 0.0640469, 0.0733442, 0.0931384", \
            "0.055157, 0.0582644, 0.0634651, 0.0738877, 0.0941841", \
            "0.0532685, 0.056694, 0.0623576, 0.0735133, 0.0951662" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0559136, 0.0591993, 0.0646522, 0.0754994, 0.0970816", \
            "0.0549701, 0.058386, 0.0639949, 0.0750276, 0.0967792", \
            "0.0571579, 0.0604182, 0.0658341, 0.0766259, 0.0981453", \
            "0.0711207, 0.0739417, 0.078459, 0.0869789, 0.105633", \
            "0.0822738, 0.085542, 0.0908108, 0.100774, 0.118995" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.106173, 0.112419, 0.122791, 0.143483, 0.184813", \
            "0.111974, 0.117488, 0.126837, 0.146089, 0.186406", \
            "0.122173, 0.127208, 0.13581, 0.153706, 0.191408", \
            "0.149397, 0.153194, 0.159891, 0.174522, 0.207349", \
            "0.183599, 0.186132, 0.190892, 0.202184, 0.22992" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.112458, 0.118877, 0.129549, 0.150739, 0.192486", \
            "0.107158, 0.113707, 0.124606, 0.146226, 0.188661", \
            "0.101441, 0.107703, 0.118243, 0.139463, 0.181907", \
            "0.105733, 0.111203, 0.120513, 0.139571, 0.178569", \
            "0.12336, 0.127418, 0.134796, 0.150939, 0.185895" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.0705416, 0.0737773, 0.0792242, 0.0901658, 0.111779", \
            "0.0697407, 0.0728784, 0.0781897, 0.0889389, 0.11037", \
            "0.0692584, 0.0723201, 0.0775125, 0.0880669, 0.109283", \
            "0.0676325, 0.0709367, 0.0764345, 0.0873117, 0.108737", \
            "0.0646894, 0.0683214, 0.0742977, 0.0859997, 0.108617" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0993111, 0.102935, 0.108843, 0.120333, 0.142587", \
            "0.0983177, 0.101977, 0.107943, 0.119534, 0.141956", \
            "0.0978836, 0.101579, 0.107604, 0.119298, 0.141897", \
            "0.0990123, 0.102718, 0.108767, 0.120508, 0.143186", \
            "0.0992112, 0.103276, 0.109835, 0.122306, 0.145532" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.1171, 0.122309, 0.131269, 0.149905, 0.188134", \
            "0.119512, 0.124576, 0.133314, 0.151616, 0.189587", \
            "0.125211, 0.130064, 0.138422, 0.155968, 0.192899", \
            "0.139592, 0.144114, 0.151911, 0.168351, 0.203482", \
            "0.156227, 0.16067, 0.168273, 0.184152, 0.217922" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.110638, 0.117303, 0.128455, 0.150694, 0.194094", \
            "0.109594, 0.11614, 0.127132, 0.14917, 0.192533", \
            "0.10742, 0.113877, 0.124735, 0.146584, 0.189936", \
            "0.105602, 0.111869, 0.122413, 0.143704, 0.18642", \
            "0.110257, 0.116177, 0.126198, 0.146609, 0.188038" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          values ( \
            "-0.000572584, -0.00144118, -0.00288884, -0.00578414, -0.011575", \
            "-0.000691571, -0.00156026, -0.00300804, -0.0059035, -0.0116945", \
            "-0.000888898, -0.00175779, -0.00320588, -0.00610185, -0.0118934", \
            "-0.0012786, -0.00214805, -0.00359696, -0.00649432, -0.0122878", \
            "-0.00166403, -0.00253404, -0.00398384, -0.00688273, -0.0126786" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "-0.000523627, -0.00139222, -0.00283988, -0.00573518, -0.0115261", \
            "-0.00064258, -0.00151127, -0.00295905, -0.00585452, -0.0116455", \
            "-0.000839851, -0.00170875, -0.00315684, -0.00605282, -0.0118444", \
            "-0.00122948, -0.00209893, -0.00354786, -0.00644523, -0.0122387", \
            "-0.00161487, -0.00248488, -0.00393468, -0.00683359, -0.0126295" \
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
      capacitance : 0.00181725;
    }
    pin (N) {
      direction : input;
      complementary_pin : "P";
      capacitance : 0.00177255;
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
