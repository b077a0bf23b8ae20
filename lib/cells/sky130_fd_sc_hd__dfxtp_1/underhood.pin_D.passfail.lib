library (olflopwindow_underhood_pin_D_passfail) {
  lu_table_template (olf_constraint_10x9_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 1510 ps and quiet time 4530 ps, sized from the relaxed t_CQ of 501.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_10x9_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.087029, 0.095273, 0.122919, 0.1517, 0.190159, 0.241804, 0.294075, 0.337596, 0.406929", \
            "0.078695, 0.086892, 0.114586, 0.143415, 0.181922, 0.233614, 0.285931, 0.329404, 0.398785", \
            "0.068274, 0.07652, 0.104166, 0.133044, 0.171406, 0.222759, 0.274737, 0.31787, 0.387009", \
            "0.056628, 0.065022, 0.09291, 0.12174, 0.159762, 0.210485, 0.26164, 0.30424, 0.372653", \
            "0.037831, 0.046179, 0.074406, 0.103381, 0.140871, 0.19077, 0.240716, 0.282302, 0.349213", \
            "0.016159, 0.024461, 0.052642, 0.08157, 0.118818, 0.16809, 0.216922, 0.257393, 0.322803", \
            "-0.011137, -0.002882, 0.024863, 0.053648, 0.090655, 0.139494, 0.187504, 0.227055, 0.290858", \
            "-0.037085, -0.028973, -0.001565, 0.026786, 0.063455, 0.112247, 0.159823, 0.198745, 0.261239", \
            "-0.057882, -0.049717, -0.022745, 0.005366, 0.041795, 0.09054, 0.137877, 0.176459, 0.238229", \
            "-0.08933, -0.081306, -0.054865, -0.027381, 0.008614, 0.057313, 0.104507, 0.14275, 0.2036" \
          );
        }
        fall_constraint (olf_constraint_10x9_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.167108, 0.175254, 0.2078, 0.246535, 0.305456, 0.402316, 0.517362, 0.624258, 0.811466", \
            "0.157186, 0.16538, 0.197877, 0.236657, 0.295627, 0.392727, 0.50811, 0.615149, 0.802598", \
            "0.143738, 0.151886, 0.184431, 0.223163, 0.282279, 0.379717, 0.495052, 0.602043, 0.789636", \
            "0.127942, 0.136043, 0.168638, 0.207518, 0.266682, 0.364169, 0.479068, 0.585526, 0.77278", \
            "0.099619, 0.107577, 0.139836, 0.178667, 0.237976, 0.335124, 0.449006, 0.554642, 0.740589", \
            "0.060671, 0.06868, 0.100795, 0.139386, 0.198165, 0.294295, 0.406967, 0.51178, 0.696711", \
            "0.006947, 0.015106, 0.047269, 0.085717, 0.143965, 0.238788, 0.34969, 0.453486, 0.637306", \
            "-0.047901, -0.039595, -0.006703, 0.031793, 0.089508, 0.18312, 0.292616, 0.395588, 0.578098", \
            "-0.094412, -0.085861, -0.052434, -0.013597, 0.043975, 0.136764, 0.245143, 0.347292, 0.529075", \
            "-0.170323, -0.161817, -0.127952, -0.088773, -0.030957, 0.060909, 0.167981, 0.268919, 0.449121" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_10x9_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.074104, -0.082313, -0.109922, -0.138719, -0.176328, -0.226062, -0.275859, -0.316781, -0.381265", \
            "-0.065922, -0.074179, -0.101737, -0.130677, -0.168234, -0.218109, -0.267853, -0.308722, -0.373154", \
            "-0.055802, -0.064105, -0.091807, -0.120697, -0.158106, -0.207543, -0.256849, -0.297474, -0.361758", \
            "-0.044245, -0.052693, -0.080635, -0.109474, -0.146542, -0.195347, -0.244022, -0.284208, -0.348054", \
            "-0.025724, -0.034124, -0.062306, -0.091191, -0.127918, -0.175997, -0.223654, -0.263015, -0.325745", \
            "-0.004579, -0.012833, -0.04087, -0.069607, -0.106286, -0.153832, -0.200665, -0.239201, -0.300815", \
            "0.022005, 0.013799, -0.0138, -0.042293, -0.07873, -0.12613, -0.172431, -0.210337, -0.27074", \
            "0.047213, 0.039053, 0.01189, -0.016165, -0.052357, -0.099804, -0.145763, -0.18333, -0.242909", \
            "0.067171, 0.05906, 0.032236, 0.004522, -0.031524, -0.07902, -0.124832, -0.162155, -0.221298", \
            "0.097192, 0.089127, 0.062933, 0.035754, 0.000143, -0.047498, -0.093356, -0.130531, -0.189043" \
          );
        }
        fall_constraint (olf_constraint_10x9_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.121371, -0.129481, -0.16209, -0.200887, -0.259808, -0.35648, -0.469527, -0.571636, -0.751058", \
            "-0.112538, -0.120793, -0.153252, -0.192093, -0.251255, -0.347874, -0.460771, -0.562927, -0.742393", \
            "-0.100679, -0.108885, -0.141391, -0.180278, -0.239486, -0.336152, -0.448805, -0.550617, -0.729933", \
            "-0.085924, -0.094081, -0.126634, -0.165567, -0.224822, -0.321243, -0.433651, -0.535217, -0.714095", \
            "-0.059314, -0.06723, -0.099249, -0.137844, -0.196757, -0.292643, -0.404325, -0.50555, -0.683699", \
            "-0.02083, -0.028891, -0.060957, -0.099307, -0.157489, -0.252162, -0.362629, -0.463416, -0.640934", \
            "0.033092, 0.024789, -0.007808, -0.046204, -0.103753, -0.197213, -0.306176, -0.406137, -0.582732", \
            "0.088414, 0.079867, 0.046447, 0.007712, -0.04959, -0.141932, -0.24968, -0.349007, -0.524678", \
            "0.135086, 0.126391, 0.092538, 0.053465, -0.003978, -0.095783, -0.202606, -0.301396, -0.476336", \
            "0.210596, 0.201948, 0.167852, 0.128634, 0.070854, -0.020316, -0.126022, -0.223984, -0.397614" \
          );
        }
      }
    }
  }
}
