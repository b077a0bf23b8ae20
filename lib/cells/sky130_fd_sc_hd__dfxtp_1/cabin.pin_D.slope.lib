library (olflopwindow_cabin_pin_D_slope) {
  lu_table_template (olf_constraint_9x6_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 940 ps and quiet time 2820 ps, sized from the relaxed t_CQ of 310.2 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "0.072453, 0.09062, 0.125639, 0.151244, 0.209546, 0.248602", \
            "0.065235, 0.082996, 0.1184, 0.144145, 0.201712, 0.24147", \
            "0.048011, 0.066168, 0.100077, 0.124418, 0.179015, 0.216935", \
            "0.035776, 0.05387, 0.087275, 0.110631, 0.162428, 0.198469", \
            "0.024264, 0.042795, 0.075756, 0.09865, 0.148617, 0.18247", \
            "0.015634, 0.033385, 0.065655, 0.088197, 0.136857, 0.168939", \
            "0.01128, 0.02873, 0.060531, 0.083003, 0.130334, 0.160876", \
            "0.011499, 0.028723, 0.060009, 0.08232, 0.128774, 0.15847", \
            "0.019347, 0.036198, 0.066583, 0.088485, 0.133512, 0.161315" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.025431, -0.043331, -0.075156, -0.095753, -0.136964, -0.15634", \
            "-0.01919, -0.03699, -0.068429, -0.088807, -0.129866, -0.149234", \
            "-0.001724, -0.019799, -0.05058, -0.070273, -0.110151, -0.129804", \
            "0.010332, -0.007448, -0.037991, -0.057474, -0.096523, -0.115847", \
            "0.022029, 0.004344, -0.025927, -0.045189, -0.083749, -0.103076", \
            "0.032762, 0.015796, -0.014059, -0.033337, -0.071663, -0.090844", \
            "0.039015, 0.022377, -0.007006, -0.026352, -0.06459, -0.083873", \
            "0.040442, 0.023992, -0.004957, -0.024382, -0.062643, -0.082054", \
            "0.034735, 0.018592, -0.00977, -0.029215, -0.067691, -0.087234" \
          );
        }
      }
    }
  }
}
