library (wistick_typ_1p20V_25C) {
  comment : "written by wistick lib from the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 179.368;
    leakage_power () {
      value : 163.987;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 166.876;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 166.396;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 214.261;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 184.284;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 190.938;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 195.458;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 152.741;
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
            "0.0957535, 0.16755, 0.282927, 0.600753, 0.931285", \
            "0.123971, 0.195609, 0.311045, 0.628912, 0.959443", \
            "0.193577, 0.268255, 0.383964, 0.701971, 1.03256", \
            "0.343661, 0.43503, 0.551591, 0.8699, 1.20076", \
            "0.467299, 0.577259, 0.69722, 1.01573, 1.34651" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0240201, 0.107899, 0.271895, 0.731985, 1.21149", \
            "0.0242175, 0.107937, 0.271895, 0.731951, 1.21144", \
            "0.0293328, 0.109895, 0.272395, 0.732017, 1.21147", \
            "0.0502936, 0.122038, 0.276735, 0.73434, 1.21306", \
            "0.0687756, 0.140392, 0.284633, 0.7372, 1.21545" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.104387, 0.169982, 0.263652, 0.517338, 0.780681", \
            "0.130058, 0.195506, 0.289142, 0.542774, 0.806106", \
            "0.188052, 0.257899, 0.352597, 0.606384, 0.869777", \
            "0.297793, 0.383888, 0.48207, 0.736846, 1.00079", \
            "0.37171, 0.475075, 0.579505, 0.835977, 1.09982" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0248051, 0.0879258, 0.207285, 0.547949, 0.903983", \
            "0.0243996, 0.0876761, 0.206892, 0.54755, 0.903608", \
            "0.0298711, 0.0912184, 0.20821, 0.54766, 0.903649", \
            "0.0495871, 0.106684, 0.216532, 0.552068, 0.906852", \
            "0.0678365, 0.126526, 0.228766, 0.556735, 0.910213" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00384372, 0.004284, 0.0042951, 0.00451306, 0.00465775", \
            "0.00341526, 0.0038144, 0.00398108, 0.00412369, 0.00419376", \
            "0.00333824, 0.00358473, 0.00376714, 0.00391938, 0.00396792", \
            "0.0050378, 0.00491629, 0.00503773, 0.00521654, 0.00529446", \
            "0.00825082, 0.00777764, 0.00781449, 0.00796005, 0.00804231" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0136206, 0.0141017, 0.014614, 0.014683, 0.014798", \
            "0.0132908, 0.0137461, 0.0140135, 0.0141279, 0.0141982", \
            "0.0133348, 0.0136545, 0.0138902, 0.0140339, 0.0140889", \
            "0.0154417, 0.0153505, 0.015534, 0.0157287, 0.0158074", \
            "0.0187133, 0.0182408, 0.0183482, 0.0185322, 0.0186204" \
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
            "0.0925097, 0.164334, 0.279739, 0.597602, 0.928163", \
            "0.122046, 0.193632, 0.309098, 0.626994, 0.957532", \
            "0.198683, 0.273334, 0.388861, 0.706843, 1.03743", \
            "0.352712, 0.445781, 0.561301, 0.879407, 1.21029", \
            "0.476157, 0.589336, 0.707672, 1.0252, 1.35588" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0242258, 0.107953, 0.27195, 0.732059, 1.21157", \
            "0.0241799, 0.107942, 0.271891, 0.731958, 1.21145", \
            "0.0313853, 0.110021, 0.272321, 0.731983, 1.21145", \
            "0.0559142, 0.123352, 0.276722, 0.734621, 1.21325", \
            "0.0765521, 0.144235, 0.284711, 0.737287, 1.2158" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.102478, 0.168015, 0.261608, 0.51518, 0.778467", \
            "0.129072, 0.194434, 0.288073, 0.541653, 0.804916", \
            "0.198555, 0.267735, 0.362199, 0.615861, 0.879145", \
            "0.321404, 0.408294, 0.504943, 0.759478, 1.02391", \
            "0.403267, 0.508442, 0.610495, 0.865177, 1.12892" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0248089, 0.0879441, 0.20731, 0.548011, 0.904068", \
            "0.0248513, 0.0879701, 0.20728, 0.547931, 0.903953", \
            "0.0316931, 0.0915084, 0.208572, 0.548047, 0.903995", \
            "0.0559466, 0.108172, 0.216338, 0.553069, 0.907846", \
            "0.0767856, 0.130547, 0.228274, 0.55649, 0.91083" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00467881, 0.00516646, 0.0051725, 0.00532328, 0.0054203", \
            "0.00429055, 0.00465931, 0.00483937, 0.00498377, 0.00505239", \
            "0.00434065, 0.00453716, 0.00471806, 0.00488151, 0.00493498", \
            "0.00658684, 0.00636651, 0.00646753, 0.00663735, 0.00671558", \
            "0.0102451, 0.00961312, 0.00961385, 0.00973938, 0.00981692" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0127169, 0.0132276, 0.0136012, 0.0136239, 0.0136649", \
            "0.0125087, 0.0129521, 0.0131958, 0.0133006, 0.0133523", \
            "0.0127442, 0.0129888, 0.0132255, 0.0133836, 0.0134394", \
            "0.0151169, 0.0149019, 0.0150681, 0.0152656, 0.0153489", \
            "0.0187867, 0.0181216, 0.0181984, 0.0183772, 0.0184683" \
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
            "0.0857637, 0.157271, 0.272429, 0.590057, 0.920493", \
            "0.115742, 0.186997, 0.302252, 0.619977, 0.950437", \
            "0.189214, 0.264021, 0.379344, 0.697076, 1.02758", \
            "0.332516, 0.427132, 0.542539, 0.860251, 1.19097", \
            "0.444587, 0.56186, 0.681427, 0.998852, 1.32922" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0236405, 0.107589, 0.27158, 0.731699, 1.21121", \
            "0.0236565, 0.107619, 0.271582, 0.731699, 1.21121", \
            "0.0319573, 0.110036, 0.27206, 0.731694, 1.21121", \
            "0.0575216, 0.124611, 0.276766, 0.734277, 1.21287", \
            "0.0803749, 0.148811, 0.286847, 0.737358, 1.2154" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0942302, 0.161028, 0.255514, 0.508966, 0.77216", \
            "0.121425, 0.188103, 0.282692, 0.536205, 0.799414", \
            "0.188064, 0.258149, 0.353981, 0.607537, 0.870786", \
            "0.302038, 0.392304, 0.493125, 0.747891, 1.01221", \
            "0.3761, 0.4882, 0.599097, 0.855525, 1.11905" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0244653, 0.090237, 0.207716, 0.547262, 0.903272", \
            "0.024325, 0.0903551, 0.207737, 0.547266, 0.90327", \
            "0.0321722, 0.0954308, 0.209543, 0.547335, 0.903275", \
            "0.0574411, 0.118947, 0.220926, 0.552549, 0.906757", \
            "0.0804295, 0.148857, 0.239499, 0.557588, 0.909886" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00500784, 0.0054439, 0.00556466, 0.00568673, 0.00576495", \
            "0.00472355, 0.00512849, 0.00531838, 0.00544442, 0.00550181", \
            "0.00494065, 0.00512591, 0.00530804, 0.00545947, 0.00550781", \
            "0.00727538, 0.00702992, 0.00712292, 0.00727896, 0.00735141", \
            "0.0110516, 0.0103652, 0.0103511, 0.0104589, 0.010529" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0103997, 0.0107394, 0.0109441, 0.0110042, 0.0110568", \
            "0.0102179, 0.01048, 0.0106689, 0.0107747, 0.0108286", \
            "0.0104778, 0.0106178, 0.0108072, 0.0109314, 0.0109709", \
            "0.0129295, 0.012722, 0.0128151, 0.0129497, 0.0130058", \
            "0.0167724, 0.0161917, 0.0161521, 0.0162353, 0.0162878" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00522052;
      rise_capacitance : 0.00526281;
      fall_capacitance : 0.00517823;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00514293;
      rise_capacitance : 0.00519473;
      fall_capacitance : 0.00509112;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00298579;
      rise_capacitance : 0.00298268;
      fall_capacitance : 0.00298891;
      max_transition : 2.5074;
    }
  }
}
