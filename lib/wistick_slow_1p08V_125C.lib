library (wistick_slow_1p08V_125C) {
  comment : "written by wistick lib from the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (wi_maj3_1) {
    area : 16.3296;
    cell_leakage_power : 800.69;
    leakage_power () {
      value : 554.309;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 668.125;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 655.615;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 958.076;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 666.624;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1082.75;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1213.36;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 606.658;
      when : "A&B&C";
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(B&C)|(A&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.15607, 0.268879, 0.449861, 0.948192, 1.46633", \
            "0.186896, 0.299609, 0.480612, 0.978898, 1.49698", \
            "0.274101, 0.387204, 0.568355, 1.06685, 1.58499", \
            "0.496953, 0.628108, 0.810277, 1.30934, 1.82741", \
            "0.68046, 0.835757, 1.01994, 1.5187, 2.03732" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0385104, 0.168134, 0.421675, 1.13289, 1.87405", \
            "0.0384699, 0.1681, 0.421612, 1.13276, 1.87388", \
            "0.0409039, 0.168456, 0.421658, 1.13275, 1.87386", \
            "0.0659727, 0.180402, 0.426192, 1.13454, 1.87459", \
            "0.0923161, 0.199707, 0.432923, 1.13795, 1.87745" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.163584, 0.270117, 0.426051, 0.850329, 1.2908", \
            "0.192785, 0.299196, 0.455016, 0.879156, 1.31957", \
            "0.269945, 0.377641, 0.533795, 0.958246, 1.39883", \
            "0.441057, 0.56915, 0.729596, 1.15596, 1.59644", \
            "0.563139, 0.713392, 0.878068, 1.30375, 1.7449" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0394413, 0.144, 0.342953, 0.908707, 1.49937", \
            "0.0389743, 0.1435, 0.34222, 0.907906, 1.49855", \
            "0.0421061, 0.144212, 0.342359, 0.907923, 1.49856", \
            "0.0666003, 0.162453, 0.351196, 0.911269, 1.50023", \
            "0.0924161, 0.183737, 0.361876, 0.916269, 1.5049" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00334526, 0.00371977, 0.00371028, 0.00375683, 0.00360371", \
            "0.00303512, 0.00339099, 0.00350335, 0.00348165, 0.00326678", \
            "0.0028371, 0.00312817, 0.00327467, 0.00328892, 0.00308627", \
            "0.00319126, 0.00328728, 0.00342852, 0.00354551, 0.00344817", \
            "0.00426125, 0.00418806, 0.00429359, 0.00444106, 0.00444354" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0108587, 0.0112516, 0.0116879, 0.011859, 0.0120676", \
            "0.010613, 0.011019, 0.0112229, 0.0113198, 0.0113795", \
            "0.0105398, 0.0108875, 0.011079, 0.0112055, 0.0112664", \
            "0.0111168, 0.0110332, 0.0112104, 0.0113686, 0.0114393", \
            "0.0122116, 0.0121388, 0.0122867, 0.0124639, 0.0125444" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.150333, 0.263185, 0.44422, 0.942629, 1.46081", \
            "0.180014, 0.292685, 0.473732, 0.972068, 1.49018", \
            "0.273046, 0.38593, 0.567033, 1.06559, 1.58375", \
            "0.497412, 0.630887, 0.812241, 1.3112, 1.82914", \
            "0.673864, 0.834573, 1.01691, 1.51499, 2.03373" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0385134, 0.168181, 0.421756, 1.133, 1.87417", \
            "0.0384748, 0.168133, 0.42164, 1.13281, 1.87396", \
            "0.0418218, 0.168446, 0.421623, 1.13273, 1.87384", \
            "0.0743805, 0.181767, 0.426624, 1.13474, 1.87449", \
            "0.103851, 0.204151, 0.433317, 1.13864, 1.87795" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.160437, 0.266869, 0.422635, 0.8467, 1.28706", \
            "0.187468, 0.293728, 0.4495, 0.873494, 1.3138", \
            "0.273676, 0.380723, 0.536729, 0.960916, 1.40129", \
            "0.461455, 0.588974, 0.747476, 1.17378, 1.61394", \
            "0.587828, 0.740112, 0.901872, 1.32666, 1.76826" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0395572, 0.144013, 0.343025, 0.908837, 1.49952", \
            "0.0395315, 0.143992, 0.342925, 0.908653, 1.4993", \
            "0.0431102, 0.144715, 0.343042, 0.908611, 1.49922", \
            "0.0747139, 0.162397, 0.351674, 0.91282, 1.50137", \
            "0.10402, 0.187032, 0.361518, 0.91752, 1.50666" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00399821, 0.00438434, 0.0043346, 0.0043193, 0.00411263", \
            "0.00369842, 0.00404914, 0.00416546, 0.00414268, 0.00392659", \
            "0.00352191, 0.00378658, 0.00393743, 0.00396159, 0.00376287", \
            "0.00423008, 0.00427446, 0.0044053, 0.00452001, 0.00442605", \
            "0.00561643, 0.00546556, 0.00555357, 0.00569207, 0.0056939" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0101585, 0.010566, 0.0108741, 0.0109037, 0.01094", \
            "0.010016, 0.0104057, 0.0105923, 0.0106794, 0.0107259", \
            "0.00992614, 0.0102334, 0.0104287, 0.0105592, 0.010615", \
            "0.0106694, 0.0107341, 0.010912, 0.0110883, 0.0111663", \
            "0.012015, 0.0118621, 0.0120015, 0.0121844, 0.0122697" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.139462, 0.251794, 0.432345, 0.930221, 1.44811", \
            "0.169564, 0.281729, 0.462359, 0.960287, 1.47818", \
            "0.26141, 0.374285, 0.554958, 1.05312, 1.5711", \
            "0.472624, 0.607601, 0.788561, 1.28697, 1.80457", \
            "0.636783, 0.801127, 0.983575, 1.48088, 1.99924" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.037778, 0.167574, 0.421012, 1.13219, 1.87331", \
            "0.0377912, 0.16759, 0.421013, 1.13219, 1.87331", \
            "0.0422873, 0.167999, 0.420993, 1.13218, 1.87331", \
            "0.0763495, 0.182618, 0.426341, 1.1341, 1.87381", \
            "0.107405, 0.207323, 0.433866, 1.13803, 1.87714" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.147925, 0.257127, 0.413992, 0.837735, 1.2779", \
            "0.175588, 0.284516, 0.441448, 0.865228, 1.30541", \
            "0.260641, 0.370172, 0.527416, 0.951387, 1.39167", \
            "0.436817, 0.569688, 0.731954, 1.15822, 1.59823", \
            "0.553864, 0.71613, 0.886133, 1.3113, 1.75274" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0389606, 0.147402, 0.343094, 0.907245, 1.49785", \
            "0.0390243, 0.147469, 0.343107, 0.907245, 1.49785", \
            "0.0434997, 0.148975, 0.343377, 0.907252, 1.49785", \
            "0.0765011, 0.174685, 0.355212, 0.911343, 1.49964", \
            "0.107248, 0.208761, 0.370844, 0.916592, 1.50458" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00420273, 0.00457186, 0.00464169, 0.00460145, 0.00438504", \
            "0.00403046, 0.0043705, 0.00449725, 0.00446188, 0.00424045", \
            "0.00394098, 0.00419661, 0.0043436, 0.00435757, 0.00415363", \
            "0.00472965, 0.00475563, 0.0048769, 0.00497816, 0.00488101", \
            "0.0061686, 0.00598926, 0.00606201, 0.00618165, 0.00617714" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00837218, 0.00863183, 0.00878616, 0.00881836, 0.00884312", \
            "0.00822929, 0.00845201, 0.00857864, 0.00863823, 0.00866691", \
            "0.00817056, 0.00833996, 0.00848909, 0.00858264, 0.00861904", \
            "0.00897096, 0.00896969, 0.00908814, 0.00920652, 0.00925795", \
            "0.0103989, 0.0102378, 0.0102947, 0.0103981, 0.0104483" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0050307;
      rise_capacitance : 0.00507383;
      fall_capacitance : 0.00498756;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00494864;
      rise_capacitance : 0.00500244;
      fall_capacitance : 0.00489484;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00289024;
      rise_capacitance : 0.00288745;
      fall_capacitance : 0.00289302;
      max_transition : 2.5074;
    }
  }
}
