library (olflopwindow_underhood_pin_D_pushout) {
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
            "0.134244, 0.142644, 0.170355, 0.199278, 0.238582, 0.294856, 0.352058, 0.400455, 0.479803", \
            "0.124619, 0.132982, 0.160709, 0.189614, 0.22901, 0.285424, 0.342735, 0.39121, 0.470612", \
            "0.110881, 0.119245, 0.146975, 0.175823, 0.215396, 0.271816, 0.329233, 0.377773, 0.457135", \
            "0.095357, 0.103765, 0.131521, 0.160408, 0.199828, 0.255642, 0.312601, 0.360786, 0.439591", \
            "0.071898, 0.080448, 0.108494, 0.13743, 0.176167, 0.230298, 0.285447, 0.332188, 0.408931", \
            "0.046648, 0.055164, 0.083379, 0.112434, 0.15067, 0.203312, 0.256378, 0.301228, 0.374994", \
            "0.017344, 0.0258, 0.053848, 0.082794, 0.120609, 0.172226, 0.223596, 0.26667, 0.337239", \
            "-0.009774, -0.001387, 0.026347, 0.055039, 0.092493, 0.143556, 0.193906, 0.235805, 0.304117", \
            "-0.031312, -0.022969, 0.004431, 0.032852, 0.069997, 0.120747, 0.170545, 0.211702, 0.278537", \
            "-0.064637, -0.05637, -0.029483, -0.001591, 0.035, 0.085311, 0.134544, 0.174814, 0.239771" \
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
            "0.199964, 0.208362, 0.240913, 0.279692, 0.33849, 0.434987, 0.549383, 0.656853, 0.845756", \
            "0.189835, 0.198179, 0.230767, 0.26955, 0.328331, 0.424997, 0.539754, 0.647518, 0.836728", \
            "0.175003, 0.183336, 0.215938, 0.254739, 0.31358, 0.410554, 0.525728, 0.633702, 0.823274", \
            "0.156709, 0.165176, 0.197788, 0.236618, 0.295655, 0.392958, 0.508096, 0.615899, 0.805489", \
            "0.12512, 0.133481, 0.166027, 0.204954, 0.264176, 0.361456, 0.475842, 0.582714, 0.771317", \
            "0.08393, 0.092275, 0.124552, 0.163173, 0.222065, 0.318724, 0.432005, 0.537939, 0.725334", \
            "0.02802, 0.036383, 0.068691, 0.107199, 0.165669, 0.261126, 0.372719, 0.477564, 0.663725", \
            "-0.028229, -0.019697, 0.013074, 0.051651, 0.109586, 0.203843, 0.31407, 0.417943, 0.602864", \
            "-0.075824, -0.067066, -0.033794, 0.005009, 0.062766, 0.15619, 0.265275, 0.368349, 0.552417", \
            "-0.153724, -0.144892, -0.111035, -0.071929, -0.01407, 0.078472, 0.186118, 0.287928, 0.470311" \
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
            "-0.067746, -0.076143, -0.103818, -0.132633, -0.16964, -0.218431, -0.266825, -0.306278, -0.367953", \
            "-0.059629, -0.068023, -0.095728, -0.124662, -0.161718, -0.210513, -0.258857, -0.29827, -0.359897", \
            "-0.0499, -0.058148, -0.085925, -0.114822, -0.151632, -0.200002, -0.247987, -0.287228, -0.348803", \
            "-0.037978, -0.046545, -0.074681, -0.103498, -0.140032, -0.187853, -0.235295, -0.274199, -0.335528", \
            "-0.019319, -0.027845, -0.056122, -0.084962, -0.121292, -0.168419, -0.215022, -0.253298, -0.313937", \
            "0.001785, -0.006667, -0.034706, -0.063425, -0.099694, -0.146486, -0.192442, -0.230115, -0.2899", \
            "0.028024, 0.019661, -0.00794, -0.036347, -0.072513, -0.119277, -0.164835, -0.202055, -0.26105", \
            "0.052886, 0.044588, 0.01747, -0.01056, -0.046557, -0.093477, -0.138878, -0.175827, -0.234297", \
            "0.072478, 0.06423, 0.037478, 0.009793, -0.026014, -0.07311, -0.11851, -0.155352, -0.213495", \
            "0.101924, 0.093734, 0.067553, 0.040405, 0.005011, -0.04234, -0.087896, -0.124706, -0.182576" \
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
            "-0.052485, -0.060862, -0.093461, -0.132501, -0.190169, -0.281071, -0.38106, -0.468757, -0.620119", \
            "-0.044669, -0.053019, -0.085588, -0.12463, -0.1823, -0.273249, -0.373371, -0.461291, -0.613039", \
            "-0.034099, -0.042169, -0.074485, -0.113301, -0.170897, -0.261943, -0.362381, -0.450697, -0.603333", \
            "-0.020975, -0.029023, -0.060575, -0.098991, -0.156437, -0.247601, -0.348555, -0.437454, -0.591446", \
            "0.004714, -0.003589, -0.035286, -0.073128, -0.129888, -0.22084, -0.322558, -0.412448, -0.568927", \
            "0.041502, 0.032789, 0.000291, -0.037553, -0.093904, -0.184127, -0.286094, -0.37678, -0.535706", \
            "0.092929, 0.083875, 0.050169, 0.011861, -0.044417, -0.134128, -0.236317, -0.327426, -0.488132", \
            "0.144968, 0.135839, 0.101473, 0.062632, 0.005954, -0.083459, -0.185663, -0.277087, -0.438897", \
            "0.188312, 0.17923, 0.14475, 0.105673, 0.048607, -0.040797, -0.143002, -0.234538, -0.396822", \
            "0.258519, 0.249593, 0.215358, 0.176307, 0.118944, 0.029518, -0.072758, -0.164558, -0.327236" \
          );
        }
      }
    }
  }
}
