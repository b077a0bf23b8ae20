library (olflopwindow_underhood_pin_D_passfail) {
  lu_table_template (olf_constraint_9x8_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfsbp_2") {
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 3600 ps and quiet time 10800 ps, sized from the relaxed t_CQ of 1197.6 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.094426, 0.127119, 0.150822, 0.181546, 0.221363, 0.260743, 0.293186, 0.344722", \
            "0.074983, 0.107797, 0.131573, 0.162127, 0.201727, 0.241034, 0.273404, 0.324771", \
            "0.063353, 0.096482, 0.120282, 0.150521, 0.189661, 0.228314, 0.260127, 0.310646", \
            "0.04476, 0.078251, 0.102318, 0.132388, 0.170873, 0.208486, 0.239306, 0.288072", \
            "0.023541, 0.056912, 0.081099, 0.111145, 0.149364, 0.186129, 0.216004, 0.263017", \
            "-0.00299, 0.030017, 0.054084, 0.084156, 0.122304, 0.158415, 0.187491, 0.232907", \
            "-0.028303, 0.004293, 0.028093, 0.057996, 0.096316, 0.13216, 0.160776, 0.205054", \
            "-0.04849, -0.016257, 0.007325, 0.037108, 0.075417, 0.111276, 0.139667, 0.183308", \
            "-0.07938, -0.047739, -0.024598, 0.004792, 0.043438, 0.079273, 0.107395, 0.150479" \
          );
        }
        fall_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.080266, 0.119646, 0.15562, 0.207932, 0.286213, 0.370463, 0.443838, 0.571249", \
            "0.058578, 0.098031, 0.134417, 0.186753, 0.264671, 0.348655, 0.422005, 0.549441", \
            "0.045454, 0.0844, 0.120422, 0.172396, 0.249756, 0.333231, 0.406122, 0.533", \
            "0.020521, 0.059155, 0.094378, 0.145361, 0.221537, 0.304067, 0.376255, 0.501996", \
            "-0.015786, 0.022923, 0.05754, 0.107336, 0.181889, 0.263233, 0.334574, 0.459127", \
            "-0.067124, -0.028196, 0.006059, 0.054716, 0.127391, 0.2075, 0.277847, 0.401069", \
            "-0.119624, -0.080768, -0.046441, 0.001562, 0.072857, 0.151878, 0.221332, 0.343417", \
            "-0.163587, -0.124947, -0.090741, -0.04315, 0.027321, 0.105399, 0.174196, 0.295274", \
            "-0.235408, -0.197199, -0.163215, -0.116293, -0.047059, 0.029833, 0.097687, 0.21724" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.093659, -0.126315, -0.149981, -0.180538, -0.220257, -0.259413, -0.291726, -0.342882", \
            "-0.074429, -0.107156, -0.130893, -0.161327, -0.200777, -0.239859, -0.272096, -0.323032", \
            "-0.063138, -0.096226, -0.119936, -0.150053, -0.188993, -0.227467, -0.259097, -0.309183", \
            "-0.045258, -0.078755, -0.10273, -0.132676, -0.170959, -0.208341, -0.238976, -0.287303", \
            "-0.024909, -0.058283, -0.082426, -0.112393, -0.150359, -0.18694, -0.21658, -0.263212", \
            "0.00044, -0.032617, -0.056735, -0.08658, -0.12452, -0.160444, -0.189331, -0.234338", \
            "0.024508, -0.008136, -0.031937, -0.061755, -0.099862, -0.135518, -0.163943, -0.207858", \
            "0.043607, 0.011329, -0.012253, -0.041947, -0.080197, -0.115832, -0.143999, -0.18729", \
            "0.07259, 0.040892, 0.017725, -0.01166, -0.050171, -0.085976, -0.113823, -0.156457" \
          );
        }
        fall_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.068758, -0.108101, -0.144164, -0.196127, -0.273403, -0.356022, -0.428241, -0.553454", \
            "-0.048054, -0.08742, -0.123698, -0.17549, -0.252352, -0.334558, -0.406556, -0.53184", \
            "-0.034924, -0.073682, -0.109547, -0.160973, -0.237373, -0.319262, -0.390846, -0.515571", \
            "-0.009487, -0.048124, -0.08309, -0.133521, -0.208928, -0.290064, -0.36109, -0.484771", \
            "0.027768, -0.011135, -0.045591, -0.094978, -0.168721, -0.248861, -0.319086, -0.441772", \
            "0.08043, 0.041357, 0.007022, -0.041322, -0.113439, -0.192391, -0.261717, -0.383118", \
            "0.13406, 0.095108, 0.060848, 0.012918, -0.058011, -0.135871, -0.204395, -0.324752", \
            "0.179034, 0.140348, 0.106115, 0.05855, -0.011593, -0.088791, -0.156677, -0.276093", \
            "0.252219, 0.214016, 0.180037, 0.133214, 0.064172, -0.011885, -0.078872, -0.196955" \
          );
        }
      }
    }
  }
}
