library (olflopwindow_underhood_pin_D_passfail) {
  lu_table_template (olf_constraint_9x7_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 2380 ps and quiet time 7140 ps, sized from the relaxed t_CQ of 791.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.098332, 0.163488, 0.202993, 0.257092, 0.312097, 0.35829, 0.432889", \
            "0.089671, 0.154803, 0.194429, 0.24855, 0.303773, 0.350038, 0.424661", \
            "0.066322, 0.132108, 0.171274, 0.224644, 0.27868, 0.32405, 0.397631", \
            "0.046697, 0.113234, 0.151988, 0.204462, 0.257312, 0.301543, 0.373434", \
            "0.024228, 0.090886, 0.129471, 0.181388, 0.233099, 0.276289, 0.346489", \
            "-0.003928, 0.062272, 0.100639, 0.152389, 0.203204, 0.245449, 0.313927", \
            "-0.030771, 0.034532, 0.072778, 0.124554, 0.175057, 0.216698, 0.283845", \
            "-0.05224, 0.012412, 0.050391, 0.102191, 0.152672, 0.19395, 0.260542", \
            "-0.08499, -0.02167, 0.015997, 0.06792, 0.118483, 0.15953, 0.225265" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.160785, 0.239753, 0.298566, 0.395597, 0.510909, 0.617565, 0.804883", \
            "0.151066, 0.230107, 0.288944, 0.386143, 0.501719, 0.608494, 0.795931", \
            "0.123415, 0.202483, 0.261537, 0.359002, 0.473731, 0.579804, 0.766635", \
            "0.096514, 0.174882, 0.233963, 0.330822, 0.44451, 0.549783, 0.735333", \
            "0.059181, 0.1368, 0.195278, 0.291047, 0.403354, 0.507732, 0.692046", \
            "0.006999, 0.084741, 0.142323, 0.236564, 0.347087, 0.450326, 0.63326", \
            "-0.046308, 0.032332, 0.08931, 0.182024, 0.291021, 0.393267, 0.574821", \
            "-0.09136, -0.011918, 0.044844, 0.136563, 0.244276, 0.345723, 0.526281", \
            "-0.165287, -0.085189, -0.028352, 0.062325, 0.168287, 0.268427, 0.447448" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.087164, -0.152269, -0.191232, -0.243888, -0.297044, -0.341325, -0.412263", \
            "-0.078654, -0.14378, -0.182861, -0.235587, -0.288862, -0.333066, -0.404026", \
            "-0.056024, -0.121899, -0.160565, -0.212345, -0.26448, -0.30798, -0.377944", \
            "-0.036863, -0.103389, -0.141739, -0.192717, -0.243808, -0.286362, -0.35504", \
            "-0.015139, -0.081639, -0.119817, -0.170481, -0.220627, -0.262234, -0.32953", \
            "0.012116, -0.053728, -0.091881, -0.142424, -0.191917, -0.232821, -0.298686", \
            "0.038153, -0.026842, -0.064826, -0.115538, -0.164813, -0.205257, -0.270127", \
            "0.058908, -0.005384, -0.043051, -0.09403, -0.143181, -0.183504, -0.247866", \
            "0.090564, 0.027555, -0.009649, -0.060894, -0.110325, -0.150461, -0.214221" \
          );
        }
      }
    }
  }
}
