library (olflopwindow_cabin_pin_D_pushout) {
  lu_table_template (olf_constraint_11x10_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 940 ps and quiet time 2820 ps, sized from the relaxed t_CQ of 310.2 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_11x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.069677, 0.077109, 0.087636, 0.100248, 0.122549, 0.148547, 0.180018, 0.207493, 0.226835, 0.250869", \
            "0.061168, 0.068618, 0.079136, 0.091733, 0.114276, 0.140473, 0.172036, 0.199424, 0.218697, 0.242515", \
            "0.050194, 0.057444, 0.068007, 0.080721, 0.10309, 0.128982, 0.160202, 0.187338, 0.206439, 0.229961", \
            "0.038561, 0.046005, 0.056646, 0.069357, 0.091092, 0.11603, 0.146237, 0.172613, 0.191239, 0.214234", \
            "0.023641, 0.031076, 0.04172, 0.054311, 0.075291, 0.098917, 0.127235, 0.151971, 0.169435, 0.190766", \
            "0.010846, 0.018221, 0.028756, 0.041125, 0.06158, 0.084432, 0.11136, 0.134617, 0.150825, 0.17011", \
            "-0.001052, 0.006222, 0.016549, 0.02862, 0.048589, 0.070919, 0.096784, 0.118925, 0.134195, 0.151894", \
            "-0.008359, -0.001193, 0.008912, 0.020694, 0.040217, 0.062195, 0.08736, 0.108722, 0.123337, 0.140076", \
            "-0.010946, -0.003864, 0.006058, 0.017611, 0.036798, 0.05852, 0.083242, 0.104061, 0.118233, 0.134306", \
            "-0.010497, -0.003483, 0.006298, 0.01768, 0.03657, 0.058085, 0.082472, 0.102873, 0.116699, 0.13225", \
            "-0.007882, -0.000921, 0.008752, 0.01998, 0.038628, 0.059944, 0.084082, 0.104128, 0.117655, 0.132743" \
          );
        }
        fall_constraint (olf_constraint_11x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.112987, 0.121317, 0.134527, 0.152897, 0.190487, 0.246714, 0.334988, 0.432136, 0.517669, 0.666372", \
            "0.104762, 0.113053, 0.126304, 0.144679, 0.182288, 0.238724, 0.326906, 0.424006, 0.509544, 0.658253", \
            "0.094768, 0.103056, 0.11631, 0.134697, 0.172376, 0.2289, 0.316599, 0.413121, 0.498335, 0.646884", \
            "0.082843, 0.090816, 0.104047, 0.122455, 0.160188, 0.216673, 0.303919, 0.399963, 0.484774, 0.633025", \
            "0.061273, 0.069454, 0.082591, 0.10087, 0.138421, 0.194566, 0.28113, 0.376781, 0.461322, 0.609628", \
            "0.036738, 0.044959, 0.058103, 0.07638, 0.113867, 0.169472, 0.255007, 0.350191, 0.434606, 0.583113", \
            "0.006958, 0.015416, 0.028816, 0.04725, 0.0846, 0.139524, 0.223982, 0.318565, 0.402607, 0.55098", \
            "-0.019925, -0.011218, 0.002503, 0.021255, 0.058752, 0.113297, 0.196765, 0.290621, 0.374313, 0.522496", \
            "-0.039284, -0.030498, -0.016613, 0.002318, 0.039969, 0.09436, 0.177287, 0.27061, 0.353907, 0.50169", \
            "-0.053327, -0.044523, -0.030592, -0.011632, 0.026089, 0.080329, 0.1629, 0.255853, 0.338849, 0.486215", \
            "-0.063397, -0.054602, -0.040679, -0.021785, 0.015933, 0.069978, 0.152227, 0.244904, 0.32765, 0.474665" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_11x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.031674, -0.039137, -0.049415, -0.062209, -0.08194, -0.103034, -0.1267, -0.145253, -0.156462, -0.16534", \
            "-0.025405, -0.032653, -0.043245, -0.055804, -0.075332, -0.096235, -0.11979, -0.138306, -0.149505, -0.158425", \
            "-0.017021, -0.024527, -0.035188, -0.047608, -0.066835, -0.087358, -0.110556, -0.128911, -0.140119, -0.149293", \
            "-0.008535, -0.016011, -0.026644, -0.038957, -0.058013, -0.078178, -0.100941, -0.119014, -0.130132, -0.139453", \
            "0.003028, -0.004345, -0.014831, -0.02694, -0.045879, -0.065769, -0.088102, -0.105813, -0.116752, -0.126093", \
            "0.013998, 0.006756, -0.003515, -0.015393, -0.034234, -0.053984, -0.076071, -0.093566, -0.104397, -0.113771", \
            "0.024509, 0.017316, 0.007328, -0.004248, -0.022907, -0.042638, -0.064567, -0.08189, -0.092635, -0.102076", \
            "0.030205, 0.0232, 0.01345, 0.00214, -0.016271, -0.03605, -0.057952, -0.0752, -0.085896, -0.095396", \
            "0.031303, 0.024378, 0.014778, 0.003672, -0.014519, -0.034334, -0.056268, -0.073506, -0.084186, -0.093733", \
            "0.029419, 0.022466, 0.012981, 0.002022, -0.015967, -0.035801, -0.057779, -0.075037, -0.085717, -0.095297", \
            "0.025183, 0.018361, 0.008949, -0.001894, -0.019725, -0.039548, -0.061577, -0.078866, -0.089559, -0.099169" \
          );
        }
        fall_constraint (olf_constraint_11x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.036653, -0.044891, -0.058192, -0.076645, -0.113832, -0.166467, -0.241985, -0.321331, -0.39022, -0.508351", \
            "-0.029815, -0.03801, -0.051209, -0.069707, -0.10684, -0.15951, -0.235214, -0.314856, -0.384047, -0.502821", \
            "-0.020755, -0.028672, -0.041631, -0.059888, -0.096918, -0.149658, -0.225767, -0.30597, -0.375777, -0.495961", \
            "-0.009441, -0.017483, -0.030369, -0.048381, -0.085011, -0.137695, -0.214302, -0.295341, -0.366072, -0.488354", \
            "0.011174, 0.002797, -0.010407, -0.028533, -0.064934, -0.117235, -0.194069, -0.276155, -0.348186, -0.473532", \
            "0.035548, 0.026687, 0.012912, -0.005646, -0.042178, -0.094349, -0.171359, -0.253939, -0.326862, -0.454566", \
            "0.064858, 0.055765, 0.04158, 0.022578, -0.014479, -0.066716, -0.143795, -0.226711, -0.300355, -0.42971", \
            "0.089765, 0.080687, 0.066491, 0.04744, 0.010084, -0.042304, -0.1196, -0.202671, -0.276531, -0.406898", \
            "0.106968, 0.097964, 0.083903, 0.065, 0.027671, -0.024634, -0.102086, -0.185294, -0.259285, -0.390032", \
            "0.119047, 0.110137, 0.096228, 0.077505, 0.04036, -0.011723, -0.089104, -0.172395, -0.246483, -0.377485", \
            "0.127453, 0.118623, 0.104843, 0.086292, 0.049403, -0.002363, -0.079546, -0.162814, -0.236946, -0.368125" \
          );
        }
      }
    }
  }
}
