library (olflopwindow_underhood_pin_D_passfail) {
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
  cell ("sky130_fd_sc_hd__dfsbp_2") {
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 3600 ps and quiet time 10800 ps, sized from the relaxed t_CQ of 1197.6 ps";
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
            "0.09445, 0.102221, 0.113429, 0.127138, 0.150794, 0.181565, 0.221335, 0.260669, 0.293189, 0.34471", \
            "0.08593, 0.093749, 0.105006, 0.118566, 0.142269, 0.172989, 0.212806, 0.252283, 0.284852, 0.336518", \
            "0.07507, 0.08294, 0.094148, 0.107758, 0.131509, 0.162084, 0.201755, 0.24099, 0.273413, 0.32474", \
            "0.063362, 0.071377, 0.08283, 0.096487, 0.120287, 0.150523, 0.189662, 0.228266, 0.260157, 0.310661", \
            "0.044753, 0.052722, 0.064322, 0.078321, 0.102364, 0.132358, 0.170867, 0.208554, 0.239331, 0.288065", \
            "0.023519, 0.031441, 0.042898, 0.056945, 0.081134, 0.111176, 0.149347, 0.186113, 0.215969, 0.262998", \
            "-0.002966, 0.004814, 0.016125, 0.030027, 0.054071, 0.084065, 0.122285, 0.158422, 0.187455, 0.232902", \
            "-0.028262, -0.020529, -0.009361, 0.004299, 0.0281, 0.058048, 0.096319, 0.132215, 0.160815, 0.205051", \
            "-0.048497, -0.040711, -0.029783, -0.016268, 0.007291, 0.037095, 0.075514, 0.111364, 0.139624, 0.183328", \
            "-0.079418, -0.071677, -0.060991, -0.047719, -0.024595, 0.004773, 0.043436, 0.079335, 0.107448, 0.150422" \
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
            "0.08029, 0.088311, 0.101582, 0.119566, 0.155649, 0.207946, 0.286243, 0.370477, 0.443836, 0.571232", \
            "0.070457, 0.078526, 0.091746, 0.109874, 0.146199, 0.198639, 0.276982, 0.361263, 0.434765, 0.562306", \
            "0.058598, 0.066621, 0.079891, 0.098069, 0.134443, 0.186738, 0.264645, 0.348683, 0.42204, 0.549436", \
            "0.045426, 0.053306, 0.066334, 0.084369, 0.120503, 0.172362, 0.249736, 0.333241, 0.406163, 0.533026", \
            "0.020442, 0.028471, 0.041453, 0.059151, 0.094365, 0.145303, 0.221466, 0.304151, 0.376248, 0.501997", \
            "-0.015819, -0.007739, 0.005294, 0.022946, 0.057529, 0.107354, 0.181811, 0.263286, 0.334561, 0.459198", \
            "-0.067141, -0.058912, -0.045732, -0.028223, 0.00612, 0.054734, 0.127459, 0.207529, 0.277883, 0.401118", \
            "-0.119626, -0.111343, -0.09821, -0.08075, -0.046454, 0.001628, 0.072852, 0.151808, 0.221341, 0.343365", \
            "-0.163573, -0.155432, -0.142345, -0.12503, -0.090684, -0.043134, 0.027365, 0.105401, 0.174207, 0.29531", \
            "-0.235396, -0.227396, -0.214551, -0.197284, -0.163181, -0.116261, -0.046971, 0.029855, 0.097644, 0.217245" \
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
            "-0.093634, -0.10153, -0.112639, -0.126311, -0.149993, -0.180566, -0.220238, -0.259409, -0.291706, -0.342878", \
            "-0.085103, -0.093047, -0.104203, -0.117824, -0.141453, -0.17207, -0.211788, -0.251004, -0.283444, -0.33466", \
            "-0.074421, -0.082316, -0.093518, -0.107186, -0.130862, -0.161331, -0.200805, -0.239873, -0.272069, -0.323041", \
            "-0.063212, -0.071155, -0.082599, -0.096216, -0.119938, -0.150066, -0.189005, -0.227442, -0.259102, -0.30925", \
            "-0.045254, -0.053245, -0.064735, -0.078788, -0.10275, -0.132634, -0.170941, -0.208359, -0.239, -0.287379", \
            "-0.024921, -0.032863, -0.044305, -0.058307, -0.082512, -0.112444, -0.150313, -0.186905, -0.216527, -0.263226", \
            "0.000412, -0.007384, -0.018778, -0.032633, -0.05669, -0.086572, -0.124487, -0.160447, -0.18934, -0.234359", \
            "0.024496, 0.016747, 0.005596, -0.008112, -0.031924, -0.061756, -0.099913, -0.135532, -0.16389, -0.20789", \
            "0.043579, 0.035879, 0.024875, 0.011315, -0.012253, -0.042036, -0.08024, -0.115907, -0.144021, -0.187292", \
            "0.0726, 0.064849, 0.054087, 0.040869, 0.017738, -0.011703, -0.050147, -0.08596, -0.113827, -0.156464" \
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
            "-0.068733, -0.07678, -0.090014, -0.108123, -0.14417, -0.196217, -0.273415, -0.356086, -0.428159, -0.553518", \
            "-0.059587, -0.067584, -0.080864, -0.09902, -0.135307, -0.187301, -0.264448, -0.34697, -0.419184, -0.544587", \
            "-0.048056, -0.056099, -0.069329, -0.087434, -0.12367, -0.175517, -0.252323, -0.3346, -0.40657, -0.531826", \
            "-0.03491, -0.042808, -0.055795, -0.073656, -0.109551, -0.16096, -0.237328, -0.319264, -0.390893, -0.515517", \
            "-0.009489, -0.017434, -0.030471, -0.048089, -0.083161, -0.13355, -0.208899, -0.290109, -0.361105, -0.484807", \
            "0.027683, 0.019592, 0.00651, -0.011058, -0.045595, -0.094965, -0.168812, -0.248908, -0.319079, -0.441762", \
            "0.080355, 0.072116, 0.058889, 0.041369, 0.007077, -0.041373, -0.113477, -0.192459, -0.261708, -0.383179", \
            "0.134063, 0.125774, 0.112595, 0.095124, 0.060783, 0.012866, -0.058025, -0.135891, -0.204411, -0.324766", \
            "0.179021, 0.170878, 0.157747, 0.140423, 0.106034, 0.058555, -0.011608, -0.088844, -0.156734, -0.27607", \
            "0.252292, 0.244195, 0.231306, 0.214031, 0.179983, 0.133233, 0.064186, -0.011934, -0.078904, -0.19693" \
          );
        }
      }
    }
  }
}
