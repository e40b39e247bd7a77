library (wunoise_sg13g2_typ_1p20V_25C_extracted_sg13g2_dlhq_1) {
  /* Written by wunoise from its own ngspice runs. Units, thresholds and operating conditions read from the header of sg13g2_stdcell_typ_1p20V_25C. */
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  capacitive_load_unit (1,pf);
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  /* Noise immunity: height of a triangular glitch (voltage_unit) that makes the output switch, against input_noise_width = the triangle's BASE width (time_unit). One load point: the 5 fF output load the ngspice truth runs used. */
  noise_lut_template (wunoise_noise_template) {
    variable_1 : input_noise_width;
    variable_2 : total_output_net_capacitance;
  }
  cell (sg13g2_dlhq_1) {
    latch ("IQ", "IQN") {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0034872;
      rise_capacitance : 0.0034886;
      fall_capacitance : 0.0034857;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.111, -0.068, -0.039, -0.005667", \
            "-0.241, -0.195, -0.167, -0.133667", \
            "-0.334, -0.281, -0.254, -0.221667", \
            "-0.435, -0.376, -0.347, -0.315667"\
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0385, 0.1005, 0.1935, 0.2925", \
            "-0.1625, -0.0205, 0.0745, 0.1745", \
            "-0.2405, -0.0935, 0.004, 0.105", \
            "-0.3175, -0.1635, -0.062, 0.0415"\
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.119, 0.1145, 0.16475, 0.2595", \
            "0.247, 0.2225, 0.24475, 0.2955", \
            "0.339, 0.3015, 0.30875, 0.3385", \
            "0.44, 0.3895, 0.38475, 0.3985"\
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.047, -0.09, -0.1805, -0.269333", \
            "0.17, 0.027, -0.0655, -0.161333", \
            "0.248, 0.099, 0.0025, -0.095333", \
            "0.324, 0.169, 0.0675, -0.034333"\
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0037639;
      rise_capacitance : 0.0037412;
      fall_capacitance : 0.0037867;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.213277, 0.280568, 0.323939, 0.395228, 0.514289, 0.712545, 1.04286", \
            "0.245959, 0.313538, 0.356876, 0.428154, 0.547193, 0.745427, 1.07575", \
            "0.271528, 0.339196, 0.382563, 0.453835, 0.572884, 0.771127, 1.10143", \
            "0.309044, 0.376756, 0.420076, 0.491362, 0.610413, 0.808663, 1.13898", \
            "0.361916, 0.429524, 0.472873, 0.544138, 0.663199, 0.861453, 1.19177", \
            "0.435762, 0.503355, 0.546727, 0.617998, 0.737051, 0.935288, 1.26562", \
            "0.538563, 0.60623, 0.64961, 0.720891, 0.83996, 1.03822, 1.36853"\
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.184224, 0.242518, 0.277366, 0.334296, 0.429202, 0.586924, 0.84907", \
            "0.216197, 0.274744, 0.309585, 0.366482, 0.461401, 0.619191, 0.881513", \
            "0.241163, 0.299824, 0.334672, 0.391573, 0.486502, 0.644356, 0.906837", \
            "0.276201, 0.334785, 0.369576, 0.426515, 0.52145, 0.679388, 0.942124", \
            "0.323135, 0.381704, 0.416545, 0.473455, 0.56839, 0.726401, 0.989397", \
            "0.384024, 0.442582, 0.477432, 0.534336, 0.629277, 0.787294, 1.05045", \
            "0.459599, 0.518293, 0.553114, 0.610032, 0.704953, 0.862967, 1.12615"\
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021127, 0.105235, 0.167135, 0.27003, 0.442571, 0.730261, 1.2098", \
            "0.021127, 0.105353, 0.167232, 0.270087, 0.442603, 0.730226, 1.20976", \
            "0.021128, 0.105306, 0.167207, 0.270074, 0.442611, 0.730278, 1.20978", \
            "0.021157, 0.105375, 0.16724, 0.270093, 0.442613, 0.730287, 1.20981", \
            "0.021152, 0.10534, 0.167173, 0.270041, 0.4426, 0.730271, 1.20982", \
            "0.021242, 0.105312, 0.167158, 0.270047, 0.442597, 0.730262, 1.2098", \
            "0.021574, 0.10536, 0.167185, 0.270059, 0.442606, 0.730272, 1.20978"\
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018977, 0.081448, 0.126681, 0.202658, 0.33066, 0.544307, 0.900451", \
            "0.018978, 0.081654, 0.126813, 0.202706, 0.330681, 0.544217, 0.900404", \
            "0.01894, 0.08168, 0.126823, 0.202719, 0.330689, 0.544251, 0.900401", \
            "0.018962, 0.081632, 0.126764, 0.202729, 0.330698, 0.544331, 0.900464", \
            "0.019028, 0.081726, 0.126841, 0.202746, 0.330661, 0.544334, 0.90046", \
            "0.019132, 0.081746, 0.126855, 0.202734, 0.330683, 0.544273, 0.900466", \
            "0.019435, 0.081869, 0.126889, 0.202777, 0.330669, 0.544324, 0.900422"\
          );
        }
        /* noise_immunity_above_high of D: lowest height over the held states, per width: immune immune immune immune immune immune immune immune immune immune */
        /* immune up to the clamp limit at widths 0.01 0.01668 0.02783 0.04642 0.07743 0.1292 0.2154 0.3594 0.5995 1: written as that limit, 0.946433 above VDD (where the driving cell's drain junction carries its on-current, noise/clamp.py; no glitch up to it switches the output) */
        noise_immunity_above_high (wunoise_noise_template) {
          index_1 ("0.01, 0.01668, 0.02783, 0.04642, 0.07743, 0.1292, 0.2154, 0.3594, 0.5995, 1");
          index_2 ("0.005");
          values ( \
            "0.946433", \
            "0.946433", \
            "0.946433", \
            "0.946433", \
            "0.946433", \
            "0.946433", \
            "0.946433", \
            "0.946433", \
            "0.946433", \
            "0.946433"\
          );
        }
        /* noise_immunity_below_low of D: lowest height over the held states, per width: immune immune immune immune immune immune immune immune immune immune */
        /* immune up to the clamp limit at widths 0.01 0.01668 0.02783 0.04642 0.07743 0.1292 0.2154 0.3594 0.5995 1: written as that limit, 0.940784 below VSS (where the driving cell's drain junction carries its on-current, noise/clamp.py; no glitch up to it switches the output) */
        noise_immunity_below_low (wunoise_noise_template) {
          index_1 ("0.01, 0.01668, 0.02783, 0.04642, 0.07743, 0.1292, 0.2154, 0.3594, 0.5995, 1");
          index_2 ("0.005");
          values ( \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784"\
          );
        }
        /* noise_immunity_high of D: lowest height over the held states, per width: immune immune immune immune immune immune immune immune immune immune */
        /* immune within rail at widths 0.01 0.01668 0.02783 0.04642 0.07743 0.1292 0.2154 0.3594 0.5995 1: written as the rail value 1.2 (a full-rail glitch does not switch the output) */
        noise_immunity_high (wunoise_noise_template) {
          index_1 ("0.01, 0.01668, 0.02783, 0.04642, 0.07743, 0.1292, 0.2154, 0.3594, 0.5995, 1");
          index_2 ("0.005");
          values ( \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2"\
          );
        }
        /* noise_immunity_low of D: lowest height over the held states, per width: immune immune immune immune immune immune immune immune immune immune */
        /* immune within rail at widths 0.01 0.01668 0.02783 0.04642 0.07743 0.1292 0.2154 0.3594 0.5995 1: written as the rail value 1.2 (a full-rail glitch does not switch the output) */
        noise_immunity_low (wunoise_noise_template) {
          index_1 ("0.01, 0.01668, 0.02783, 0.04642, 0.07743, 0.1292, 0.2154, 0.3594, 0.5995, 1");
          index_2 ("0.005");
          values ( \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2"\
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192498, 0.259927, 0.303304, 0.374594, 0.49365, 0.691891, 1.02219", \
            "0.225156, 0.292639, 0.335964, 0.407251, 0.526294, 0.724533, 1.05482", \
            "0.252266, 0.319865, 0.363258, 0.434529, 0.553573, 0.751807, 1.0821", \
            "0.294368, 0.361925, 0.405281, 0.47655, 0.595604, 0.793848, 1.12415", \
            "0.35493, 0.422524, 0.465906, 0.537185, 0.656271, 0.854528, 1.18484", \
            "0.437275, 0.504881, 0.548248, 0.619555, 0.738661, 0.93696, 1.26729", \
            "0.540861, 0.608718, 0.652075, 0.723396, 0.842524, 1.04084, 1.37119"\
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.204912, 0.263139, 0.297904, 0.35473, 0.44955, 0.607376, 0.87016", \
            "0.238747, 0.297207, 0.331954, 0.388765, 0.48357, 0.641392, 0.904205", \
            "0.266604, 0.325118, 0.359829, 0.416662, 0.511466, 0.669293, 0.932133", \
            "0.307534, 0.366188, 0.400918, 0.457734, 0.552548, 0.710373, 0.973253", \
            "0.363845, 0.422377, 0.457112, 0.51389, 0.60867, 0.766508, 1.02942", \
            "0.435564, 0.494067, 0.528809, 0.585603, 0.680382, 0.838165, 1.10104", \
            "0.520686, 0.579209, 0.613934, 0.670752, 0.765535, 0.923353, 1.18625"\
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021282, 0.105178, 0.167106, 0.270011, 0.442568, 0.730265, 1.2098", \
            "0.021228, 0.105346, 0.167209, 0.27008, 0.44261, 0.730289, 1.20976", \
            "0.02128, 0.105243, 0.167155, 0.270051, 0.442605, 0.730275, 1.20977", \
            "0.021368, 0.105354, 0.167146, 0.270053, 0.442584, 0.730283, 1.20982", \
            "0.021502, 0.105357, 0.167221, 0.270108, 0.442592, 0.730291, 1.20982", \
            "0.02192, 0.105441, 0.16719, 0.270092, 0.442634, 0.730345, 1.20985", \
            "0.023025, 0.105637, 0.16728, 0.270123, 0.442613, 0.730324, 1.20984"\
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019248, 0.081483, 0.126689, 0.202665, 0.330659, 0.544306, 0.90044", \
            "0.019231, 0.08175, 0.126839, 0.202742, 0.330695, 0.544328, 0.900439", \
            "0.019292, 0.081643, 0.126769, 0.202732, 0.330701, 0.544334, 0.900407", \
            "0.019281, 0.081545, 0.126717, 0.202704, 0.330713, 0.544331, 0.900459", \
            "0.019291, 0.081709, 0.126779, 0.202679, 0.330623, 0.544326, 0.900466", \
            "0.019272, 0.081735, 0.126811, 0.202691, 0.330616, 0.544154, 0.90037", \
            "0.019363, 0.081728, 0.1268, 0.202729, 0.330645, 0.544279, 0.900347"\
          );
        }
        /* noise_immunity_below_low of GATE: lowest height over the held states, per width: immune immune immune immune immune immune immune immune immune immune */
        /* immune up to the clamp limit at widths 0.01 0.01668 0.02783 0.04642 0.07743 0.1292 0.2154 0.3594 0.5995 1: written as that limit, 0.940784 below VSS (where the driving cell's drain junction carries its on-current, noise/clamp.py; no glitch up to it switches the output) */
        noise_immunity_below_low (wunoise_noise_template) {
          index_1 ("0.01, 0.01668, 0.02783, 0.04642, 0.07743, 0.1292, 0.2154, 0.3594, 0.5995, 1");
          index_2 ("0.005");
          values ( \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784", \
            "0.940784"\
          );
        }
        /* noise_immunity_low of GATE: lowest height over the held states, per width: immune immune immune immune immune immune immune immune q1 q1 q1 q1 q1 q1 q1 q1 q0 */
        /* immune within rail at widths 0.01 0.01668 0.02783 0.04642 0.07743 0.1292 0.1668 0.1778: written as the rail value 1.2 (a full-rail glitch does not switch the output) */
        noise_immunity_low (wunoise_noise_template) {
          index_1 ("0.01, 0.01668, 0.02783, 0.04642, 0.07743, 0.1292, 0.1668, 0.1778, 0.1895, 0.2154, 0.3594, 0.5995, 1, 2, 4, 16, 64");
          index_2 ("0.005");
          values ( \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.2", \
            "1.17348", \
            "1.11976", \
            "0.96132", \
            "0.854969", \
            "0.780469", \
            "0.711789", \
            "0.668122", \
            "0.621737", \
            "0.601641"\
          );
        }
      }
    }
  }
}
