library (olflopwindow_cabin_pin_D_slope) {
  lu_table_template (olf_constraint_9x8_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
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
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.061833, 0.078552, 0.108245, 0.129333, 0.155022, 0.176326, 0.19008, 0.203879", \
            "0.054917, 0.071588, 0.101272, 0.122379, 0.147855, 0.169052, 0.182849, 0.196655", \
            "0.038688, 0.055643, 0.08485, 0.104596, 0.127991, 0.147613, 0.16053, 0.173502", \
            "0.027995, 0.044897, 0.073873, 0.093097, 0.115338, 0.133634, 0.145468, 0.156875", \
            "0.018449, 0.03525, 0.063947, 0.082982, 0.104542, 0.122003, 0.133077, 0.142931", \
            "0.010178, 0.026777, 0.055102, 0.074096, 0.095131, 0.111837, 0.122075, 0.130647", \
            "0.006257, 0.022576, 0.050425, 0.069382, 0.090008, 0.106014, 0.115539, 0.122664", \
            "0.006381, 0.022445, 0.049834, 0.068716, 0.088863, 0.104164, 0.112879, 0.119092", \
            "0.013206, 0.028907, 0.055356, 0.073812, 0.09294, 0.107003, 0.114654, 0.119522" \
          );
        }
        fall_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.082155, 0.103485, 0.157756, 0.208598, 0.282354, 0.360393, 0.429338, 0.550277", \
            "0.074492, 0.095795, 0.150319, 0.201177, 0.27467, 0.352739, 0.421636, 0.542561", \
            "0.055426, 0.076416, 0.130662, 0.180775, 0.253294, 0.330193, 0.398279, 0.518232", \
            "0.036116, 0.05713, 0.110515, 0.159688, 0.231505, 0.308041, 0.376104, 0.495729", \
            "0.013612, 0.034786, 0.087305, 0.135518, 0.206453, 0.282426, 0.350083, 0.470161", \
            "-0.013884, 0.007633, 0.059622, 0.106751, 0.176505, 0.251741, 0.319117, 0.439082", \
            "-0.03808, -0.016594, 0.035208, 0.081646, 0.150435, 0.224857, 0.291694, 0.411275", \
            "-0.055235, -0.03388, 0.017723, 0.063696, 0.131848, 0.205708, 0.272168, 0.391201", \
            "-0.075926, -0.054947, -0.003919, 0.041339, 0.108452, 0.181378, 0.247153, 0.365387" \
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
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.02176, -0.03838, -0.066315, -0.08451, -0.105227, -0.121746, -0.131798, -0.139895", \
            "-0.01551, -0.032248, -0.059857, -0.077826, -0.098382, -0.114747, -0.124772, -0.132762", \
            "0.001118, -0.015865, -0.043223, -0.060733, -0.080071, -0.095558, -0.104995, -0.112361", \
            "0.012515, -0.004313, -0.0317, -0.049003, -0.068065, -0.082801, -0.091701, -0.098456", \
            "0.023289, 0.006734, -0.020838, -0.037852, -0.056576, -0.071146, -0.079466, -0.085673", \
            "0.03351, 0.017124, -0.009904, -0.027001, -0.045559, -0.059821, -0.067877, -0.073632", \
            "0.03925, 0.023227, -0.003354, -0.020564, -0.039081, -0.053128, -0.060996, -0.066673", \
            "0.040611, 0.024785, -0.001391, -0.018682, -0.037164, -0.051141, -0.059179, -0.064867", \
            "0.035156, 0.019731, -0.005876, -0.023339, -0.042118, -0.056113, -0.064014, -0.069471" \
          );
        }
      }
    }
  }
}
