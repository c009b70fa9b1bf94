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
    area : 14.5152;
    cell_leakage_power : 746.251;
    leakage_power () {
      value : 486.484;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 600.299;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 587.751;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 917.035;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 598.806;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1041.71;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1172.31;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 565.616;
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
            "0.132427, 0.257074, 0.466182, 1.0447, 1.64657", \
            "0.163309, 0.287841, 0.496932, 1.07533, 1.67714", \
            "0.248036, 0.373971, 0.583262, 1.16178, 1.7636", \
            "0.452244, 0.595863, 0.805829, 1.38495, 1.98675", \
            "0.6188, 0.786487, 0.997523, 1.57679, 2.17911" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0327964, 0.185829, 0.481851, 1.3081, 2.16889", \
            "0.0328244, 0.18575, 0.48172, 1.30792, 2.16871", \
            "0.0360386, 0.186138, 0.481764, 1.30788, 2.16864", \
            "0.058715, 0.194345, 0.484837, 1.3093, 2.16919", \
            "0.0815379, 0.208412, 0.489027, 1.31187, 2.17138" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.14139, 0.270829, 0.47891, 1.05286, 1.64937", \
            "0.171677, 0.300964, 0.508802, 1.08258, 1.67903", \
            "0.246411, 0.3782, 0.586401, 1.1606, 1.75738", \
            "0.399689, 0.552039, 0.762604, 1.33824, 1.93534", \
            "0.506536, 0.679433, 0.891729, 1.46704, 2.06486" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0351032, 0.178092, 0.453325, 1.22534, 2.02982", \
            "0.0346919, 0.177461, 0.452412, 1.22437, 2.02882", \
            "0.0384788, 0.178236, 0.452513, 1.22439, 2.02883", \
            "0.0600748, 0.191251, 0.457938, 1.22657, 2.02963", \
            "0.0820305, 0.20566, 0.463784, 1.23054, 2.03325" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0020013, 0.00226288, 0.00214046, 0.00175495, 0.000851124", \
            "0.00170808, 0.00195039, 0.00198003, 0.00156438, 0.000633769", \
            "0.00154841, 0.00175568, 0.00182582, 0.00147367, 0.000581921", \
            "0.00192041, 0.00200727, 0.00210484, 0.00202064, 0.00141801", \
            "0.0029831, 0.00295974, 0.00304358, 0.00310601, 0.00282809" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00943172, 0.00970693, 0.0100802, 0.0102246, 0.0104198", \
            "0.0091827, 0.00946866, 0.00961688, 0.00970046, 0.00976375", \
            "0.00914231, 0.00939972, 0.00952935, 0.00963418, 0.00970431", \
            "0.00975432, 0.00962783, 0.00975527, 0.00987112, 0.0099524", \
            "0.0108278, 0.0108299, 0.0109538, 0.0110905, 0.0111678" \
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
            "0.132914, 0.257755, 0.466962, 1.04555, 1.64744", \
            "0.161704, 0.28631, 0.495478, 1.07394, 1.67578", \
            "0.251358, 0.377341, 0.586612, 1.16517, 1.76699", \
            "0.454628, 0.599947, 0.809998, 1.38969, 1.9914", \
            "0.613463, 0.784929, 0.994971, 1.57479, 2.17786" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0328648, 0.18591, 0.48197, 1.3082, 2.16897", \
            "0.0327387, 0.185782, 0.481767, 1.308, 2.1688", \
            "0.0371834, 0.186048, 0.481694, 1.30784, 2.16861", \
            "0.065438, 0.195154, 0.48623, 1.30993, 2.16902", \
            "0.0905981, 0.210368, 0.48983, 1.31368, 2.17272" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.145973, 0.275519, 0.483516, 1.05733, 1.65374", \
            "0.172009, 0.301304, 0.509257, 1.08299, 1.6794", \
            "0.254573, 0.385992, 0.594184, 1.16814, 1.76471", \
            "0.42143, 0.570657, 0.781068, 1.35791, 1.95473", \
            "0.53125, 0.703275, 0.914046, 1.49078, 2.09052" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0351437, 0.178188, 0.453482, 1.22551, 2.02997", \
            "0.0351814, 0.178059, 0.453271, 1.22526, 2.02974", \
            "0.0395268, 0.178796, 0.453318, 1.22515, 2.02957", \
            "0.065694, 0.190309, 0.460709, 1.22911, 2.0308", \
            "0.0899125, 0.205651, 0.46452, 1.23458, 2.03666" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00267076, 0.00294797, 0.00284783, 0.00243168, 0.00150761", \
            "0.00231161, 0.00256125, 0.00260371, 0.00218704, 0.00125656", \
            "0.00211938, 0.0023159, 0.00239611, 0.0020487, 0.00115661", \
            "0.00280306, 0.00285799, 0.00295123, 0.00286578, 0.00226275", \
            "0.00413999, 0.00406917, 0.00414289, 0.00419929, 0.00392253" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00906797, 0.00937302, 0.00962767, 0.00964778, 0.00969011", \
            "0.00885066, 0.0091385, 0.00927231, 0.0093476, 0.00940016", \
            "0.00875079, 0.00899053, 0.0091261, 0.00923078, 0.00929393", \
            "0.00945118, 0.00954441, 0.00968347, 0.00982057, 0.0099078", \
            "0.0107237, 0.0106903, 0.0108161, 0.0109611, 0.0110418" \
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
            "0.117988, 0.241875, 0.450442, 1.02835, 1.6299", \
            "0.148022, 0.271769, 0.480427, 1.05837, 1.65993", \
            "0.235237, 0.361127, 0.569853, 1.14794, 1.74954", \
            "0.42227, 0.569308, 0.778576, 1.35742, 1.95876", \
            "0.56659, 0.74287, 0.952686, 1.53131, 2.13379" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0320408, 0.185013, 0.480941, 1.30716, 2.16793", \
            "0.0320572, 0.185021, 0.480941, 1.30716, 2.16793", \
            "0.0376268, 0.185566, 0.480915, 1.30715, 2.16792", \
            "0.0675307, 0.195484, 0.485284, 1.30895, 2.16823", \
            "0.0944668, 0.213342, 0.489712, 1.31232, 2.1713" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.129053, 0.261882, 0.469688, 1.04289, 1.639", \
            "0.156689, 0.289352, 0.497245, 1.07054, 1.66673", \
            "0.236988, 0.371779, 0.579921, 1.15349, 1.74993", \
            "0.390678, 0.548835, 0.760057, 1.33597, 1.93268", \
            "0.490503, 0.679834, 0.8945, 1.46995, 2.06903" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0347899, 0.179619, 0.452181, 1.22372, 2.02818", \
            "0.0347056, 0.179658, 0.452179, 1.22372, 2.02818", \
            "0.0400149, 0.181192, 0.452327, 1.22372, 2.02818", \
            "0.0675914, 0.19875, 0.460355, 1.22682, 2.02896", \
            "0.093445, 0.223303, 0.467823, 1.23155, 2.03353" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00273864, 0.00299148, 0.00299779, 0.00256515, 0.00163341", \
            "0.00255549, 0.00278893, 0.00284002, 0.00242146, 0.0014921", \
            "0.0025024, 0.00267994, 0.00275521, 0.00240579, 0.00151966", \
            "0.00328844, 0.00332522, 0.00340543, 0.00331158, 0.00271864", \
            "0.00469499, 0.00460016, 0.00465642, 0.00469249, 0.00441843" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00702514, 0.00724628, 0.007359, 0.00737971, 0.00740681", \
            "0.00687377, 0.00707065, 0.00715317, 0.00720074, 0.007232", \
            "0.0068486, 0.00702929, 0.00712476, 0.00719682, 0.00724059", \
            "0.00762573, 0.00773358, 0.00781796, 0.0079022, 0.00796486", \
            "0.0090035, 0.00903239, 0.00908286, 0.00915462, 0.00920314" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00506396;
      rise_capacitance : 0.00510766;
      fall_capacitance : 0.00502027;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00555432;
      rise_capacitance : 0.00561479;
      fall_capacitance : 0.00549385;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00273044;
      rise_capacitance : 0.0027278;
      fall_capacitance : 0.00273309;
      max_transition : 2.5074;
    }
  }
}
