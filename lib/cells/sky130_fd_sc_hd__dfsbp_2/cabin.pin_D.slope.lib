library (olflopwindow_cabin_pin_D_slope) {
  lu_table_template (olf_constraint_9x8_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 1.0, 1.5" \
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
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "0.061756, 0.068882, 0.089512, 0.108421, 0.129386, 0.155113, 0.190237, 0.204104", \
            "0.054876, 0.061981, 0.082537, 0.101446, 0.122467, 0.147972, 0.182965, 0.196859", \
            "0.038481, 0.045723, 0.066789, 0.084837, 0.104623, 0.128014, 0.16061, 0.173692", \
            "0.027883, 0.035133, 0.056087, 0.07399, 0.09317, 0.115415, 0.145518, 0.156906", \
            "0.018352, 0.025555, 0.046308, 0.064075, 0.083165, 0.104661, 0.133096, 0.142845", \
            "0.009981, 0.017076, 0.037493, 0.055161, 0.074066, 0.095254, 0.122104, 0.130776", \
            "0.006133, 0.013111, 0.033156, 0.050455, 0.069528, 0.089872, 0.115496, 0.122616", \
            "0.006276, 0.013185, 0.032883, 0.049927, 0.06898, 0.088742, 0.112804, 0.119166", \
            "0.013018, 0.019876, 0.038935, 0.055311, 0.073934, 0.092927, 0.11466, 0.119409" \
          );
        }
        fall_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "0.082006, 0.090497, 0.121954, 0.157261, 0.208869, 0.282499, 0.42955, 0.550571", \
            "0.074085, 0.082506, 0.113913, 0.150419, 0.201334, 0.274893, 0.421676, 0.542265", \
            "0.054953, 0.063183, 0.09443, 0.130879, 0.180732, 0.253397, 0.397721, 0.518201", \
            "0.035705, 0.043855, 0.07505, 0.110566, 0.159755, 0.231638, 0.376049, 0.495677", \
            "0.013434, 0.02183, 0.052719, 0.087699, 0.135762, 0.206833, 0.35021, 0.470433", \
            "-0.014556, -0.005836, 0.025039, 0.05948, 0.106647, 0.176392, 0.319186, 0.438797", \
            "-0.038405, -0.029851, 0.001143, 0.03552, 0.081981, 0.150461, 0.291766, 0.411364", \
            "-0.055526, -0.046952, -0.016348, 0.017853, 0.063788, 0.131904, 0.272144, 0.391097", \
            "-0.07529, -0.067853, -0.037506, -0.003788, 0.041413, 0.108418, 0.247184, 0.365601" \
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
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "-0.021292, -0.029413, -0.049682, -0.066414, -0.084568, -0.105649, -0.132206, -0.139717", \
            "-0.013299, -0.022477, -0.043246, -0.05977, -0.077737, -0.098688, -0.125034, -0.132812", \
            "0.001151, -0.006163, -0.026905, -0.043294, -0.060611, -0.079945, -0.105232, -0.112674", \
            "0.012538, 0.005354, -0.01522, -0.031704, -0.048942, -0.070735, -0.092074, -0.098196", \
            "0.0234, 0.016366, -0.003894, -0.020506, -0.03749, -0.056687, -0.079543, -0.085632", \
            "0.033656, 0.026735, 0.006925, -0.009625, -0.026991, -0.045768, -0.067772, -0.073921", \
            "0.039663, 0.032851, 0.013021, -0.003432, -0.020368, -0.039255, -0.061329, -0.066571", \
            "0.040654, 0.03384, 0.014911, -0.001267, -0.018873, -0.037195, -0.059182, -0.065146", \
            "0.035649, 0.028576, 0.009947, -0.005917, -0.023395, -0.042072, -0.063918, -0.069469" \
          );
        }
      }
    }
  }
}
