library (olflopwindow_underhood_pin_D_passfail) {
  lu_table_template (olf_constraint_8x5_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.1, 0.3, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 2380 ps and quiet time 7140 ps, sized from the relaxed t_CQ of 791.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_8x5_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.3, 0.75, 1.5" \
          );
          values ( \
            "0.098332, 0.134431, 0.202999, 0.312098, 0.432884", \
            "0.078452, 0.114672, 0.183361, 0.292193, 0.412519", \
            "0.046671, 0.083739, 0.152016, 0.257282, 0.373418", \
            "0.024234, 0.061229, 0.129481, 0.23312, 0.346471", \
            "-0.003923, 0.03276, 0.1007, 0.203299, 0.313929", \
            "-0.030766, 0.005361, 0.072843, 0.174983, 0.283859", \
            "-0.052204, -0.016486, 0.050391, 0.152603, 0.260537", \
            "-0.084985, -0.049919, 0.015916, 0.118395, 0.225239" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_8x5_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.087164, -0.123159, -0.191247, -0.29706, -0.412278", \
            "-0.067904, -0.104115, -0.172223, -0.277573, -0.392232", \
            "-0.036868, -0.073972, -0.141764, -0.243824, -0.355069", \
            "-0.015175, -0.052158, -0.119827, -0.220553, -0.329539", \
            "0.012111, -0.024361, -0.091809, -0.19193, -0.29869", \
            "0.038148, 0.002234, -0.064752, -0.1648, -0.270128", \
            "0.058903, 0.023353, -0.043125, -0.143195, -0.247819", \
            "0.090564, 0.055716, -0.009719, -0.110395, -0.214218" \
          );
        }
      }
    }
  }
}
