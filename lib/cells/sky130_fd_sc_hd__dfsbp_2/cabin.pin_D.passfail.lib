library (olflopwindow_cabin_pin_D_passfail) {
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
            "0.044475, 0.061204, 0.089996, 0.10985, 0.133173, 0.152245, 0.16435, 0.17573", \
            "0.037808, 0.054513, 0.083426, 0.103159, 0.126215, 0.145119, 0.157199, 0.168603", \
            "0.021366, 0.038385, 0.066886, 0.085675, 0.107254, 0.124825, 0.135961, 0.146275", \
            "0.009642, 0.026492, 0.054823, 0.073152, 0.093932, 0.110607, 0.12104, 0.130216", \
            "-0.001738, 0.014894, 0.042862, 0.061069, 0.081292, 0.097313, 0.107238, 0.115712", \
            "-0.012962, 0.003355, 0.030912, 0.048998, 0.068906, 0.084418, 0.093883, 0.1018", \
            "-0.019811, -0.003809, 0.023239, 0.04135, 0.061088, 0.076334, 0.085532, 0.093086", \
            "-0.022004, -0.006171, 0.020465, 0.038552, 0.05823, 0.073308, 0.082355, 0.089683", \
            "-0.01788, -0.002395, 0.023652, 0.041636, 0.061308, 0.076313, 0.085191, 0.092155" \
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
            "0.052436, 0.073822, 0.128207, 0.177655, 0.24816, 0.323447, 0.390045, 0.506957", \
            "0.045312, 0.066673, 0.121032, 0.170453, 0.240932, 0.316097, 0.382476, 0.499315", \
            "0.025661, 0.046661, 0.100075, 0.148891, 0.218958, 0.293714, 0.359778, 0.476157", \
            "0.006072, 0.027196, 0.079714, 0.127586, 0.196853, 0.2711, 0.337092, 0.45364", \
            "-0.01686, 0.004629, 0.056493, 0.103469, 0.171937, 0.245531, 0.311207, 0.427828", \
            "-0.044573, -0.022913, 0.028782, 0.074861, 0.142386, 0.215228, 0.280541, 0.396895", \
            "-0.068667, -0.047077, 0.0044, 0.049971, 0.116696, 0.188836, 0.25364, 0.369583", \
            "-0.085286, -0.064009, -0.012847, 0.032215, 0.098415, 0.170087, 0.23454, 0.350024", \
            "-0.10522, -0.084262, -0.033871, 0.010394, 0.075566, 0.146391, 0.210287, 0.325069" \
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
            "-0.044538, -0.061131, -0.089918, -0.109735, -0.132959, -0.151839, -0.163782, -0.174818", \
            "-0.037897, -0.054609, -0.083367, -0.10311, -0.126066, -0.144774, -0.156642, -0.167652", \
            "-0.022043, -0.039068, -0.067509, -0.08616, -0.107587, -0.124962, -0.135931, -0.145849", \
            "-0.010902, -0.027853, -0.056122, -0.074359, -0.094985, -0.111461, -0.121726, -0.130601", \
            "-0.000392, -0.017074, -0.045026, -0.063091, -0.083158, -0.099027, -0.108781, -0.117", \
            "0.009744, -0.006573, -0.03416, -0.05215, -0.0719, -0.087258, -0.096599, -0.10421", \
            "0.015504, -0.000496, -0.02762, -0.045681, -0.065308, -0.080349, -0.089421, -0.096715", \
            "0.016733, 0.000905, -0.025806, -0.043939, -0.063449, -0.078397, -0.087282, -0.094324", \
            "0.010963, -0.004516, -0.030589, -0.048631, -0.068266, -0.083139, -0.091853, -0.098626" \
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
            "-0.047128, -0.068477, -0.122701, -0.171643, -0.241086, -0.31493, -0.380273, -0.494898", \
            "-0.039967, -0.061338, -0.115485, -0.164399, -0.233813, -0.307628, -0.372846, -0.487201", \
            "-0.019779, -0.040739, -0.093842, -0.142245, -0.211391, -0.285035, -0.350178, -0.464506", \
            "0.000632, -0.020545, -0.072847, -0.120304, -0.188745, -0.262023, -0.327092, -0.441781", \
            "0.024569, 0.003079, -0.048809, -0.095464, -0.163152, -0.235823, -0.300623, -0.41548", \
            "0.053413, 0.031705, -0.020011, -0.065962, -0.132752, -0.204718, -0.269202, -0.383886", \
            "0.07835, 0.05686, 0.005364, -0.040076, -0.106259, -0.177617, -0.241638, -0.355957", \
            "0.095725, 0.074552, 0.023324, -0.021654, -0.087326, -0.158242, -0.22194, -0.335888", \
            "0.116549, 0.095596, 0.045367, 0.001232, -0.063435, -0.133601, -0.196691, -0.31008" \
          );
        }
      }
    }
  }
}
