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
  cell ("sky130_fd_sc_hd__dfsbp_2") {
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 2220 ps and quiet time 6660 ps, sized from the relaxed t_CQ of 737.0 ps";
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
            "0.061833, 0.068868, 0.078546, 0.089461, 0.108211, 0.129339, 0.155008, 0.176313, 0.19008, 0.203859", \
            "0.054916, 0.061974, 0.071572, 0.082565, 0.101274, 0.122376, 0.14788, 0.169076, 0.182859, 0.196663", \
            "0.046877, 0.054012, 0.063669, 0.074694, 0.093099, 0.113528, 0.138145, 0.158742, 0.172265, 0.185898", \
            "0.038684, 0.045837, 0.055645, 0.066719, 0.084847, 0.104593, 0.128001, 0.147624, 0.160523, 0.173503", \
            "0.027997, 0.035097, 0.044899, 0.055952, 0.073873, 0.093103, 0.115363, 0.133665, 0.145469, 0.156883", \
            "0.018436, 0.025536, 0.035248, 0.04618, 0.063942, 0.082996, 0.104572, 0.122026, 0.133075, 0.14293", \
            "0.010177, 0.017226, 0.026775, 0.037542, 0.055096, 0.074091, 0.095133, 0.111809, 0.12207, 0.130648", \
            "0.006259, 0.013185, 0.022566, 0.033115, 0.050417, 0.069372, 0.090023, 0.105986, 0.115478, 0.122658", \
            "0.006384, 0.01325, 0.022452, 0.032808, 0.049827, 0.068716, 0.08887, 0.104164, 0.112837, 0.119089", \
            "0.013333, 0.020003, 0.028905, 0.038919, 0.055369, 0.073812, 0.092951, 0.106986, 0.114692, 0.119531" \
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
            "0.082158, 0.090306, 0.103514, 0.121643, 0.157777, 0.20859, 0.282354, 0.360392, 0.429336, 0.550275", \
            "0.07449, 0.082576, 0.095795, 0.113983, 0.150322, 0.201182, 0.274678, 0.352736, 0.421624, 0.542551", \
            "0.065731, 0.0738, 0.087039, 0.105294, 0.14168, 0.192191, 0.265124, 0.342424, 0.410889, 0.531476", \
            "0.055381, 0.063347, 0.076411, 0.094527, 0.130661, 0.180786, 0.253299, 0.330197, 0.39828, 0.518216", \
            "0.036115, 0.044101, 0.057131, 0.075042, 0.110515, 0.159701, 0.231505, 0.308043, 0.375961, 0.495726", \
            "0.013616, 0.0217, 0.034789, 0.05249, 0.087318, 0.135526, 0.206456, 0.282431, 0.350099, 0.470159", \
            "-0.013884, -0.005607, 0.007636, 0.025232, 0.059626, 0.106759, 0.176505, 0.251744, 0.319122, 0.439075", \
            "-0.038081, -0.029798, -0.016598, 0.000981, 0.03521, 0.081647, 0.15043, 0.224859, 0.291695, 0.411274", \
            "-0.055236, -0.046951, -0.033879, -0.016334, 0.01773, 0.063701, 0.131853, 0.205708, 0.272125, 0.391183", \
            "-0.075876, -0.067818, -0.054951, -0.037556, -0.003931, 0.041308, 0.108403, 0.181382, 0.247162, 0.365387" \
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
            "-0.02176, -0.028779, -0.03838, -0.04943, -0.06635, -0.084511, -0.105227, -0.121803, -0.131798, -0.139903", \
            "-0.015511, -0.022611, -0.032246, -0.043184, -0.059987, -0.077826, -0.098389, -0.114748, -0.12477, -0.132761", \
            "-0.007325, -0.014537, -0.024306, -0.035164, -0.051828, -0.069251, -0.089305, -0.105296, -0.115144, -0.122875", \
            "0.001127, -0.006085, -0.015864, -0.026715, -0.043359, -0.060699, -0.08026, -0.095593, -0.104985, -0.112349", \
            "0.01251, 0.005375, -0.004314, -0.01509, -0.03185, -0.049003, -0.068062, -0.082809, -0.091701, -0.098457", \
            "0.023289, 0.016052, 0.006473, -0.00417, -0.020734, -0.03786, -0.056574, -0.071162, -0.079466, -0.085675", \
            "0.033509, 0.026447, 0.017126, 0.006694, -0.009828, -0.027012, -0.045559, -0.059826, -0.067877, -0.073632", \
            "0.039249, 0.032315, 0.02323, 0.013044, -0.003281, -0.020566, -0.03908, -0.053124, -0.060999, -0.066696", \
            "0.04061, 0.033738, 0.024789, 0.014796, -0.001332, -0.018682, -0.037202, -0.051259, -0.059093, -0.064711", \
            "0.035158, 0.028394, 0.019604, 0.009867, -0.00595, -0.023378, -0.042041, -0.056114, -0.064014, -0.069471" \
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
            "0.015189, 0.008605, -0.003251, -0.02045, -0.053997, -0.098354, -0.161833, -0.233342, -0.303146, -0.466462", \
            "0.022906, 0.015313, 0.003358, -0.013163, -0.046544, -0.090838, -0.154378, -0.225994, -0.296487, -0.458964", \
            "0.034404, 0.026037, 0.013484, -0.002846, -0.035569, -0.079794, -0.14357, -0.215631, -0.286537, -0.449382", \
            "0.048574, 0.039893, 0.026853, 0.010219, -0.022348, -0.06629, -0.13002, -0.202141, -0.27272, -0.436552", \
            "0.071951, 0.063177, 0.049953, 0.033011, 0.000436, -0.043149, -0.106097, -0.177454, -0.247515, -0.413073", \
            "0.097072, 0.088431, 0.075377, 0.058265, 0.025505, -0.018211, -0.080448, -0.150966, -0.219276, -0.385328", \
            "0.125746, 0.117316, 0.104547, 0.087539, 0.054888, 0.010926, -0.051039, -0.120925, -0.188146, -0.35221", \
            "0.149389, 0.141173, 0.128629, 0.111847, 0.079525, 0.035743, -0.026422, -0.09595, -0.162235, -0.320354", \
            "0.165002, 0.157034, 0.144689, 0.128111, 0.096139, 0.052711, -0.009343, -0.078866, -0.144661, -0.26808", \
            "0.182746, 0.174577, 0.162388, 0.146063, 0.114807, 0.072174, 0.010633, -0.058436, -0.12322, -0.242829" \
          );
        }
      }
    }
  }
}
