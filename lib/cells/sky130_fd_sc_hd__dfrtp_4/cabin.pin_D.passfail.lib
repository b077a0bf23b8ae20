library (olflopwindow_cabin_pin_D_passfail) {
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
            "0.046404, 0.053773, 0.064294, 0.077101, 0.099096, 0.123966, 0.153523, 0.178518, 0.195575, 0.21507", \
            "0.039659, 0.04698, 0.057549, 0.070403, 0.092347, 0.117071, 0.146387, 0.171333, 0.188342, 0.207786", \
            "0.031326, 0.038695, 0.04941, 0.062312, 0.083818, 0.107913, 0.136501, 0.160915, 0.177681, 0.19698", \
            "0.022492, 0.02991, 0.04077, 0.053624, 0.074888, 0.098353, 0.126118, 0.149805, 0.165942, 0.184611", \
            "0.010159, 0.017531, 0.028245, 0.041051, 0.061975, 0.084908, 0.111849, 0.134616, 0.150123, 0.167678", \
            "-0.001924, 0.005401, 0.015973, 0.028439, 0.04922, 0.07191, 0.098222, 0.120359, 0.135431, 0.152259", \
            "-0.013882, -0.0067, 0.003631, 0.015857, 0.036203, 0.058845, 0.084721, 0.106325, 0.121059, 0.137454", \
            "-0.021304, -0.014362, -0.004273, 0.007614, 0.027621, 0.050214, 0.076044, 0.097309, 0.111704, 0.127859", \
            "-0.024075, -0.017082, -0.007235, 0.00441, 0.024174, 0.046818, 0.072504, 0.093624, 0.107874, 0.123789", \
            "-0.020747, -0.013895, -0.004288, 0.007117, 0.02635, 0.048754, 0.074491, 0.095562, 0.109669, 0.125148" \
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
            "0.096016, 0.103885, 0.117005, 0.135312, 0.17287, 0.229302, 0.316823, 0.412281, 0.496614, 0.644322", \
            "0.088906, 0.096825, 0.109896, 0.128153, 0.165756, 0.222334, 0.309707, 0.404921, 0.489107, 0.636767", \
            "0.079521, 0.087393, 0.100515, 0.118822, 0.156476, 0.212908, 0.30004, 0.395108, 0.479052, 0.626276", \
            "0.068037, 0.075766, 0.088841, 0.107102, 0.144807, 0.201096, 0.287791, 0.38262, 0.46642, 0.613305", \
            "0.047902, 0.055683, 0.068518, 0.086636, 0.123905, 0.179663, 0.265438, 0.359831, 0.443486, 0.590419", \
            "0.024766, 0.032598, 0.045484, 0.063457, 0.100582, 0.155517, 0.240178, 0.333844, 0.417257, 0.564142", \
            "-0.003494, 0.004582, 0.01781, 0.035927, 0.072813, 0.126926, 0.21018, 0.303217, 0.386097, 0.532546", \
            "-0.028754, -0.02053, -0.006962, 0.011495, 0.048431, 0.102012, 0.184149, 0.276362, 0.35871, 0.50482", \
            "-0.046702, -0.038428, -0.024811, -0.00611, 0.030877, 0.084218, 0.165726, 0.25721, 0.339119, 0.484793", \
            "-0.06865, -0.060323, -0.046752, -0.028293, 0.008744, 0.061651, 0.142241, 0.232902, 0.314181, 0.458838" \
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
            "-0.040607, -0.047878, -0.058461, -0.071232, -0.09269, -0.116398, -0.143945, -0.166903, -0.182174, -0.198445", \
            "-0.033951, -0.041268, -0.051897, -0.064811, -0.086023, -0.109485, -0.136884, -0.159693, -0.174913, -0.191133", \
            "-0.025669, -0.03313, -0.043902, -0.056667, -0.077634, -0.100561, -0.127425, -0.149796, -0.164772, -0.180847", \
            "-0.017076, -0.024584, -0.035405, -0.048119, -0.068842, -0.091234, -0.117467, -0.1394, -0.153937, -0.169477", \
            "-0.005206, -0.012569, -0.023342, -0.035908, -0.056387, -0.078438, -0.103942, -0.125243, -0.139342, -0.154347", \
            "0.006289, -0.000929, -0.011458, -0.023877, -0.044208, -0.066111, -0.091177, -0.111943, -0.125798, -0.140462", \
            "0.017596, 0.010427, 0.000239, -0.011838, -0.031926, -0.053875, -0.0786, -0.099123, -0.112638, -0.127059", \
            "0.024304, 0.017377, 0.007434, -0.004399, -0.024147, -0.046146, -0.070919, -0.091101, -0.104468, -0.118645", \
            "0.026487, 0.019509, 0.009711, -0.001781, -0.021287, -0.043334, -0.068056, -0.088287, -0.101508, -0.115538", \
            "0.022231, 0.015399, 0.005845, -0.005403, -0.024373, -0.046369, -0.071431, -0.091613, -0.104687, -0.118667" \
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
            "-0.060923, -0.068793, -0.081913, -0.100121, -0.137704, -0.192663, -0.275121, -0.363204, -0.440787, -0.575647", \
            "-0.053564, -0.061482, -0.074554, -0.092808, -0.130438, -0.185345, -0.26785, -0.355977, -0.433607, -0.568607", \
            "-0.043392, -0.051262, -0.064283, -0.082586, -0.120068, -0.174925, -0.257476, -0.345747, -0.423423, -0.558857", \
            "-0.031658, -0.039385, -0.052163, -0.070224, -0.107464, -0.162079, -0.244289, -0.332606, -0.410425, -0.546198", \
            "-0.010236, -0.018011, -0.030935, -0.048849, -0.085651, -0.13944, -0.221018, -0.308895, -0.38676, -0.522967", \
            "0.014685, 0.006571, -0.006593, -0.024746, -0.061304, -0.114461, -0.195214, -0.282456, -0.360075, -0.496425", \
            "0.044857, 0.036501, 0.022804, 0.004215, -0.032389, -0.085012, -0.164842, -0.251646, -0.328924, -0.465028", \
            "0.070716, 0.062213, 0.04847, 0.029737, -0.007107, -0.059485, -0.138683, -0.224854, -0.301789, -0.437743", \
            "0.088513, 0.080058, 0.066266, 0.047681, 0.010789, -0.041248, -0.120105, -0.205933, -0.282524, -0.418232", \
            "0.10956, 0.10125, 0.087703, 0.06936, 0.032905, -0.018597, -0.096531, -0.181918, -0.258166, -0.393434" \
          );
        }
      }
    }
  }
}
