library (olflopwindow_underhood_pin_D_slope) {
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
            "0.128862, 0.161695, 0.185107, 0.21734, 0.258475, 0.299454, 0.333349, 0.387538", \
            "0.108616, 0.141124, 0.16494, 0.19678, 0.237859, 0.279006, 0.31313, 0.36727", \
            "0.096348, 0.129244, 0.152983, 0.184223, 0.224973, 0.265476, 0.299119, 0.352561", \
            "0.077691, 0.111278, 0.135119, 0.165908, 0.205246, 0.244915, 0.277305, 0.328964", \
            "0.057764, 0.091343, 0.115563, 0.146123, 0.185392, 0.223496, 0.254624, 0.303897", \
            "0.034565, 0.067882, 0.092123, 0.122614, 0.16182, 0.199019, 0.229158, 0.276253", \
            "0.013393, 0.04641, 0.070475, 0.100891, 0.140302, 0.177247, 0.206471, 0.252043", \
            "-0.002918, 0.029724, 0.05362, 0.083901, 0.123524, 0.160231, 0.189187, 0.233834", \
            "-0.0275, 0.004573, 0.028019, 0.058021, 0.097827, 0.134038, 0.16252, 0.205619" \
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
            "0.144732, 0.18408, 0.219941, 0.272248, 0.352413, 0.441327, 0.517623, 0.64942", \
            "0.118698, 0.158026, 0.194169, 0.247192, 0.328019, 0.417257, 0.494164, 0.626992", \
            "0.10314, 0.142627, 0.179049, 0.231998, 0.312006, 0.400416, 0.476901, 0.609416", \
            "0.07758, 0.116423, 0.152334, 0.204583, 0.283189, 0.370174, 0.445654, 0.576801", \
            "0.041003, 0.07978, 0.115083, 0.166192, 0.242991, 0.328339, 0.403031, 0.532815", \
            "-0.010373, 0.028505, 0.063137, 0.112901, 0.187767, 0.271737, 0.345176, 0.473502", \
            "-0.062751, -0.023861, 0.010534, 0.059372, 0.132548, 0.214996, 0.287534, 0.414643", \
            "-0.107125, -0.068358, -0.033997, 0.014366, 0.08647, 0.167846, 0.239615, 0.365638", \
            "-0.179871, -0.141696, -0.107424, -0.059512, 0.011292, 0.091061, 0.161761, 0.286116" \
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
            "-0.045087, -0.077605, -0.101656, -0.130482, -0.167837, -0.204757, -0.234913, -0.281952", \
            "-0.027555, -0.06036, -0.084269, -0.112857, -0.149818, -0.186168, -0.215899, -0.262373", \
            "-0.015857, -0.049315, -0.07321, -0.101794, -0.138312, -0.174129, -0.203318, -0.249184", \
            "0.002307, -0.031185, -0.055217, -0.084072, -0.120263, -0.155331, -0.183754, -0.228372", \
            "0.022822, -0.010526, -0.034625, -0.063805, -0.099856, -0.134443, -0.162332, -0.205748", \
            "0.048202, 0.015283, -0.008618, -0.038033, -0.074367, -0.108676, -0.136034, -0.178371", \
            "0.072423, 0.039958, 0.016299, -0.013057, -0.049843, -0.084045, -0.111176, -0.152684", \
            "0.091453, 0.059521, 0.03615, 0.006831, -0.030216, -0.064446, -0.091424, -0.132601", \
            "0.120723, 0.089248, 0.06628, 0.037359, -0.000086, -0.034544, -0.061312, -0.102083" \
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
            "0.034686, 0.00318, -0.029108, -0.076153, -0.143537, -0.216205, -0.281093, -0.400356", \
            "0.055432, 0.022284, -0.008856, -0.055329, -0.122689, -0.195207, -0.260283, -0.380087", \
            "0.072361, 0.037831, 0.006706, -0.039147, -0.106313, -0.179174, -0.244421, -0.36417", \
            "0.105037, 0.068408, 0.036741, -0.008993, -0.075676, -0.148095, -0.21301, -0.332291", \
            "0.146542, 0.109967, 0.07789, 0.03222, -0.033716, -0.105242, -0.169512, -0.286879", \
            "0.201491, 0.165223, 0.133077, 0.087516, 0.021902, -0.048773, -0.112364, -0.227788", \
            "0.255636, 0.219508, 0.187525, 0.142226, 0.076258, 0.006206, -0.056776, -0.17104", \
            "0.300332, 0.264078, 0.232352, 0.187289, 0.121356, 0.051464, -0.011377, -0.124865", \
            "0.372001, 0.335281, 0.303765, 0.259463, 0.193593, 0.124414, 0.061729, -0.051429" \
          );
        }
      }
    }
  }
}
