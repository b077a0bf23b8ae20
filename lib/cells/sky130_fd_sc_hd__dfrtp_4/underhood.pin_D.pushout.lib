library (olflopwindow_underhood_pin_D_pushout) {
  lu_table_template (olf_constraint_10x8_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 2380 ps and quiet time 7140 ps, sized from the relaxed t_CQ of 791.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.137661, 0.146086, 0.203047, 0.242791, 0.300616, 0.359444, 0.409376, 0.491529", \
            "0.128198, 0.136607, 0.193581, 0.23342, 0.291389, 0.350342, 0.400368, 0.482607", \
            "0.114634, 0.123057, 0.180007, 0.22003, 0.278052, 0.337161, 0.387288, 0.46952", \
            "0.099135, 0.107622, 0.164687, 0.204667, 0.262185, 0.320932, 0.370774, 0.452556", \
            "0.075466, 0.08411, 0.141855, 0.181343, 0.237385, 0.294512, 0.343053, 0.423007", \
            "0.049962, 0.058588, 0.11689, 0.156082, 0.210827, 0.266088, 0.31292, 0.390216", \
            "0.020316, 0.028874, 0.087039, 0.126017, 0.179925, 0.233706, 0.278893, 0.353266", \
            "-0.00697, 0.001499, 0.059165, 0.097924, 0.151492, 0.204495, 0.248629, 0.320947", \
            "-0.02852, -0.0201, 0.036958, 0.075502, 0.128927, 0.181618, 0.225146, 0.296173", \
            "-0.061599, -0.053264, 0.002745, 0.040833, 0.094067, 0.146623, 0.189557, 0.259032" \
          );
        }
        fall_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.191097, 0.199398, 0.27034, 0.329027, 0.425833, 0.541079, 0.649182, 0.839257", \
            "0.180797, 0.189095, 0.260059, 0.318779, 0.41564, 0.531353, 0.639682, 0.830089", \
            "0.166442, 0.174739, 0.245734, 0.304529, 0.401773, 0.5177, 0.626067, 0.816614", \
            "0.149588, 0.157876, 0.228919, 0.287912, 0.385375, 0.500951, 0.608908, 0.799168", \
            "0.120116, 0.12825, 0.19917, 0.258273, 0.35556, 0.470151, 0.577061, 0.765937", \
            "0.080856, 0.08898, 0.159154, 0.217821, 0.314284, 0.427569, 0.533415, 0.720844", \
            "0.026991, 0.035198, 0.105116, 0.163147, 0.258196, 0.369582, 0.474143, 0.660062", \
            "-0.027432, -0.019045, 0.051353, 0.108672, 0.202304, 0.3121, 0.415556, 0.599968", \
            "-0.073423, -0.064903, 0.006168, 0.063181, 0.155796, 0.264274, 0.366826, 0.550215", \
            "-0.148861, -0.140291, -0.068447, -0.01149, 0.079936, 0.186655, 0.287796, 0.469319" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.08103, -0.089459, -0.146278, -0.185032, -0.236719, -0.288746, -0.331807, -0.40032", \
            "-0.072488, -0.080938, -0.137875, -0.176664, -0.228459, -0.280531, -0.323582, -0.392045", \
            "-0.061959, -0.070477, -0.127635, -0.166244, -0.217716, -0.26942, -0.312241, -0.380507", \
            "-0.049959, -0.05865, -0.116254, -0.154569, -0.205473, -0.256524, -0.29888, -0.366666", \
            "-0.030788, -0.039433, -0.097647, -0.135686, -0.185902, -0.23598, -0.277547, -0.344295", \
            "-0.0091, -0.017669, -0.075791, -0.113744, -0.163659, -0.212968, -0.253782, -0.319398", \
            "0.018033, 0.009569, -0.047955, -0.085839, -0.135806, -0.184642, -0.224857, -0.289394", \
            "0.043932, 0.035544, -0.021149, -0.058917, -0.10914, -0.157844, -0.197717, -0.261509", \
            "0.064537, 0.0562, 0.000249, -0.037344, -0.087833, -0.136606, -0.176348, -0.239716", \
            "0.095992, 0.087683, 0.032932, -0.004227, -0.055065, -0.104188, -0.143948, -0.206941" \
          );
        }
        fall_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.047269, -0.055476, -0.126272, -0.182979, -0.272658, -0.371171, -0.457356, -0.605043", \
            "-0.039536, -0.047691, -0.118326, -0.174982, -0.264668, -0.363242, -0.449607, -0.597595", \
            "-0.029067, -0.036788, -0.106764, -0.163332, -0.253059, -0.351866, -0.438519, -0.587255", \
            "-0.015228, -0.023104, -0.091959, -0.148356, -0.238148, -0.337353, -0.424488, -0.574533", \
            "0.011983, 0.003817, -0.06485, -0.120557, -0.210067, -0.309867, -0.39788, -0.550399", \
            "0.050562, 0.041972, -0.027624, -0.08281, -0.171498, -0.271367, -0.360007, -0.514873", \
            "0.103653, 0.094786, 0.023675, -0.031344, -0.119304, -0.219197, -0.308075, -0.464441", \
            "0.156822, 0.147933, 0.075976, 0.020618, -0.066889, -0.16664, -0.255624, -0.412826", \
            "0.200946, 0.192118, 0.12005, 0.064357, -0.023027, -0.122679, -0.211625, -0.369125", \
            "0.27228, 0.263607, 0.19196, 0.136006, 0.048742, -0.050807, -0.139778, -0.297462" \
          );
        }
      }
    }
  }
}
