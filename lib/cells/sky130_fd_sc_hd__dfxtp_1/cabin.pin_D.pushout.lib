library (olflopwindow_cabin_pin_D_pushout) {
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
            "0.069677, 0.087637, 0.122549, 0.148547, 0.207493, 0.250868", \
            "0.061167, 0.079151, 0.114266, 0.140473, 0.199425, 0.242516", \
            "0.038562, 0.056643, 0.091089, 0.116029, 0.172613, 0.214235", \
            "0.023641, 0.041719, 0.07529, 0.098918, 0.151972, 0.190766", \
            "0.010846, 0.028757, 0.061582, 0.084433, 0.134617, 0.170111", \
            "-0.001053, 0.016548, 0.048591, 0.070919, 0.118926, 0.151894", \
            "-0.008359, 0.008912, 0.040217, 0.062196, 0.108722, 0.140076", \
            "-0.010945, 0.006059, 0.036798, 0.058521, 0.104061, 0.134306", \
            "-0.007882, 0.008752, 0.038632, 0.059944, 0.104128, 0.132743" \
          );
        }
        fall_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "0.112987, 0.134527, 0.190488, 0.246714, 0.432136, 0.666375", \
            "0.104762, 0.1263, 0.182287, 0.238722, 0.424004, 0.658251", \
            "0.082834, 0.10405, 0.160188, 0.216674, 0.399962, 0.633025", \
            "0.061274, 0.082589, 0.13842, 0.194566, 0.376781, 0.609629", \
            "0.036738, 0.058104, 0.113867, 0.169473, 0.35019, 0.583113", \
            "0.006958, 0.028817, 0.084605, 0.139524, 0.318566, 0.55098", \
            "-0.019925, 0.002503, 0.05875, 0.113297, 0.290623, 0.522493", \
            "-0.039284, -0.016613, 0.039968, 0.094359, 0.270608, 0.501691", \
            "-0.063399, -0.040679, 0.01593, 0.069977, 0.244905, 0.474665" \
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
            "-0.031888, -0.049632, -0.082193, -0.103355, -0.145739, -0.166072", \
            "-0.0256, -0.043464, -0.075601, -0.09656, -0.13879, -0.159147", \
            "-0.008788, -0.026894, -0.058302, -0.078514, -0.119488, -0.140115", \
            "0.002767, -0.015103, -0.046185, -0.066109, -0.106272, -0.126712", \
            "0.013735, -0.003786, -0.034534, -0.05432, -0.094001, -0.114335", \
            "0.024163, 0.007059, -0.023199, -0.042962, -0.082295, -0.102593", \
            "0.029941, 0.013194, -0.016546, -0.03636, -0.075566, -0.095856", \
            "0.031066, 0.014532, -0.014773, -0.03462, -0.073834, -0.094138", \
            "0.025012, 0.008759, -0.019923, -0.039773, -0.07913, -0.099478" \
          );
        }
        fall_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.036703, -0.058148, -0.113784, -0.166502, -0.321392, -0.508454", \
            "-0.030105, -0.051243, -0.106876, -0.159552, -0.314917, -0.502923", \
            "-0.009478, -0.030405, -0.085049, -0.137736, -0.295405, -0.48845", \
            "0.011199, -0.010445, -0.064974, -0.117279, -0.27622, -0.473628", \
            "0.035509, 0.01287, -0.042222, -0.094394, -0.254005, -0.454604", \
            "0.064814, 0.041537, -0.014521, -0.066763, -0.226778, -0.429806", \
            "0.089727, 0.066451, 0.010043, -0.04235, -0.202737, -0.406978", \
            "0.106935, 0.083867, 0.02763, -0.02468, -0.185365, -0.390135", \
            "0.127431, 0.10482, 0.049371, -0.0024, -0.16287, -0.368213" \
          );
        }
      }
    }
  }
}
