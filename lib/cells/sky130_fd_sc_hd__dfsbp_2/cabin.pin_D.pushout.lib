library (olflopwindow_cabin_pin_D_pushout) {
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
            "0.047743, 0.054895, 0.075488, 0.093608, 0.113913, 0.138193, 0.171391, 0.184545", \
            "0.040766, 0.048018, 0.068693, 0.086822, 0.107018, 0.131024, 0.164009, 0.177105", \
            "0.024144, 0.031443, 0.052406, 0.070097, 0.089217, 0.111463, 0.141828, 0.153775", \
            "0.012359, 0.019587, 0.040422, 0.057945, 0.076603, 0.097885, 0.126273, 0.136697", \
            "0.000905, 0.00804, 0.02859, 0.045928, 0.064356, 0.085001, 0.111996, 0.121425", \
            "-0.010401, -0.003391, 0.016727, 0.033819, 0.05214, 0.072339, 0.098168, 0.106824", \
            "-0.017409, -0.010474, 0.009207, 0.02603, 0.044298, 0.06428, 0.089374, 0.09752", \
            "-0.019756, -0.012859, 0.006487, 0.023072, 0.041305, 0.061188, 0.085864, 0.093671", \
            "-0.016009, -0.009161, 0.009741, 0.02594, 0.044051, 0.063873, 0.088105, 0.095502" \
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
            "0.069506, 0.077824, 0.109265, 0.14532, 0.196013, 0.269139, 0.415568, 0.536215", \
            "0.06146, 0.069844, 0.101309, 0.137596, 0.188107, 0.26109, 0.407369, 0.52792", \
            "0.041051, 0.049306, 0.080521, 0.116559, 0.166356, 0.238364, 0.382827, 0.502341", \
            "0.021165, 0.029474, 0.060458, 0.09586, 0.144704, 0.215892, 0.359488, 0.478698", \
            "-0.001922, 0.006539, 0.037442, 0.072261, 0.120179, 0.190435, 0.333017, 0.452169", \
            "-0.029991, -0.021369, 0.009628, 0.04409, 0.091023, 0.160162, 0.301591, 0.420476", \
            "-0.054579, -0.045959, -0.015051, 0.019235, 0.065527, 0.133809, 0.273988, 0.392437", \
            "-0.07182, -0.063286, -0.032572, 0.001515, 0.047339, 0.115037, 0.254326, 0.372327", \
            "-0.092595, -0.084203, -0.053848, -0.020265, 0.024751, 0.091429, 0.229391, 0.346695" \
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
            "-0.035419, -0.042581, -0.06316, -0.080326, -0.098909, -0.119784, -0.145246, -0.15167", \
            "-0.028993, -0.036162, -0.056899, -0.07401, -0.092396, -0.113085, -0.138469, -0.144918", \
            "-0.01313, -0.020417, -0.041288, -0.058131, -0.075778, -0.095494, -0.119849, -0.126202", \
            "-0.002443, -0.009643, -0.030307, -0.047162, -0.064613, -0.083874, -0.107459, -0.113581", \
            "0.007674, 0.000594, -0.019765, -0.036617, -0.05404, -0.073062, -0.096165, -0.102128", \
            "0.017298, 0.010338, -0.009561, -0.026304, -0.043828, -0.062775, -0.085522, -0.091377", \
            "0.022592, 0.0157, -0.003766, -0.020314, -0.037958, -0.056955, -0.079565, -0.08539", \
            "0.023462, 0.016609, -0.002527, -0.018883, -0.036603, -0.055679, -0.078273, -0.084101", \
            "0.017215, 0.01041, -0.008318, -0.024338, -0.042096, -0.061338, -0.084038, -0.089879" \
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
            "-0.013552, -0.021824, -0.052433, -0.085652, -0.129551, -0.19075, -0.31264, -0.412", \
            "-0.007052, -0.015089, -0.045292, -0.078478, -0.122369, -0.18365, -0.305828, -0.405533", \
            "0.015323, 0.006859, -0.023142, -0.055984, -0.099719, -0.161279, -0.284911, -0.386328", \
            "0.036887, 0.028174, -0.002335, -0.03505, -0.07855, -0.139855, -0.26424, -0.367142", \
            "0.060653, 0.051846, 0.021114, -0.011678, -0.05502, -0.116186, -0.240966, -0.344909", \
            "0.087974, 0.079319, 0.0487, 0.01589, -0.027354, -0.088426, -0.213345, -0.318251", \
            "0.110794, 0.102304, 0.072006, 0.039427, -0.003562, -0.064529, -0.189477, -0.294816", \
            "0.126306, 0.11787, 0.087853, 0.055584, 0.012924, -0.047773, -0.172642, -0.27826", \
            "0.143718, 0.13539, 0.105769, 0.074134, 0.032115, -0.027928, -0.152254, -0.258172" \
          );
        }
      }
    }
  }
}
