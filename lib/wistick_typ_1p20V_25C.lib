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
            "0.297859, 0.383919, 0.48207, 0.736846, 1.00079", \
            "0.371711, 0.475076, 0.579506, 0.835977, 1.09982" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0248051, 0.0879258, 0.207285, 0.547949, 0.903983", \
            "0.0243996, 0.0876761, 0.206892, 0.54755, 0.903608", \
            "0.0298711, 0.0912184, 0.20821, 0.54766, 0.903649", \
            "0.0495801, 0.10668, 0.216532, 0.552068, 0.906852", \
            "0.0678363, 0.126526, 0.228766, 0.556735, 0.910213" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0037833, 0.00423351, 0.00438734, 0.0044681, 0.00449532", \
            "0.00343161, 0.00383714, 0.00400969, 0.00410448, 0.00413411", \
            "0.00337309, 0.00361629, 0.00380816, 0.00395443, 0.00400206", \
            "0.00510461, 0.00496969, 0.00508728, 0.00525503, 0.00533026", \
            "0.0083619, 0.00785398, 0.00787845, 0.00800637, 0.00808279" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0138508, 0.0143465, 0.0145114, 0.0146015, 0.0146868", \
            "0.0133607, 0.0138266, 0.0140032, 0.0141122, 0.0141667", \
            "0.0133958, 0.0137111, 0.013917, 0.0140636, 0.0141194", \
            "0.0156478, 0.0155, 0.015623, 0.0158023, 0.0158764", \
            "0.0189905, 0.0184546, 0.0184953, 0.0186219, 0.0187001" \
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
            "0.00467409, 0.00512859, 0.0052859, 0.0053681, 0.00539652", \
            "0.00429621, 0.00468674, 0.00486769, 0.00497088, 0.00500171", \
            "0.00437676, 0.00456969, 0.00475724, 0.00491563, 0.00496806", \
            "0.00664985, 0.00641749, 0.00651408, 0.00667343, 0.00674866", \
            "0.010332, 0.0096835, 0.00967305, 0.00978237, 0.00985399" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0129281, 0.0134234, 0.0135798, 0.013664, 0.0137327", \
            "0.0126189, 0.0130509, 0.0132306, 0.0133373, 0.0133846", \
            "0.0128824, 0.0130776, 0.0132836, 0.0134404, 0.0134966", \
            "0.0153346, 0.0150556, 0.0151567, 0.0153363, 0.0154137", \
            "0.0190885, 0.0183497, 0.0183517, 0.0184642, 0.0185438" \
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
            "0.00499407, 0.00544873, 0.00558911, 0.00565603, 0.00567482", \
            "0.00477118, 0.00515364, 0.00532473, 0.00541961, 0.0054468", \
            "0.00496501, 0.0051495, 0.00533104, 0.00548076, 0.00552955", \
            "0.00730708, 0.00705776, 0.00714906, 0.00730094, 0.00737253", \
            "0.0110859, 0.0103962, 0.01038, 0.010483, 0.010551" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01048, 0.0107822, 0.0108948, 0.0109432, 0.0109726", \
            "0.0102582, 0.0104935, 0.0106456, 0.010725, 0.0107524", \
            "0.0105275, 0.0106236, 0.0108031, 0.0109296, 0.0109701", \
            "0.012988, 0.0127234, 0.012814, 0.0129491, 0.0130056", \
            "0.0168343, 0.0161928, 0.0161513, 0.016235, 0.0162877" \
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
  cell (wi_dlyflt_1) {
    area : 38.1024;
    cell_leakage_power : 291.589;
    leakage_power () {
      value : 290.999;
      when : "!A";
    }
    leakage_power () {
      value : 292.178;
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
            "0.496652, 0.569297, 0.688532, 1.01582, 1.35615", \
            "0.527972, 0.600618, 0.719853, 1.04714, 1.38747", \
            "0.582818, 0.65546, 0.774696, 1.10198, 1.44231", \
            "0.684137, 0.75678, 0.87601, 1.20329, 1.54363", \
            "0.752606, 0.825249, 0.944477, 1.27176, 1.61209" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.038476, 0.122171, 0.287058, 0.750491, 1.23368", \
            "0.0384198, 0.122149, 0.287055, 0.750489, 1.23368", \
            "0.0383783, 0.122167, 0.28705, 0.750486, 1.23368", \
            "0.0384385, 0.122163, 0.287057, 0.75049, 1.23368", \
            "0.0384322, 0.122153, 0.287057, 0.750489, 1.23368" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.487545, 0.563053, 0.677322, 0.98553, 1.30496", \
            "0.520781, 0.596304, 0.710574, 1.01878, 1.33821", \
            "0.588789, 0.664309, 0.778578, 1.08678, 1.40622", \
            "0.722049, 0.797569, 0.911836, 1.22005, 1.53948", \
            "0.829383, 0.904898, 1.01916, 1.32737, 1.64681" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0398756, 0.108766, 0.238064, 0.602531, 0.982937", \
            "0.0398767, 0.108793, 0.238063, 0.602533, 0.98294", \
            "0.0398056, 0.108792, 0.238066, 0.60253, 0.982942", \
            "0.0398302, 0.108794, 0.238065, 0.602532, 0.982943", \
            "0.0397662, 0.108787, 0.238068, 0.602525, 0.98294" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0243658, 0.0253417, 0.0262217, 0.0280065, 0.0297636", \
            "0.0240588, 0.0250362, 0.0259145, 0.0276992, 0.0294588", \
            "0.02411, 0.0250856, 0.0259633, 0.0277471, 0.0295067", \
            "0.0253705, 0.0263468, 0.0272219, 0.0290031, 0.0307614", \
            "0.0274823, 0.0284546, 0.0293273, 0.0311061, 0.0328633" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0294561, 0.0318512, 0.034618, 0.0415326, 0.0486272", \
            "0.0292366, 0.0316331, 0.0344034, 0.0413255, 0.0484108", \
            "0.0293139, 0.0317101, 0.0344774, 0.0413996, 0.0484818", \
            "0.0305928, 0.0329836, 0.035747, 0.0426657, 0.0497458", \
            "0.0327102, 0.0350978, 0.0378596, 0.0447751, 0.0518532" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0021651;
      rise_capacitance : 0.002164;
      fall_capacitance : 0.0021662;
      max_transition : 0.3;
    }
  }
}
