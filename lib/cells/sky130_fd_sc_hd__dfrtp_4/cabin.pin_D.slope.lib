library (olflopwindow_cabin_pin_D_slope) {
  lu_table_template (olf_constraint_10x10_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 1460 ps and quiet time 4380 ps, sized from the relaxed t_CQ of 484.6 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.080983, 0.088286, 0.098765, 0.111485, 0.134518, 0.16147, 0.194576, 0.223611, 0.244066, 0.269256", \
            "0.072983, 0.080329, 0.090904, 0.103628, 0.126887, 0.154153, 0.187552, 0.216474, 0.236784, 0.261985", \
            "0.06341, 0.070718, 0.081351, 0.094214, 0.117238, 0.144282, 0.177018, 0.205661, 0.225911, 0.250975", \
            "0.053602, 0.060982, 0.071753, 0.084651, 0.107064, 0.133078, 0.164943, 0.192831, 0.212632, 0.23729", \
            "0.040022, 0.047391, 0.058209, 0.071095, 0.092897, 0.117912, 0.148148, 0.174828, 0.193906, 0.217438", \
            "0.027972, 0.035282, 0.046019, 0.058752, 0.08021, 0.104737, 0.133866, 0.158823, 0.177528, 0.199694", \
            "0.017286, 0.024504, 0.035084, 0.047605, 0.068761, 0.093107, 0.121586, 0.146372, 0.163713, 0.184564", \
            "0.011641, 0.018879, 0.029253, 0.041504, 0.06239, 0.08666, 0.114822, 0.139118, 0.15609, 0.176229", \
            "0.01117, 0.018125, 0.028324, 0.040544, 0.060981, 0.085184, 0.113107, 0.136998, 0.153544, 0.173072", \
            "0.017718, 0.024726, 0.034641, 0.046365, 0.066401, 0.090268, 0.117874, 0.140996, 0.156984, 0.175558" \
          );
        }
        fall_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.123543, 0.131387, 0.144546, 0.162811, 0.200326, 0.256646, 0.345604, 0.443458, 0.530062, 0.681142", \
            "0.115958, 0.123651, 0.136837, 0.155102, 0.19264, 0.249327, 0.338076, 0.435838, 0.5222, 0.673453", \
            "0.10686, 0.11478, 0.127717, 0.145995, 0.183585, 0.240359, 0.328621, 0.425678, 0.511705, 0.662536", \
            "0.095372, 0.103274, 0.116174, 0.134467, 0.172116, 0.228835, 0.316656, 0.413452, 0.498976, 0.649205", \
            "0.075108, 0.082626, 0.095634, 0.113768, 0.151204, 0.207554, 0.294579, 0.390968, 0.476203, 0.626215", \
            "0.051661, 0.059393, 0.072324, 0.090373, 0.127652, 0.183279, 0.269154, 0.36489, 0.449921, 0.599726", \
            "0.023672, 0.03139, 0.044541, 0.062635, 0.099591, 0.154392, 0.23893, 0.333919, 0.418446, 0.567804", \
            "-0.001616, 0.006407, 0.019852, 0.038217, 0.075126, 0.129269, 0.21255, 0.306647, 0.39071, 0.539732", \
            "-0.019847, -0.011797, 0.00186, 0.020408, 0.057381, 0.111226, 0.193745, 0.287126, 0.370725, 0.519203", \
            "-0.042669, -0.034317, -0.020678, -0.002113, 0.034913, 0.088278, 0.169726, 0.261994, 0.345085, 0.492757" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.029865, -0.037043, -0.0476, -0.060452, -0.080998, -0.103241, -0.128913, -0.149929, -0.163352, -0.176824", \
            "-0.02327, -0.030618, -0.041236, -0.05403, -0.074357, -0.096423, -0.121955, -0.142894, -0.156238, -0.169597", \
            "-0.01473, -0.022214, -0.032957, -0.045629, -0.06566, -0.087309, -0.112424, -0.133087, -0.146341, -0.159602", \
            "-0.005809, -0.013255, -0.024023, -0.03664, -0.056506, -0.077775, -0.102392, -0.122665, -0.135712, -0.148797", \
            "0.006585, -0.000766, -0.011409, -0.023876, -0.04367, -0.064676, -0.088773, -0.108541, -0.121328, -0.134161", \
            "0.018565, 0.011356, 0.000925, -0.011329, -0.031052, -0.051984, -0.075813, -0.095271, -0.107897, -0.12059", \
            "0.03032, 0.023273, 0.013152, 0.001218, -0.018347, -0.039396, -0.063084, -0.082325, -0.094843, -0.107514", \
            "0.037458, 0.030578, 0.020728, 0.009083, -0.01027, -0.031487, -0.055247, -0.074453, -0.08685, -0.09952", \
            "0.039842, 0.032957, 0.023287, 0.011872, -0.007209, -0.028552, -0.052419, -0.071669, -0.084075, -0.096713", \
            "0.035699, 0.029075, 0.019577, 0.008461, -0.010178, -0.031585, -0.055697, -0.075173, -0.087652, -0.100347" \
          );
        }
        fall_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.017189, -0.02526, -0.038779, -0.057654, -0.095436, -0.149118, -0.227496, -0.31158, -0.386174, -0.51811", \
            "-0.009843, -0.017982, -0.031478, -0.050296, -0.087991, -0.141747, -0.220117, -0.304265, -0.378957, -0.5111", \
            "-0.000846, -0.008195, -0.020948, -0.039502, -0.077133, -0.130912, -0.209505, -0.293853, -0.368727, -0.501129", \
            "0.011077, 0.003723, -0.008812, -0.026929, -0.063995, -0.11756, -0.196207, -0.280635, -0.355574, -0.48804", \
            "0.0337, 0.025675, 0.012757, -0.005376, -0.041743, -0.094486, -0.172526, -0.25692, -0.331734, -0.464091", \
            "0.059788, 0.051293, 0.037655, 0.019117, -0.017019, -0.069119, -0.146628, -0.230331, -0.304946, -0.437123", \
            "0.090504, 0.081785, 0.067703, 0.048887, 0.012444, -0.039372, -0.115946, -0.19922, -0.273591, -0.405327", \
            "0.116282, 0.107498, 0.093472, 0.074762, 0.038215, -0.013431, -0.089799, -0.172497, -0.24639, -0.377745", \
            "0.13389, 0.125204, 0.111378, 0.092888, 0.056475, 0.005089, -0.07102, -0.153491, -0.227119, -0.358003", \
            "0.154722, 0.146262, 0.132817, 0.114745, 0.078835, 0.028302, -0.047432, -0.129174, -0.202473, -0.332809" \
          );
        }
      }
    }
  }
}
