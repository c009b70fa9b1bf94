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
    area : 14.5152;
    cell_leakage_power : 168.171;
    leakage_power () {
      value : 150.261;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 153.15;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 152.67;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 205.594;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 170.558;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 182.271;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 186.79;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 144.074;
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
            "0.0822417, 0.161814, 0.295285, 0.664742, 1.04923", \
            "0.110514, 0.189984, 0.323508, 0.692955, 1.07741", \
            "0.175848, 0.258779, 0.392644, 0.762203, 1.14668", \
            "0.312449, 0.412049, 0.546316, 0.916359, 1.30106", \
            "0.424751, 0.543624, 0.680396, 1.05119, 1.43602" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0207635, 0.119628, 0.311161, 0.846012, 1.40327", \
            "0.0209922, 0.119589, 0.311124, 0.845935, 1.40318", \
            "0.0261096, 0.121096, 0.31157, 0.845994, 1.40319", \
            "0.0447576, 0.129558, 0.314265, 0.847752, 1.40439", \
            "0.0604999, 0.143771, 0.319956, 0.850262, 1.40632" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0909289, 0.169725, 0.293604, 0.635017, 0.990088", \
            "0.117411, 0.196085, 0.319874, 0.661208, 1.01625", \
            "0.171392, 0.255188, 0.379782, 0.721268, 1.07638", \
            "0.268764, 0.368404, 0.494678, 0.83694, 1.1924", \
            "0.33248, 0.450375, 0.581087, 0.924876, 1.28046" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0221111, 0.107417, 0.271825, 0.734404, 1.2166", \
            "0.0217817, 0.107101, 0.271353, 0.733954, 1.21615", \
            "0.0273117, 0.11, 0.272238, 0.734028, 1.21619", \
            "0.044272, 0.120766, 0.277095, 0.737102, 1.21838", \
            "0.0593829, 0.136342, 0.285497, 0.74065, 1.22113" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00221814, 0.00252693, 0.00243298, 0.00257567, 0.00266866", \
            "0.00184907, 0.0021146, 0.00219571, 0.00228863, 0.00233513", \
            "0.00179294, 0.00198315, 0.00208748, 0.00216721, 0.00217979", \
            "0.00349571, 0.00344005, 0.0035314, 0.00364626, 0.00368504", \
            "0.00661561, 0.00633236, 0.00637844, 0.00648558, 0.00653633" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0118841, 0.0122299, 0.0126445, 0.0126825, 0.0127789", \
            "0.011581, 0.0119058, 0.0120715, 0.0121381, 0.012187", \
            "0.0116332, 0.0118873, 0.0120467, 0.012141, 0.0121832", \
            "0.0137482, 0.0137488, 0.0138944, 0.0140326, 0.0140884", \
            "0.0168997, 0.0166717, 0.0167791, 0.0169228, 0.0169881" \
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
            "0.0824793, 0.162176, 0.295714, 0.665222, 1.04972", \
            "0.111572, 0.191017, 0.324591, 0.694062, 1.07853", \
            "0.182534, 0.265731, 0.399586, 0.769128, 1.15361", \
            "0.321752, 0.422266, 0.556072, 0.926624, 1.3115", \
            "0.433333, 0.554382, 0.689849, 1.06045, 1.44557" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0207366, 0.119688, 0.311238, 0.846087, 1.40334", \
            "0.0208825, 0.119593, 0.311122, 0.845945, 1.40319", \
            "0.0280182, 0.121499, 0.311574, 0.845946, 1.40316", \
            "0.0489844, 0.129949, 0.314671, 0.848621, 1.40497", \
            "0.0665327, 0.145356, 0.319912, 0.850991, 1.40743" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0935155, 0.172351, 0.296196, 0.637542, 0.992574", \
            "0.119648, 0.198295, 0.322175, 0.663474, 1.01846", \
            "0.183396, 0.266707, 0.391459, 0.732841, 1.08784", \
            "0.291821, 0.390956, 0.516539, 0.859996, 1.21634", \
            "0.362674, 0.480451, 0.608938, 0.952482, 1.30872" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0221214, 0.107469, 0.271914, 0.734516, 1.21671", \
            "0.022121, 0.107428, 0.271806, 0.734357, 1.21654", \
            "0.0286294, 0.110835, 0.272927, 0.73444, 1.21655", \
            "0.0485994, 0.120748, 0.277703, 0.739445, 1.22021", \
            "0.0656124, 0.136855, 0.284721, 0.741871, 1.22363" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00309609, 0.00342264, 0.00336583, 0.00347017, 0.00354483", \
            "0.00258444, 0.00286593, 0.0029612, 0.00305049, 0.00309266", \
            "0.00263747, 0.00279657, 0.00290779, 0.00299656, 0.00301237", \
            "0.00480506, 0.00468972, 0.00477108, 0.00488227, 0.00492342", \
            "0.00832125, 0.00794077, 0.00796552, 0.00806067, 0.00811004" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0113858, 0.011743, 0.0120416, 0.0120351, 0.0120714", \
            "0.0110907, 0.0113988, 0.011572, 0.0116401, 0.0116839", \
            "0.0112938, 0.0115017, 0.011667, 0.0117709, 0.0118105", \
            "0.0135396, 0.0134775, 0.0136172, 0.0137614, 0.0138209", \
            "0.0170244, 0.0166989, 0.0167948, 0.0169414, 0.0170101" \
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
            "0.0735708, 0.15268, 0.285905, 0.655109, 1.03946", \
            "0.10358, 0.182502, 0.315841, 0.685115, 1.06948", \
            "0.170046, 0.253217, 0.386814, 0.756093, 1.14047", \
            "0.296739, 0.399241, 0.532767, 0.902674, 1.28729", \
            "0.395164, 0.521803, 0.658425, 1.02885, 1.41352" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0202673, 0.119206, 0.310742, 0.84562, 1.40288", \
            "0.0203644, 0.119213, 0.31074, 0.84562, 1.40288", \
            "0.0284496, 0.121264, 0.311246, 0.845618, 1.40287", \
            "0.0507316, 0.130993, 0.314373, 0.847921, 1.40434", \
            "0.070489, 0.150127, 0.3218, 0.850725, 1.40659" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0827752, 0.163339, 0.287261, 0.628302, 0.983194", \
            "0.11009, 0.190606, 0.314639, 0.655736, 1.01064", \
            "0.169958, 0.255016, 0.380134, 0.721273, 1.07624", \
            "0.268958, 0.374939, 0.502516, 0.84523, 1.20127", \
            "0.331432, 0.462529, 0.597184, 0.940706, 1.29646" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0217161, 0.10877, 0.271427, 0.733638, 1.21584", \
            "0.0218873, 0.108811, 0.271424, 0.733638, 1.21585", \
            "0.0290401, 0.113313, 0.27277, 0.733645, 1.21585", \
            "0.0502388, 0.129593, 0.279247, 0.737781, 1.21862", \
            "0.0694189, 0.154126, 0.291568, 0.740909, 1.22159" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00322662, 0.0035187, 0.00364549, 0.00374983, 0.00384302", \
            "0.00298157, 0.00326598, 0.00337137, 0.00345032, 0.00348759", \
            "0.00321229, 0.00336195, 0.00347183, 0.00354824, 0.00355915", \
            "0.00550535, 0.00537113, 0.00544264, 0.00553656, 0.00557058", \
            "0.00916913, 0.00874991, 0.00875936, 0.00883437, 0.00887336" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00877347, 0.00902999, 0.00922941, 0.00935023, 0.00947969", \
            "0.00857786, 0.00882751, 0.00895639, 0.00903174, 0.00907711", \
            "0.00886336, 0.00906168, 0.00918552, 0.0092617, 0.00928747", \
            "0.0112187, 0.0112478, 0.0113228, 0.0114116, 0.0114475", \
            "0.0149098, 0.0147337, 0.014729, 0.0147913, 0.014826" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00525263;
      rise_capacitance : 0.00529577;
      fall_capacitance : 0.00520949;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00574889;
      rise_capacitance : 0.00580754;
      fall_capacitance : 0.00569023;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00282731;
      rise_capacitance : 0.00282579;
      fall_capacitance : 0.00282883;
      max_transition : 2.5074;
    }
  }
}
