library (olflopwindow_cabin_pin_D_passfail) {
  lu_table_template (olf_constraint_9x7_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 940 ps and quiet time 2820 ps, sized from the relaxed t_CQ of 310.2 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "0.041156, 0.058817, 0.092484, 0.115739, 0.142749, 0.165072, 0.195114", \
            "0.034619, 0.052402, 0.085947, 0.108936, 0.135729, 0.15793, 0.187899", \
            "0.018114, 0.036066, 0.068764, 0.090615, 0.116075, 0.137187, 0.16559", \
            "0.006203, 0.024034, 0.056223, 0.077613, 0.102226, 0.122587, 0.149562", \
            "-0.005302, 0.012214, 0.043943, 0.06497, 0.089026, 0.10883, 0.134811", \
            "-0.016557, 0.000596, 0.031671, 0.05248, 0.076075, 0.095371, 0.120604", \
            "-0.023312, -0.006424, 0.023949, 0.044685, 0.068014, 0.086898, 0.111528", \
            "-0.025219, -0.008742, 0.021219, 0.041934, 0.065144, 0.083812, 0.107836", \
            "-0.020656, -0.004443, 0.024719, 0.045314, 0.068353, 0.086874, 0.110327" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "0.098335, 0.119496, 0.175501, 0.231944, 0.319668, 0.415423, 0.648147", \
            "0.091023, 0.112257, 0.168235, 0.224848, 0.312303, 0.407838, 0.640535", \
            "0.069648, 0.090763, 0.146962, 0.203307, 0.290208, 0.385089, 0.616406", \
            "0.048903, 0.069851, 0.125589, 0.181523, 0.267625, 0.362288, 0.593486", \
            "0.02494, 0.046011, 0.101679, 0.156959, 0.24197, 0.336173, 0.56725", \
            "-0.00443, 0.017297, 0.07304, 0.127618, 0.21144, 0.305086, 0.535606", \
            "-0.030862, -0.008576, 0.047627, 0.101938, 0.184814, 0.27771, 0.507624", \
            "-0.049763, -0.027305, 0.029261, 0.083403, 0.165819, 0.258058, 0.487173", \
            "-0.073133, -0.050697, 0.005797, 0.059626, 0.141301, 0.232842, 0.460577" \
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
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "-0.034381, -0.052116, -0.084902, -0.106657, -0.13135, -0.151042, -0.174266", \
            "-0.027991, -0.045796, -0.078362, -0.099897, -0.124418, -0.143987, -0.167136", \
            "-0.011449, -0.029373, -0.061138, -0.081726, -0.105301, -0.124262, -0.146998", \
            "0.000155, -0.017549, -0.0489, -0.069171, -0.092089, -0.110541, -0.132717", \
            "0.011259, -0.006128, -0.037065, -0.057116, -0.079669, -0.097755, -0.119517", \
            "0.021895, 0.004922, -0.025505, -0.045481, -0.067766, -0.085534, -0.106931", \
            "0.027775, 0.011165, -0.018704, -0.038657, -0.060769, -0.078417, -0.099497", \
            "0.029061, 0.012669, -0.01674, -0.036716, -0.058853, -0.07638, -0.097288", \
            "0.023222, 0.007146, -0.02161, -0.041562, -0.063729, -0.081244, -0.102005" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "-0.075351, -0.096575, -0.152616, -0.20859, -0.293533, -0.384819, -0.604975", \
            "-0.068033, -0.089279, -0.145391, -0.201288, -0.286251, -0.377557, -0.597636", \
            "-0.046064, -0.066947, -0.122938, -0.178567, -0.263212, -0.354541, -0.575369", \
            "-0.024752, -0.045707, -0.101139, -0.156112, -0.240053, -0.331113, -0.552641", \
            "0.000029, -0.021386, -0.076744, -0.131157, -0.214101, -0.30465, -0.526297", \
            "0.030591, 0.008427, -0.047582, -0.101533, -0.183528, -0.273467, -0.494652", \
            "0.057341, 0.034717, -0.021798, -0.075626, -0.156963, -0.246293, -0.466916", \
            "0.076029, 0.053431, -0.003301, -0.056957, -0.137975, -0.226985, -0.446951", \
            "0.098529, 0.076151, 0.019833, -0.033312, -0.113677, -0.202276, -0.421343" \
          );
        }
      }
    }
  }
}
