library (olflopwindow_cabin_pin_D_pushout) {
  lu_table_template (olf_constraint_9x7_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 940 ps and quiet time 2820 ps, sized from the relaxed t_CQ of 310.2 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "0.069677, 0.087636, 0.122549, 0.148547, 0.180018, 0.207493, 0.250869", \
            "0.061168, 0.079136, 0.114276, 0.140473, 0.172035, 0.199424, 0.242515", \
            "0.038562, 0.056646, 0.091089, 0.116031, 0.146236, 0.172613, 0.214234", \
            "0.023641, 0.04172, 0.075291, 0.098917, 0.127235, 0.151971, 0.190766", \
            "0.010846, 0.028756, 0.061581, 0.084432, 0.11136, 0.134617, 0.17011", \
            "-0.001052, 0.016549, 0.048591, 0.070919, 0.096784, 0.118925, 0.151894", \
            "-0.008359, 0.008912, 0.040217, 0.062195, 0.087361, 0.108722, 0.140076", \
            "-0.010946, 0.006057, 0.036798, 0.05852, 0.083242, 0.104061, 0.134304", \
            "-0.007882, 0.008752, 0.038628, 0.059944, 0.084082, 0.104129, 0.132744" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "0.112987, 0.134527, 0.190487, 0.246714, 0.334988, 0.432136, 0.666372", \
            "0.104762, 0.126304, 0.182289, 0.238724, 0.326906, 0.424006, 0.658252", \
            "0.082834, 0.104049, 0.160187, 0.216673, 0.303922, 0.399963, 0.633024", \
            "0.061273, 0.08259, 0.138421, 0.194565, 0.281129, 0.376781, 0.609628", \
            "0.036738, 0.058102, 0.113867, 0.169472, 0.255007, 0.350191, 0.583113", \
            "0.006958, 0.028817, 0.084605, 0.139524, 0.223982, 0.318565, 0.55098", \
            "-0.019925, 0.002503, 0.058751, 0.113297, 0.196765, 0.290621, 0.522487", \
            "-0.039284, -0.016612, 0.039967, 0.09436, 0.177286, 0.270612, 0.50169", \
            "-0.063399, -0.040679, 0.015932, 0.069978, 0.15222, 0.244903, 0.474666" \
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
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "-0.031674, -0.049415, -0.081934, -0.103034, -0.126699, -0.145253, -0.16534", \
            "-0.025406, -0.043246, -0.075334, -0.096236, -0.119788, -0.138306, -0.158428", \
            "-0.008535, -0.026644, -0.058008, -0.078179, -0.100942, -0.119014, -0.139451", \
            "0.00303, -0.014829, -0.045879, -0.065769, -0.088103, -0.105813, -0.126092", \
            "0.013998, -0.003513, -0.034233, -0.053984, -0.076072, -0.093565, -0.11377", \
            "0.024506, 0.007332, -0.022907, -0.042638, -0.064567, -0.081891, -0.102076", \
            "0.030206, 0.013453, -0.016271, -0.036049, -0.057952, -0.075199, -0.095396", \
            "0.0313, 0.014782, -0.01452, -0.034334, -0.056268, -0.073506, -0.093732", \
            "0.025179, 0.00896, -0.019717, -0.039549, -0.061579, -0.078866, -0.099173" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "-0.036653, -0.05822, -0.113837, -0.166461, -0.241985, -0.321382, -0.508351", \
            "-0.029815, -0.051209, -0.10684, -0.15951, -0.235214, -0.314856, -0.502821", \
            "-0.009441, -0.030369, -0.085011, -0.137695, -0.214302, -0.295341, -0.488353", \
            "0.011175, -0.010407, -0.064934, -0.117235, -0.194069, -0.276155, -0.473532", \
            "0.035545, 0.012912, -0.042178, -0.094349, -0.171359, -0.253939, -0.454566", \
            "0.064858, 0.04158, -0.014479, -0.066716, -0.143795, -0.226711, -0.42971", \
            "0.089765, 0.066491, 0.010084, -0.042305, -0.1196, -0.202671, -0.406898", \
            "0.106968, 0.083903, 0.027671, -0.024634, -0.102086, -0.185294, -0.390032", \
            "0.127453, 0.104844, 0.049402, -0.002363, -0.079545, -0.162814, -0.368126" \
          );
        }
      }
    }
  }
}
