library (olflopwindow_underhood_pin_D_slope) {
  lu_table_template (olf_constraint_10x8_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 2380 ps and quiet time 7140 ps, sized from the relaxed t_CQ of 791.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.156974, 0.165266, 0.222109, 0.261902, 0.31922, 0.377876, 0.427424, 0.50856", \
            "0.147962, 0.15641, 0.21329, 0.253133, 0.310778, 0.369457, 0.419142, 0.500609", \
            "0.135009, 0.143099, 0.199974, 0.240027, 0.298082, 0.357046, 0.406957, 0.488403", \
            "0.120416, 0.128944, 0.185961, 0.225989, 0.283663, 0.342091, 0.391703, 0.472593", \
            "0.09962, 0.107713, 0.165269, 0.205205, 0.261179, 0.31809, 0.366439, 0.44547", \
            "0.075434, 0.08395, 0.142189, 0.181357, 0.236343, 0.291761, 0.338712, 0.415722", \
            "0.047891, 0.056308, 0.114561, 0.15359, 0.207934, 0.261991, 0.307478, 0.38204", \
            "0.023212, 0.03163, 0.089523, 0.128548, 0.182658, 0.236097, 0.280658, 0.353348", \
            "0.00445, 0.012778, 0.070181, 0.109005, 0.163034, 0.216229, 0.260221, 0.331729", \
            "-0.023812, -0.015582, 0.040854, 0.079277, 0.13303, 0.186232, 0.229396, 0.299297" \
          );
        }
        fall_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.21577, 0.223875, 0.294838, 0.35358, 0.450388, 0.565817, 0.674468, 0.865104", \
            "0.205808, 0.213885, 0.284836, 0.343363, 0.440469, 0.55641, 0.665303, 0.856434", \
            "0.191601, 0.199622, 0.270547, 0.329372, 0.426669, 0.542881, 0.651834, 0.843271", \
            "0.174755, 0.182847, 0.253816, 0.312788, 0.410368, 0.526317, 0.63491, 0.826054", \
            "0.145731, 0.153568, 0.224546, 0.283656, 0.381095, 0.496192, 0.603653, 0.793555", \
            "0.10707, 0.114949, 0.185072, 0.243821, 0.340623, 0.454378, 0.560762, 0.749305", \
            "0.053815, 0.061653, 0.131428, 0.18955, 0.285071, 0.397044, 0.502217, 0.689384", \
            "0.000195, 0.008231, 0.078303, 0.135709, 0.229661, 0.340079, 0.444179, 0.630001", \
            "-0.045177, -0.037004, 0.03352, 0.090698, 0.183518, 0.292623, 0.39587, 0.580697", \
            "-0.120019, -0.111769, -0.040164, 0.01676, 0.108148, 0.215516, 0.317373, 0.500507" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.066107, -0.074359, -0.13118, -0.169338, -0.220381, -0.271252, -0.313075, -0.379959", \
            "-0.057724, -0.066069, -0.123038, -0.16127, -0.212085, -0.26301, -0.305016, -0.371883", \
            "-0.047457, -0.055847, -0.112952, -0.150942, -0.201349, -0.251862, -0.293639, -0.360295", \
            "-0.035188, -0.043771, -0.101303, -0.139025, -0.188875, -0.238753, -0.280072, -0.346265", \
            "-0.015586, -0.024097, -0.082081, -0.119622, -0.168803, -0.217752, -0.258338, -0.323493", \
            "0.006742, -0.001652, -0.059466, -0.096957, -0.145877, -0.194083, -0.233958, -0.298034", \
            "0.034796, 0.026463, -0.030676, -0.068147, -0.117177, -0.164931, -0.204295, -0.267332", \
            "0.061542, 0.053284, -0.00298, -0.04033, -0.08968, -0.137316, -0.176406, -0.238764", \
            "0.082498, 0.074563, 0.019045, -0.018123, -0.067773, -0.115447, -0.154423, -0.216477", \
            "0.11509, 0.106981, 0.052693, 0.015944, -0.034131, -0.08224, -0.121153, -0.182955" \
          );
        }
        fall_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.024004, -0.031976, -0.106054, -0.164517, -0.25811, -0.362902, -0.456303, -0.621439", \
            "-0.014381, -0.023312, -0.097699, -0.156179, -0.249769, -0.354626, -0.44794, -0.613118", \
            "-0.004965, -0.012171, -0.08542, -0.143862, -0.237457, -0.342402, -0.435865, -0.601275", \
            "0.008596, 0.001351, -0.069615, -0.127886, -0.221598, -0.326711, -0.420296, -0.585814", \
            "0.036315, 0.028658, -0.0408, -0.098278, -0.1913, -0.296307, -0.389785, -0.555376", \
            "0.076234, 0.068073, -0.001771, -0.058152, -0.149655, -0.253874, -0.347031, -0.512158", \
            "0.131347, 0.122983, 0.05117, -0.00408, -0.09419, -0.197516, -0.289822, -0.453951", \
            "0.186345, 0.17775, 0.105426, 0.049836, -0.039141, -0.141609, -0.233294, -0.396571", \
            "0.231806, 0.223162, 0.150692, 0.095264, 0.00671, -0.095236, -0.186407, -0.348857", \
            "0.30544, 0.296978, 0.225347, 0.169443, 0.081547, -0.019856, -0.110431, -0.271762" \
          );
        }
      }
    }
  }
}
