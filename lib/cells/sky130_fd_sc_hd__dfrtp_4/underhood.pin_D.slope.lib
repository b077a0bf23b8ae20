library (olflopwindow_underhood_pin_D_slope) {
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
            "0.156956, 0.22206, 0.261903, 0.319558, 0.377876, 0.427424, 0.508694", \
            "0.147958, 0.21329, 0.253018, 0.310904, 0.369455, 0.419159, 0.500465", \
            "0.120479, 0.186038, 0.226067, 0.283377, 0.342095, 0.391643, 0.472558", \
            "0.09962, 0.165516, 0.205043, 0.261022, 0.318091, 0.366438, 0.445709", \
            "0.075469, 0.142187, 0.181349, 0.23635, 0.291751, 0.33871, 0.415675", \
            "0.047894, 0.11455, 0.153536, 0.207948, 0.261994, 0.307472, 0.382088", \
            "0.023217, 0.089496, 0.128542, 0.182643, 0.236101, 0.280636, 0.353335", \
            "0.004449, 0.070197, 0.10902, 0.163043, 0.216232, 0.260191, 0.331687", \
            "-0.023816, 0.040843, 0.079271, 0.133016, 0.186184, 0.229378, 0.299383" \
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
            "-0.066105, -0.131189, -0.169335, -0.220406, -0.271242, -0.313075, -0.379958", \
            "-0.057728, -0.12304, -0.16127, -0.212079, -0.26301, -0.305007, -0.371877", \
            "-0.035198, -0.101297, -0.139023, -0.188863, -0.238752, -0.280073, -0.346258", \
            "-0.015589, -0.08208, -0.119635, -0.168795, -0.217753, -0.258338, -0.323493", \
            "0.00674, -0.05946, -0.096966, -0.145877, -0.194093, -0.233952, -0.298023", \
            "0.034798, -0.030675, -0.068151, -0.117181, -0.164935, -0.204294, -0.267327", \
            "0.061542, -0.00298, -0.040344, -0.089684, -0.137318, -0.176407, -0.23876", \
            "0.082495, 0.019045, -0.01813, -0.067769, -0.115439, -0.154424, -0.21648", \
            "0.11509, 0.052677, 0.015942, -0.034126, -0.08231, -0.121156, -0.182963" \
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
            "-0.024001, -0.106076, -0.164527, -0.258105, -0.362898, -0.456306, -0.621439", \
            "-0.014379, -0.097668, -0.156187, -0.249775, -0.354627, -0.44794, -0.613091", \
            "0.00858, -0.069561, -0.127931, -0.221571, -0.326709, -0.420297, -0.585827", \
            "0.036286, -0.040757, -0.098084, -0.191297, -0.296308, -0.389785, -0.555401", \
            "0.076248, -0.001767, -0.058152, -0.149646, -0.253873, -0.34703, -0.512158", \
            "0.131346, 0.051315, -0.004068, -0.094188, -0.19753, -0.289813, -0.453952", \
            "0.186338, 0.105324, 0.049852, -0.039124, -0.141609, -0.233277, -0.396585", \
            "0.23179, 0.150848, 0.095251, 0.006679, -0.095236, -0.186367, -0.348853", \
            "0.305419, 0.225368, 0.169492, 0.081531, -0.019876, -0.110408, -0.271807" \
          );
        }
      }
    }
  }
}
