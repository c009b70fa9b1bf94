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
            "0.163889, 0.270117, 0.426051, 0.850628, 1.29121", \
            "0.192785, 0.299196, 0.455016, 0.879746, 1.32024", \
            "0.269945, 0.377641, 0.533795, 0.95897, 1.3996", \
            "0.441745, 0.56915, 0.729596, 1.15596, 1.59732", \
            "0.563377, 0.713539, 0.878241, 1.30385, 1.74501" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0394386, 0.144, 0.342953, 0.908705, 1.49937", \
            "0.0389743, 0.1435, 0.34222, 0.907905, 1.49855", \
            "0.0421061, 0.144212, 0.342359, 0.907921, 1.49856", \
            "0.066492, 0.162453, 0.351196, 0.911269, 1.50022", \
            "0.0923774, 0.183717, 0.361864, 0.916268, 1.5049" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00332499, 0.00369092, 0.00381563, 0.00391807, 0.00394443", \
            "0.00307085, 0.0034226, 0.00355304, 0.00365223, 0.00367751", \
            "0.00289698, 0.00317125, 0.00332253, 0.00345089, 0.00348588", \
            "0.00327297, 0.0033533, 0.0034873, 0.00363037, 0.00370973", \
            "0.00438966, 0.00429715, 0.00436868, 0.00450398, 0.00459284" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0111108, 0.0114702, 0.0116144, 0.0118072, 0.011837", \
            "0.0106889, 0.0110908, 0.0112323, 0.0113947, 0.0114426", \
            "0.0106146, 0.0109467, 0.0111102, 0.0112898, 0.0113432", \
            "0.0113474, 0.0111076, 0.0112636, 0.0114116, 0.0115134", \
            "0.0124965, 0.0123624, 0.0124806, 0.0125986, 0.0126683" \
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
            "0.160437, 0.266869, 0.422635, 0.846746, 1.28723", \
            "0.187468, 0.293728, 0.4495, 0.873529, 1.31394", \
            "0.273676, 0.380723, 0.536729, 0.960932, 1.40138", \
            "0.461455, 0.588974, 0.747476, 1.17378, 1.61395", \
            "0.587828, 0.740112, 0.901872, 1.32666, 1.76826" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0395572, 0.144013, 0.343025, 0.908837, 1.49952", \
            "0.0395315, 0.143992, 0.342925, 0.908653, 1.49929", \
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
            "0.00398172, 0.00434885, 0.00447562, 0.00458119, 0.00460863", \
            "0.00373763, 0.00408377, 0.00421983, 0.00432507, 0.00435251", \
            "0.00358242, 0.00383005, 0.00398435, 0.00412373, 0.00416196", \
            "0.00430667, 0.00433675, 0.00446006, 0.00460129, 0.00468065", \
            "0.00573111, 0.0055471, 0.00562159, 0.00574922, 0.00583268" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0103879, 0.0107921, 0.0108831, 0.011045, 0.0110717", \
            "0.0101805, 0.0105107, 0.0106511, 0.0107974, 0.0108407", \
            "0.0100912, 0.01033, 0.0104967, 0.0106637, 0.0107132", \
            "0.0109, 0.0108975, 0.0110469, 0.0111654, 0.0112665", \
            "0.0123232, 0.0120977, 0.0121629, 0.0122771, 0.0123503" \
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
            "0.147925, 0.257127, 0.413992, 0.838332, 1.2786", \
            "0.175588, 0.284516, 0.441448, 0.865806, 1.30608", \
            "0.260641, 0.370172, 0.527416, 0.951971, 1.39231", \
            "0.436817, 0.569688, 0.731954, 1.15822, 1.59931", \
            "0.553864, 0.71613, 0.886133, 1.3113, 1.75413" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0389606, 0.147402, 0.343094, 0.907247, 1.49785", \
            "0.0390243, 0.147469, 0.343107, 0.907244, 1.49784", \
            "0.0434997, 0.148975, 0.343377, 0.907253, 1.49785", \
            "0.0765011, 0.174685, 0.355212, 0.911343, 1.49963", \
            "0.107248, 0.208761, 0.370844, 0.916592, 1.50457" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00421566, 0.00457802, 0.00468764, 0.00475864, 0.00477604", \
            "0.00405957, 0.00439795, 0.00451999, 0.00459866, 0.00461822", \
            "0.00398503, 0.00422603, 0.00437226, 0.0044924, 0.00452492", \
            "0.0047721, 0.00479223, 0.00490962, 0.00504182, 0.00510969", \
            "0.00621384, 0.00602962, 0.00609831, 0.00621809, 0.00628898" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00844645, 0.00866437, 0.008753, 0.00881967, 0.00882851", \
            "0.0082834, 0.008462, 0.00856665, 0.00863779, 0.00865625", \
            "0.00823574, 0.00834442, 0.00848489, 0.00859062, 0.00861982", \
            "0.00903919, 0.00897084, 0.0090872, 0.00920609, 0.0092615", \
            "0.0104704, 0.0102387, 0.010294, 0.0103978, 0.0104554" \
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
  cell (wi_dlyflt_1) {
    area : 38.1024;
    cell_leakage_power : 1228.59;
    leakage_power () {
      value : 1439.48;
      when : "!A";
    }
    leakage_power () {
      value : 1017.69;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.810668, 0.924295, 1.11048, 1.62186, 2.15369", \
            "0.845287, 0.958912, 1.1451, 1.65648, 2.18831", \
            "0.92474, 1.03837, 1.22455, 1.73593, 2.26776", \
            "1.08759, 1.20122, 1.38739, 1.89878, 2.4306", \
            "1.21048, 1.3241, 1.51027, 2.02165, 2.55348" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.059653, 0.18907, 0.443722, 1.15943, 1.90559", \
            "0.0596517, 0.189072, 0.443719, 1.15944, 1.90559", \
            "0.0596527, 0.189071, 0.443723, 1.15943, 1.90559", \
            "0.0596426, 0.189069, 0.443722, 1.15943, 1.90559", \
            "0.0596531, 0.189069, 0.443719, 1.15943, 1.90559" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.787423, 0.905477, 1.08765, 1.58234, 2.09572", \
            "0.821805, 0.939862, 1.12203, 1.61672, 2.13011", \
            "0.913974, 1.03198, 1.2142, 1.70889, 2.22227", \
            "1.10895, 1.22699, 1.40915, 1.9039, 2.4173", \
            "1.26084, 1.37887, 1.56102, 2.0557, 2.56918" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0601528, 0.171989, 0.383534, 0.97944, 1.60113", \
            "0.0601543, 0.171993, 0.383534, 0.97944, 1.60113", \
            "0.0600863, 0.171988, 0.383527, 0.979436, 1.60114", \
            "0.0601579, 0.171993, 0.383534, 0.97944, 1.60113", \
            "0.0601325, 0.171991, 0.383528, 0.979439, 1.60113" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0194498, 0.0201741, 0.0207785, 0.0219648, 0.0231241", \
            "0.0192186, 0.0199427, 0.0205471, 0.0217324, 0.0228928", \
            "0.0191137, 0.0198198, 0.020441, 0.0216262, 0.0227866", \
            "0.0194493, 0.0201683, 0.0207679, 0.021967, 0.0231263", \
            "0.020181, 0.0208979, 0.0214949, 0.0226733, 0.0238478" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0232382, 0.0249078, 0.0267903, 0.031469, 0.0362453", \
            "0.0230598, 0.0247304, 0.0266032, 0.0312795, 0.0360651", \
            "0.0229723, 0.024626, 0.0265111, 0.0311872, 0.035973", \
            "0.0232948, 0.0249564, 0.0268212, 0.0315055, 0.0362894", \
            "0.0240077, 0.0256682, 0.0275308, 0.032197, 0.0369908" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00210622;
      rise_capacitance : 0.00210382;
      fall_capacitance : 0.00210862;
      max_transition : 0.3;
    }
  }
}
