library (olflopwindow_cabin_pin_D_passfail) {
  lu_table_template (olf_constraint_9x8_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfsbp_2") {
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 2220 ps and quiet time 6660 ps, sized from the relaxed t_CQ of 737.0 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "0.044475, 0.051548, 0.072053, 0.090001, 0.109824, 0.133178, 0.164344, 0.175724", \
            "0.037808, 0.044956, 0.065483, 0.083356, 0.103155, 0.126243, 0.157191, 0.168596", \
            "0.021366, 0.028588, 0.04943, 0.066891, 0.085649, 0.107259, 0.135923, 0.146286", \
            "0.009642, 0.016745, 0.037466, 0.054806, 0.073152, 0.093915, 0.121053, 0.130229", \
            "-0.001738, 0.005295, 0.025652, 0.042871, 0.061047, 0.081302, 0.107253, 0.115727", \
            "-0.012962, -0.006048, 0.013898, 0.030899, 0.049002, 0.068893, 0.0939, 0.101817", \
            "-0.019811, -0.013016, 0.006518, 0.023253, 0.04138, 0.061102, 0.085552, 0.093057", \
            "-0.022004, -0.015231, 0.00394, 0.020457, 0.038536, 0.058239, 0.082348, 0.089676", \
            "-0.017886, -0.01124, 0.007494, 0.023635, 0.04165, 0.061329, 0.085172, 0.092186" \
          );
        }
        fall_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "0.052436, 0.06064, 0.09202, 0.128186, 0.177665, 0.248171, 0.390051, 0.506962", \
            "0.045312, 0.053394, 0.084895, 0.121035, 0.170439, 0.241017, 0.382484, 0.499223", \
            "0.025661, 0.033674, 0.064572, 0.100059, 0.148906, 0.218975, 0.359787, 0.476164", \
            "0.006072, 0.014112, 0.044891, 0.079675, 0.127578, 0.196848, 0.337103, 0.453649", \
            "-0.01686, -0.0086, 0.022206, 0.056481, 0.103488, 0.171958, 0.311221, 0.427839", \
            "-0.044573, -0.036238, -0.00536, 0.028746, 0.074905, 0.142382, 0.280506, 0.396907", \
            "-0.068667, -0.060257, -0.029498, 0.00439, 0.049943, 0.116719, 0.253656, 0.369597", \
            "-0.085286, -0.077093, -0.0466, -0.012882, 0.032237, 0.09844, 0.234549, 0.350034", \
            "-0.105211, -0.097159, -0.067018, -0.033878, 0.010388, 0.075598, 0.210279, 0.325061" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "-0.044538, -0.051574, -0.072142, -0.089928, -0.109714, -0.132938, -0.163787, -0.174823", \
            "-0.037897, -0.044955, -0.065543, -0.083349, -0.103109, -0.126065, -0.156645, -0.167655", \
            "-0.022043, -0.029271, -0.050074, -0.067467, -0.086135, -0.107611, -0.135901, -0.145868", \
            "-0.010902, -0.018106, -0.038786, -0.056104, -0.074358, -0.094984, -0.121747, -0.130622", \
            "-0.000392, -0.007477, -0.02784, -0.045034, -0.063068, -0.083135, -0.108806, -0.116976", \
            "0.009744, 0.002828, -0.017121, -0.034144, -0.052152, -0.071902, -0.096577, -0.104237", \
            "0.015504, 0.008661, -0.010874, -0.027629, -0.045707, -0.065285, -0.08945, -0.096696", \
            "0.016733, 0.009963, -0.009255, -0.02579, -0.043885, -0.063458, -0.087281, -0.094322", \
            "0.010964, 0.004355, -0.014406, -0.030603, -0.048645, -0.06824, -0.091843, -0.098616" \
          );
        }
        fall_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "-0.047128, -0.055326, -0.08668, -0.122716, -0.171659, -0.241003, -0.380284, -0.494909", \
            "-0.039967, -0.04814, -0.079565, -0.115476, -0.16439, -0.233802, -0.372861, -0.487215", \
            "-0.019779, -0.027735, -0.058552, -0.093856, -0.142259, -0.211402, -0.350193, -0.464521", \
            "0.000632, -0.007493, -0.038139, -0.072834, -0.12034, -0.18873, -0.327107, -0.441747", \
            "0.024569, 0.016275, -0.014589, -0.048822, -0.095478, -0.163164, -0.300642, -0.41545", \
            "0.053413, 0.045046, 0.01416, -0.019999, -0.06595, -0.132737, -0.269172, -0.383905", \
            "0.07835, 0.070056, 0.039342, 0.005355, -0.040086, -0.106266, -0.241657, -0.355976", \
            "0.095725, 0.087503, 0.057009, 0.023339, -0.021668, -0.087335, -0.221939, -0.335887", \
            "0.116551, 0.108473, 0.0784, 0.045358, 0.001223, -0.063449, -0.196719, -0.310108" \
          );
        }
      }
    }
  }
}
