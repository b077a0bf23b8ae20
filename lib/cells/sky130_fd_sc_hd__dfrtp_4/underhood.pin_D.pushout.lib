library (olflopwindow_underhood_pin_D_pushout) {
  lu_table_template (olf_constraint_9x7_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 2380 ps and quiet time 7140 ps, sized from the relaxed t_CQ of 791.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.137661, 0.203047, 0.242791, 0.300616, 0.359444, 0.409376, 0.491529", \
            "0.128198, 0.193581, 0.23342, 0.291389, 0.350342, 0.400368, 0.482607", \
            "0.099134, 0.164687, 0.204667, 0.262185, 0.320932, 0.370774, 0.452555", \
            "0.075466, 0.141856, 0.181343, 0.237385, 0.294512, 0.343053, 0.423007", \
            "0.049962, 0.11689, 0.156082, 0.210827, 0.266088, 0.31292, 0.390216", \
            "0.020317, 0.087039, 0.126017, 0.179925, 0.233706, 0.278892, 0.353266", \
            "-0.00697, 0.059165, 0.097925, 0.151492, 0.204495, 0.248629, 0.320947", \
            "-0.02852, 0.036958, 0.075503, 0.128928, 0.181618, 0.225146, 0.296173", \
            "-0.061599, 0.002744, 0.040833, 0.094066, 0.146623, 0.189556, 0.259032" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.191097, 0.270341, 0.329027, 0.425833, 0.54108, 0.649182, 0.839257", \
            "0.180797, 0.260059, 0.318779, 0.41564, 0.531353, 0.639682, 0.830089", \
            "0.149587, 0.228921, 0.287912, 0.385376, 0.500951, 0.608908, 0.799168", \
            "0.120116, 0.19917, 0.258273, 0.35556, 0.470151, 0.577061, 0.765937", \
            "0.080856, 0.159155, 0.217821, 0.314284, 0.427568, 0.533415, 0.720844", \
            "0.026991, 0.105116, 0.163147, 0.258196, 0.369581, 0.474143, 0.660062", \
            "-0.027433, 0.051352, 0.108671, 0.202304, 0.3121, 0.415555, 0.599968", \
            "-0.073423, 0.006169, 0.063181, 0.155796, 0.264274, 0.366825, 0.550215", \
            "-0.148861, -0.068447, -0.011489, 0.079936, 0.186654, 0.287797, 0.469318" \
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
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.081031, -0.146263, -0.185032, -0.236718, -0.288747, -0.331807, -0.40032", \
            "-0.072488, -0.137873, -0.176664, -0.22846, -0.280531, -0.323582, -0.392045", \
            "-0.049961, -0.116253, -0.15457, -0.205471, -0.25652, -0.29888, -0.366666", \
            "-0.030788, -0.097647, -0.135686, -0.185902, -0.235981, -0.277547, -0.344295", \
            "-0.0091, -0.075791, -0.113744, -0.163659, -0.212968, -0.253782, -0.319398", \
            "0.018034, -0.047954, -0.085839, -0.135806, -0.184642, -0.224857, -0.289395", \
            "0.043933, -0.021149, -0.058917, -0.109141, -0.157844, -0.197717, -0.261509", \
            "0.064537, 0.000249, -0.037344, -0.087833, -0.136606, -0.176349, -0.239716", \
            "0.095929, 0.032931, -0.004226, -0.055065, -0.104188, -0.143949, -0.20694" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.047269, -0.126307, -0.182979, -0.272658, -0.371172, -0.457354, -0.605043", \
            "-0.039536, -0.118326, -0.174982, -0.264668, -0.363242, -0.449607, -0.597595", \
            "-0.015228, -0.091959, -0.148356, -0.238148, -0.337353, -0.424488, -0.574533", \
            "0.011983, -0.06485, -0.120557, -0.210067, -0.309866, -0.39788, -0.550399", \
            "0.050562, -0.027624, -0.08281, -0.171498, -0.271367, -0.360007, -0.514872", \
            "0.103653, 0.023675, -0.031344, -0.119304, -0.219197, -0.308074, -0.464441", \
            "0.156822, 0.075976, 0.020618, -0.066889, -0.16664, -0.255624, -0.412826", \
            "0.200946, 0.12005, 0.064357, -0.023027, -0.122678, -0.211626, -0.369125", \
            "0.27228, 0.19196, 0.136006, 0.048742, -0.050807, -0.139778, -0.297462" \
          );
        }
      }
    }
  }
}
