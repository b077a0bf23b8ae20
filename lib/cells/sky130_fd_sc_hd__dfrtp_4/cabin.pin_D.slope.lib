library (olflopwindow_cabin_pin_D_slope) {
  lu_table_template (olf_constraint_9x7_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 1460 ps and quiet time 4380 ps, sized from the relaxed t_CQ of 484.6 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "0.081006, 0.098729, 0.134524, 0.161408, 0.194576, 0.244078, 0.269255", \
            "0.072978, 0.090904, 0.12688, 0.154299, 0.187579, 0.236786, 0.261984", \
            "0.053594, 0.07174, 0.107071, 0.13308, 0.164959, 0.212656, 0.237298", \
            "0.040021, 0.058205, 0.0929, 0.117909, 0.148146, 0.193909, 0.217439", \
            "0.027972, 0.046015, 0.080209, 0.104725, 0.133853, 0.177516, 0.199697", \
            "0.017285, 0.035074, 0.068762, 0.093097, 0.121583, 0.163716, 0.184564", \
            "0.011633, 0.029247, 0.062406, 0.08666, 0.11482, 0.156082, 0.176224", \
            "0.011164, 0.028437, 0.061121, 0.085301, 0.113193, 0.153558, 0.173086", \
            "0.017718, 0.034645, 0.066407, 0.090277, 0.117874, 0.156969, 0.175663" \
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
            "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "-0.029861, -0.047601, -0.081025, -0.103241, -0.128914, -0.163352, -0.176823", \
            "-0.02327, -0.041232, -0.074363, -0.096429, -0.121957, -0.156238, -0.169598", \
            "-0.005819, -0.024011, -0.056502, -0.077776, -0.102392, -0.135721, -0.148798", \
            "0.006588, -0.011397, -0.04367, -0.064676, -0.088773, -0.12133, -0.134161", \
            "0.018564, 0.000928, -0.031055, -0.051983, -0.075812, -0.107895, -0.120591", \
            "0.03032, 0.01316, -0.018347, -0.039399, -0.063084, -0.094843, -0.107515", \
            "0.037443, 0.020717, -0.01028, -0.031487, -0.055246, -0.086841, -0.099517", \
            "0.039846, 0.023291, -0.007209, -0.028552, -0.052419, -0.084078, -0.096712", \
            "0.035702, 0.019583, -0.010183, -0.031585, -0.055705, -0.087734, -0.100325" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "-0.017188, -0.03877, -0.095323, -0.149091, -0.227495, -0.386171, -0.51811", \
            "-0.009843, -0.031479, -0.087951, -0.141745, -0.220111, -0.378957, -0.5111", \
            "0.01114, -0.008864, -0.063984, -0.117583, -0.196178, -0.355574, -0.488029", \
            "0.0337, 0.012754, -0.041691, -0.094482, -0.172518, -0.331733, -0.464091", \
            "0.059785, 0.037658, -0.017, -0.069119, -0.1466, -0.304952, -0.437122", \
            "0.090506, 0.067703, 0.012483, -0.039394, -0.115925, -0.273589, -0.405327", \
            "0.116282, 0.09347, 0.038264, -0.013427, -0.089783, -0.246395, -0.377744", \
            "0.133892, 0.111377, 0.056503, 0.00509, -0.070982, -0.227106, -0.358004", \
            "0.154724, 0.13281, 0.078881, 0.0283, -0.047579, -0.202409, -0.332812" \
          );
        }
      }
    }
  }
}
