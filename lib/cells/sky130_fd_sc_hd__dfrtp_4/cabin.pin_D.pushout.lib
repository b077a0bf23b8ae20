library (olflopwindow_cabin_pin_D_pushout) {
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
            "0.070959, 0.078418, 0.088944, 0.101719, 0.124606, 0.151769, 0.184769, 0.213904, 0.23462, 0.261069", \
            "0.062715, 0.07011, 0.0807, 0.093449, 0.116501, 0.143881, 0.177032, 0.206054, 0.226773, 0.253129", \
            "0.051891, 0.059232, 0.069867, 0.082748, 0.105699, 0.132791, 0.165617, 0.194401, 0.214986, 0.241132", \
            "0.040452, 0.047973, 0.058739, 0.071691, 0.094098, 0.120289, 0.152168, 0.180292, 0.200471, 0.226136", \
            "0.025528, 0.033037, 0.043849, 0.056774, 0.078554, 0.10355, 0.133689, 0.160336, 0.17947, 0.203709", \
            "0.012508, 0.019983, 0.030708, 0.04343, 0.064799, 0.089121, 0.117923, 0.14317, 0.161126, 0.183517", \
            "0.00034, 0.007683, 0.018205, 0.030677, 0.051608, 0.075558, 0.103499, 0.127709, 0.144776, 0.165611", \
            "-0.00712, 0.000103, 0.010399, 0.022572, 0.043115, 0.066863, 0.094333, 0.117897, 0.1344, 0.154373", \
            "-0.009705, -0.002569, 0.007536, 0.01948, 0.039685, 0.063289, 0.090541, 0.113715, 0.129862, 0.149309", \
            "-0.00626, 0.000765, 0.010633, 0.022225, 0.041894, 0.065205, 0.092313, 0.11503, 0.130719, 0.149464" \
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
            "0.108667, 0.116877, 0.130002, 0.148295, 0.185845, 0.242243, 0.33068, 0.427916, 0.513681, 0.663784", \
            "0.100992, 0.109175, 0.122328, 0.140624, 0.178165, 0.234721, 0.322963, 0.419961, 0.505685, 0.65576", \
            "0.091452, 0.099608, 0.112757, 0.131077, 0.168671, 0.225258, 0.313121, 0.409614, 0.494908, 0.644541", \
            "0.0797, 0.087822, 0.100897, 0.119211, 0.156853, 0.213338, 0.300726, 0.396826, 0.481765, 0.630841", \
            "0.059121, 0.067091, 0.080059, 0.098208, 0.135618, 0.19164, 0.278207, 0.373829, 0.458456, 0.607191", \
            "0.035505, 0.043503, 0.056453, 0.074505, 0.111739, 0.167094, 0.252439, 0.347426, 0.431763, 0.580372", \
            "0.006802, 0.015086, 0.02827, 0.046457, 0.083413, 0.13793, 0.222011, 0.316208, 0.400026, 0.548189", \
            "-0.018869, -0.010384, 0.003108, 0.021588, 0.058566, 0.112539, 0.195449, 0.288799, 0.372139, 0.519892", \
            "-0.037227, -0.028667, -0.015029, 0.003616, 0.040675, 0.094357, 0.176542, 0.269271, 0.352148, 0.499369", \
            "-0.059821, -0.051252, -0.0376, -0.019012, 0.018066, 0.071285, 0.152495, 0.24439, 0.326632, 0.472952" \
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
            "-0.038222, -0.04563, -0.056193, -0.06901, -0.090183, -0.113349, -0.140095, -0.162058, -0.176403, -0.191035", \
            "-0.031561, -0.039002, -0.049605, -0.062532, -0.083516, -0.106461, -0.133042, -0.15491, -0.169196, -0.183816", \
            "-0.023219, -0.030788, -0.041606, -0.054392, -0.075033, -0.097523, -0.123634, -0.1452, -0.159323, -0.173837", \
            "-0.014582, -0.02214, -0.032988, -0.045746, -0.066173, -0.088237, -0.113794, -0.134937, -0.148806, -0.163068", \
            "-0.002669, -0.010136, -0.020873, -0.033485, -0.053793, -0.075528, -0.100503, -0.121123, -0.134667, -0.148606", \
            "0.008822, 0.001468, -0.009077, -0.021468, -0.041636, -0.06329, -0.087931, -0.108199, -0.12151, -0.135259", \
            "0.020022, 0.012825, 0.002576, -0.0095, -0.029442, -0.051167, -0.075642, -0.095647, -0.108777, -0.122402", \
            "0.026753, 0.019676, 0.009686, -0.002087, -0.021732, -0.043563, -0.06806, -0.087951, -0.10097, -0.11455", \
            "0.028777, 0.021779, 0.011961, 0.00042, -0.018944, -0.040839, -0.065431, -0.085306, -0.098276, -0.111825", \
            "0.024407, 0.017503, 0.007886, -0.003346, -0.022249, -0.044138, -0.068968, -0.088941, -0.101897, -0.115419" \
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
            "-0.03068, -0.038866, -0.051679, -0.070177, -0.10663, -0.158138, -0.23168, -0.308467, -0.37436, -0.48404", \
            "-0.024238, -0.031945, -0.044978, -0.063207, -0.099586, -0.151106, -0.224782, -0.301784, -0.367927, -0.478263", \
            "-0.014727, -0.022504, -0.035206, -0.053175, -0.089417, -0.14098, -0.214968, -0.2925, -0.359335, -0.471507", \
            "-0.002707, -0.010674, -0.023396, -0.041175, -0.077031, -0.128528, -0.20296, -0.281329, -0.349257, -0.464704", \
            "0.019063, 0.01064, -0.002508, -0.020446, -0.056041, -0.107153, -0.18178, -0.261194, -0.330663, -0.450546", \
            "0.044113, 0.035326, 0.021625, 0.003284, -0.032417, -0.083316, -0.158028, -0.238005, -0.308376, -0.43099", \
            "0.073632, 0.064724, 0.05076, 0.03213, -0.003971, -0.054798, -0.129603, -0.209837, -0.280862, -0.405301", \
            "0.098521, 0.089654, 0.075785, 0.057241, 0.020972, -0.029893, -0.104746, -0.185075, -0.256337, -0.381751", \
            "0.115612, 0.106835, 0.093151, 0.074817, 0.038642, -0.012061, -0.086874, -0.167272, -0.238669, -0.364524", \
            "0.135878, 0.127311, 0.113946, 0.096012, 0.060341, 0.0102, -0.064121, -0.144338, -0.215825, -0.342168" \
          );
        }
      }
    }
  }
}
